// Convert bench tester

`timescale 1ns / 1ps

module timarc_tester (
    input  logic       clk,
    input  logic       valid,
    input  logic [9:0] code,
    output logic       en,
    output logic       clk_run,
    output logic [4:0] trim,
    output logic [2:0] select,
    output logic       done
);

  // Input selections, decoded into voltages by the bench
  localparam logic [2:0] ZERO      = 3'd0;
  localparam logic [2:0] LOW_END   = 3'd1;
  localparam logic [2:0] HIGH_END  = 3'd2;
  localparam logic [2:0] ABOVE_TOP = 3'd3;
  localparam logic [2:0] BELOW_BOTTOM = 3'd4;

  localparam int START_PERIODS = 5;
  localparam int CONVERSIONS = 12;

  integer log;
  integer periods;
  integer conversion;
  logic [4:0] found;
  logic valid_seen;

  initial begin
    log = $fopen("codes.txt", "w");
    periods = 0;
    conversion = 0;
    found = 5'd0;
    valid_seen = 1'b0;
    en = 1'b0;
    clk_run = 1'b0;
    trim = 5'd16;
    select = HIGH_END;
    done = 1'b0;
  end

  // Plan each conversion: the first two at trim 16, then the trim search, then the DC inputs
  function automatic logic [2:0] input_of(input integer n);
    case (n)
      0, 1:    return HIGH_END;
      7:       return LOW_END;
      8:       return HIGH_END;
      9:       return ABOVE_TOP;
      10:      return BELOW_BOTTOM;
      default: return ZERO;
    endcase
  endfunction

  // Start the clock and raise en on one edge
  always @(posedge clk) begin
    periods <= periods + 1;
    if (periods == START_PERIODS) begin
      en <= 1'b1;
      clk_run <= 1'b1;
    end
  end

  // Log each code and set up the next conversion
  always @(posedge clk) begin
    valid_seen <= valid;
    if (valid && !valid_seen && !done) begin
      logic [4:0] next_found;
      next_found = found;
      $fdisplay(log, "%0d %0d %0d %0d %0.1f", conversion, code, trim, select, $realtime);
      $fflush(log);

      // Keep a trim bit when the forced zero still reads low
      if (conversion >= 2 && conversion <= 6 && code < 10'd512) next_found = trim;
      found <= next_found;

      if (conversion + 1 >= 2 && conversion + 1 <= 6)
        trim <= next_found | (5'd16 >> (conversion - 1));
      else if (conversion + 1 > 6)
        trim <= next_found;

      select <= input_of(conversion + 1);
      conversion <= conversion + 1;
      if (conversion + 1 == CONVERSIONS) begin
        done <= 1'b1;
        $fclose(log);
      end
    end
  end

endmodule
