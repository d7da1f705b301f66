// Convert bench logic: the sequencer and the tester in one Icarus run

`timescale 1ns / 1ps

// One ngspice process can host only one Icarus simulation, so both share this top.
module timarc_harness (
    input  logic        tester_clk,
    input  logic        tester_valid,
    input  logic [9:0]  tester_code,
    input  logic [4:0]  tester_trim,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        cmp_high,
    input  logic        cmp_low,
    input  logic [4:0]  trim,
    output logic        tester_en,
    output logic        tester_clk_run,
    output logic [2:0]  tester_select,
    output logic        tester_done,
    output logic [17:0] level,
    output logic        cm_clock,
    output logic        strobe_en,
    output logic [4:0]  trim_dac,
    output logic [9:0]  code,
    output logic        valid
);

  timarc_tester tester (
      .clk(tester_clk), .valid(tester_valid), .code(tester_code), .trim(tester_trim),
      .en(tester_en), .clk_run(tester_clk_run), .select(tester_select), .done(tester_done));

  timarc_sequencer sequencer (
      .clk, .rst_n, .en, .cmp_high, .cmp_low, .trim,
      .level, .cm_clock, .strobe_en, .trim_dac, .code, .valid);

endmodule
