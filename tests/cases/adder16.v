// A behavioural 16-bit adder with carry-in and carry-out, for tests/test_synth.py
module adder16 (input [15:0] a, input [15:0] b, input cin, output [15:0] sum, output cout);
  assign {cout, sum} = a + b + cin;
endmodule
