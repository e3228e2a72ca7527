* S3 kit inverter at 1.8 V reading a 0.5 V swing

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* options.spice is written by run.sh from the [spice] options of signoff/ul12.toml
.include options.spice
.temp 25

* port order A VGND VNB VPB VPWR Y, as in the kit's netlist
Vpwr vpwr 0 1.8
Va a 0 pulse(0 0.5 100n 10n 10n 1u 2u)
Xread a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
Cy y 0 2f

.control
set num_threads=1

* output while A swings from 0 V to 0.5 V
tran 1n 2u
meas tran y_at_a_low find v(y) at=90n
meas tran y_at_a_high find v(y) at=1u
meas tran y_min min v(y) from=100n to=2u

* input level at which the output crosses half of 1.8 V
dc Va 0 1.8 1m
meas dc a_switch when v(y)=0.9 fall=1
meas dc a_for_y_low when v(y)=0.18 fall=1
.endc
.end
