// alu8_sel behavioural model
`timescale 1ns / 1ps

module alu8_sel_model (OP, SUM, DIFF, AND, OR, NOR, XOR, LT, A, B, R);
  input [2:0] OP;
  input [7:0] SUM;
  input [7:0] DIFF;
  input [7:0] AND;
  input [7:0] OR;
  input [7:0] NOR;
  input [7:0] XOR;
  input [7:0] LT;
  input [2:0] A;
  input [7:0] B;
  output reg [7:0] R;

  // Select the result by opcode
  always @* begin
    case (OP)
      3'b000: R = SUM;
      3'b001: R = DIFF;
      3'b010: R = AND;
      3'b011: R = OR;
      3'b100: R = B >> A;
      3'b101: R = NOR;
      3'b110: R = XOR;
      3'b111: R = LT;
      default: R = 8'bx;
    endcase
  end
endmodule
