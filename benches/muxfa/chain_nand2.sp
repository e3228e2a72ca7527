ul12_muxfa_1 carry chain: 16 adders with A != B, launched from ul12_nand2_1

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
* options.spice holds the [spice] options of signoff/ul12.toml
.include options.spice
.include widths.spice
.include muxfa.spice
.include launch.spice

.param vdd=0.5
* A = abit and B = !abit in every stage
.param abit=0
* edge times, step limit and stop time in seconds, set for each corner by run.py
.param t_prep=10n t_fall=20u t_rise=40u t_stop=60u t_ramp=1n t_max=10n
.csparam t_stop={t_stop} t_max={t_max}

Vpwr vpwr 0 {vdd}
Va a 0 {abit*vdd}
Vb b 0 {(1-abit)*vdd}

* in falls, rises and falls again, so CIN rises first to set the chain
Vin in 0 pwl(0 {vdd} {t_prep} {vdd} {t_prep+t_ramp} 0 {t_fall} 0 {t_fall+t_ramp} {vdd} {t_rise} {vdd} {t_rise+t_ramp} 0)
Xlaunch in vpwr cin1 vpwr 0 vpwr 0 ul12_nand2_1

* stage k takes cin<k> and drives cin<k+1>, each sum into a ul12_inv_1
Xs1 a b cin1 cin2 sum1 vpwr 0 vpwr 0 muxfa
Xsum1 sum1 sum_load1 vpwr 0 vpwr 0 ul12_inv_1
Xs2 a b cin2 cin3 sum2 vpwr 0 vpwr 0 muxfa
Xsum2 sum2 sum_load2 vpwr 0 vpwr 0 ul12_inv_1
Xs3 a b cin3 cin4 sum3 vpwr 0 vpwr 0 muxfa
Xsum3 sum3 sum_load3 vpwr 0 vpwr 0 ul12_inv_1
Xs4 a b cin4 cin5 sum4 vpwr 0 vpwr 0 muxfa
Xsum4 sum4 sum_load4 vpwr 0 vpwr 0 ul12_inv_1
Xs5 a b cin5 cin6 sum5 vpwr 0 vpwr 0 muxfa
Xsum5 sum5 sum_load5 vpwr 0 vpwr 0 ul12_inv_1
Xs6 a b cin6 cin7 sum6 vpwr 0 vpwr 0 muxfa
Xsum6 sum6 sum_load6 vpwr 0 vpwr 0 ul12_inv_1
Xs7 a b cin7 cin8 sum7 vpwr 0 vpwr 0 muxfa
Xsum7 sum7 sum_load7 vpwr 0 vpwr 0 ul12_inv_1
Xs8 a b cin8 cin9 sum8 vpwr 0 vpwr 0 muxfa
Xsum8 sum8 sum_load8 vpwr 0 vpwr 0 ul12_inv_1
Xs9 a b cin9 cin10 sum9 vpwr 0 vpwr 0 muxfa
Xsum9 sum9 sum_load9 vpwr 0 vpwr 0 ul12_inv_1
Xs10 a b cin10 cin11 sum10 vpwr 0 vpwr 0 muxfa
Xsum10 sum10 sum_load10 vpwr 0 vpwr 0 ul12_inv_1
Xs11 a b cin11 cin12 sum11 vpwr 0 vpwr 0 muxfa
Xsum11 sum11 sum_load11 vpwr 0 vpwr 0 ul12_inv_1
Xs12 a b cin12 cin13 sum12 vpwr 0 vpwr 0 muxfa
Xsum12 sum12 sum_load12 vpwr 0 vpwr 0 ul12_inv_1
Xs13 a b cin13 cin14 sum13 vpwr 0 vpwr 0 muxfa
Xsum13 sum13 sum_load13 vpwr 0 vpwr 0 ul12_inv_1
Xs14 a b cin14 cin15 sum14 vpwr 0 vpwr 0 muxfa
Xsum14 sum14 sum_load14 vpwr 0 vpwr 0 ul12_inv_1
Xs15 a b cin15 cin16 sum15 vpwr 0 vpwr 0 muxfa
Xsum15 sum15 sum_load15 vpwr 0 vpwr 0 ul12_inv_1
Xs16 a b cin16 cin17 sum16 vpwr 0 vpwr 0 muxfa
Xsum16 sum16 sum_load16 vpwr 0 vpwr 0 ul12_inv_1
Xload cin17 cout_load vpwr 0 vpwr 0 ul12_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&t_max $&t_stop 0 $&t_max
wrdata chain.dat v(in) v(cin1) v(cin2) v(cin3) v(cin4) v(cin5) v(cin6) v(cin7) v(cin8) v(cin9) v(cin10) v(cin11) v(cin12) v(cin13) v(cin14) v(cin15) v(cin16) v(cin17)
.endc
.end
