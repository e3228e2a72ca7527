* ul12_buf_2 -- buffer, two inverter stages, hand-written schematic (sized for VDD = 0.5 V)
*
* Figures made by `python3 benches/sizing/run.py` (from the repository root;
* ngspice 45, sky130A combined models (libs.tech/combined, continuous FETs),
* VDD = 0.5 V, the [spice] options of signoff/ul12.toml, gmin = 2e-18 S).
* Widths (l = 0.15 um):
*   stage 1 (A -> a_n): XN0 nfet_01v8_lvt 0.42 um, XP0 pfet_01v8 1.55 um
*   stage 2 (a_n -> X): XN1, XN2 nfet_01v8_lvt 2 x 0.42 um,
*                       XP1, XP2 pfet_01v8     2 x 1.20 um (two fingers in parallel)
* First-stage switching point (A where v(a_n) = v(A)), deck
* benches/sizing/ul12_buf_2.cir:  tt 25 C 0.3005 V,  ss -40 C 0.2750 V
* 50 % delays into 10 fF, 1 ns input ramp:
*   tt  25 C : rise (tplh) 80.6 ns,  fall (tphl) 82.5 ns
*   ss -40 C : rise (tplh) 8.39 us,  fall (tphl) 8.88 us
* 50 % delays of X5 in the ring benches/ring/ul12_buf_2_ring.sp, each buffer
* loaded by the next (`signoff sim signoff/ul12.toml buf2_ring --schematic`):
*   tt  25 C : rise 66.4 ns,  fall 65.9 ns
*   ss -40 C : rise 6.82 us,  fall 7.61 us
* Output nfets at the least width against 1.20 um pfets make X rise and fall
* alike in the ring, and a 0.42/1.55 um first stage holds rise and fall delays within 12 %.
*
.subckt ul12_buf_2 A X VPWR VGND VPB VNB
* first stage: A -> a_n
XN0 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* second stage, double drive: two fingers of each device in parallel
XN1 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
XP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
.ends
