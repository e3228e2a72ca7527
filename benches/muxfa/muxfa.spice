* ul12_muxfa_1 bench subcircuits

* Junction areas and perimeters in um2 and um, as Magic extracts them from the
* layout. A diffusion at the end of a strip is 0.265 um long and belongs to its
* one finger, with area 0.265 w and perimeter 2 (w + 0.265). A diffusion
* between two gates is 0.28 um long and is split evenly between them, so each
* finger takes 0.14 w and w + 0.28. A few gaps are wider than this where a
* contact or a li1 path needs room, and those are taken at the same lengths.
.param l_end=0.265 l_shared=0.14
.func jarea(w, n, ends) {w*(ends*l_end + (n-ends)*l_shared)/n}
.func jperim(w, n, ends) {(ends*2*(w+l_end) + (n-ends)*(w+2*l_shared))/n}

* Count of fingers whose drain (ed_) or source (es_) is an end diffusion. The
* carry strip begins with a COUT drain of XN6 and ends with an A source of XN5,
* and every other diffusion in it is shared, whatever the finger counts.
* input inverters
.param ed_xn0=1 es_xn0=0 ed_xp0=1 es_xp0=0 ed_xn1=1 es_xn1=0 ed_xp1=1 es_xp1=0
* xor multiplexer
.param ed_xn2=0 es_xn2=1 ed_xn3=0 es_xn3=1 ed_xp2=1 es_xp2=0 ed_xn4=1 es_xn4=1 ed_xp3=1 es_xp3=0
* carry multiplexer
.param ed_xn5=0 es_xn5=1 ed_xn6=1 es_xn6=0 ed_xp4=1 es_xp4=0 ed_xn7=0 es_xn7=0 ed_xp5=1 es_xp5=0
* sum multiplexer
.param ed_xn8=0 es_xn8=1 ed_xn9=0 es_xn9=0 ed_xp6=1 es_xp6=0 ed_xn10=1 es_xn10=0 ed_xp7=1 es_xp7=0

* One energy-restored multiplexer. The pass devices and the keeper reach the
* node through their own ports, so a bench can put an ammeter on each.
.subckt ermux y_on y_off y_keep y y_n d_on d_off s_on s_off keep vpwr vgnd
+ w_on=0.42 m_on=1 w_off=0.42 m_off=1 w_keep=0.42 m_keep=1 l_keep=0.15 w_n=0.42 m_n=1 w_p=0.84 m_p=1
+ ed_on=0 es_on=0 ed_off=0 es_off=0 ed_keep=0 es_keep=0 ed_n=0 es_n=0 ed_p=0 es_p=0
Xon y_on s_on d_on vgnd sky130_fd_pr__nfet_01v8_lvt w={w_on} l=0.15 m={m_on} ad={jarea(w_on, m_on, ed_on)} pd={jperim(w_on, m_on, ed_on)} as={jarea(w_on, m_on, es_on)} ps={jperim(w_on, m_on, es_on)}
Xoff y_off s_off d_off vgnd sky130_fd_pr__nfet_01v8_lvt w={w_off} l=0.15 m={m_off} ad={jarea(w_off, m_off, ed_off)} pd={jperim(w_off, m_off, ed_off)} as={jarea(w_off, m_off, es_off)} ps={jperim(w_off, m_off, es_off)}
Xkeep y_keep keep vpwr vpwr sky130_fd_pr__pfet_01v8 w={w_keep} l={l_keep} m={m_keep} ad={jarea(w_keep, m_keep, ed_keep)} pd={jperim(w_keep, m_keep, ed_keep)} as={jarea(w_keep, m_keep, es_keep)} ps={jperim(w_keep, m_keep, es_keep)}
Xinvn y_n y vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={w_n} l=0.15 m={m_n} ad={jarea(w_n, m_n, ed_n)} pd={jperim(w_n, m_n, ed_n)} as={jarea(w_n, m_n, es_n)} ps={jperim(w_n, m_n, es_n)}
Xinvp y_n y vpwr vpwr sky130_fd_pr__pfet_01v8 w={w_p} l=0.15 m={m_p} ad={jarea(w_p, m_p, ed_p)} pd={jperim(w_p, m_p, ed_p)} as={jarea(w_p, m_p, es_p)} ps={jperim(w_p, m_p, es_p)}
.ends

* The full adder with its inner nodes and keeper gates as ports
.subckt muxfa_core A B CIN COUT SUM h h_n cout_n sum_n keep_h keep_cout keep_sum VPWR VGND VPB VNB
* input inverters
XN0 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn0} l=0.15 m={m_xn0} ad={jarea(w_xn0, m_xn0, ed_xn0)} pd={jperim(w_xn0, m_xn0, ed_xn0)} as={jarea(w_xn0, m_xn0, es_xn0)} ps={jperim(w_xn0, m_xn0, es_xn0)}
XP0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp0} l=0.15 m={m_xp0} ad={jarea(w_xp0, m_xp0, ed_xp0)} pd={jperim(w_xp0, m_xp0, ed_xp0)} as={jarea(w_xp0, m_xp0, es_xp0)} ps={jperim(w_xp0, m_xp0, es_xp0)}
XN1 b_n B VGND VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn1} l=0.15 m={m_xn1} ad={jarea(w_xn1, m_xn1, ed_xn1)} pd={jperim(w_xn1, m_xn1, ed_xn1)} as={jarea(w_xn1, m_xn1, es_xn1)} ps={jperim(w_xn1, m_xn1, es_xn1)}
XP1 b_n B VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp1} l=0.15 m={m_xp1} ad={jarea(w_xp1, m_xp1, ed_xp1)} pd={jperim(w_xp1, m_xp1, ed_xp1)} as={jarea(w_xp1, m_xp1, es_xp1)} ps={jperim(w_xp1, m_xp1, es_xp1)}
* xor multiplexer
XN2 h a_n B VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn2} l=0.15 m={m_xn2} ad={jarea(w_xn2, m_xn2, ed_xn2)} pd={jperim(w_xn2, m_xn2, ed_xn2)} as={jarea(w_xn2, m_xn2, es_xn2)} ps={jperim(w_xn2, m_xn2, es_xn2)}
XN3 h A b_n VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn3} l=0.15 m={m_xn3} ad={jarea(w_xn3, m_xn3, ed_xn3)} pd={jperim(w_xn3, m_xn3, ed_xn3)} as={jarea(w_xn3, m_xn3, es_xn3)} ps={jperim(w_xn3, m_xn3, es_xn3)}
XP2 h keep_h VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp2} l={l_xp2} m={m_xp2} ad={jarea(w_xp2, m_xp2, ed_xp2)} pd={jperim(w_xp2, m_xp2, ed_xp2)} as={jarea(w_xp2, m_xp2, es_xp2)} ps={jperim(w_xp2, m_xp2, es_xp2)}
XN4 h_n h VGND VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn4} l=0.15 m={m_xn4} ad={jarea(w_xn4, m_xn4, ed_xn4)} pd={jperim(w_xn4, m_xn4, ed_xn4)} as={jarea(w_xn4, m_xn4, es_xn4)} ps={jperim(w_xn4, m_xn4, es_xn4)}
XP3 h_n h VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp3} l=0.15 m={m_xp3} ad={jarea(w_xp3, m_xp3, ed_xp3)} pd={jperim(w_xp3, m_xp3, ed_xp3)} as={jarea(w_xp3, m_xp3, es_xp3)} ps={jperim(w_xp3, m_xp3, es_xp3)}
* carry multiplexer
XN5 COUT h_n A VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn5} l=0.15 m={m_xn5} ad={jarea(w_xn5, m_xn5, ed_xn5)} pd={jperim(w_xn5, m_xn5, ed_xn5)} as={jarea(w_xn5, m_xn5, es_xn5)} ps={jperim(w_xn5, m_xn5, es_xn5)}
XN6 COUT h CIN VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn6} l=0.15 m={m_xn6} ad={jarea(w_xn6, m_xn6, ed_xn6)} pd={jperim(w_xn6, m_xn6, ed_xn6)} as={jarea(w_xn6, m_xn6, es_xn6)} ps={jperim(w_xn6, m_xn6, es_xn6)}
XP4 COUT keep_cout VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp4} l={l_xp4} m={m_xp4} ad={jarea(w_xp4, m_xp4, ed_xp4)} pd={jperim(w_xp4, m_xp4, ed_xp4)} as={jarea(w_xp4, m_xp4, es_xp4)} ps={jperim(w_xp4, m_xp4, es_xp4)}
XN7 cout_n COUT VGND VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn7} l=0.15 m={m_xn7} ad={jarea(w_xn7, m_xn7, ed_xn7)} pd={jperim(w_xn7, m_xn7, ed_xn7)} as={jarea(w_xn7, m_xn7, es_xn7)} ps={jperim(w_xn7, m_xn7, es_xn7)}
XP5 cout_n COUT VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp5} l=0.15 m={m_xp5} ad={jarea(w_xp5, m_xp5, ed_xp5)} pd={jperim(w_xp5, m_xp5, ed_xp5)} as={jarea(w_xp5, m_xp5, es_xp5)} ps={jperim(w_xp5, m_xp5, es_xp5)}
* sum multiplexer
XN8 SUM h_n CIN VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn8} l=0.15 m={m_xn8} ad={jarea(w_xn8, m_xn8, ed_xn8)} pd={jperim(w_xn8, m_xn8, ed_xn8)} as={jarea(w_xn8, m_xn8, es_xn8)} ps={jperim(w_xn8, m_xn8, es_xn8)}
XN9 SUM h cout_n VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn9} l=0.15 m={m_xn9} ad={jarea(w_xn9, m_xn9, ed_xn9)} pd={jperim(w_xn9, m_xn9, ed_xn9)} as={jarea(w_xn9, m_xn9, es_xn9)} ps={jperim(w_xn9, m_xn9, es_xn9)}
XP6 SUM keep_sum VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp6} l={l_xp6} m={m_xp6} ad={jarea(w_xp6, m_xp6, ed_xp6)} pd={jperim(w_xp6, m_xp6, ed_xp6)} as={jarea(w_xp6, m_xp6, es_xp6)} ps={jperim(w_xp6, m_xp6, es_xp6)}
XN10 sum_n SUM VGND VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn10} l=0.15 m={m_xn10} ad={jarea(w_xn10, m_xn10, ed_xn10)} pd={jperim(w_xn10, m_xn10, ed_xn10)} as={jarea(w_xn10, m_xn10, es_xn10)} ps={jperim(w_xn10, m_xn10, es_xn10)}
XP7 sum_n SUM VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp7} l=0.15 m={m_xp7} ad={jarea(w_xp7, m_xp7, ed_xp7)} pd={jperim(w_xp7, m_xp7, ed_xp7)} as={jarea(w_xp7, m_xp7, es_xp7)} ps={jperim(w_xp7, m_xp7, es_xp7)}
.ends

* The full adder as the cell connects it
.subckt muxfa A B CIN COUT SUM VPWR VGND VPB VNB
Xcore A B CIN COUT SUM h h_n cout_n sum_n h_n cout_n sum_n VPWR VGND VPB VNB muxfa_core
.ends
