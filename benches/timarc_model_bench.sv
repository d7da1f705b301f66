// Timarc model bench: DC inputs, coherent sine, ramp and the production trim search

`timescale 1ns / 1ps

module timarc_model_bench;

  localparam real LSB = 1.6 / 1024.0;
  localparam int MAX_INPUTS = 64;
  localparam int SEARCH_AVERAGE = 32;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [4:0] trim = 5'd16;
  real        vin = 0.0;
  logic [9:0] code;
  logic       valid;

  string  job;
  string  codes_path;
  string  inputs_path;
  integer count;
  integer stop;
  integer cycles;
  integer trim_given;
  real    amplitude;
  real    inputs [MAX_INPUTS];
  integer codes_file;
  integer inputs_file;
  integer index;
  integer bit_index;
  integer total;
  real    average;
  real    next_average;
  real    value;

  timarc_model dut (.clk, .rst_n, .en, .trim, .vin, .code, .valid);

  always #50 clk = ~clk;

  // Input of conversion number n
  function automatic real input_of(input integer n);
    if (job == "sine")
      return amplitude * $sin(6.283185307179586 * real'(cycles) * real'(n) / real'(count));
    if (job == "ramp")
      return amplitude * (2.0 * (real'(n) + 0.5) / real'(count) - 1.0);
    if (job == "dc")
      return inputs[n];
    return 0.0;
  endfunction

  // Wait for the next code; the input of the conversion after it is set at once
  task automatic next_code(input real next_input, output integer result);
    do @(posedge clk); while (!valid);
    result = code;
    vin = next_input;
  endtask

  // Convert a forced zero at one trim code and average the codes
  task automatic average_zero(input logic [4:0] trial, output real mean);
    integer sum, result;
    trim = trial;
    // The code is taken at the start of track, so the conversion under way keeps the old one
    next_code(0.0, result);
    next_code(0.0, result);
    sum = 0;
    for (int n = 0; n < SEARCH_AVERAGE; n++) begin
      next_code(0.0, result);
      sum += result;
    end
    mean = real'(sum) / real'(SEARCH_AVERAGE);
  endtask

  initial begin
    if (!$value$plusargs("job=%s", job)) $fatal(1, "model bench: no +job");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model bench: no +codes");
    if (!$value$plusargs("count=%d", count)) count = 0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
    if (!$value$plusargs("stop=%d", stop)) stop = 0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if ($value$plusargs("trim=%d", trim_given)) trim = trim_given[4:0];

    // Read the DC inputs
    if (job == "dc") begin
      if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model bench: no +inputs");
      inputs_file = $fopen(inputs_path, "r");
      if (inputs_file == 0) $fatal(1, "model bench: cannot open %s", inputs_path);
      count = 0;
      while (count < MAX_INPUTS && $fscanf(inputs_file, "%f", value) == 1) begin
        inputs[count] = value;
        count++;
      end
      $fclose(inputs_file);
    end
    if (job != "search" && count < 1) $fatal(1, "model bench: no conversions asked for");

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model bench: cannot open %s", codes_path);

    // Power up as the tester does: reset, then en with the clock running
    vin = input_of(0);
    #120 rst_n = 1'b1;
    #200 en = 1'b1;

    if (job == "search") begin
      // Binary-search the trim pins on the average code of a forced zero
      logic [4:0] found;
      found = 5'd0;
      for (bit_index = 4; bit_index >= 0; bit_index--) begin
        average_zero(found | (5'd1 << bit_index), average);
        $fdisplay(codes_file, "step %0d %0.4f", found | (5'd1 << bit_index), average);
        if (average <= 511.5) found = found | (5'd1 << bit_index);
      end

      // Round: keep the next code up where its average lies nearer the transition
      average_zero(found, average);
      if (found != 5'd31) begin
        average_zero(found + 5'd1, next_average);
        $fdisplay(codes_file, "step %0d %0.4f", found + 5'd1, next_average);
        if (next_average - 511.5 < 511.5 - average) begin
          found = found + 5'd1;
          average = next_average;
        end
      end
      $fdisplay(codes_file, "found %0d %0.4f", found, average);
    end else begin
      // Convert each input once, in order, or the first ones of the record
      if (stop < 1 || stop > count) stop = count;
      for (index = 0; index < stop; index++) begin
        next_code(input_of(index + 1), total);
        $fdisplay(codes_file, "%0d", total);
      end
    end
    $fclose(codes_file);
    $display("model bench: %s done", job);
    $finish;
  end

endmodule
