// Sequencer bench around the real-number model

`timescale 1ns / 1ps

module timarc_seq_bench;

  localparam real LSB = 1.6 / 1024.0;
  localparam int FIRST_TRACK = 22;
  localparam int FIRST_VALID = 62;
  localparam int CONVERSION = 40;
  localparam logic [17:0] IDLE_LEVEL = 18'b001000000011010101;
  localparam int MAX_INPUTS = 64;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic [4:0] trim = 5'd16;
  real vin = 0.0;
  logic [9:0] code;
  logic valid;

  string current_case = "start";
  int failures = 0;
  int checks = 0;
  int conversions_checked = 0;
  real inputs [MAX_INPUTS];
  int input_count;

  // Monitor state
  int since_enable = 0;
  int since_valid = 0;
  logic seen_valid = 1'b0;
  logic valid_before = 1'b0;
  logic [9:0] held_code = '0;
  logic [4:0] registered_trim = 5'd16;
  logic [31:0] random_state = 32'd12345;

  timarc_model dut (.clk, .rst_n, .en, .trim, .vin, .code, .valid);

  // Run the clock while clock_on is set; it always stops low after a whole period
  initial begin
    forever begin
      wait (clock_on);
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
  end

  task automatic check(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s at %0.1f ns", current_case, what, $realtime);
    end
  endtask

  // Ideal code of an input at a trim code, with the ideal model's quarter-LSB offset of the 1.5-bit stages
  // Code c spans -0.8 V + (c - 0.25) LSB to -0.8 V + (c + 0.75) LSB, and each trim step adds 0.5 LSB.
  function automatic int ideal_code(input real volts, input int trim_code);
    real position;
    int result;
    position = (volts + 0.8) / LSB + 0.25 + (trim_code - 16) * 0.5;
    result = int'($floor(position));
    if (result < 0) result = 0;
    if (result > 1023) result = 1023;
    return result;
  endfunction

  // Refuse a test input within 0.05 LSB of a code edge, where the ideal code is not defined by the test
  function automatic logic clear_of_edges(input real volts, input int trim_code);
    real position;
    position = (volts + 0.8) / LSB + 0.25 + (trim_code - 16) * 0.5;
    return position - $floor(position) > 0.05 && position - $floor(position) < 0.95;
  endfunction

  // Start the monitor afresh whenever the sequencer is cleared, with or without a clock edge
  always @(negedge en or negedge rst_n) begin
    since_enable = 0;
    seen_valid = 1'b0;
    valid_before = 1'b0;
    #1 held_code = code;
  end

  // Watch every period: valid timing, held code, idle levels and the trim DAC
  always @(posedge clk) begin
    int phase;
    logic [4:0] expected_dac;
    #1;
    if (!(rst_n && en)) begin
      check(!valid, "valid high while cleared");
      since_enable = 0;
      seen_valid = 1'b0;
      valid_before = 1'b0;
      held_code = code;
    end else begin
      since_enable++;
      since_valid++;
      if (since_enable >= FIRST_TRACK && (since_enable - FIRST_TRACK) % CONVERSION == 0) registered_trim = trim;
      phase = since_enable < FIRST_TRACK ? -1 : (since_enable - FIRST_TRACK) % CONVERSION;
      if (valid) begin
        check(!valid_before, "valid high for more than one period");
        if (seen_valid)
          check(since_valid == CONVERSION, $sformatf("valid %0d periods after the one before, expected %0d",
                                                      since_valid, CONVERSION));
        else
          check(since_enable == FIRST_VALID, $sformatf("first valid at edge %0d after en rose, expected %0d",
                                                        since_enable, FIRST_VALID));
        seen_valid = 1'b1;
        since_valid = 0;
        held_code = code;
      end else begin
        check(code === held_code, $sformatf("code moved from %0d to %0d without valid", held_code, code));
      end
      valid_before = valid;

      // Idle levels in the start-up wait, and the trim DAC from hold to the last D phase
      if (phase < 0) check(dut.sequencer.level === IDLE_LEVEL && !dut.sequencer.strobe_en,
                           $sformatf("switch levels %b in the start-up wait", dut.sequencer.level));
      expected_dac = phase >= 3 ? registered_trim : 5'd16;
      check(dut.sequencer.trim_dac === expected_dac, $sformatf("trim DAC at %0d in phase %0d, expected %0d",
                                                                dut.sequencer.trim_dac, phase, expected_dac));
    end
  end

  // Wait for the next valid, at most a little over one start-up and conversion
  task automatic wait_valid(output logic found);
    int periods;
    periods = 0;
    found = 1'b0;
    while (!found && periods < FIRST_VALID + 10) begin
      @(posedge clk);
      #1;
      periods++;
      found = valid;
    end
    check(found, "no valid");
  endtask

  // Convert inputs[0:count-1] back to back, the first already applied, at the given trim pins
  task automatic convert_all(input int count, input int trim_code);
    logic found;
    for (int i = 0; i < count; i++) begin
      wait_valid(found);
      if (!found) return;
      check(clear_of_edges(inputs[i], trim_code), $sformatf("test input %.6f V lies on a code edge", inputs[i]));
      check(int'(code) == ideal_code(inputs[i], trim_code), $sformatf("code %0d for %.6f V at trim %0d, expected %0d",
                                                                 code, inputs[i], trim_code,
                                                                 ideal_code(inputs[i], trim_code)));
      conversions_checked++;
      if (i + 1 < count) vin = inputs[i + 1];
    end
  endtask

  // Draw the next pseudo-random number, from a fixed seed
  function automatic int next_random(input int range);
    random_state = random_state * 32'd1664525 + 32'd1013904223;
    return int'({8'd0, random_state[31:8]}) % range;
  endfunction

  task automatic add_input(input real volts);
    inputs[input_count] = volts;
    input_count++;
  endtask

  task automatic check_idle(input string when);
    check(dut.sequencer.level === IDLE_LEVEL, $sformatf("switch levels %b %s", dut.sequencer.level, when));
    check(!dut.sequencer.strobe_en && !dut.sequencer.cm_clock && !valid, $sformatf("strobe, common-mode clock or valid high %s", when));
    check(dut.sequencer.trim_dac === 5'd16, $sformatf("trim DAC at %0d %s", dut.sequencer.trim_dac, when));
  endtask

  initial begin
    logic found;
    real trim_input;

    // Reset with the clock running
    $display("seq_bench: reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // DC inputs: both ends, around each comparator threshold and around zero
    current_case = "dc_codes";
    $display("seq_bench: case %s from %0.1f ns", current_case, $realtime);
    input_count = 0;
    add_input(-0.85);  add_input(-0.7995); add_input(-0.7985);
    add_input(0.7975); add_input(0.799);   add_input(0.85);
    add_input(0.199);  add_input(0.1999);  add_input(0.2);  add_input(0.2001);  add_input(0.201);
    add_input(-0.201); add_input(-0.2001); add_input(-0.2); add_input(-0.1999); add_input(-0.199);
    add_input(-0.0008); add_input(-0.0002); add_input(0.0); add_input(0.0008);
    vin = inputs[0];
    @(negedge clk);
    en = 1'b1;
    convert_all(input_count, 16);

    // Back-to-back conversions of changing inputs, each at the middle of a random code
    current_case = "back_to_back";
    $display("seq_bench: case %s from %0.1f ns", current_case, $realtime);
    input_count = 0;
    for (int i = 0; i < 12; i++) add_input(-0.8 + (next_random(1024) + 0.25) * LSB);
    vin = inputs[0];
    convert_all(input_count, 16);

    // R13: trim pins moved mid-conversion reach the DAC only at the next conversion's hold
    current_case = "trim_register";
    $display("seq_bench: case %s from %0.1f ns", current_case, $realtime);
    trim_input = -0.8 + 300.1 * LSB;
    input_count = 0;
    add_input(trim_input);
    vin = trim_input;
    repeat (20) @(negedge clk);
    trim = 5'd31;
    convert_all(1, 16);
    repeat (20) @(negedge clk);
    trim = 5'd0;
    convert_all(1, 31);
    @(negedge clk);
    trim = 5'd16;
    convert_all(1, 0);
    convert_all(1, 16);

    // en low in the middle of a conversion: no valid from it, idle levels, and a clean restart
    current_case = "en_low_mid_conversion";
    $display("seq_bench: case %s from %0.1f ns", current_case, $realtime);
    repeat (25) @(negedge clk);
    #10 en = 1'b0;
    #1 check_idle("right after en fell");
    repeat (30) begin
      @(negedge clk);
      check_idle("with en low and the clock running");
    end
    input_count = 0;
    add_input(-0.8 + 700.5 * LSB);
    add_input(-0.8 + 90.5 * LSB);
    vin = inputs[0];
    en = 1'b1;
    convert_all(input_count, 16);

    // R4: clock stopped, en low, then the clock and en back on one edge
    current_case = "restart_stopped_clock";
    $display("seq_bench: case %s from %0.1f ns", current_case, $realtime);
    repeat (17) @(negedge clk);
    clock_on = 1'b0;
    #200 en = 1'b0;
    #1 check_idle("with the clock stopped and en low");
    input_count = 0;
    add_input(-0.8 + 1001.5 * LSB);
    add_input(-0.8 + 3.5 * LSB);
    vin = inputs[0];
    #500;
    check_idle("after 0.5 us with the clock stopped");

    // Raise en 1 ns ahead of the first rising edge, so that the first edge takes it in every simulator
    clock_on = 1'b1;
    #49 en = 1'b1;
    convert_all(input_count, 16);

    // Leave the monitor its last period before the summary
    #20;
    $display("seq_bench: %0d conversions checked, %0d checks", conversions_checked, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
