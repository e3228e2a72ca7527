ul12_nand2_1 switching points: each input swept alone, the other high, VDD = 0.5 V
* expect: vsw_a vsw_b
* vsw_a: A swept, B = VDD (A drives the nfet next to Y)
* vsw_b: B swept, A = VDD (B drives the nfet next to VGND)
.include corner.spice
.include cells.spice
VPWR vpwr 0 0.5
VGND vgnd 0 0
VIN in 0 0
XA in vpwr ya vpwr vgnd vpwr vgnd ul12_nand2_1
XB vpwr in yb vpwr vgnd vpwr vgnd ul12_nand2_1
.control
dc VIN 0 0.5 0.0005
meas dc m_vsw_a when v(ya)=v(in)
meas dc m_vsw_b when v(yb)=v(in)
let vsw_a = m_vsw_a
let vsw_b = m_vsw_b
print vsw_a
print vsw_b
.endc
.end
