pfet_01v8 / nfet_01v8_lvt on-current per um, W = 1 um, L = 0.15 um, |Vgs| = |Vds| = 0.5 V
* expect: idn_um idp_um ratio
* hand-check figure: ratio = |Id(pfet)| / |Id(nfet)|, both W = 1 um
.include corner.spice
VDD vdd 0 0.5
XN dn vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
VMN vdd dn 0
XP dp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
VMP dp 0 0
.control
op
let idn_um = abs(i(VMN))
let idp_um = abs(i(VMP))
let ratio = idp_um / idn_um
print idn_um
print idp_um
print ratio
.endc
.end
