// Hand-written structural netlist for tests/test_chains.py: one run of 17 ul12_muxfa_1, u0 to
// u16 in order of their carries, through escaped names, bus bits, assigns and positional
// connections, in no particular order in the file. \c[15] is a net of its own, not bit 15 of
// c, so the adder decoy on it is a run of one.
`timescale 1ns / 1ps
`default_nettype none

module hand (a, b, cin, sum, cout, VPWR, VGND);
  input [16:0] a, b;
  input cin;
  output [16:0] sum;
  output cout;
  inout VPWR, VGND;
  wire [15:0] c;          /* the carry out of u0 to u15 */
  wire [1:0] pair;
  wire \carry.8 , c8, c9, x11, x12, \c[15] , \c[16] , decoy_sum, decoy_cout;

  (* keep *)
  ul12_muxfa_1 \fa[13]  (.A(a[13]), .B(b[13]), .CIN(c[12]), .COUT(c[13]), .SUM(sum[13]));
  ul12_muxfa_1 u1 (a[1], b[1], c[0], c[1], sum[1]);
  ul12_muxfa_1 u0 (.SUM(sum[0]), .COUT(c[0]), .CIN(cin), .B(b[0]), .A(a[0]),
                   .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  ul12_muxfa_1 u2 (a[2], b[2], c[1], c[2], sum[2], VPWR, VGND, VPWR, VGND);
  ul12_muxfa_1 u16 (.A(a[16]), .B(b[16]), .CIN(\c[16] ), .COUT(cout), .SUM(sum[16]));
  ul12_muxfa_1 u4 (.A(a[4]), .B(b[4]), .CIN(c[3]), .COUT(c[4]), .SUM(sum[4])),
               u3 (.A(a[3]), .B(b[3]), .CIN(c[2]), .COUT(c[3]), .SUM(sum[3]));
  ul12_muxfa_1 u5 (.A(a[5]), .B(b[5]), .CIN(c[4]), .COUT(c[5]), .SUM(sum[5]));
  ul12_muxfa_1 u6 (.A(a[6]), .B(b[6]), .CIN(c[5]), .COUT(c[6]), .SUM(sum[6]));
  ul12_muxfa_1 u7 (.A(a[7]), .B(b[7]), .CIN(c[6]), .COUT(\carry.8 ), .SUM(sum[7]));
  assign c8 = \carry.8 ;
  assign c[7] = c8;
  ul12_muxfa_1 u8 (.A(a[8]), .B(b[8]), .CIN(c[7]), .COUT(c9), .SUM(sum[8]));
  ul12_muxfa_1 u9 (.A(a[9]), .B(b[9]), .CIN(c9), .COUT(c[9]), .SUM(sum[9]));
  ul12_muxfa_1 u10 (.A(a[10]), .B(b[10]), .CIN(c[9]), .COUT(x11), .SUM(sum[10]));
  // {c[11], c[10]} = {x12, x11}: bit by bit from the right
  assign c[11:10] = {x12, x11};
  ul12_muxfa_1 u11 (.A(a[11]), .B(b[11]), .CIN(c[10]), .COUT(pair[0]), .SUM(sum[11]));
  assign x12 = pair[0];
  ul12_muxfa_1 u12 (.A(a[12]), .B(b[12]), .CIN(c[11]), .COUT(c[12]), .SUM(sum[12]));
  ul12_muxfa_1 u14 (.A(a[14]), .B(b[14]), .CIN(c[13]), .COUT(c[14]), .SUM(sum[14]));
  ul12_muxfa_1 u15 (.A(a[15]), .B(b[15]), .CIN(c[14]), .COUT(c[15]), .SUM(sum[15]));
  assign \c[16]  = c[15];
  ul12_muxfa_1 decoy (.A(a[0]), .B(b[0]), .CIN(\c[15] ), .COUT(decoy_cout), .SUM(decoy_sum));
  ul12_conb_1 tie (.HI(pair[1]), .LO(\c[15] ));
  ul12_buf_2 spare (decoy_cout, c[8]);
endmodule
