// Source of chains_yosys_hier.v, for tests/test_chains.py: a run of
// three add6 across module ports (18 adders) and two add6 joined through ul12_buf_2 (6 and 6)
module add6 (input [5:0] a, input [5:0] b, input ci, output [5:0] s, output co);
  wire [6:0] c;
  assign c[0] = ci;
  genvar i;
  generate for (i = 0; i < 6; i = i + 1) begin : bit
    ul12_muxfa_1 fa (.A(a[i]), .B(b[i]), .CIN(c[i]), .COUT(c[i + 1]), .SUM(s[i]));
  end endgenerate
  assign co = c[6];
endmodule

module top (input [29:0] a, input [29:0] b, input ci, output [29:0] s, output co, output cb);
  wire c6, c12, m, mb;
  add6 lo (.a(a[5:0]), .b(b[5:0]), .ci(ci), .s(s[5:0]), .co(c6));
  add6 mid (.a(a[11:6]), .b(b[11:6]), .ci(c6), .s(s[11:6]), .co(c12));
  add6 hi (.a(a[17:12]), .b(b[17:12]), .ci(c12), .s(s[17:12]), .co(co));
  add6 left (.a(a[23:18]), .b(b[23:18]), .ci(ci), .s(s[23:18]), .co(m));
  ul12_buf_2 split (.A(m), .X(mb));
  add6 right (.a(a[29:24]), .b(b[29:24]), .ci(mb), .s(s[29:24]), .co(cb));
endmodule
