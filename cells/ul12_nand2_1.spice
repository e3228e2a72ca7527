* ul12_nand2_1 -- 2-input NAND, hand-written schematic (sized for VDD = 0.5 V)
*
* Figures made by `python3 benches/sizing/run.py` (from the repository root;
* ngspice 45, sky130A combined models (libs.tech/combined, continuous FETs),
* VDD = 0.5 V, the [spice] options of signoff/ul12.toml, gmin = 2e-18 S).
* Widths (l = 0.15 um, one finger each):
*   XN0, XN1 nfet_01v8_lvt  w = 1.10 um  (series: Y - XN0(A) - n0 - XN1(B) - VGND)
*   XP0, XP1 pfet_01v8      w = 0.42 um  (parallel)
* Switching points (input where v(Y) = v(input), the other input high),
* deck benches/sizing/ul12_nand2_1.cir:
*   A (B high):  tt 25 C 0.2630 V,  ss -40 C 0.2415 V
*   B (A high):  tt 25 C 0.2659 V,  ss -40 C 0.2420 V
*
.subckt ul12_nand2_1 A B Y VPWR VGND VPB VNB
XN0 Y A n0 VNB sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15
XN1 n0 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
