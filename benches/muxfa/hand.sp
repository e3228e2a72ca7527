ul12_muxfa_1 currents of 1 um devices for the hand check of the falling fight

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
* options.spice holds the [spice] options of signoff/ul12.toml
.include options.spice
.include widths.spice
.include muxfa.spice

.param vdd=0.5
Vpwr vpwr 0 {vdd}
Vsweep sweep 0 0

* A 1 um nfet, gate at the rail and source at 0 V, drain swept. The 1 um
* devices take the junctions of one finger of XN5 and of XP4.
Vpass sweep pass_drain 0
Xpass pass_drain vpwr 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad={jarea(1, m_xn5, ed_xn5)} pd={jperim(1, m_xn5, ed_xn5)} as={jarea(1, m_xn5, es_xn5)} ps={jperim(1, m_xn5, es_xn5)}

* A 1 um pfet of the keeper's length, gate at 0 V and source at the rail, drain swept
Vkeep keep_drain sweep 0
Xkeep keep_drain 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l={l_xp4}
+ ad={jarea(1, m_xp4, ed_xp4)} pd={jperim(1, m_xp4, ed_xp4)} as={jarea(1, m_xp4, es_xp4)} ps={jperim(1, m_xp4, es_xp4)}

* XN7 and XP5 alone, input swept
Xinvn inv_out sweep 0 0 sky130_fd_pr__nfet_01v8_lvt w={w_xn7} l=0.15 m={m_xn7} ad={jarea(w_xn7, m_xn7, ed_xn7)} pd={jperim(w_xn7, m_xn7, ed_xn7)} as={jarea(w_xn7, m_xn7, es_xn7)} ps={jperim(w_xn7, m_xn7, es_xn7)}
Xinvp inv_out sweep vpwr vpwr sky130_fd_pr__pfet_01v8 w={w_xp5} l=0.15 m={m_xp5} ad={jarea(w_xp5, m_xp5, ed_xp5)} pd={jperim(w_xp5, m_xp5, ed_xp5)} as={jarea(w_xp5, m_xp5, es_xp5)} ps={jperim(w_xp5, m_xp5, es_xp5)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsweep 0 0.5 0.1m
wrdata hand.dat v(sweep) v(inv_out) i(vpass) i(vkeep)
.endc
.end
