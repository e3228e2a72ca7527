reference inverter nfet 0.42 / pfet 0.84 switching point, VDD = 0.5 V (comparison only)
* expect: vsw_ref
* Not a library cell: the 0.42/0.84 inverter quoted in the project's review.
.include corner.spice
.subckt ref_inv A Y VPWR VGND VPB VNB
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
VPWR vpwr 0 0.5
VGND vgnd 0 0
VA a 0 0
X0 a y vpwr vgnd vpwr vgnd ref_inv
.control
dc VA 0 0.5 0.0005
meas dc m_vsw when v(y)=v(a)
let vsw_ref = m_vsw
print vsw_ref
.endc
.end
