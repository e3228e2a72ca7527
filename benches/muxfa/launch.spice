* Launch and load cells of the carry chain

* Copies of cells/ul12_nand2_1.spice, ul12_inv_1.spice and ul12_buf_2.spice
* with the junctions of their extracted layouts, by the rule in muxfa.spice.
* The last two numbers of each junction are the fingers and whether that
* diffusion is an end (1) or shared (0).

.subckt ul12_nand2_1 A B Y VPWR VGND VPB VNB
XN0 Y A n0 VNB sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15 ad={jarea(1.1, 1, 1)} pd={jperim(1.1, 1, 1)} as={jarea(1.1, 1, 0)} ps={jperim(1.1, 1, 0)}
XN1 n0 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15 ad={jarea(1.1, 1, 0)} pd={jperim(1.1, 1, 0)} as={jarea(1.1, 1, 1)} ps={jperim(1.1, 1, 1)}
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={jarea(0.42, 1, 0)} pd={jperim(0.42, 1, 0)} as={jarea(0.42, 1, 1)} ps={jperim(0.42, 1, 1)}
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={jarea(0.42, 1, 0)} pd={jperim(0.42, 1, 0)} as={jarea(0.42, 1, 1)} ps={jperim(0.42, 1, 1)}
.ends

.subckt ul12_inv_1 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15 ad={jarea(1.1, 1, 1)} pd={jperim(1.1, 1, 1)} as={jarea(1.1, 1, 1)} ps={jperim(1.1, 1, 1)}
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad={jarea(0.42, 1, 1)} pd={jperim(0.42, 1, 1)} as={jarea(0.42, 1, 1)} ps={jperim(0.42, 1, 1)}
.ends

.subckt ul12_buf_2 A X VPWR VGND VPB VNB
* first stage
XN0 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={jarea(0.42, 1, 1)} pd={jperim(0.42, 1, 1)} as={jarea(0.42, 1, 0)} ps={jperim(0.42, 1, 0)}
XP0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad={jarea(1.55, 1, 1)} pd={jperim(1.55, 1, 1)} as={jarea(1.55, 1, 0)} ps={jperim(1.55, 1, 0)}
* second stage, two fingers
XN1 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={jarea(0.42, 1, 0)} pd={jperim(0.42, 1, 0)} as={jarea(0.42, 1, 1)} ps={jperim(0.42, 1, 1)}
XN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={jarea(0.42, 1, 0)} pd={jperim(0.42, 1, 0)} as={jarea(0.42, 1, 0)} ps={jperim(0.42, 1, 0)}
XP1 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15 ad={jarea(1.2, 1, 0)} pd={jperim(1.2, 1, 0)} as={jarea(1.2, 1, 1)} ps={jperim(1.2, 1, 1)}
XP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15 ad={jarea(1.2, 1, 0)} pd={jperim(1.2, 1, 0)} as={jarea(1.2, 1, 0)} ps={jperim(1.2, 1, 0)}
.ends
