* ul12_muxfa_1 bench subcircuits

* One energy-restored multiplexer. The pass devices and the keeper reach the
* node through their own ports, so a bench can put an ammeter on each.
.subckt ermux y_on y_off y_keep y y_n d_on d_off s_on s_off keep vpwr vgnd
+ w_on=0.42 m_on=1 w_off=0.42 m_off=1 w_keep=0.42 m_keep=1 l_keep=0.15 w_n=0.42 m_n=1 w_p=0.84 m_p=1
Xon y_on s_on d_on vgnd sky130_fd_pr__nfet_01v8_lvt w={w_on} l=0.15 m={m_on}
Xoff y_off s_off d_off vgnd sky130_fd_pr__nfet_01v8_lvt w={w_off} l=0.15 m={m_off}
Xkeep y_keep keep vpwr vpwr sky130_fd_pr__pfet_01v8 w={w_keep} l={l_keep} m={m_keep}
Xinvn y_n y vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={w_n} l=0.15 m={m_n}
Xinvp y_n y vpwr vpwr sky130_fd_pr__pfet_01v8 w={w_p} l=0.15 m={m_p}
.ends

* The full adder with its inner nodes and keeper gates as ports
.subckt muxfa_core A B CIN COUT SUM h h_n cout_n sum_n keep_h keep_cout keep_sum VPWR VGND VPB VNB
* input inverters
XN0 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn0} l=0.15 m={m_xn0}
XP0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp0} l=0.15 m={m_xp0}
XN1 b_n B VGND VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn1} l=0.15 m={m_xn1}
XP1 b_n B VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp1} l=0.15 m={m_xp1}
* xor multiplexer
XN2 h a_n B VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn2} l=0.15 m={m_xn2}
XN3 h A b_n VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn3} l=0.15 m={m_xn3}
XP2 h keep_h VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp2} l={l_xp2} m={m_xp2}
XN4 h_n h VGND VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn4} l=0.15 m={m_xn4}
XP3 h_n h VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp3} l=0.15 m={m_xp3}
* carry multiplexer
XN5 COUT h_n A VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn5} l=0.15 m={m_xn5}
XN6 COUT h CIN VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn6} l=0.15 m={m_xn6}
XP4 COUT keep_cout VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp4} l={l_xp4} m={m_xp4}
XN7 cout_n COUT VGND VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn7} l=0.15 m={m_xn7}
XP5 cout_n COUT VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp5} l=0.15 m={m_xp5}
* sum multiplexer
XN8 SUM h_n CIN VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn8} l=0.15 m={m_xn8}
XN9 SUM h cout_n VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn9} l=0.15 m={m_xn9}
XP6 SUM keep_sum VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp6} l={l_xp6} m={m_xp6}
XN10 sum_n SUM VGND VNB sky130_fd_pr__nfet_01v8_lvt w={w_xn10} l=0.15 m={m_xn10}
XP7 sum_n SUM VPWR VPB sky130_fd_pr__pfet_01v8 w={w_xp7} l=0.15 m={m_xp7}
.ends

* The full adder as the cell connects it
.subckt muxfa A B CIN COUT SUM VPWR VGND VPB VNB
Xcore A B CIN COUT SUM h h_n cout_n sum_n h_n cout_n sum_n VPWR VGND VPB VNB muxfa_core
.ends
