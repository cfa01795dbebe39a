// CHIBIQ control logic around the filter model

`timescale 1ns / 1ps

module chibiq_ctrl_tb;

  localparam real PERIOD_NS = 100.0;
  localparam real FS_HZ = 10.0e6;
  localparam int CLEAR_CYCLES = 32;
  localparam int RING_SAMPLES = 16;
  localparam real STEP_V = 0.8;
  localparam real MIN_RING_V = 5.0e-3;
  localparam real CLEARED_V = 1.0e-3;
  localparam real F0_LOW_HZ = 2.2e6;
  localparam real F0_HIGH_HZ = 2.8e6;
  localparam real MIN_Q = 5.0;

  // sample the output 1 ns before each rising CLK edge
  localparam real SAMPLE_BEFORE_NS = 1.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim_load = 1'b0;
  logic [4:0] trim_in = 5'd16;
  logic       clr;
  logic [4:0] trim;
  real        vin = 0.0;
  real        vout;

  int failures = 0;
  int edges_since_start = 0;
  int releases = 0;
  logic [4:0] trim_seen;
  logic       clr_seen;

  chibiq_ctrl dut (
    .CLK      (clk),
    .RST_N    (rst_n),
    .TRIM_LOAD(trim_load),
    .TRIM_IN  (trim_in),
    .CLR      (clr),
    .TRIM     (trim)
  );

  chibiq_model filter (
    .clk (clk),
    .clr (clr),
    .trim(trim),
    .vin (vin),
    .vout(vout)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  function automatic void fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endfunction

  // count CLK edges since RST_N rose or TRIM_LOAD was sampled
  always @(posedge rst_n) edges_since_start = 0;

  always @(posedge clk) begin
    if (trim_load) edges_since_start = 0;
    else edges_since_start++;
  end

  // check the length of every clear when CLR falls
  always @(negedge clr) begin
    releases++;
    if (edges_since_start != CLEAR_CYCLES)
      fail($sformatf("CLR fell %0d CLK edges after its start, expected %0d", edges_since_start, CLEAR_CYCLES));
  end

  // watch CLR and the code between the 1 ns stimulus grid
  // A code change is legal only when CLR is high at the sample after it. That
  // allows an assertion of RST_N, which moves both outputs in the same instant,
  // and rejects a code that lands on the edge where CLR falls.
  initial begin
    #0.5;
    trim_seen = trim;
    clr_seen = clr;
    forever begin
      #1;
      if (!rst_n && clr !== 1'b1)
        fail("CLR is not high while RST_N is low");
      if (trim !== trim_seen && clr !== 1'b1)
        fail($sformatf("code moved from %0d to %0d with CLR low", trim_seen, trim));
      trim_seen = trim;
      clr_seen = clr;
    end
  end

  // solve x[n] = a1 x[n-1] + a2 x[n-2] + k by least squares
  function automatic real det3(input real m[3][3]);
    return m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
         - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
         + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
  endfunction

  function automatic bit fit_ring(input real x[RING_SAMPLES], output real f0_hz, output real q);
    real normal[3][3];
    real right[3];
    real column[3][3];
    real solution[3];
    real row[3];
    real det;
    real radius;
    real cosine;
    real angle;

    for (int i = 0; i < 3; i++) begin
      right[i] = 0.0;
      for (int j = 0; j < 3; j++) normal[i][j] = 0.0;
    end
    for (int n = 2; n < RING_SAMPLES; n++) begin
      row[0] = x[n-1];
      row[1] = x[n-2];
      row[2] = 1.0;
      for (int i = 0; i < 3; i++) begin
        right[i] += row[i] * x[n];
        for (int j = 0; j < 3; j++) normal[i][j] += row[i] * row[j];
      end
    end

    det = det3(normal);
    f0_hz = 0.0;
    q = 0.0;
    if (det == 0.0) return 0;
    for (int k = 0; k < 3; k++) begin
      column = normal;
      for (int i = 0; i < 3; i++) column[i][k] = right[i];
      solution[k] = det3(column) / det;
    end

    // take the pole pair of z^2 - a1 z - a2
    if (solution[1] >= 0.0) return 0;
    radius = $sqrt(-solution[1]);
    cosine = solution[0] / (2.0 * radius);
    if (radius >= 1.0 || cosine <= -1.0 || cosine >= 1.0) return 0;
    angle = $acos(cosine);
    f0_hz = angle * FS_HZ / (2.0 * 3.14159265358979);
    q = angle / (-2.0 * $ln(radius));
    return 1;
  endfunction

  // step the input after the release and fit the ringing
  task automatic ring(input real step_v, input string name, output real f0_hz);
    real samples[RING_SAMPLES];
    real q;
    real peak;

    @(negedge clk);
    vin = step_v;
    peak = 0.0;
    for (int n = 0; n < RING_SAMPLES; n++) begin
      @(posedge clk);
      #(PERIOD_NS - SAMPLE_BEFORE_NS);
      samples[n] = vout;
      if (vout > peak) peak = vout;
      if (-vout > peak) peak = -vout;
    end

    if (peak < MIN_RING_V) begin
      fail($sformatf("%s: the output does not ring, peak %0.2f mV", name, peak * 1e3));
      f0_hz = 0.0;
    end else if (!fit_ring(samples, f0_hz, q)) begin
      fail($sformatf("%s: the ringing gives no decaying pole pair", name));
      f0_hz = 0.0;
    end else begin
      $display("logic bench: %s: code %0d, f0 %0.4f MHz, Q %0.2f, peak %0.1f mV",
               name, trim, f0_hz / 1e6, q, peak * 1e3);
      if (f0_hz < F0_LOW_HZ || f0_hz > F0_HIGH_HZ)
        fail($sformatf("%s: f0 %0.4f MHz is not near 2.5 MHz", name, f0_hz / 1e6));
      if (q < MIN_Q)
        fail($sformatf("%s: Q %0.2f, the output barely rings", name, q));
    end
  endtask

  // wait for CLR to fall and check the clear
  task automatic expect_release(input int releases_before, input logic [4:0] code, input string name);
    int guard = 0;

    while (releases == releases_before && guard < 2 * CLEAR_CYCLES) begin
      @(posedge clk);
      #1;
      guard++;
    end
    if (releases == releases_before) begin
      fail($sformatf("%s: CLR did not fall within %0d cycles", name, 2 * CLEAR_CYCLES));
      return;
    end
    if (releases != releases_before + 1)
      fail($sformatf("%s: CLR fell %0d times in one clear", name, releases - releases_before));
    if (trim !== code)
      fail($sformatf("%s: code %0d after the clear, expected %0d", name, trim, code));
    if (vout > CLEARED_V || -vout > CLEARED_V)
      fail($sformatf("%s: output %0.3f mV at the release, not cleared", name, vout * 1e3));
    $display("logic bench: %s: CLR released after %0d cycles, code %0d", name, edges_since_start, trim);
  endtask

  int  mark;
  real f0_power_up;
  real f0_load;
  real f0_reset;

  initial begin
    // power up with code 21 on the pins and TRIM_LOAD low
    $display("logic bench: power-up with TRIM_IN = 21");
    trim_in = 5'd21;
    mark = releases;
    #230 rst_n = 1'b0;
    #1 if (clr !== 1'b1) fail("CLR did not rise with RST_N");
    #779 rst_n = 1'b1;
    expect_release(mark, 5'd21, "power-up");
    ring(STEP_V, "power-up", f0_power_up);

    // change the pins while the filter runs, then load code 9
    $display("logic bench: trim load of code 9 while the filter runs");
    trim_in = 5'd9;
    repeat (8) @(posedge clk);
    #1 if (trim !== 5'd21) fail($sformatf("code %0d follows TRIM_IN while CLR is low", trim));
    mark = releases;
    @(negedge clk) trim_load = 1'b1;
    @(negedge clk) trim_load = 1'b0;
    if (clr !== 1'b1) fail("CLR did not rise after TRIM_LOAD");
    vin = 0.0;

    // restart the count with a second pulse, and move the pins in the last clear cycle
    repeat (10) @(posedge clk);
    @(negedge clk) trim_load = 1'b1;
    @(negedge clk) trim_load = 1'b0;
    repeat (CLEAR_CYCLES - 1) @(posedge clk);
    @(negedge clk) trim_in = 5'd10;
    expect_release(mark, 5'd9, "trim load");
    ring(-STEP_V, "trim load", f0_load);

    // reset in the middle of the ringing
    $display("logic bench: reset in the middle of the ringing, TRIM_IN = 27");
    trim_in = 5'd27;
    @(negedge clk) vin = STEP_V;
    repeat (4) @(posedge clk);
    if (vout < MIN_RING_V && -vout < MIN_RING_V)
      fail($sformatf("output %0.3f mV before the reset, not ringing", vout * 1e3));
    mark = releases;
    #37 rst_n = 1'b0;
    #1 if (clr !== 1'b1) fail("CLR did not rise with RST_N in the middle of the ringing");
    vin = 0.0;
    repeat (3) @(posedge clk);
    #29 rst_n = 1'b1;
    expect_release(mark, 5'd27, "reset");
    ring(STEP_V, "reset", f0_reset);

    // check that f0 rises with the code
    if (!(f0_load < f0_power_up && f0_power_up < f0_reset))
      fail($sformatf("f0 does not rise with the code: %0.4f, %0.4f, %0.4f MHz at codes 9, 21, 27",
                     f0_load / 1e6, f0_power_up / 1e6, f0_reset / 1e6));
    if (releases != 3)
      fail($sformatf("%0d releases of CLR, expected 3", releases));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
