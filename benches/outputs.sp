* DCVSL output delays with the partner output unloaded and at max_capacitance

* A switches as a complementary pair with a 0.2 ns 10-90% edge, and B holds
* the level at which A alone steers both outputs
.param edge = {0.2n / 0.8}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 0 2n 0 {2n + edge} {vdd} 12n {vdd} {12n + edge} 0)
van a_n 0 pwl(0 {vdd} 2n {vdd} {2n + edge} 0 12n 0 {12n + edge} {vdd})
vhigh high 0 {vdd}
vlow low 0 0

* each output into 10 fF, its partner at 0 fF (free) or 383 fF (loaded)
xand_x_free a a_n high low vgnd vgnd vpwr vpwr and_x_free and_xn_free etchloop_hv__dand2_1
xand_x_loaded a a_n high low vgnd vgnd vpwr vpwr and_x_loaded and_xn_loaded etchloop_hv__dand2_1
xand_xn_free a a_n high low vgnd vgnd vpwr vpwr and_x_partner and_xn_out etchloop_hv__dand2_1
xand_xn_loaded a a_n high low vgnd vgnd vpwr vpwr and_x_partner2 and_xn_out2 etchloop_hv__dand2_1
cand1 and_x_free 0 10f
cand2 and_x_loaded 0 10f
cand3 and_xn_loaded 0 383f
cand4 and_xn_out 0 10f
cand5 and_xn_out2 0 10f
cand6 and_x_partner2 0 383f

xxor_x_free a a_n low high vgnd vgnd vpwr vpwr xor_x_free xor_xn_free etchloop_hv__dxor2_1
xxor_x_loaded a a_n low high vgnd vgnd vpwr vpwr xor_x_loaded xor_xn_loaded etchloop_hv__dxor2_1
xxor_xn_free a a_n low high vgnd vgnd vpwr vpwr xor_x_partner xor_xn_out etchloop_hv__dxor2_1
xxor_xn_loaded a a_n low high vgnd vgnd vpwr vpwr xor_x_partner2 xor_xn_out2 etchloop_hv__dxor2_1
cxor1 xor_x_free 0 10f
cxor2 xor_x_loaded 0 10f
cxor3 xor_xn_loaded 0 383f
cxor4 xor_xn_out 0 10f
cxor5 xor_xn_out2 0 10f
cxor6 xor_x_partner2 0 383f

* switching energy: one more copy of each cell with 10 fF on both outputs,
* on a supply of its own, over one rise and one fall of A
.param energy_load = 10f
vand vand 0 {vdd}
vxor vxor 0 {vdd}
xand_energy a a_n high low vgnd vgnd vand vand and_x_energy and_xn_energy etchloop_hv__dand2_1
xxor_energy a a_n low high vgnd vgnd vxor vxor xor_x_energy xor_xn_energy etchloop_hv__dxor2_1
cand7 and_x_energy 0 {energy_load}
cand8 and_xn_energy 0 {energy_load}
cxor7 xor_x_energy 0 {energy_load}
cxor8 xor_xn_energy 0 {energy_load}

.tran 5p 22n

* with B high (AND2) or low (XOR2), X follows A and X_N follows A_N
.meas tran and_x_rise_free trig v(a) val={vdd/2} rise=1 targ v(and_x_free) val={vdd/2} rise=1
.meas tran and_x_rise_loaded trig v(a) val={vdd/2} rise=1 targ v(and_x_loaded) val={vdd/2} rise=1
.meas tran and_x_fall_free trig v(a) val={vdd/2} fall=1 targ v(and_x_free) val={vdd/2} fall=1
.meas tran and_x_fall_loaded trig v(a) val={vdd/2} fall=1 targ v(and_x_loaded) val={vdd/2} fall=1
.meas tran and_xn_rise_free trig v(a) val={vdd/2} fall=1 targ v(and_xn_out) val={vdd/2} rise=1
.meas tran and_xn_rise_loaded trig v(a) val={vdd/2} fall=1 targ v(and_xn_out2) val={vdd/2} rise=1
.meas tran and_xn_fall_free trig v(a) val={vdd/2} rise=1 targ v(and_xn_out) val={vdd/2} fall=1
.meas tran and_xn_fall_loaded trig v(a) val={vdd/2} rise=1 targ v(and_xn_out2) val={vdd/2} fall=1
.meas tran xor_x_rise_free trig v(a) val={vdd/2} rise=1 targ v(xor_x_free) val={vdd/2} rise=1
.meas tran xor_x_rise_loaded trig v(a) val={vdd/2} rise=1 targ v(xor_x_loaded) val={vdd/2} rise=1
.meas tran xor_x_fall_free trig v(a) val={vdd/2} fall=1 targ v(xor_x_free) val={vdd/2} fall=1
.meas tran xor_x_fall_loaded trig v(a) val={vdd/2} fall=1 targ v(xor_x_loaded) val={vdd/2} fall=1
.meas tran xor_xn_rise_free trig v(a) val={vdd/2} fall=1 targ v(xor_xn_out) val={vdd/2} rise=1
.meas tran xor_xn_rise_loaded trig v(a) val={vdd/2} fall=1 targ v(xor_xn_out2) val={vdd/2} rise=1
.meas tran xor_xn_fall_free trig v(a) val={vdd/2} rise=1 targ v(xor_xn_out) val={vdd/2} fall=1
.meas tran xor_xn_fall_loaded trig v(a) val={vdd/2} rise=1 targ v(xor_xn_out2) val={vdd/2} fall=1

* spread of each delay between the two partner loads, in percent of the loaded one
.meas tran and_spread_x param='max(abs(and_x_rise_free - and_x_rise_loaded) / and_x_rise_loaded, abs(and_x_fall_free - and_x_fall_loaded) / and_x_fall_loaded)'
.meas tran and_spread_xn param='max(abs(and_xn_rise_free - and_xn_rise_loaded) / and_xn_rise_loaded, abs(and_xn_fall_free - and_xn_fall_loaded) / and_xn_fall_loaded)'
.meas tran etchloop_hv__dand2_1_spread_pct param='100 * max(and_spread_x, and_spread_xn)'
.meas tran xor_spread_x param='max(abs(xor_x_rise_free - xor_x_rise_loaded) / xor_x_rise_loaded, abs(xor_x_fall_free - xor_x_fall_loaded) / xor_x_fall_loaded)'
.meas tran xor_spread_xn param='max(abs(xor_xn_rise_free - xor_xn_rise_loaded) / xor_xn_rise_loaded, abs(xor_xn_fall_free - xor_xn_fall_loaded) / xor_xn_fall_loaded)'
.meas tran etchloop_hv__dxor2_1_spread_pct param='100 * max(xor_spread_x, xor_spread_xn)'

* charge drawn from the copy's supply in fC, less its leakage over the same time
.meas tran and_charge integ i(vand) from=1n to=21n
.meas tran and_rest find i(vand) at=21n
.meas tran etchloop_hv__dand2_1_energy_fj param='(-and_charge + and_rest * 20n) * vdd * 1e15'
.meas tran xor_charge integ i(vxor) from=1n to=21n
.meas tran xor_rest find i(vxor) at=21n
.meas tran etchloop_hv__dxor2_1_energy_fj param='(-xor_charge + xor_rest * 20n) * vdd * 1e15'
.end
