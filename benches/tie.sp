* tie cell from a supply ramp, with both outputs pulled toward the other rail

* A 1 us ramp is long against the nanoseconds that a 10 uA pull needs to move
* an output, so the pulls decide both outputs all through the ramp.
.param ramp = 1u
vpwr vpwr 0 pwl(0 0 {ramp} {vdd})
xtie 0 0 vpwr vpwr hi lo etchloop_hv__tie_1

* An ideal 10 uA source would drive HI below VGND and LO above VPWR while the
* supply is still low. Each pull therefore has about 50 mV of headroom, as a
* real current-source load has, and is within 0.1% of 10 uA from 0.2 V on.
bhi hi 0 i = 10u * tanh(v(hi) / 0.05)
blo vpwr lo i = 10u * tanh(v(vpwr, lo) / 0.05)

* The diode-connected holders settle in subthreshold, which takes about 10 ms
* at 25 C.
.tran 10u 20m
.meas tran etchloop_hv__tie_1_hi_drop_v find par('v(vpwr)-v(hi)') at=20m
.meas tran etchloop_hv__tie_1_lo_rise_v find v(lo) at=20m
.end
