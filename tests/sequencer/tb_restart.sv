// Sequencer restart from a stopped clock

`timescale 1ns / 1ps

module tb_restart;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic cmp_high = 1'b1;
  logic cmp_low = 1'b1;
  logic [4:0] trim = 5'd3;
  logic [17:0] level;
  logic cm_clock, strobe_en, valid;
  logic [4:0] trim_dac;
  logic [9:0] code;
  integer failures = 0;
  integer edges = 0;
  integer first_valid = -1;

  timarc_sequencer dut (.*);

  always #50 if (clock_on) clk = ~clk;
  always @(posedge clk) edges <= edges + 1;

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // Record the first valid after the restart
  always @(posedge clk) if (valid && first_valid < 0 && edges > 0) first_valid = edges;

  initial begin
    // Run one burst partway into a conversion
    #20 en = 1'b1;
    repeat (40) @(posedge clk);

    // Stop the clock low, then lower en
    @(negedge clk);
    clock_on = 1'b0;
    #200 en = 1'b0;
    #10;
    check(level == 18'b001000000011010101, "idle switch levels with en low");
    check(!strobe_en && !valid, "strobe and valid low with en low");
    check(trim_dac == 5'd16, "trim DAC at rest with en low");

    // Restart the clock and raise en on one edge
    #500;
    edges = 0;
    first_valid = -1;
    en = 1'b1;
    clock_on = 1'b1;
    clk = 1'b1;
    repeat (70) @(posedge clk);

    // Edges 1 and 2 fill the synchronizer, 3 to 21 step the start-up count, 22 starts the first
    // track period, and 62 ends that 40-period conversion
    check(first_valid == 62, $sformatf("first valid at edge %0d, expected 62", first_valid));
    check(code == 10'd1023, $sformatf("all-high decisions give code %0d, expected 1023", code));
    $display("%0d failures", failures);
    $display("%s", failures == 0 ? "PASS" : "FAIL");
    $finish;
  end

endmodule
