// Timarc conversion sequencer

`timescale 1ns / 1ps

module timarc_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        cmp_high,
    input  logic        cmp_low,
    input  logic [4:0]  trim,
    output logic [17:0] level,
    output logic        cm_clock,
    output logic        strobe_en,
    output logic [4:0]  trim_dac,
    output logic [9:0]  code,
    output logic        valid
);

  // Switch indices, summing side first
  localparam int C1S_REF  = 0;
  localparam int C1S_X    = 1;
  localparam int C2S_REF  = 2;
  localparam int C2S_X    = 3;
  localparam int C3S_REF  = 4;
  localparam int C3S_X    = 5;
  localparam int X_TIE    = 6;
  localparam int STORE    = 7;
  localparam int C1O_IN   = 8;
  localparam int C1O_OUT  = 9;
  localparam int C1A_REFP = 10;
  localparam int C1A_REFN = 11;
  localparam int C1B_REFP = 12;
  localparam int C1B_REFN = 13;
  localparam int C2O_OUT  = 14;
  localparam int C2O_TAPS = 15;
  localparam int C3O_IN   = 16;
  localparam int C3O_OUT  = 17;

  localparam logic [4:0] STARTUP_LAST = 5'd19;
  localparam logic [5:0] LAST_PHASE = 6'd39;
  localparam logic [4:0] TRIM_REST = 5'd16;

  logic        clear_n;
  logic [1:0]  enable_sync;
  logic [4:0]  startup_count;
  logic        running;
  logic [5:0]  phase;
  logic        next_running;
  logic [5:0]  next_phase;
  logic        decision_plus;
  logic        decision_minus;
  logic        decides;
  logic        plus;
  logic        minus;
  logic signed [11:0] weight;
  logic signed [11:0] sum;
  logic signed [11:0] total;
  // The top bits of the rounded sum are always zero
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [11:0] rounded;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [17:0] next_level;
  logic [4:0]  trim_held;

  // Clear at once on en low or reset, clock or not
  assign clear_n = rst_n & en;

  // Synchronize the rise of en
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], 1'b1};
  end

  // Count the start-up wait
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      startup_count <= '0;
      running <= 1'b0;
    end else if (enable_sync[1] && !running) begin
      if (startup_count == STARTUP_LAST) running <= 1'b1;
      else startup_count <= startup_count + 5'd1;
    end
  end

  // Work out the coming period
  assign next_running = running || (enable_sync[1] && startup_count == STARTUP_LAST);
  assign next_phase = !running ? 6'd0 : (phase == LAST_PHASE) ? 6'd0 : phase + 6'd1;

  // Step the phase counter
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) phase <= '0;
    else          phase <= next_phase;
  end

  // Decode the switch states of one period
  function automatic logic [17:0] decode(input logic active, input logic [5:0] p,
                                         input logic up, input logic down);
    logic [17:0] s;
    logic track, hold, a, b, c, d;
    s = '0;
    track = active && p <= 6'd2;
    hold  = active && p == 6'd3;
    a = active && p >= 6'd4 && p[1:0] == 2'd0;
    b = active && p >= 6'd4 && p[1:0] == 2'd1;
    c = active && p >= 6'd4 && p[1:0] == 2'd2;
    d = active && p >= 6'd4 && p[1:0] == 2'd3;
    s[C1S_REF]  = !active || track || a || c;
    s[C1S_X]    = b || d;
    s[C2S_REF]  = !active || track || hold || a;
    s[C2S_X]    = b || d;
    s[C3S_REF]  = !active || track || d;
    s[C3S_X]    = hold || a || c;
    s[X_TIE]    = !active || track;
    s[STORE]    = !active || track;
    s[C1O_IN]   = track;
    s[C1O_OUT]  = a || c || d;
    s[C1A_REFP] = b && !down;
    s[C1A_REFN] = b && down;
    s[C1B_REFP] = b && up;
    s[C1B_REFN] = b && !up;
    s[C2O_OUT]  = hold || b;
    s[C2O_TAPS] = !active || track || a || d;
    s[C3O_IN]   = track;
    s[C3O_OUT]  = hold || a || c || d;
    return s;
  endfunction

  // Take each decision at the end of hold and of every D phase
  assign decides = running && phase[1:0] == 2'd3;
  assign weight = 12'sd512 >>> ((phase - 6'd3) >> 2);
  assign plus = cmp_high && cmp_low;
  assign minus = !cmp_high && !cmp_low;
  assign total = plus ? sum + weight : minus ? sum - weight : sum;
  assign rounded = (total + 12'sd1024) >>> 1;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      decision_plus  <= 1'b0;
      decision_minus <= 1'b0;
    end else if (decides) begin
      decision_plus  <= plus;
      decision_minus <= minus;
    end
  end

  // Add the redundant decisions into the code
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      sum   <= '0;
      code  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= decides && phase == LAST_PHASE;
      if (decides) begin
        sum <= (phase == LAST_PHASE) ? 12'sd0 : total;
        if (phase == LAST_PHASE) code <= rounded[9:0];
      end
    end
  end

  // Drive the switches of the coming period
  assign next_level = decode(next_running, next_phase, decision_plus, decision_minus);

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) level <= decode(1'b0, 6'd0, 1'b0, 1'b0);
    else          level <= next_level;
  end

  // Refresh the common-mode loop every period from the start-up wait on
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)            cm_clock <= 1'b0;
    else if (enable_sync[1]) cm_clock <= !cm_clock;
  end

  // Register the trim pins as each track phase starts
  // A change on the pins during a conversion reaches the DAC only at the next hold, so no charge
  // lands on x once the input has been sampled.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)                              trim_held <= TRIM_REST;
    else if (next_running && next_phase == '0) trim_held <= trim;
  end

  // Strobe in hold and in every D phase, and step the trim DAC at hold
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      strobe_en <= 1'b0;
      trim_dac  <= TRIM_REST;
    end else begin
      strobe_en <= next_running && next_phase[1:0] == 2'd3;
      trim_dac  <= (next_running && next_phase >= 6'd3) ? trim_held : TRIM_REST;
    end
  end

endmodule
