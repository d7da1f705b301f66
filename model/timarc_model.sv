// Timarc converter, real-number model with the sequencer RTL

`timescale 1ns / 1ps

module timarc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [4:0] trim,
    input  real        vin,
    output logic [9:0] code,
    output logic       valid
);

  // With the default, ideal parameters the code is (round(2 vin / LSB) + 1024) >> 1, so code c spans
  // -Vref + (c - 0.25) LSB to -Vref + (c + 0.75) LSB. The trim search moves it by a quarter LSB.
  logic [17:0] level;
  logic        cm_clock;
  logic        strobe_en;
  logic [4:0]  trim_dac;
  logic        cmp_high;
  logic        cmp_low;

  timarc_sequencer sequencer (
      .clk, .rst_n, .en, .cmp_high, .cmp_low, .trim,
      .level, .cm_clock, .strobe_en, .trim_dac, .code, .valid);

  timarc_mdac_model mdac (
      .clk, .level, .strobe_en, .trim_dac, .vin, .cmp_high, .cmp_low);

endmodule
