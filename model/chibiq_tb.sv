// CHIBIQ model testbench: step or tone record

`timescale 1ns / 1ps

module chibiq_tb;

  localparam real PERIOD_NS = 100.0;

  logic       clk;
  logic       clr = 1'b1;
  logic [4:0] trim = 5'd16;
  real        vin;
  real        vout;

  string record;
  int    handle;
  int    code = 16;
  real   stop_us = 2.01;
  real   clear_us = 0.5;
  real   step_v = 0.0;
  real   step_us = 0.53;
  real   tone_v = 0.0;
  real   tone_hz = 2.51e6;
  real   tone_us = 0.6;

  chibiq_model dut (.clk(clk), .clr(clr), .trim(trim), .vin(vin), .vout(vout));

  // Input at the next sampling instant, the falling clock edge
  function automatic real input_at(input real time_ns);
    real value = 0.0;
    if (time_ns >= step_us * 1e3) value = value + step_v;
    if (time_ns >= tone_us * 1e3)
      value = value + tone_v * $sin(2.0 * 3.14159265358979 * tone_hz * (time_ns - tone_us * 1e3) * 1e-9);
    return value;
  endfunction

  initial begin
    if (!$value$plusargs("record=%s", record)) $fatal(1, "chibiq_tb: no +record=FILE");
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("clear_us=%f", clear_us));
    void'($value$plusargs("step_v=%f", step_v));
    void'($value$plusargs("step_us=%f", step_us));
    void'($value$plusargs("tone_v=%f", tone_v));
    void'($value$plusargs("tone_hz=%f", tone_hz));
    void'($value$plusargs("tone_us=%f", tone_us));
    void'($value$plusargs("trim=%d", code));
    if (code < 0 || code > 31) $fatal(1, "chibiq_tb: trim code %0d is outside 0 to 31", code);
    trim = 5'(code);

    handle = $fopen(record, "w");
    if (handle == 0) $fatal(1, "chibiq_tb: cannot write %s", record);
    $fwrite(handle, "# time_s vout_v\n");
    $display("chibiq_tb: code %0d, step %g V at %g us, tone %g V at %g Hz, until %g us",
             code, step_v, step_us, tone_v, tone_hz, stop_us);
  end

  // Run the clock, rising at time 0 like the transistor benches
  always begin
    clk = 1'b1;
    #(PERIOD_NS / 2.0);
    clk = 1'b0;
    #(PERIOD_NS / 2.0);
  end

  // Release the clear just after a rising edge, so the next p1 integrates
  initial begin
    forever begin
      @(posedge clk);
      if ($realtime >= clear_us * 1e3 - 0.5) break;
    end
    #1;
    clr = 1'b0;
  end

  // Set the input for the coming falling edge and write the output of the p2 that ended
  always @(posedge clk) begin
    vin = input_at($realtime + PERIOD_NS / 2.0);
    #1;
    $fwrite(handle, "%.6e %.12e\n", ($realtime - 1.0) * 1e-9, vout);
    if ($realtime >= stop_us * 1e3) begin
      $fclose(handle);
      $finish;
    end
  end

endmodule
