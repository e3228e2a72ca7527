ul12_muxfa_1 falling fight: each pass device pulls its node down against a fully-on keeper

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
* options.spice holds the [spice] options of signoff/ul12.toml
.include options.spice
.include widths.spice
.include muxfa.spice

.param vdd=0.5
Vpwr vpwr 0 {vdd}

* The node of every case is forced by one swept source. The level that the
* free node settles at is where the forcing current crosses zero.
Vsweep sweep 0 0

* xor_b: XN2 on, XN3 off
Xm_xor_b on_xor_b off_xor_b keep_xor_b y_xor_b yn_xor_b 0 vpwr vpwr 0 0 vpwr 0 ermux
+ w_on={w_xn2} m_on={m_xn2} w_off={w_xn3} m_off={m_xn3} w_keep={w_xp2} m_keep={m_xp2} l_keep={l_xp2}
+ w_n={w_xn4} m_n={m_xn4} w_p={w_xp3} m_p={m_xp3}
+ ed_on={ed_xn2} es_on={es_xn2} ed_off={ed_xn3} es_off={es_xn3} ed_keep={ed_xp2} es_keep={es_xp2} ed_n={ed_xn4} es_n={es_xn4} ed_p={ed_xp3} es_p={es_xp3}
Vpass_xor_b y_xor_b on_xor_b 0
Voff_xor_b y_xor_b off_xor_b 0
Vkeep_xor_b keep_xor_b y_xor_b 0
Vforce_xor_b sweep y_xor_b 0

* xor_bn: XN3 on, XN2 off
Xm_xor_bn on_xor_bn off_xor_bn keep_xor_bn y_xor_bn yn_xor_bn 0 vpwr vpwr 0 0 vpwr 0 ermux
+ w_on={w_xn3} m_on={m_xn3} w_off={w_xn2} m_off={m_xn2} w_keep={w_xp2} m_keep={m_xp2} l_keep={l_xp2}
+ w_n={w_xn4} m_n={m_xn4} w_p={w_xp3} m_p={m_xp3}
+ ed_on={ed_xn3} es_on={es_xn3} ed_off={ed_xn2} es_off={es_xn2} ed_keep={ed_xp2} es_keep={es_xp2} ed_n={ed_xn4} es_n={es_xn4} ed_p={ed_xp3} es_p={es_xp3}
Vpass_xor_bn y_xor_bn on_xor_bn 0
Voff_xor_bn y_xor_bn off_xor_bn 0
Vkeep_xor_bn keep_xor_bn y_xor_bn 0
Vforce_xor_bn sweep y_xor_bn 0

* carry_cin: XN6 on, XN5 off
Xm_carry_cin on_carry_cin off_carry_cin keep_carry_cin y_carry_cin yn_carry_cin 0 vpwr vpwr 0 0 vpwr 0 ermux
+ w_on={w_xn6} m_on={m_xn6} w_off={w_xn5} m_off={m_xn5} w_keep={w_xp4} m_keep={m_xp4} l_keep={l_xp4}
+ w_n={w_xn7} m_n={m_xn7} w_p={w_xp5} m_p={m_xp5}
+ ed_on={ed_xn6} es_on={es_xn6} ed_off={ed_xn5} es_off={es_xn5} ed_keep={ed_xp4} es_keep={es_xp4} ed_n={ed_xn7} es_n={es_xn7} ed_p={ed_xp5} es_p={es_xp5}
Vpass_carry_cin y_carry_cin on_carry_cin 0
Voff_carry_cin y_carry_cin off_carry_cin 0
Vkeep_carry_cin keep_carry_cin y_carry_cin 0
Vforce_carry_cin sweep y_carry_cin 0

* carry_a: XN5 on, XN6 off
Xm_carry_a on_carry_a off_carry_a keep_carry_a y_carry_a yn_carry_a 0 vpwr vpwr 0 0 vpwr 0 ermux
+ w_on={w_xn5} m_on={m_xn5} w_off={w_xn6} m_off={m_xn6} w_keep={w_xp4} m_keep={m_xp4} l_keep={l_xp4}
+ w_n={w_xn7} m_n={m_xn7} w_p={w_xp5} m_p={m_xp5}
+ ed_on={ed_xn5} es_on={es_xn5} ed_off={ed_xn6} es_off={es_xn6} ed_keep={ed_xp4} es_keep={es_xp4} ed_n={ed_xn7} es_n={es_xn7} ed_p={ed_xp5} es_p={es_xp5}
Vpass_carry_a y_carry_a on_carry_a 0
Voff_carry_a y_carry_a off_carry_a 0
Vkeep_carry_a keep_carry_a y_carry_a 0
Vforce_carry_a sweep y_carry_a 0

* sum_cin: XN8 on, XN9 off
Xm_sum_cin on_sum_cin off_sum_cin keep_sum_cin y_sum_cin yn_sum_cin 0 vpwr vpwr 0 0 vpwr 0 ermux
+ w_on={w_xn8} m_on={m_xn8} w_off={w_xn9} m_off={m_xn9} w_keep={w_xp6} m_keep={m_xp6} l_keep={l_xp6}
+ w_n={w_xn10} m_n={m_xn10} w_p={w_xp7} m_p={m_xp7}
+ ed_on={ed_xn8} es_on={es_xn8} ed_off={ed_xn9} es_off={es_xn9} ed_keep={ed_xp6} es_keep={es_xp6} ed_n={ed_xn10} es_n={es_xn10} ed_p={ed_xp7} es_p={es_xp7}
Vpass_sum_cin y_sum_cin on_sum_cin 0
Voff_sum_cin y_sum_cin off_sum_cin 0
Vkeep_sum_cin keep_sum_cin y_sum_cin 0
Vforce_sum_cin sweep y_sum_cin 0

* sum_coutn: XN9 on, XN8 off
Xm_sum_coutn on_sum_coutn off_sum_coutn keep_sum_coutn y_sum_coutn yn_sum_coutn 0 vpwr vpwr 0 0 vpwr 0 ermux
+ w_on={w_xn9} m_on={m_xn9} w_off={w_xn8} m_off={m_xn8} w_keep={w_xp6} m_keep={m_xp6} l_keep={l_xp6}
+ w_n={w_xn10} m_n={m_xn10} w_p={w_xp7} m_p={m_xp7}
+ ed_on={ed_xn9} es_on={es_xn9} ed_off={ed_xn8} es_off={es_xn8} ed_keep={ed_xp6} es_keep={es_xp6} ed_n={ed_xn10} es_n={es_xn10} ed_p={ed_xp7} es_p={es_xp7}
Vpass_sum_coutn y_sum_coutn on_sum_coutn 0
Voff_sum_coutn y_sum_coutn off_sum_coutn 0
Vkeep_sum_coutn keep_sum_coutn y_sum_coutn 0
Vforce_sum_coutn sweep y_sum_coutn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsweep 0 0.5 0.1m
wrdata fight.dat v(sweep)
+ v(yn_xor_b) i(vpass_xor_b) i(voff_xor_b) i(vkeep_xor_b) i(vforce_xor_b)
+ v(yn_xor_bn) i(vpass_xor_bn) i(voff_xor_bn) i(vkeep_xor_bn) i(vforce_xor_bn)
+ v(yn_carry_cin) i(vpass_carry_cin) i(voff_carry_cin) i(vkeep_carry_cin) i(vforce_carry_cin)
+ v(yn_carry_a) i(vpass_carry_a) i(voff_carry_a) i(vkeep_carry_a) i(vforce_carry_a)
+ v(yn_sum_cin) i(vpass_sum_cin) i(voff_sum_cin) i(vkeep_sum_cin) i(vforce_sum_cin)
+ v(yn_sum_coutn) i(vpass_sum_coutn) i(voff_sum_coutn) i(vkeep_sum_coutn) i(vforce_sum_coutn)
.endc
.end
