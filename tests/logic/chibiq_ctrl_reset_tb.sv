// CHIBIQ control logic reset test

`timescale 1ns / 1ps

module chibiq_ctrl_reset_tb;

  localparam real HALF_PERIOD_NS = 50.0;

  logic       clk;
  logic       rst_n;
  logic       trim_load;
  logic [4:0] trim_in;
  logic       clr;
  logic [4:0] trim;

  int failures = 0;
  int checks = 0;
  bit armed = 0;
  bit clock_on = 0;

  chibiq_ctrl dut (
    .CLK      (clk),
    .RST_N    (rst_n),
    .TRIM_LOAD(trim_load),
    .TRIM_IN  (trim_in),
    .CLR      (clr),
    .TRIM     (trim)
  );

  // run the clock only when asked
  initial clk = 1'b0;
  always begin
    wait (clock_on);
    #(HALF_PERIOD_NS) clk = ~clk;
  end

  // check every output each quarter nanosecond once RST_N has been asserted
  // The sampler sits between the 1 ns grid that the stimulus uses, so it never
  // races an input change.
  initial begin
    #0.125;
    forever begin
      if (armed) begin
        checks++;
        if ($isunknown(clr) || $isunknown(trim)) begin
          failures++;
          if (failures <= 10)
            $display("FAIL at %0.3f ns: CLR = %b, TRIM = %b", $realtime, clr, trim);
        end
      end
      #0.25;
    end
  end

  task automatic expect_state(input logic clr_expected, input logic [4:0] trim_expected, input string where);
    if (clr !== clr_expected || trim !== trim_expected) begin
      failures++;
      $display("FAIL %s: CLR = %b, TRIM = %b, expected %b and %b", where, clr, trim, clr_expected, trim_expected);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  initial begin
    // hold every input unknown, then assert RST_N with the clock stopped
    clk = 1'b0;
    rst_n = 1'bx;
    trim_load = 1'bx;
    trim_in = 5'bx;
    #10 rst_n = 1'b0;
    #0.5 armed = 1;
    $display("reset test: RST_N asserted at 10 ns, clock stopped, other inputs unknown");
    #200 expect_state(1'b1, 5'd16, "before the first clock edge");

    // clock the register in reset with unknown inputs
    $display("reset test: clock running in reset, inputs unknown");
    clock_on = 1;
    cycles(5);
    expect_state(1'b1, 5'd16, "after 5 clock edges in reset");

    // release and run through the clear
    trim_in = 5'b01010;
    trim_load = 1'b0;
    #23 rst_n = 1'b1;
    $display("reset test: RST_N released, code 10");
    cycles(40);
    expect_state(1'b0, 5'd10, "40 cycles after the release");

    // pulse RST_N for 2 ns between edges
    $display("reset test: 2 ns reset pulse between edges");
    #17 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    #1 expect_state(1'b1, 5'd16, "just after the reset pulse");
    cycles(40);
    expect_state(1'b0, 5'd10, "40 cycles after the reset pulse");

    // assert RST_N on a clock edge and release it on another
    $display("reset test: RST_N asserted and released on clock edges");
    @(posedge clk) rst_n = 1'b0;
    cycles(3);
    @(posedge clk) rst_n = 1'b1;
    cycles(40);
    expect_state(1'b0, 5'd10, "40 cycles after an edge-aligned reset");

    // restart the clear from TRIM_LOAD, then reset in the middle of it
    $display("reset test: reset in the middle of a TRIM_LOAD clear");
    trim_in = 5'b10101;
    @(negedge clk) trim_load = 1'b1;
    @(negedge clk) trim_load = 1'b0;
    cycles(10);
    #13 rst_n = 1'b0;
    cycles(2);
    #29 rst_n = 1'b1;
    cycles(40);
    expect_state(1'b0, 5'd21, "40 cycles after a reset during a clear");

    // stop the clock in reset
    $display("reset test: clock stopped in reset");
    clock_on = 0;
    #7 rst_n = 1'b0;
    #300 expect_state(1'b1, 5'd16, "in reset with the clock stopped");

    $display("reset test: %0d samples checked", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
