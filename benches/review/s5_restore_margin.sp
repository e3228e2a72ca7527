* S5 restoring margin of a rising pass input, ss -40 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
* options.spice is written by run.sh from the [spice] options of signoff/ul12.toml
.include options.spice
.temp -40

.param vdd=0.5

* keeper gate brought out so that it can be tied off
.subckt ermux d0 d1 s s_n y y_n keep vpwr vgnd wn=0.42
Xpass0 y s_n d0 vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass1 y s d1 vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xkeep y keep vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xinvn y_n y vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
Xinvp y_n y vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

* ul12_inv_1 at the widths of cells/ul12_inv_1.spice
.subckt inv1 a y vpwr vgnd
Xn y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15
Xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* A is low, so the off pass device leaks against the rising node
Vpwr vpwr 0 {vdd}
Vh h 0 {vdd}
Vhn h_n 0 0
Va a 0 0
Vcin cin 0 pulse(0 {vdd} 1u 1u 1u 1 2)

* minimum sizes, keeper tied off and working
Xmin_off a cin h h_n y_min_off y_n_min_off vpwr vpwr 0 ermux
Xmin_on a cin h h_n y_min_on y_n_min_on y_n_min_on vpwr 0 ermux
Xload_min_off y_n_min_off load_min_off vpwr 0 inv1
Xload_min_on y_n_min_on load_min_on vpwr 0 inv1

* restoring inverter skewed to 1.0/0.84, keeper tied off and working
Xskew_off a cin h h_n y_skew_off y_n_skew_off vpwr vpwr 0 ermux wn=1.0
Xskew_on a cin h h_n y_skew_on y_n_skew_on y_n_skew_on vpwr 0 ermux wn=1.0
Xload_skew_off y_n_skew_off load_skew_off vpwr 0 inv1
Xload_skew_on y_n_skew_on load_skew_on vpwr 0 inv1

* static copies with the data input held high, for the DC level
Xmin_dc a vpwr h h_n y_min_dc y_n_min_dc vpwr vpwr 0 ermux
Xskew_dc a vpwr h h_n y_skew_dc y_n_skew_dc vpwr vpwr 0 ermux wn=1.0
Xmin_dc_a_high vpwr vpwr h h_n y_min_dc_a_high y_n_min_dc_a_high vpwr vpwr 0 ermux

* restoring inverters alone, for their switching points
Vsweep sweep 0 0
Xsw_min_n sw_min sweep 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xsw_min_p sw_min sweep vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsw_skew_n sw_skew sweep 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
Xsw_skew_p sw_skew sweep vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

.control
set num_threads=1

* switching points
dc Vsweep 0 0.5 0.1m
meas dc v_switch_min when v(sw_min)=v(sweep)
meas dc v_switch_skew when v(sw_skew)=v(sweep)
set v_switch_min = $&v_switch_min
set v_switch_skew = $&v_switch_skew

* DC level that the pass device delivers with the keeper off
op
let y_min_dc = v(y_min_dc)
let y_skew_dc = v(y_skew_dc)
let y_min_dc_a_high = v(y_min_dc_a_high)
print y_min_dc y_skew_dc y_min_dc_a_high
set y_min_dc = $&y_min_dc
set y_skew_dc = $&y_skew_dc

* rising pass input over 20 ms
tran 1u 20m 0 10u
meas tran y_min_off_1ms find v(y_min_off) at=1m
meas tran y_min_off_10ms find v(y_min_off) at=10m
meas tran y_min_on_20ms find v(y_min_on) at=20m
meas tran y_skew_off_1ms find v(y_skew_off) at=1m
meas tran y_skew_off_10ms find v(y_skew_off) at=10m
meas tran y_skew_on_20ms find v(y_skew_on) at=20m
meas tran t_skew_half trig v(cin) val=0.25 rise=1 targ v(y_skew_on) val=0.25 rise=1
meas tran t_skew_settle trig v(cin) val=0.25 rise=1 targ v(y_skew_on) val=0.45 rise=1

* margins, delivered level less switching point
let margin_min_dc = $y_min_dc - $v_switch_min
let margin_min_10ms = y_min_off_10ms - $v_switch_min
let margin_skew_dc = $y_skew_dc - $v_switch_skew
let margin_skew_10ms = y_skew_off_10ms - $v_switch_skew
print margin_min_dc margin_min_10ms margin_skew_dc margin_skew_10ms

* the DC level again at the leakage floor, last so that no run follows at this gmin
option gmin=1e-21
op
let y_min_dc_gmin_floor = v(y_min_dc)
print y_min_dc_gmin_floor
.endc
.end
