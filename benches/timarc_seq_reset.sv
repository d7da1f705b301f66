// Sequencer reset test

`timescale 1ns / 1ps

// One sequencer from power-up, cleared by rst_n or by en, with its clock running or stopped
module timarc_seq_reset_case #(
    parameter string NAME = "case",
    parameter bit CLEAR_BY_EN = 1'b0,
    parameter bit CLOCK_STOPPED = 1'b0
) (
    output int unknown,
    output int points,
    output bit done
);

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic cmp_high = 1'bx;
  logic cmp_low = 1'bx;
  logic [4:0] trim = 5'bx;
  logic [17:0] level;
  logic cm_clock, strobe_en, valid;
  logic [4:0] trim_dac;
  logic [9:0] code;
  int periods = 0;

  // Periods after the release at which the outputs are read, around the start-up wait and the first valid
  int after [17] = '{1, 2, 3, 4, 10, 21, 22, 23, 25, 26, 40, 61, 62, 63, 64, 100, 110};

  timarc_sequencer dut (.*);

  initial begin
    unknown = 0;
    points = 0;
    done = 1'b0;
  end

  always #50 if (clock_on) clk = ~clk;
  always @(posedge clk) periods <= periods + 1;

  // Vary the decisions from period to period
  always @(negedge clk) if (rst_n === 1'b1 && en === 1'b1) begin
    cmp_high = periods % 3 == 0;
    cmp_low = periods % 5 != 0;
  end

  // Count the output bits that are x or z
  task automatic look(input string when);
    logic [35:0] outputs;
    int count;
    outputs = {level, cm_clock, strobe_en, trim_dac, code, valid};
    count = 0;
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    unknown += count;
    points++;
    if (count != 0) $display("%s: %0d unknown output bits %s at %0t ns (level %b code %b)", NAME, count, when,
                             $time / 1000, level, code);
  endtask

  // Hold the sequencer clear for a few periods, the clock running or stopped
  task automatic hold_clear(input string when);
    #1;
    cmp_high = 1'b0;
    cmp_low = 1'b1;
    trim = 5'd9;
    if (CLEAR_BY_EN) begin
      rst_n = 1'b1;
      en = 1'b0;
    end else begin
      rst_n = 1'b0;
      en = 1'b1;
    end
    clock_on = !CLOCK_STOPPED;
    #1 look({"as the clear is applied ", when});
    #450 look({"with the clear held ", when});
  endtask

  // Release the clear, start the clock, and look at several points
  task automatic release_and_run(input string when);
    int periods_run;
    periods_run = 0;
    if (CLEAR_BY_EN) en = 1'b1;
    else rst_n = 1'b1;
    #1 look({"at the release ", when});
    #200;
    if (!clock_on) begin
      clock_on = 1'b1;
      #1 look({"as the clock starts ", when});
    end
    foreach (after[i]) begin
      while (periods_run < after[i]) begin
        @(negedge clk);
        periods_run++;
      end
      look($sformatf("%0d periods after the release %s", after[i], when));
    end
  endtask

  initial begin
    hold_clear("from power-up");
    release_and_run("from power-up");

    // Clear again in the middle of a conversion
    repeat (17) @(posedge clk);
    #20;
    clock_on = 1'b0;
    #100;
    hold_clear("mid-conversion");
    release_and_run("mid-conversion");
    done = 1'b1;
  end

endmodule

module timarc_seq_reset;

  int unknown [4];
  int points [4];
  bit done [4];
  int total_unknown;
  int total_points;

  timarc_seq_reset_case #(.NAME("rst_n low, clock running"), .CLEAR_BY_EN(0), .CLOCK_STOPPED(0))
      reset_running (.unknown(unknown[0]), .points(points[0]), .done(done[0]));
  timarc_seq_reset_case #(.NAME("rst_n low, clock stopped"), .CLEAR_BY_EN(0), .CLOCK_STOPPED(1))
      reset_stopped (.unknown(unknown[1]), .points(points[1]), .done(done[1]));
  timarc_seq_reset_case #(.NAME("en low, clock running"), .CLEAR_BY_EN(1), .CLOCK_STOPPED(0))
      enable_running (.unknown(unknown[2]), .points(points[2]), .done(done[2]));
  timarc_seq_reset_case #(.NAME("en low, clock stopped"), .CLEAR_BY_EN(1), .CLOCK_STOPPED(1))
      enable_stopped (.unknown(unknown[3]), .points(points[3]), .done(done[3]));

  initial begin
    wait (done[0] && done[1] && done[2] && done[3]);
    total_unknown = 0;
    total_points = 0;
    foreach (unknown[i]) begin
      total_unknown += unknown[i];
      total_points += points[i];
    end
    $display("seq_reset: rst_n low, clock running: %0d unknown bits at %0d points", unknown[0], points[0]);
    $display("seq_reset: rst_n low, clock stopped: %0d unknown bits at %0d points", unknown[1], points[1]);
    $display("seq_reset: en low, clock running: %0d unknown bits at %0d points", unknown[2], points[2]);
    $display("seq_reset: en low, clock stopped: %0d unknown bits at %0d points", unknown[3], points[3]);
    $display("seq_reset: %0d points of 36 output bits", total_points);
    $display("unknown_outputs = %0d", total_unknown);
    $finish;
  end

endmodule
