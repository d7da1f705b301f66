// Timarc MDAC, comparators and trim DAC, real-number model

`timescale 1ns / 1ps

module timarc_mdac_model (
    input  logic        clk,
    input  logic [17:0] level,
    input  logic        strobe_en,
    input  logic [4:0]  trim_dac,
    input  real         vin,
    output logic        cmp_high,
    output logic        cmp_low
);

  // Switch indices of the sequencer's level vector
  localparam int C1S_X    = 1;
  localparam int C3S_X    = 5;
  localparam int C1O_IN   = 8;
  localparam int C1O_OUT  = 9;
  localparam int C1A_REFP = 10;
  localparam int C1A_REFN = 11;
  localparam int C1B_REFP = 12;
  localparam int C1B_REFN = 13;
  localparam int C2O_OUT  = 14;
  localparam int C2O_TAPS = 15;
  localparam int C3O_IN   = 16;

  localparam real LSB = 1.6 / 1024.0;
  localparam real PERIOD_NS = 100.0;

  // Parameters, ideal unless a plusarg sets them
  real ota_gain_db;       // OTA DC gain in the loop
  real cp_ratio;          // summing-node parasitic over one capacitor
  real gain_excess;       // residue gain error beyond finite gain (settling, injection)
  real ref_level;         // half the residue step between Dk = +1 and -1, as the MDAC bench reads it
  real ota_offset;        // OTA offset after storage, input-referred, volts
  real trim_step_lsb;     // input-referred trim step
  real threshold_high;    // comparator thresholds on the residue, volts
  real threshold_low;
  real track_tau_ns;      // input switch and source time constant
  real noise_input;       // rms of the sampled input, volts differential
  real noise_residue;     // rms added at each sample of the residue
  longint unsigned seed;

  real epsilon;
  real reference;
  real decay;

  // Capacitor charges as differential voltages, and the OTA output
  real v_c1, v_c2, v_c3, v_out, v_track, v_settled;
  logic track, hold, phase_a, phase_b, phase_c, phase_d;
  real decision;
  real trim_charge;
  longint unsigned state;
  logic spare_valid;
  real spare_gauss;

  // Read the parameters and work out the residue equation's constants
  initial begin
    if (!$value$plusargs("ota_gain_db=%f", ota_gain_db)) ota_gain_db = 1000.0;
    if (!$value$plusargs("cp_ratio=%f", cp_ratio)) cp_ratio = 0.15;
    if (!$value$plusargs("gain_excess=%f", gain_excess)) gain_excess = 0.0;
    if (!$value$plusargs("ref_level=%f", ref_level)) ref_level = 0.8;
    if (!$value$plusargs("ota_offset=%f", ota_offset)) ota_offset = 0.0;
    if (!$value$plusargs("trim_step_lsb=%f", trim_step_lsb)) trim_step_lsb = 0.5;
    if (!$value$plusargs("threshold_high=%f", threshold_high)) threshold_high = 0.2;
    if (!$value$plusargs("threshold_low=%f", threshold_low)) threshold_low = -0.2;
    if (!$value$plusargs("track_tau_ns=%f", track_tau_ns)) track_tau_ns = 0.0;
    if (!$value$plusargs("noise_input=%f", noise_input)) noise_input = 0.0;
    if (!$value$plusargs("noise_residue=%f", noise_residue)) noise_residue = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    // Residue gain 2(1 - epsilon), with (3.5 + Cp/2C)/A from the charge model of the four phases
    epsilon = (3.5 + cp_ratio / 2.0) / (10.0 ** (ota_gain_db / 20.0)) + gain_excess;
    reference = ref_level / (1.0 - epsilon);
    decay = track_tau_ns > 0.0 ? $exp(-PERIOD_NS / track_tau_ns) : 0.0;
    state = seed * 64'h9E3779B97F4A7C15 + 64'd1;
    spare_valid = 1'b0;
    spare_gauss = 0.0;
    v_c1 = 0.0;
    v_c2 = 0.0;
    v_c3 = 0.0;
    v_out = 0.0;
    v_track = 0.0;
    cmp_high = 1'b0;
    cmp_low = 1'b0;
    $display("timarc_mdac_model: gain %.6f, reference %.6f V, OTA offset %.3e V, trim step %.4f LSB, thresholds %.4f and %.4f V, noise %.3e and %.3e V rms, seed %0d",
             2.0 * (1.0 - epsilon), ref_level, ota_offset, trim_step_lsb, threshold_high, threshold_low,
             noise_input, noise_residue, seed);
  end

  // Draw a uniform number in (0, 1) from a 64-bit xorshift
  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Draw a unit normal number, two at a time by Box-Muller
  function automatic real gauss();
    real radius, angle;
    if (spare_valid) begin
      spare_valid = 1'b0;
      return spare_gauss;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare_gauss = radius * $sin(angle);
    spare_valid = 1'b1;
    return radius * $cos(angle);
  endfunction

  function automatic real residue_noise();
    return noise_residue > 0.0 ? noise_residue * gauss() : 0.0;
  endfunction

  // Decode the phase and the decision from the switches that the sequencer closes
  assign track = level[C1O_IN] && level[C3O_IN];
  assign hold = level[C3S_X] && level[C2O_OUT];
  assign phase_a = level[C3S_X] && level[C1O_OUT] && level[C2O_TAPS];
  assign phase_b = level[C1S_X] && level[C2O_OUT];
  assign phase_c = level[C3S_X] && level[C1O_OUT] && !level[C2O_TAPS];
  assign phase_d = level[C1S_X] && level[C1O_OUT];
  assign decision = level[C1A_REFP] && level[C1B_REFP] ? 1.0
                  : level[C1A_REFN] && level[C1B_REFN] ? -1.0 : 0.0;

  // Trim DAC charge on C3 as an input-referred voltage
  assign trim_charge = (real'(trim_dac) - 16.0) * trim_step_lsb * LSB;

  // Settle the output of this period
  always @* begin
    if (track)
      v_settled = vin + (v_track - vin) * decay;
    else if (hold)
      v_settled = v_c3 + trim_charge + ota_offset;
    else if (phase_a || phase_c)
      v_settled = v_c3 + ota_offset;
    else if (phase_b)
      v_settled = v_c1 - decision * reference + ota_offset;
    else if (phase_d)
      v_settled = (1.0 - epsilon) * (v_c2 + v_c1) + ota_offset;
    else
      v_settled = v_out;
  end

  // Sample and strobe at mid-period, when the output has settled
  always @(negedge clk) begin
    if (track) begin
      v_track <= v_settled;
      v_c1 <= v_settled;
      v_c3 <= v_settled + (noise_input > 0.0 ? noise_input * gauss() : 0.0);
    end else begin
      v_out <= v_settled;
      if (hold) v_c3 <= v_c3 + trim_charge;
      if (phase_a || phase_c) v_c1 <= v_settled + residue_noise();
      if (phase_b) v_c2 <= v_settled + residue_noise();
      if (phase_d) v_c3 <= v_settled + residue_noise();
      if (!(hold || phase_a || phase_b || phase_c || phase_d)) v_track <= v_out;
    end
    if (strobe_en) begin
      cmp_high <= v_settled > threshold_high;
      cmp_low  <= v_settled > threshold_low;
    end
  end

endmodule
