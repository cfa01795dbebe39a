// CHIBIQ clear and trim control

module chibiq_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TRIM_LOAD,
  input  logic [4:0] TRIM_IN,
  output logic       CLR,
  output logic [4:0] TRIM
);

  localparam int CLEAR_CYCLES = 32;
  localparam int SYNC_STAGES = 2;
  localparam logic [4:0] MID_CODE = 5'd16;

  logic [SYNC_STAGES-1:0] reset_sync;
  logic                   reset_n;
  logic [4:0]             count;
  logic                   last;

  // synchronise the release of RST_N
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= '0;
    else        reset_sync <= {reset_sync[SYNC_STAGES-2:0], 1'b1};
  end

  assign reset_n = reset_sync[SYNC_STAGES-1];
  assign last = (count == 5'(CLEAR_CYCLES - 1));

  // count the clear cycles
  // The count leaves reset at SYNC_STAGES, because the synchroniser has already
  // spent that many of the cycles since RST_N rose.
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      CLR   <= 1'b1;
      count <= 5'(SYNC_STAGES);
    end else if (TRIM_LOAD) begin
      CLR   <= 1'b1;
      count <= '0;
    end else if (CLR) begin
      CLR   <= !last;
      count <= count + 5'd1;
    end
  end

  // load the code while cleared
  // The last edge of the clear does not load, so the code settles a whole period
  // before CLR falls and never moves on the edge that releases the integrators.
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n)          TRIM <= MID_CODE;
    else if (CLR && !last) TRIM <= TRIM_IN;
  end

endmodule
