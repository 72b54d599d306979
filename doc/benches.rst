Benches
=======

Tie bench
---------

The tie bench measures how close ``etchloop_hv__tie_1`` holds its outputs to
their rails when each output is pulled toward the other rail from the moment
the supply starts to rise. It is the bench that finding 10 of the design
review of the etchloop plan asks for, since a two-device tie under such pulls
powers up with HI at 0 V and LO at VDD. The bench is ``benches/tie.sp``, the
``[[bench]]`` named ``tie`` in ``signoff/etchloop.toml``. Sign-off runs it at
every corner on the netlist that ``signoff extract`` writes, and judges its two
figures against the rows tie_hi and tie_lo of the locked limits.

Circuit
~~~~~~~

The deck instantiates the cell by name and feeds it from sign-off's ``vdd``
parameter. Sign-off supplies the models, the temperature and the cell's
netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Connection
   * - VPWR, VPB
     - a ramp from 0 V at time zero to vdd at 1 us
   * - VGND, VNB
     - ground
   * - HI
     - a pull of 10 uA toward VGND, connected from time zero
   * - LO
     - a pull of 10 uA toward VPWR, connected from time zero

The transient runs for 20 ms, and the bench prints two figures at its end.

.. list-table::
   :header-rows: 1
   :widths: 42 30 28

   * - Figure
     - Value
     - Limit
   * - ``etchloop_hv__tie_1_hi_drop_v``
     - VPWR minus V(HI), in V
     - at most 0.1 (tie_hi)
   * - ``etchloop_hv__tie_1_lo_rise_v``
     - V(LO), in V
     - at most 0.1 (tie_lo)

In a working cell both figures are positive, because a pull can only move an
output away from its rail. Sign-off fails a figure that meets a lone maximum
only by being negative, so a bench that measured the wrong way round could
not pass.

Ramp
~~~~

A pull of 10 uA moves the few femtofarads on an output by a volt in about a
nanosecond or less. Over a 1 us ramp the pulls therefore decide where both
outputs go at every moment of the power-up, which is the condition under which
the two-device tie latches the wrong way. The ramp is also slow enough for the
end of the transient not to depend on the time step. In trial runs of the deck
at ss on the extracted netlist, a step of at most 1, 10 or 100 us gave the same
HI drop, 82.338 mV. With a 1 ns ramp on the schematic, the edge left an
integration error on the drivers' gates that the holders did not clear within
the run, and a step of at most 10 us, 1 us or 100 ns gave 85.4, 80.6 and
82.3 mV.

Pulls
~~~~~

Each pull is a behavioural current source of 10 uA times tanh(V / 50 mV),
where V is the voltage from the output to the rail it pulls toward. While VPWR
is still near 0 V no device in the cell can carry 10 uA, and in a trial run at
ss with ideal 10 uA sources the operating point at time zero put HI at -38 V
and LO at 80 V. With the tanh the pull stops at
its rail, as a real current-source load does. It carries within 0.1% of 10 uA
once it has 0.2 V of headroom, and at the end of the run, with almost the
whole supply across it, it carries 10 uA.

Settling
~~~~~~~~

The gate of drive_hi is held down by the diode-connected hold_low, and the gate
of drive_lo is held up by hold_high. As a gate nears its rail the holder falls
into subthreshold conduction, so the last part of the settling is slow, and
slowest at the lowest temperature. At tt, 25 C, the LO rise still fell by
22 uV between 10 ms and 20 ms, while at ss and fs it was settled to 0.1 uV by
10 ms. The run therefore lasts 20 ms.

Results
~~~~~~~

The command ``signoff run signoff/etchloop.toml --only spec`` measured the
following figures on the extracted netlist. Both rows are met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 27 27

   * - Corner
     - VDD (V)
     - Temperature (C)
     - HI drop (mV)
     - LO rise (mV)
   * - tt
     - 3.3
     - 25
     - 56.64
     - 34.37
   * - ss
     - 3.0
     - 100
     - 82.34
     - 51.94
   * - fs
     - 3.0
     - 125
     - 72.96
     - 54.15

The HI drop is largest at ss, where drive_hi, two fingers of 0.65 um, is
slowest. The LO rise is largest at fs, whose NMOS is slow. On the schematic,
``signoff sim signoff/etchloop.toml tie --schematic`` gave the same figures to
within 1 uV.

Tests
~~~~~

``tests/test_tie.py`` runs the text of ``benches/tie.sp`` through
``etchloop.spice`` at each corner, with the cell's netlist, ``.temp`` and
``vdd`` laid out as sign-off lays them out. It runs two netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Netlist
     - What the test asserts
   * - ``tests/cases/tie/two_device.spice``
     - The two-device tie, with drive_hi and drive_lo of the four-device cell
       and each driver's gate on the other output. At every corner, with the
       bench's 1 us ramp and with the 1 ns and 10 us ramps of finding 10, HI
       ends within 0.1 V of 0 V and LO within 0.1 V of VDD.
   * - the extracted ``etchloop_hv__tie_1``, or its schematic
     - Both figures are positive and at most 0.1 V at every corner. Each lies
       within 0.1 mV of its value at 10 ms, within 0.5 mV of a DC operating
       point of the same cell at VPWR = vdd with ideal 10 uA pulls, and within
       0.1 mV of its value after a 10 us ramp.

The four-device case uses ``build/extracted/etchloop_hv__tie_1.spice`` when it
exists, and otherwise ``cells/etchloop_hv__tie_1.spice``, and prints which. In
``make check`` the tests run before ``make extract``, so a fresh checkout uses
the schematic. The command ``python3 -m pytest tests/test_tie.py -s`` printed
the same figures as the sign-off run above on both netlists, and the DC
operating point agreed with them to within 0.4 uV. With the two-device tie, HI
ended at 1 mV or less and LO within 1 mV of VDD at every corner and ramp.

The test also fails on a missing netlist, a netlist without the cell or with
its outputs in another port order, a bench without a title line, a device line
cut short and an ngspice output that lacks a figure, a run or a number. Every
ngspice process loads the corner's models through ``etchloop.spice`` in about
9 s, so the test takes about 20 s on 8 cores and 40 s on 2.
