* S1 carry multiplexer CIN falling, ideal ramp against ul12_inv_1 driver

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* options.spice is written by run.sh from the [spice] options of signoff/ul12.toml
.include options.spice
.temp 25

.param vdd=0.5 tdrv=20n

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

* A is high, so the off pass device leaks against the falling node
Vpwr vpwr 0 {vdd}
Vh h 0 {vdd}
Vhn h_n 0 0
Va a 0 {vdd}

* CIN from an ideal ramp, its slew set after the first run
Vcin_ideal cin_ideal 0 pulse({vdd} 0 100n 20n 20n 1 2)
Xmux_ideal a cin_ideal h h_n cout_ideal cout_n_ideal vpwr 0 ermux
Xload_ideal cout_n_ideal load_ideal vpwr 0 inv1

* CIN from a minimum inverter
Vdrive drive 0 pulse(0 {vdd} 100n {tdrv} {tdrv} 1 2)
Xdriver drive cin_inv vpwr 0 inv1
Xmux_inv a cin_inv h h_n cout_inv cout_n_inv vpwr 0 ermux
Xload_inv cout_n_inv load_inv vpwr 0 inv1

.control
set num_threads=1

* run with the inverter driver
tran 0.2n 5u
meas tran cin_slew_inv trig v(cin_inv) val=0.4 fall=1 targ v(cin_inv) val=0.1 fall=1
meas tran cin_to_cout_inv trig v(cin_inv) val=0.25 fall=1 targ v(cout_inv) val=0.25 fall=1
meas tran cin_to_cout_n_inv trig v(cin_inv) val=0.25 fall=1 targ v(cout_n_inv) val=0.25 rise=1
meas tran cin_at_cout_inv find v(cin_inv) when v(cout_inv)=0.25 fall=1
meas tran cout_end_inv find v(cout_inv) at=5u

* match the ideal ramp to the driven pin's slew and rerun
let ramp = cin_slew_inv / 0.6
alter @vcin_ideal[pulse] = [ 0.5 0 100n $&ramp $&ramp 1 2 ]
tran 0.2n 5u
meas tran cin_slew_ideal trig v(cin_ideal) val=0.4 fall=1 targ v(cin_ideal) val=0.1 fall=1
meas tran cin_to_cout_ideal trig v(cin_ideal) val=0.25 fall=1 targ v(cout_ideal) val=0.25 fall=1
meas tran cin_to_cout_n_ideal trig v(cin_ideal) val=0.25 fall=1 targ v(cout_n_ideal) val=0.25 rise=1
let delay_ratio = tran1.cin_to_cout_inv / cin_to_cout_ideal
print delay_ratio
.endc
.end
