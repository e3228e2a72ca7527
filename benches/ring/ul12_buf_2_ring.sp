ul12_buf_2 rise and fall in a ring of ten buffers and one inverter
.param step_scale=1
.csparam vdd={vdd}
.csparam step_scale={step_scale}
.option method=gear reltol=1e-3 trtol=0.15 abstol=1e-16

* ring, closed by the inverter
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
X0 n10 n0 vpwr vgnd vpwr vgnd ul12_inv_1
X1 n0 n1 vpwr vgnd vpwr vgnd ul12_buf_2
X2 n1 n2 vpwr vgnd vpwr vgnd ul12_buf_2
X3 n2 n3 vpwr vgnd vpwr vgnd ul12_buf_2
X4 n3 n4 vpwr vgnd vpwr vgnd ul12_buf_2
X5 n4 n5 vpwr vgnd vpwr vgnd ul12_buf_2
X6 n5 n6 vpwr vgnd vpwr vgnd ul12_buf_2
X7 n6 n7 vpwr vgnd vpwr vgnd ul12_buf_2
X8 n7 n8 vpwr vgnd vpwr vgnd ul12_buf_2
X9 n8 n9 vpwr vgnd vpwr vgnd ul12_buf_2
X10 n9 n10 vpwr vgnd vpwr vgnd ul12_buf_2

* start with every node low, so the first edge is a clean rise of n0
.ic v(n0)=0

.control
save v(n4) v(n5)
let low = 0.2*vdd
let mid = 0.5*vdd
let high = 0.8*vdd

* double the window until X5's output has risen five times
* The period differs about a hundredfold between tt and ss, so the window is
* found from the run and bounded by a count, never set per corner. The ring has
* no input edge to place breakpoints after, and the window ends within ten
* periods, so a step of a 20000th of it is at most an 80th of one stage's delay.
let window = 10u
let rises = 0
let tries = 0
while rises lt 5
  if tries ge 10
    echo ring error: n5 rose $&rises times in $&window s
    quit 1
  end
  let window = 2*window
  let tries = tries + 1
  let step = step_scale*window/20000
  tran $&step $&window 0 $&step
  let above = v(n5) gt mid
  let points = length(above)
  let steps = above[1,points-1] - above[0,points-2]
  let rises = floor(mean(steps gt 0)*(points-1) + 0.5)
end

* measure X5 on its fourth rise and fall
let m_tr_rise = -1
let m_tr_fall = -1
let m_td_rise = -1
let m_td_fall = -1
let m_period = -1
meas tran m_tr_rise trig v(n5) val=$&low rise=4 targ v(n5) val=$&high rise=4
meas tran m_tr_fall trig v(n5) val=$&high fall=4 targ v(n5) val=$&low fall=4
meas tran m_td_rise trig v(n4) val=$&mid rise=4 targ v(n5) val=$&mid rise=4
meas tran m_td_fall trig v(n4) val=$&mid fall=4 targ v(n5) val=$&mid fall=4
meas tran m_period trig v(n5) val=$&mid rise=3 targ v(n5) val=$&mid rise=4
foreach figure m_tr_rise m_tr_fall m_td_rise m_td_fall m_period
  if $figure le 0
    echo ring error: $figure not measured
    quit 1
  end
end

* print times in ns and rise against fall in percent of the smaller
let tr_rise_ns = m_tr_rise*1e9
let tr_fall_ns = m_tr_fall*1e9
let tr_smaller = (m_tr_rise + m_tr_fall - abs(m_tr_rise - m_tr_fall))/2
let tr_mismatch_pct = 100*abs(m_tr_rise - m_tr_fall)/tr_smaller
let td_rise_ns = m_td_rise*1e9
let td_fall_ns = m_td_fall*1e9
let td_smaller = (m_td_rise + m_td_fall - abs(m_td_rise - m_td_fall))/2
let td_mismatch_pct = 100*abs(m_td_rise - m_td_fall)/td_smaller
let period_ns = m_period*1e9
print tr_rise_ns tr_fall_ns tr_mismatch_pct
print td_rise_ns td_fall_ns td_mismatch_pct
print period_ns
.endc
.end
