ul12_muxfa_1 loaded cascade: a rising COUT with its keeper off drives three more adders, or fifteen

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

* chain: as cin, but driving the fifteen adders that follow it in a 16-stage chain
Vforce_chain sweep node_chain 0
Xchain0 0 vpwr vpwr node_chain sum_chain0 h_chain0 h_n_chain0 cout_n_chain0 sum_n_chain0 h_n_chain0 vpwr sum_n_chain0 vpwr 0 vpwr 0 muxfa_core
Xchain1 0 vpwr node_chain node_chain1 sum_chain1 h_chain1 h_n_chain1 cout_n_chain1 sum_n_chain1 h_n_chain1 vpwr sum_n_chain1 vpwr 0 vpwr 0 muxfa_core
Xchain2 0 vpwr node_chain1 node_chain2 sum_chain2 h_chain2 h_n_chain2 cout_n_chain2 sum_n_chain2 h_n_chain2 vpwr sum_n_chain2 vpwr 0 vpwr 0 muxfa_core
Xchain3 0 vpwr node_chain2 node_chain3 sum_chain3 h_chain3 h_n_chain3 cout_n_chain3 sum_n_chain3 h_n_chain3 vpwr sum_n_chain3 vpwr 0 vpwr 0 muxfa_core
Xchain4 0 vpwr node_chain3 node_chain4 sum_chain4 h_chain4 h_n_chain4 cout_n_chain4 sum_n_chain4 h_n_chain4 vpwr sum_n_chain4 vpwr 0 vpwr 0 muxfa_core
Xchain5 0 vpwr node_chain4 node_chain5 sum_chain5 h_chain5 h_n_chain5 cout_n_chain5 sum_n_chain5 h_n_chain5 vpwr sum_n_chain5 vpwr 0 vpwr 0 muxfa_core
Xchain6 0 vpwr node_chain5 node_chain6 sum_chain6 h_chain6 h_n_chain6 cout_n_chain6 sum_n_chain6 h_n_chain6 vpwr sum_n_chain6 vpwr 0 vpwr 0 muxfa_core
Xchain7 0 vpwr node_chain6 node_chain7 sum_chain7 h_chain7 h_n_chain7 cout_n_chain7 sum_n_chain7 h_n_chain7 vpwr sum_n_chain7 vpwr 0 vpwr 0 muxfa_core
Xchain8 0 vpwr node_chain7 node_chain8 sum_chain8 h_chain8 h_n_chain8 cout_n_chain8 sum_n_chain8 h_n_chain8 vpwr sum_n_chain8 vpwr 0 vpwr 0 muxfa_core
Xchain9 0 vpwr node_chain8 node_chain9 sum_chain9 h_chain9 h_n_chain9 cout_n_chain9 sum_n_chain9 h_n_chain9 vpwr sum_n_chain9 vpwr 0 vpwr 0 muxfa_core
Xchain10 0 vpwr node_chain9 node_chain10 sum_chain10 h_chain10 h_n_chain10 cout_n_chain10 sum_n_chain10 h_n_chain10 vpwr sum_n_chain10 vpwr 0 vpwr 0 muxfa_core
Xchain11 0 vpwr node_chain10 node_chain11 sum_chain11 h_chain11 h_n_chain11 cout_n_chain11 sum_n_chain11 h_n_chain11 vpwr sum_n_chain11 vpwr 0 vpwr 0 muxfa_core
Xchain12 0 vpwr node_chain11 node_chain12 sum_chain12 h_chain12 h_n_chain12 cout_n_chain12 sum_n_chain12 h_n_chain12 vpwr sum_n_chain12 vpwr 0 vpwr 0 muxfa_core
Xchain13 0 vpwr node_chain12 node_chain13 sum_chain13 h_chain13 h_n_chain13 cout_n_chain13 sum_n_chain13 h_n_chain13 vpwr sum_n_chain13 vpwr 0 vpwr 0 muxfa_core
Xchain14 0 vpwr node_chain13 node_chain14 sum_chain14 h_chain14 h_n_chain14 cout_n_chain14 sum_n_chain14 h_n_chain14 vpwr sum_n_chain14 vpwr 0 vpwr 0 muxfa_core
Xchain15 0 vpwr node_chain14 node_chain15 sum_chain15 h_chain15 h_n_chain15 cout_n_chain15 sum_n_chain15 h_n_chain15 vpwr sum_n_chain15 vpwr 0 vpwr 0 muxfa_core

* carry inverter alone, for its switching point
Xinvn inv_out sweep 0 0 sky130_fd_pr__nfet_01v8_lvt w={w_xn7} l=0.15 m={m_xn7} ad={jarea(w_xn7, m_xn7, ed_xn7)} pd={jperim(w_xn7, m_xn7, ed_xn7)} as={jarea(w_xn7, m_xn7, es_xn7)} ps={jperim(w_xn7, m_xn7, es_xn7)}
Xinvp inv_out sweep vpwr vpwr sky130_fd_pr__pfet_01v8 w={w_xp5} l=0.15 m={m_xp5} ad={jarea(w_xp5, m_xp5, ed_xp5)} pd={jperim(w_xp5, m_xp5, ed_xp5)} as={jarea(w_xp5, m_xp5, es_xp5)} ps={jperim(w_xp5, m_xp5, es_xp5)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsweep 0 0.5 0.5m
wrdata cascade.dat v(sweep) v(inv_out) i(vforce_cin) i(vforce_a) i(vforce_chain)
.endc
.end
