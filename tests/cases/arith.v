// Narrow, signed, constant and comparing arithmetic for tests/test_synth.py, each a module of its own

// A 5-bit subtraction, whose sixth bit is the borrow
module sub5 (input [4:0] a, input [4:0] b, output [4:0] d, output borrow);
  assign {borrow, d} = a - b;
endmodule

// Signed operands of two widths, sign-extended into a wider sum
module add_signed (input signed [3:0] a, input signed [5:0] b, output signed [7:0] y);
  assign y = a + b;
endmodule

// A signed operand against a constant, on either side, so that its sign bit extends beside constant bits
module signed_const (input signed [3:0] a, output signed [5:0] y, output signed [5:0] z, output signed [5:0] w);
  assign y = a + 6'sd5;
  assign z = 6'sd5 - a;
  assign w = a - 6'sd5;
endmodule

// A constant operand and an increment, both without a carry-in
module add_const (input [7:0] a, output [8:0] y, output [7:0] z);
  assign y = a + 8'd77;
  assign z = a + 1'b1;
endmodule

// Comparisons, which Yosys's alumacc turns into $alu cells as well
module compare (input [5:0] a, input [5:0] b, output lt, output le, output eq, output ge);
  assign lt = a < b;
  assign le = a <= b;
  assign eq = a == b;
  assign ge = $signed(a) >= $signed(b);
endmodule
