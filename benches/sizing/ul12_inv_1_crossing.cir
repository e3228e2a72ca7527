ul12_inv_1 switching point from its two devices simulated apart
* expect: vcross
* At the switching point both devices carry one current with v(A) = v(Y) = V,
* so the nfet runs with gate and drain at V and the pfet with gate and drain at
* V. Here each device sits in a circuit of its own, at the widths of
* cells/ul12_inv_1.spice, and the crossing of the two currents is a second
* estimate of the inverter's switching point.
.include corner.spice
VA a 0 0
XN a a 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.10 l=0.15
EB b 0 a 0 1
VMP c b 0
VPWR vpwr 0 0.5
XP c c vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.control
dc VA 0 0.5 0.0005
let difference = -i(VA) - i(VMP)
meas dc m_vcross when difference=0
let vcross = m_vcross
print vcross
.endc
.end
