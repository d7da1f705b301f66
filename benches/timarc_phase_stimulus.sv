// Switch levels of the MDAC block benches, from the sequencer

`timescale 1ns / 1ps

module timarc_phase_stimulus;

  localparam int MAX_PERIODS = 2000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic cmp_high = 1'b0;
  logic cmp_low = 1'b1;
  logic [4:0] trim = 5'd16;
  logic [17:0] level;
  logic cm_clock, strobe_en, valid;
  logic [4:0] trim_dac;
  logic [9:0] code;

  string decisions;
  int idle = 0;
  int cycles = 1;
  int trim_code = 16;
  int window;
  int periods = 0;
  int conversion = -1;
  int first_running = -1;
  int written = 0;

  logic [17:0] levels [MAX_PERIODS];
  logic cm_clocks [MAX_PERIODS];
  logic strobes [MAX_PERIODS];
  logic [4:0] trim_codes [MAX_PERIODS];
  logic runs [MAX_PERIODS];
  logic [5:0] phases [MAX_PERIODS];
  byte marks [MAX_PERIODS];
  int conversions [MAX_PERIODS];

  timarc_sequencer dut (.*);

  always #50 clk = ~clk;

  // Force the comparators to one decision: + both high, 0 split, - both low
  task automatic force_decision(input byte mark);
    cmp_high = mark == "+";
    cmp_low = mark != "-";
  endtask

  // Write one logged period
  task automatic write_period(input int k);
    string phase;
    phase = "idle";
    if (runs[k]) phase = $sformatf("%0d", phases[k]);
    $display("period %0d phase %s level %b cm_clock %b strobe_en %b trim_dac %b decision %c",
             written, phase, levels[k], cm_clocks[k], strobes[k], trim_codes[k], marks[k]);
    written++;
  endtask

  initial begin
    // Read the run from the plusargs
    if (!$value$plusargs("decisions=%s", decisions)) $fatal(1, "phase_stimulus: no +decisions=");
    void'($value$plusargs("idle=%d", idle));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("trim=%d", trim_code));
    if (decisions.len() == 0) $fatal(1, "phase_stimulus: +decisions= is empty");
    for (int i = 0; i < decisions.len(); i++)
      if (decisions[i] != "+" && decisions[i] != "0" && decisions[i] != "-")
        $fatal(1, "phase_stimulus: decision %c is not +, 0 or -", decisions[i]);
    if (cycles < 1 || cycles > 9) $fatal(1, "phase_stimulus: cycles %0d outside 1 to 9", cycles);
    if (idle < 0 || idle > 19) $fatal(1, "phase_stimulus: idle %0d outside 0 to 19", idle);
    if (trim_code < 0 || trim_code > 31) $fatal(1, "phase_stimulus: trim %0d outside 0 to 31", trim_code);
    window = 4 + 4 * cycles;
    trim = trim_code[4:0];
    force_decision(decisions[0]);
    $display("# timarc_phase_stimulus decisions=%s idle=%0d cycles=%0d trim=%0d", decisions, idle, cycles,
             trim_code);

    // Raise en with the clock running
    @(negedge clk);
    en = 1'b1;

    // Record every period at mid-period until the last window is complete
    forever begin
      @(negedge clk);
      if (periods == MAX_PERIODS) $fatal(1, "phase_stimulus: no end within %0d periods", MAX_PERIODS);
      if (dut.running && dut.phase == 6'd0) begin
        conversion++;
        if (conversion < decisions.len()) force_decision(decisions[conversion]);
      end
      if (dut.running && first_running < 0) first_running = periods;
      levels[periods] = level;
      cm_clocks[periods] = cm_clock;
      strobes[periods] = strobe_en;
      trim_codes[periods] = trim_dac;
      runs[periods] = dut.running;
      phases[periods] = dut.phase;
      marks[periods] = decisions[conversion < 0 ? 0 : conversion];
      conversions[periods] = conversion;
      periods++;
      if (conversion == decisions.len() - 1 && dut.phase == window - 1) break;
    end

    // Write the idle periods ahead of the first track, then each conversion's window
    // The idle periods must lie in the start-up wait, where the common-mode clock already toggles.
    if (first_running < idle) $fatal(1, "phase_stimulus: only %0d idle periods", first_running);
    for (int k = first_running - idle; k < first_running; k++) begin
      if (runs[k] || cm_clocks[k] == cm_clocks[k + 1])
        $fatal(1, "phase_stimulus: period %0d is not a start-up period", k);
      write_period(k);
    end
    for (int k = first_running; k < periods; k++)
      if (phases[k] < window) write_period(k);
    $display("periods %0d", written);
    $finish;
  end

endmodule
