* ul12_diode_1 schematic
* One n+ diffusion of 0.63 um x 0.64 um in the substrate: 0.4032 um^2, 2.54 um around.
.subckt ul12_diode_1 DIODE VPWR VGND VPB VNB
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=4.032e-13 perim=2.54e-06
.ends
