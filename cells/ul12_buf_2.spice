* ul12_buf_2 -- buffer, two inverter stages, hand-written schematic (sized for VDD = 0.5 V)
*
* FIGURES
*
.subckt ul12_buf_2 A X VPWR VGND VPB VNB
* first stage: A -> a_n
XN0 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XP0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* second stage, double drive: two fingers of each device in parallel
XN1 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XP1 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
