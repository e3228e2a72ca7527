* ul12_conb_1 -- tie cell (constant HI and LO), hand-written schematic (VDD = 0.5 V)
*
* Figures made by `python3 benches/sizing/run.py` (from the repository root;
* ngspice 45, sky130A combined models (libs.tech/combined, continuous FETs),
* VDD = 0.5 V, the [spice] options of signoff/ul12.toml, gmin = 2e-18 S).
* Widths (l = 0.15 um, minimum): XP0 pfet_01v8 0.42 um, XN0 nfet_01v8_lvt 0.42 um
* Gates cross-tied: XP0 (gate on LO) pulls HI to VPWR, XN0 (gate on HI) pulls
* LO to VGND. Levels at the operating point, deck benches/sizing/ul12_conb_1.cir:
*   tt  25 C : HI = 0.5000 V, LO = -8.1e-18 V
*   ss -40 C : HI = 0.5000 V, LO = 7.3e-18 V
* Both outputs sit at their rails at both corners: minimum widths are enough.
*
.subckt ul12_conb_1 HI LO VPWR VGND VPB VNB
XP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
