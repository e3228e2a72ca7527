* ul12_muxfa_1 -- full adder of three energy-restored multiplexers, hand-written schematic
*
* H = A xor B, SUM = H_N CIN + H COUT_N, COUT = H CIN + H_N A. Each multiplexer
* is two nfet pass devices, a pfet keeper and a restoring inverter skewed
* towards its nfet. Widths in um, l = 0.15 um, and m is the count of fingers
* of that width, drawn side by side in the layout.
*
.subckt ul12_muxfa_1 A B CIN COUT SUM VPWR VGND VPB VNB
* input inverters
XN0 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15
XP0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 b_n B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15
XP1 b_n B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* xor multiplexer: H = A ? B_N : B
XN2 h a_n B VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN3 h A b_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XP2 h h_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN4 h_n h VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15
XP3 h_n h VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* carry multiplexer: COUT = H ? CIN : A
XN5 COUT h_n A VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15 m=3
XN6 COUT h CIN VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15 m=4
XP4 COUT cout_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN7 cout_n COUT VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15 m=3
XP5 cout_n COUT VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sum multiplexer: SUM = H ? COUT_N : CIN
XN8 SUM h_n CIN VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN9 SUM h cout_n VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XP6 SUM sum_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN10 sum_n SUM VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.20 l=0.15
XP7 sum_n SUM VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
