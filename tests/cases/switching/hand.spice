* etchloop_hv__dand2_1 from A 0 B 1 to A 1 B 1 at 3.3 V, written without the bench
* A and A_N ramp together from 1 ns to 1.3333 ns, 0.2 ns from 20% to 80%
.include "header.spice"
.include "cells.spice"
vpower power 0 3.3
va a 0 pwl(0 0 1n 0 1.333333n 3.3)
van a_n 0 pwl(0 3.3 1n 3.3 1.333333n 0)
vb b 0 3.3
vbn b_n 0 0
xdut a a_n b b_n 0 0 power power x x_n etchloop_hv__dand2_1
cx x 0 10f
cxn x_n 0 10f
.control
tran 10p 7n 0 10p
meas tran hand_x find v(x) at=6n
meas tran hand_x_n find v(x_n) at=6n
meas tran hand_x_edge find v(x) at=1.45n
meas tran hand_x_n_edge find v(x_n) at=1.45n
quit
.endc
.end
