// Successive-approximation search that sets the IF offset trim after enable.
`timescale 1ns/1ps

module sar (
  input  logic       clk,
  input  logic       en,
  input  logic       bias_ready,
  input  logic       cmp,         // high when if_p is above if_n
  output logic [6:0] trim,        // two's complement, 0 while in reset
  output logic       cmp_en,      // comparator clock gate and half-step cell
  output logic       done
);

  // RESET
  // Asserted at once by en or bias_ready low, released through two flops.
  logic       reset_n;
  logic [1:0] sync;

  assign reset_n = en & bias_ready;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};

  // SEARCH
  // The code is held offset binary, so code 64 is trim 0. Phase 0 turns on
  // the half-step cell and phase 1 lets it settle. From phase 3 on, every odd
  // phase reads the decision taken at the edge before it and applies the next
  // trial, which gives each trial two cycles and ends at phase 15.
  logic [6:0] code;
  logic [3:0] phase;
  logic [2:0] index;               // bit under trial

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code   <= 7'b1000000;
      phase  <= 4'd0;
      index  <= 3'd6;
      cmp_en <= 1'b0;
      done   <= 1'b0;
    end else if (sync[1] && !done) begin
      phase <= phase + 4'd1;
      if (phase == 4'd0)
        cmp_en <= 1'b1;
      else if (phase[0] && phase != 4'd1) begin
        if (!cmp)
          code[index] <= 1'b0;
        if (index == 3'd0) begin
          cmp_en <= 1'b0;
          done   <= 1'b1;
        end else begin
          code[index - 3'd1] <= 1'b1;
          index <= index - 3'd1;
        end
      end
    end

  assign trim = {~code[6], code[5:0]};

endmodule
