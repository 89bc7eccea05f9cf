// alu8_sel testbench
`timescale 1ns / 1ps

module alu8_sel_tb;
  parameter integer SEED = 7;
  parameter integer SETS = 256;

  // Hold each vector for 10 ns, several times the longest path through the
  // cells' specify delays, which is about 1.3 ns from A through three mux2_1,
  // an inv_1 and an einvp_1.
  localparam real STEP = 10.0;

  reg [2:0] op;
  reg [7:0] sum, diff, and_result, or_result, nor_result, xor_result, lt;
  reg [2:0] a;
  reg [7:0] b;
  wire [7:0] got, expected;
  integer seed, vector, compared;
  reg [8 * 5 - 1:0] name;

  alu8_sel dut (.OP(op), .SUM(sum), .DIFF(diff), .AND(and_result), .OR(or_result), .NOR(nor_result),
                .XOR(xor_result), .LT(lt), .A(a), .B(b), .R(got));
  alu8_sel_model model (.OP(op), .SUM(sum), .DIFF(diff), .AND(and_result), .OR(or_result),
                        .NOR(nor_result), .XOR(xor_result), .LT(lt), .A(a), .B(b), .R(expected));

  // Name the result each opcode selects
  always @* begin
    case (op)
      3'b000: name = "SUM";
      3'b001: name = "DIFF";
      3'b010: name = "AND";
      3'b011: name = "OR";
      3'b100: name = "SHIFT";
      3'b101: name = "NOR";
      3'b110: name = "XOR";
      3'b111: name = "LT";
      default: name = "?";
    endcase
  end

  // Drive every opcode with fresh operands at each step
  initial begin
    seed = SEED;
    compared = 0;
    for (vector = 0; vector < 8 * SETS; vector = vector + 1) begin
      op = vector % 8;
      sum = $random(seed);
      diff = $random(seed);
      and_result = $random(seed);
      or_result = $random(seed);
      nor_result = $random(seed);
      xor_result = $random(seed);
      lt = $random(seed);
      a = $random(seed);
      b = $random(seed);
      #STEP;

      // Stop at the first x, z or mismatch
      if (^got === 1'bx || ^expected === 1'bx || got !== expected) begin
        $display("FAIL op %b %0s vector %0d: SUM %h DIFF %h AND %h OR %h NOR %h XOR %h LT %h A %0d B %b expected R %b got R %b",
                 op, name, vector, sum, diff, and_result, or_result, nor_result, xor_result, lt, a, b, expected, got);
        $fatal(1);
      end
      compared = compared + 1;
    end
    $display("PASS %0d vectors", compared);
    $finish;
  end
endmodule
