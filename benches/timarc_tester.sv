// Convert bench tester

`timescale 1ns / 1ps

module timarc_tester (
    input  logic       clk,
    input  logic       valid,
    input  logic [9:0] code,
    input  logic [4:0] trim,
    output logic       en,
    output logic       clk_run,
    output logic [2:0] select,
    output logic       done
);

  localparam int EN_PERIOD = 3;
  localparam int CLOCK_PERIOD = 5;
  localparam int MAX_CONVERSIONS = 16;

  integer log;
  integer plan_file;
  integer conversions;
  integer periods;
  integer conversion;
  integer selection;
  logic [2:0] plan [MAX_CONVERSIONS];
  logic valid_seen;

  // Read the input selection of each conversion from plan.txt in the run folder
  initial begin
    conversions = 0;
    plan_file = $fopen("plan.txt", "r");
    if (plan_file == 0) $fatal(1, "tester: no plan.txt");
    while (conversions < MAX_CONVERSIONS && $fscanf(plan_file, "%d", selection) == 1) begin
      plan[conversions] = selection[2:0];
      conversions = conversions + 1;
    end
    $fclose(plan_file);
    if (conversions == 0) $fatal(1, "tester: plan.txt holds no conversion");

    log = $fopen("codes.txt", "w");
    periods = 0;
    conversion = 0;
    valid_seen = 1'b0;
    en = 1'b0;
    clk_run = 1'b0;
    select = plan[0];
    done = 1'b0;
  end

  // Raise en with the macro clock stopped, start the clock two periods later
  always @(posedge clk) begin
    periods <= periods + 1;
    if (periods == EN_PERIOD) en <= 1'b1;
    if (periods == CLOCK_PERIOD) clk_run <= 1'b1;
  end

  // Log each code and select the next input
  always @(posedge clk) begin
    valid_seen <= valid;
    if (valid && !valid_seen && !done) begin
      $fdisplay(log, "%0d %0d %0d %0d %0.1f", conversion, code, trim, select, $realtime);
      $fflush(log);
      if (conversion + 1 < conversions) select <= plan[conversion + 1];
      conversion <= conversion + 1;
      if (conversion + 1 == conversions) begin
        done <= 1'b1;
        $fclose(log);
      end
    end
  end

endmodule
