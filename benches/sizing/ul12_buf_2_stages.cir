ul12_buf_2 delays rebuilt from two inverters, stage by stage
* expect: tplh_sum tphl_sum
* A second estimate of the delays of ul12_buf_2.cir. The buffer is written out
* here from its devices rather than taken from cells/, with each output finger
* as a device of its own, and each stage's delay
* is measured on its own edge: X rises after a_n falls, and falls after a_n
* rises. The sums must match the whole cell's tplh and tphl.
.include corner.spice
VPWR vpwr 0 0.5
VA a 0 PWL(0 0 10n 0 11n 0.5 5.00001m 0.5 5.000011m 0)
XN0 a_n a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 a_n a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN1 x a_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 x a_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 x a_n vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
XP2 x a_n vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.20 l=0.15
CL x 0 10f
.control
* same 10 ns step limit as ul12_buf_2.cir
tran 1n 10m 0 10n
meas tran first_rise trig v(a) val=0.25 rise=1 targ v(a_n) val=0.25 fall=1
meas tran second_rise trig v(a_n) val=0.25 fall=1 targ v(x) val=0.25 rise=1
meas tran first_fall trig v(a) val=0.25 fall=1 targ v(a_n) val=0.25 rise=1
meas tran second_fall trig v(a_n) val=0.25 rise=1 targ v(x) val=0.25 fall=1
let tplh_sum = first_rise + second_rise
let tphl_sum = first_fall + second_fall
print tplh_sum
print tphl_sum
.endc
.end
