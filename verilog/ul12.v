// ul12 functional models

`timescale 1ns / 1ps

module ul12_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule

module ul12_buf_2 (input A, output X);
  assign X = A;
endmodule

module ul12_nand2_1 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule

module ul12_conb_1 (output HI, output LO);
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule

module ul12_muxfa_1 (input A, input B, input CIN, output COUT, output SUM);
  wire h = A ^ B;
  assign SUM = h ? ~COUT : CIN;
  assign COUT = h ? CIN : A;
endmodule

module ul12_tap_1 ();
endmodule

module ul12_fill_1 ();
endmodule

module ul12_fill_2 ();
endmodule

module ul12_diode_1 (input DIODE);
endmodule
