* S6 junction areas of a schematic device, ss -40 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
* options.spice is written by run.sh from the [spice] options of signoff/ul12.toml
.include options.spice
.temp -40

.param vdd=0.5
Vpwr vpwr 0 {vdd}

* reverse-biased drain and source at 0.3 V, channel off, without and with areas
Vbare bare 0 0.3
Vsized sized 0 0.3
Xbare bare 0 bare 0 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
Xsized sized 0 sized 0 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.318 pd=2.93 as=0.168 ps=1.48

* a pass node high through one 0.84 um device against an equal one off to ground,
* with its keeper off and its restoring inverter, without and with areas
Xon_bare n_bare vpwr vpwr 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
Xoff_bare n_bare 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
Xkeep_bare n_bare vpwr vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xinvn_bare y_bare n_bare 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
Xinvp_bare y_bare n_bare vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xon_sized n_sized vpwr vpwr 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2226 pd=2.21 as=0.1176 ps=1.12
Xoff_sized n_sized 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.1176 pd=1.12 as=0.2226 ps=2.21
Xkeep_sized n_sized vpwr vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1638 pd=1.62 as=0.0588 ps=0.7
Xinvn_sized y_sized n_sized 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.318 pd=2.93 as=0.168 ps=1.48
Xinvp_sized y_sized n_sized vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.1113 ps=1.37

.control
set num_threads=1
op
let junction_bare = -i(vbare)
let junction_sized = -i(vsized)
let level_bare = v(n_bare)
let level_sized = v(n_sized)
print junction_bare junction_sized level_bare level_sized
.endc
.end
