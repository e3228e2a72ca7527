ul12_conb_1 tie levels at the operating point, VDD = 0.5 V
* expect: hi lo
.include corner.spice
.include cells.spice
VPWR vpwr 0 0.5
VGND vgnd 0 0
X0 hi lo vpwr vgnd vpwr vgnd ul12_conb_1
.control
op
let hi = v(hi)
let lo = v(lo)
print hi
print lo
.endc
.end
