// ul12_demo, a block of every row cell

// ul12_tap_1, ul12_fill_1 and ul12_fill_2 are placed by block/flow.tcl, which
// also joins VPB to VPWR and VNB to VGND on every instance.
module ul12_demo (a, b, cin, en, din, sum, cout, dout, hi, lo);
  input [3:0] a;
  input [3:0] b;
  input cin;
  input en;
  input din;
  output [3:0] sum;
  output cout;
  output dout;
  output hi;
  output lo;

  wire [3:0] a_buf;
  wire [3:0] b_buf;
  wire cin_buf;
  wire c1, c2, c3;
  wire n0, n1, n2, n3;

  // operands
  ul12_buf_2 ubuf_a0 (.A(a[0]), .X(a_buf[0]));
  ul12_buf_2 ubuf_a1 (.A(a[1]), .X(a_buf[1]));
  ul12_buf_2 ubuf_a2 (.A(a[2]), .X(a_buf[2]));
  ul12_buf_2 ubuf_a3 (.A(a[3]), .X(a_buf[3]));
  ul12_buf_2 ubuf_b0 (.A(b[0]), .X(b_buf[0]));
  ul12_buf_2 ubuf_b1 (.A(b[1]), .X(b_buf[1]));
  ul12_buf_2 ubuf_b2 (.A(b[2]), .X(b_buf[2]));
  ul12_buf_2 ubuf_b3 (.A(b[3]), .X(b_buf[3]));
  ul12_buf_2 ubuf_cin (.A(cin), .X(cin_buf));

  // adder, carry rippling from bit 0 to bit 3
  ul12_muxfa_1 ufa0 (.A(a_buf[0]), .B(b_buf[0]), .CIN(cin_buf), .COUT(c1), .SUM(sum[0]));
  ul12_muxfa_1 ufa1 (.A(a_buf[1]), .B(b_buf[1]), .CIN(c1), .COUT(c2), .SUM(sum[1]));
  ul12_muxfa_1 ufa2 (.A(a_buf[2]), .B(b_buf[2]), .CIN(c2), .COUT(c3), .SUM(sum[2]));
  ul12_muxfa_1 ufa3 (.A(a_buf[3]), .B(b_buf[3]), .CIN(c3), .COUT(cout), .SUM(sum[3]));

  // enable, with an antenna diode, and the inverter chain
  ul12_diode_1 udiode_en (.DIODE(en));
  ul12_nand2_1 unand (.A(en), .B(din), .Y(n0));
  ul12_inv_1 uinv0 (.A(n0), .Y(n1));
  ul12_inv_1 uinv1 (.A(n1), .Y(n2));
  ul12_inv_1 uinv2 (.A(n2), .Y(n3));
  ul12_inv_1 uinv3 (.A(n3), .Y(dout));

  // ties
  ul12_conb_1 utie (.HI(hi), .LO(lo));
endmodule
