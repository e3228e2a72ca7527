* ul12_inv_1 -- inverter, hand-written schematic (sized for VDD = 0.5 V)
*
* FIGURES
*
.subckt ul12_inv_1 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
