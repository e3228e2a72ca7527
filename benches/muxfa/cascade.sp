ul12_muxfa_1 loaded cascade: a rising COUT with its keeper off drives three more adders

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
* options.spice holds the [spice] options of signoff/ul12.toml
.include options.spice
.include widths.spice
.include muxfa.spice

.param vdd=0.5
Vpwr vpwr 0 {vdd}

* The COUT node of the first adder is forced by the swept source, and the
* level that it settles at is where the forcing current crosses zero. The
* carry keepers of all four adders are held off, because a load stage that
* has not yet restored only draws current from the node.
Vsweep sweep 0 0

* cin: CIN passes through XN6 with A low, driving three stages with A low and B high
Vforce_cin sweep node_cin 0
Xcin0 0 vpwr vpwr node_cin sum_cin0 h_cin0 h_n_cin0 cout_n_cin0 sum_n_cin0 h_n_cin0 vpwr sum_n_cin0 vpwr 0 vpwr 0 muxfa_core
Xcin1 0 vpwr node_cin node_cin1 sum_cin1 h_cin1 h_n_cin1 cout_n_cin1 sum_n_cin1 h_n_cin1 vpwr sum_n_cin1 vpwr 0 vpwr 0 muxfa_core
Xcin2 0 vpwr node_cin1 node_cin2 sum_cin2 h_cin2 h_n_cin2 cout_n_cin2 sum_n_cin2 h_n_cin2 vpwr sum_n_cin2 vpwr 0 vpwr 0 muxfa_core
Xcin3 0 vpwr node_cin2 node_cin3 sum_cin3 h_cin3 h_n_cin3 cout_n_cin3 sum_n_cin3 h_n_cin3 vpwr sum_n_cin3 vpwr 0 vpwr 0 muxfa_core

* a: A passes through XN5 with CIN low, driving three stages with A low and B high
Vforce_a sweep node_a 0
Xa0 vpwr vpwr 0 node_a sum_a0 h_a0 h_n_a0 cout_n_a0 sum_n_a0 h_n_a0 vpwr sum_n_a0 vpwr 0 vpwr 0 muxfa_core
Xa1 0 vpwr node_a node_a1 sum_a1 h_a1 h_n_a1 cout_n_a1 sum_n_a1 h_n_a1 vpwr sum_n_a1 vpwr 0 vpwr 0 muxfa_core
Xa2 0 vpwr node_a1 node_a2 sum_a2 h_a2 h_n_a2 cout_n_a2 sum_n_a2 h_n_a2 vpwr sum_n_a2 vpwr 0 vpwr 0 muxfa_core
Xa3 0 vpwr node_a2 node_a3 sum_a3 h_a3 h_n_a3 cout_n_a3 sum_n_a3 h_n_a3 vpwr sum_n_a3 vpwr 0 vpwr 0 muxfa_core

* carry inverter alone, for its switching point
Xinvn inv_out sweep 0 0 sky130_fd_pr__nfet_01v8_lvt w={w_xn7} l=0.15 m={m_xn7}
Xinvp inv_out sweep vpwr vpwr sky130_fd_pr__pfet_01v8 w={w_xp5} l=0.15 m={m_xp5}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsweep 0 0.5 0.1m
wrdata cascade.dat v(sweep) v(inv_out) i(vforce_cin) i(vforce_a)
.endc
.end
