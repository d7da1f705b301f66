// Sequencer trim register

`timescale 1ns / 1ps

module tb_trim;

  localparam int FIRST_TRACK = 22;
  localparam int CONVERSION = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic cmp_high = 1'b0;
  logic cmp_low = 1'b1;
  logic [4:0] trim = 5'd3;
  logic [17:0] level;
  logic cm_clock, strobe_en, valid;
  logic [4:0] trim_dac;
  logic [9:0] code;
  integer failures = 0;
  integer checks = 0;
  integer edges = 0;
  logic [4:0] sampled = 5'd16;

  timarc_sequencer dut (.*);

  always #50 clk = ~clk;

  task automatic check(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // Count edges since en rose, and note the pins at each track start
  always @(posedge clk) begin
    if (en) begin
      edges = edges + 1;
      if (edges >= FIRST_TRACK && (edges - FIRST_TRACK) % CONVERSION == 0) sampled = trim;
    end
  end

  // Compare the DAC code with the pins noted at the last track start
  always @(negedge clk) begin
    int p;
    logic [4:0] expected;
    if (en) begin
      p = edges < FIRST_TRACK ? -1 : (edges - FIRST_TRACK) % CONVERSION;
      expected = (p >= 3) ? sampled : 5'd16;
      check(trim_dac === expected, $sformatf("trim_dac %0d in period %0d, expected %0d", trim_dac, p, expected));
    end else begin
      check(trim_dac === 5'd16, $sformatf("trim_dac %0d with en low, expected 16", trim_dac));
    end
  end

  // Change the pins at the negative edge after the given edge count
  task automatic set_trim_after(input int edge_count, input logic [4:0] value);
    while (edges < edge_count) @(negedge clk);
    trim = value;
    $display("trim pins %0d after edge %0d", value, edges);
  endtask

  initial begin
    @(negedge clk);
    en = 1'b1;

    // Move the pins in the start-up wait, then mid-conversion
    set_trim_after(10, 5'd7);
    set_trim_after(FIRST_TRACK + 20, 5'd27);
    set_trim_after(FIRST_TRACK + CONVERSION + 1, 5'd0);
    set_trim_after(FIRST_TRACK + 2 * CONVERSION - 1, 5'd31);
    set_trim_after(FIRST_TRACK + 3 * CONVERSION + 3, 5'd12);
    set_trim_after(FIRST_TRACK + 3 * CONVERSION + 30, 5'd5);

    // Lower en mid-conversion, then restart with new pins
    @(negedge clk);
    #10 en = 1'b0;
    #5;
    check(dut.trim_held === 5'd16, "trim register cleared by en low");
    edges = 0;
    sampled = 5'd16;
    repeat (3) @(negedge clk);
    trim = 5'd21;
    en = 1'b1;
    set_trim_after(FIRST_TRACK + 5, 5'd9);
    set_trim_after(FIRST_TRACK + CONVERSION + 10, 5'd9);

    // Reset clears the register as well
    @(negedge clk);
    #10 rst_n = 1'b0;
    #5;
    check(dut.trim_held === 5'd16, "trim register cleared by reset");
    check(trim_dac === 5'd16, "trim DAC at rest in reset");

    $display("%0d checks, %0d failures", checks, failures);
    $display("%s", failures == 0 && checks > 200 ? "PASS" : "FAIL");
    $finish;
  end

endmodule
