ul12_buf_2 delays of one buffer driven and loaded as in the ring
.csparam vdd={vdd}
.param hold=1m step_scale=1
.csparam step_scale={step_scale}
.option method=gear reltol=1e-3 trtol=0.15 abstol=1e-16

* two buffers shape the edge, X3 is measured, two buffers load it
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VA a 0 PULSE(0 {vdd} {hold} 1n 1n {hold} {4*hold})
X1 a n1 vpwr vgnd vpwr vgnd ul12_buf_2
X2 n1 n2 vpwr vgnd vpwr vgnd ul12_buf_2
X3 n2 n3 vpwr vgnd vpwr vgnd ul12_buf_2
X4 n3 n4 vpwr vgnd vpwr vgnd ul12_buf_2
X5 n4 n5 vpwr vgnd vpwr vgnd ul12_buf_2

.control
save v(n2) v(n3)
let mid = 0.5*vdd

* find the delay's scale with a coarse step and 1 ms levels
* A coarse step misjudges a tt edge by up to 45 %, so the second run holds each
* level for 100 delays and steps at a hundredth of one, as the ring does.
tran 1u 3m 0 1u
let m_scale = -1
meas tran m_scale trig v(n2) val=$&mid fall=1 targ v(n3) val=$&mid fall=1
if m_scale le 0
  echo chain error: X3 did not switch in 1 ms
  quit 1
end
let hold = 100*m_scale
let stop = 3*hold
let step = step_scale*m_scale/100
alterparam hold = $&hold
reset
tran $&step $&stop 0 $&step

* measure X3 on both edges
let m_td_rise = -1
let m_td_fall = -1
meas tran m_td_rise trig v(n2) val=$&mid rise=1 targ v(n3) val=$&mid rise=1
meas tran m_td_fall trig v(n2) val=$&mid fall=1 targ v(n3) val=$&mid fall=1
foreach figure m_td_rise m_td_fall
  if $figure le 0
    echo chain error: $figure not measured
    quit 1
  end
end
let chain_td_rise_ns = m_td_rise*1e9
let chain_td_fall_ns = m_td_fall*1e9
print chain_td_rise_ns chain_td_fall_ns
.endc
.end
