* ul12_inv_1 leakage at the configured gmin against the floor of 1e-21 S
.option method=gear reltol=1e-3 trtol=0.15 abstol=1e-16

* VPWR sits at 0 V and VGND at -VDD. At 0.5 V the last bit of a node voltage
* across the models' series resistances is about 5e-18 A, 5 % of the leakage.
Vss vss 0 {-vdd}

Vlow vdd_low 0 0
Val a_low 0 {-vdd}
Xlow a_low y_low vdd_low vss vdd_low vss ul12_inv_1

Vhigh vdd_high 0 0
Vah a_high 0 0
Xhigh a_high y_high vdd_high vss vdd_high vss ul12_inv_1

.control
* leakage at the configured gmin
op
set configured = $curplot
let leak_a_low = -i(Vlow) * (v(vdd_low) - v(vss))
let leak_a_high = -i(Vhigh) * (v(vdd_high) - v(vss))
print leak_a_low leak_a_high

* leakage at the floor
option gmin=1e-21
op
let leak_a_low_floor = -i(Vlow) * (v(vdd_low) - v(vss))
let leak_a_high_floor = -i(Vhigh) * (v(vdd_high) - v(vss))
print leak_a_low_floor leak_a_high_floor

* deviation from the floor in percent
let dev_a_low = 100 * abs({$configured}.leak_a_low - leak_a_low_floor) / leak_a_low_floor
let dev_a_high = 100 * abs({$configured}.leak_a_high - leak_a_high_floor) / leak_a_high_floor
print dev_a_low dev_a_high
.endc
.end
