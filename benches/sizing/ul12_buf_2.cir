ul12_buf_2: first-stage switching point and 50 % delays into 10 fF, 1 ns input ramp, VDD = 0.5 V
* expect: vsw tplh tphl
* vsw : A where v(a_n) = v(A) (DC sweep, first stage)
* tplh: A rising 50 % -> X rising 50 %;  tphl: A falling 50 % -> X falling 50 %
* The input holds each level for 5 ms so that even ss -40 C settles.
.include corner.spice
.include cells.spice
VPWR vpwr 0 0.5
VGND vgnd 0 0
VA a 0 PWL(0 0 10n 0 11n 0.5 5.00001m 0.5 5.000011m 0)
X0 a x vpwr vgnd vpwr vgnd ul12_buf_2
CL x 0 10f
.control
dc VA 0 0.5 0.0005
meas dc m_vsw when v(x0.a_n)=v(a)
let vsw = m_vsw
print vsw
* Keep the step at 10 ns or less. A 10 us limit left step control alone to
* follow the edges, which made the tt fall delay 6 % long.
tran 1n 10m 0 10n
meas tran m_tplh trig v(a) val=0.25 rise=1 targ v(x) val=0.25 rise=1
meas tran m_tphl trig v(a) val=0.25 fall=1 targ v(x) val=0.25 fall=1
let tplh = m_tplh
let tphl = m_tphl
print tplh
print tphl
.endc
.end
