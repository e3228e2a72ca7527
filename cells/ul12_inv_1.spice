* ul12_inv_1 -- inverter, hand-written schematic (sized for VDD = 0.5 V)
*
* Figures made by `python3 benches/sizing/run.py` (from the repository root;
* ngspice 45, sky130A combined models (libs.tech/combined, continuous FETs),
* VDD = 0.5 V, the [spice] options of signoff/ul12.toml, gmin = 2e-18 S).
* Widths (l = 0.15 um, one finger each):
*   XN0 nfet_01v8_lvt  w = 1.10 um
*   XP0 pfet_01v8      w = 0.42 um
* Switching point (A where v(Y) = v(A)), deck benches/sizing/ul12_inv_1.cir:
*   tt  25 C : 0.2627 V
*   ss -40 C : 0.2411 V
* At 0.5 V the switching point is set by currents below threshold, where the
* pfet is not the weaker device: a 0.42/0.42 inverter switches at 0.287 V (tt),
* so the nfet is the wide one, at its 1.10 um finger limit, and the pfet stays
* at minimum width.
*
.subckt ul12_inv_1 A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
