ul12_inv_1 switching point: DC sweep of A at VDD = 0.5 V
* expect: vsw
* Run through run.py, which writes corner.spice (models, .temp, gmin) and
* cells.spice (the schematics in cells/) into the run folder.
.include corner.spice
.include cells.spice
VPWR vpwr 0 0.5
VGND vgnd 0 0
VA a 0 0
X0 a y vpwr vgnd vpwr vgnd ul12_inv_1
.control
dc VA 0 0.5 0.0005
meas dc m_vsw when v(y)=v(a)
let vsw = m_vsw
print vsw
.endc
.end
