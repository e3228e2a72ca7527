* S2 energy drawn through CIN into a 10 fF pass node

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* options.spice is written by run.sh from the [spice] options of signoff/ul12.toml
.include options.spice
.temp 25

.param vdd=0.5 cload=10f

* energy-restored multiplexer, review minimum sizes
.subckt ermux d0 d1 s s_n y y_n vpwr vgnd
Xpass0 y s_n d0 vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass1 y s d1 vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xkeep y y_n vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xinvn y_n y vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xinvp y_n y vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

* ul12_inv_1 at the widths of cells/ul12_inv_1.spice
.subckt inv1 a y vpwr vgnd
Xn y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15
Xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* the load inverter has its own supply so that VPWR is the multiplexer alone
Vpwr vpwr 0 {vdd}
Vpwr_load vpwr_load 0 {vdd}
Vh h 0 {vdd}
Vhn h_n 0 0
* A is low, so the off pass device leaks against the rising node
Va a 0 0
Vcin cin 0 pulse(0 {vdd} 100n 10n 10n 1 2)

Xmux a cin h h_n cout cout_n vpwr 0 ermux
Cload cout 0 {cload}
Xload cout_n load vpwr_load 0 inv1

.control
set num_threads=1
tran 1n 50u

* energy from each source over the edge window
let p_cin = -v(cin) * i(vcin)
let p_vpwr = -v(vpwr) * i(vpwr)
meas tran e_cin integ p_cin from=100n to=50u
meas tran e_vpwr integ p_vpwr from=100n to=50u
meas tran cin_to_cout_rise trig v(cin) val=0.25 rise=1 targ v(cout) val=0.25 rise=1
meas tran cout_at_switch find v(cout) when v(cout_n)=0.25 fall=1
meas tran t_switch when v(cout_n)=0.25 fall=1
meas tran cout_end find v(cout) at=50u

* remove leakage, before and after the restoring inverter switches
meas tran p_leak_before avg p_vpwr from=50n to=100n
meas tran p_leak_after avg p_vpwr from=49u to=50u
let e_leak = p_leak_before * (t_switch - 100n) + p_leak_after * (50u - t_switch)
let e_vpwr_net = e_vpwr - e_leak

* share of the load's C V^2 that CIN supplies
let e_load = 10e-15 * 0.5 * 0.5
let cin_share = e_cin / e_load
let vpwr_share = e_vpwr_net / e_load
print e_load e_leak e_vpwr_net cin_share vpwr_share
.endc
.end
