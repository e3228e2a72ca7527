* ul12_conb_1 -- tie cell (constant HI and LO), hand-written schematic (VDD = 0.5 V)
*
* FIGURES
*
.subckt ul12_conb_1 HI LO VPWR VGND VPB VNB
XP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
