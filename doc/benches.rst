Benches
=======

The project's own benches measure what the locked limits ask of the cells
beyond sign-off's built-in checks. Each is a ``[[bench]]`` of
``signoff/etchloop.toml``, and sign-off runs it at the corners tt, ss and fs on
the netlists that ``signoff extract`` writes and judges its figures against
the ``[[spec]]`` rows. ``signoff sim signoff/etchloop.toml BENCH`` prints every
figure of one bench while working.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Bench
     - Source
     - Rows
   * - ratio
     - ``etchloop.checks.ratio``, a command
     - dand2_ratio, dxor2_ratio (locked), and the release 2 rows dmux2_ratio,
       dao21_ratio and dxor3_ratio, which wait for their cells
   * - tie
     - ``benches/tie.sp``
     - tie_hi, tie_lo (locked)
   * - outputs
     - ``benches/outputs.sp``
     - dand2_partner_load, dxor2_partner_load (the project's own)

Ratio bench
-----------

The ratio bench measures how strongly each pull-down tree of a DCVSL cell
overcomes the cross-coupled PMOS load that it fights while the cell switches.
For each internal node and each legal input vector that turns that node's tree
on, it holds the node at VDD/2, holds the load's gate low and divides the
tree's current by the load's current. A cell's margin is the least of these
ratios over both nodes and all such vectors. The spec rows ``dand2_ratio`` and
``dxor2_ratio`` of the locked limits ask for a margin of at least 1.5 at the
corners tt, ss and fs, each swept over -40 C and 125 C and over 3.0 V and
3.6 V. The definition is the ratio margin of the Sizing loop section of the
etchloop architecture, and the sweep and the unit currents follow finding 8 of
the design review of the etchloop plan.

Testbench
~~~~~~~~~

The bench is ``etchloop.checks.ratio``. It reads the netlist of each cell and
finds the two internal nodes, ``node_x`` (pulled low by the true tree, driving
X through its inverter) and ``node_x_n``. The load of a node is every
``sky130_fd_pr__pfet_g5v0d10v5`` between that node and VPWR whose gate is on
the other node, in either order of drain and source, since the extractor may
write the source first. The bench copies the cell's subcircuit, moves the
node's end of each load onto a net of its own (``node_x_load``,
``node_x_n_load``) and makes the two nodes and the two new nets extra ports.
The tree current and the load current then flow through separate sources.

The legal vectors set each input pair to complementary levels. A node's tree
is on where the output that the node drives is 1 in the cell's function, so
the AND2 has one vector for ``node_x`` and three for ``node_x_n``, and the
XOR2 two for each. For every cell, node and vector the deck holds one instance
of the copied cell with these connections.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Connection
   * - inputs
     - VDD or 0, as the vector gives
   * - VPWR, VPB
     - VDD
   * - VGND, VNB
     - 0
   * - node under test
     - VDD/2 through a 0 V source, which carries the tree current
   * - its load's net
     - VDD/2 through a second 0 V source, which carries the load current
   * - the other node and its load
     - 0 through a third source, so the load's gate is low
   * - X, X_N
     - open

The same deck carries an nfet and a pfet of W = 1 um and L = 0.5 um with
\|Vgs\| = \|Vds\| = VDD, the unit devices of the corner table in the Devices
and models section of the architecture. One ``op`` solves every instance and
both unit devices in one ngspice process, run through ``etchloop.spice`` with
one thread.

Running under sign-off
~~~~~~~~~~~~~~~~~~~~~~

The bench is the ``[[bench]]`` named ``ratio`` in ``signoff/etchloop.toml``.
It is a command bench. A deck bench instantiates the cells as sign-off
supplies them, with only their ports to connect, while this bench has to hold
the internal nodes and move the loads' drains. Reading the load's current by
device name is no way round this either, because the extracted devices are
renumbered. Its ``cell`` key lists both DCVSL cells. The help of
``signoff help spec`` shows a single name there, but sign-off accepted a list
and wrote every listed cell into one netlist file, in a run with
``etchloop_hv__inv_1`` and ``etchloop_hv__tie_1``. Sign-off starts the command
in the project's root once for each corner and each point of the rows'
``at`` sweep, twelve runs in all, and sets these variables.

.. list-table::
   :header-rows: 1

   * - Variable
     - Use
   * - ``SIGNOFF_HEADER``
     - models of the corner, ``.temp`` and ``.param vdd``, included by the deck
   * - ``SIGNOFF_NETLIST``
     - the cells' subcircuits, extracted, or from the schematics under ``signoff sim ... --schematic``
   * - ``SIGNOFF_DIR``
     - the run folder, where the deck and the ngspice log go
   * - ``SIGNOFF_VDD``
     - the supply of this point, in V

Each variable has an option of the same name (``--header``, ``--netlist``,
``--folder``, ``--vdd``) for runs by hand. The temperature comes from the
header's ``.temp`` alone. Sign-off takes each printed line of the form
``name = number`` as a figure of the bench, so that the row figure
``ratio.etchloop_hv__dand2_1_margin`` is the line
``etchloop_hv__dand2_1_margin``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``CELL_margin``
     - none
     - least ratio of the cell, judged by the rows
   * - ``CELL_NODE_a1_b0`` and the like
     - none
     - the ratio of one node and vector
   * - ``nfet_unit_ua``, ``pfet_unit_ua``
     - uA
     - drain currents of the unit devices

A line ``CELL least at NODE, A 1 B 1`` names the node and vector that give the
margin. The bench itself judges nothing against the limit. It exits with
code 1 and a message on standard error when a variable is unset, the header or
netlist is missing or empty, a netlist line is not a device, capacitor or
resistor of the expected form, a cell's subcircuit, node or load is missing,
ngspice reports an error, a current is not printed, or a load carries no
current into its node.

Results
~~~~~~~

The command ``signoff sim signoff/etchloop.toml ratio`` measured the following
on the extracted netlists of the cells as drawn (tree W 0.85 um, load W
0.42 um, both L 0.5 um). Both rows are met at every corner and sweep point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - VDD (V)
     - nfet (uA)
     - pfet (uA)
     - dand2_1 margin
     - dxor2_1 margin
   * - tt
     - -40
     - 3.0
     - 327.0
     - 142.9
     - 3.1471
     - 3.1471
   * - tt
     - -40
     - 3.6
     - 437.8
     - 208.4
     - 3.0238
     - 3.0238
   * - tt
     - 125
     - 3.0
     - 250.7
     - 117.9
     - 2.7258
     - 2.7258
   * - tt
     - 125
     - 3.6
     - 337.8
     - 168.8
     - 2.6658
     - 2.6658
   * - ss
     - -40
     - 3.0
     - 299.1
     - 127.6
     - 3.2737
     - 3.2737
   * - ss
     - -40
     - 3.6
     - 404.4
     - 188.9
     - 3.1276
     - 3.1276
   * - ss
     - 125
     - 3.0
     - 227.3
     - 105.1
     - 2.8039
     - 2.8039
   * - ss
     - 125
     - 3.6
     - 309.6
     - 152.7
     - 2.7370
     - 2.7370
   * - fs
     - -40
     - 3.0
     - 302.4
     - 156.9
     - 2.6024
     - 2.6024
   * - fs
     - -40
     - 3.6
     - 412.4
     - 224.0
     - 2.6167
     - 2.6167
   * - fs
     - 125
     - 3.0
     - 230.2
     - 128.6
     - 2.2768
     - 2.2768
   * - fs
     - 125
     - 3.6
     - 316.0
     - 181.0
     - 2.3152
     - 2.3152

The least margin of both cells is 2.2768, at fs, 125 C and 3.0 V, where the
Corners section of the architecture places it. The AND2 is least at ``node_x``
with A and B high, its series pair. Every vector of the XOR2 drives a two-high
stack of the same size, so its four ratios agree to five digits and the
bench names the first of them. At each point the fs nfet carries less current
than the tt nfet and the fs pfet more, so the printed unit currents show that
sign-off's fs corner is slow NMOS and fast PMOS. The ratio is a DC figure, and
the same bench on the schematics, before the layouts existed, gave the same
margins to the fourth decimal.

Each run took 1.1 to 1.5 s on one thread, model loading included, when the
twelve runs were repeated one after another by hand with sign-off's headers
and netlists.

Tests
~~~~~

``tests/test_ratio.py`` runs the bench at tt, 25 C and 3.3 V on the schematics
of ``tests/cases/ratio/schematic.spice``, and runs a second deck written by
hand in the test: two nfets of W 0.85 um in series, both gates high, against
one pfet of W 0.42 um with its gate low, each drain held at 1.65 V. The AND2
margin must agree with the hand ratio within 1%. Both gave 2.979 in the run
that wrote this section. The test also runs the command as sign-off does, with
its variables set, on ``tests/cases/ratio/extracted.spice``, an AND2 written in
the extracted form (devices renumbered, some drains and sources exchanged,
diffusion areas and wiring capacitors), and asserts the schematic's ratios
within 0.1%. Further tests give the least ratio in both orders, across the two
nodes and between cells, and the failures listed above.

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
exists, and otherwise ``cells/etchloop_hv__tie_1.spice``, and prints which.
``make test`` extracts the cells first, so in ``make check`` the case uses the
extracted cell. The command ``python3 -m pytest tests/test_tie.py -s`` printed
the same figures as the sign-off run above on both netlists, and the DC
operating point agreed with them to within 0.4 uV. With the two-device tie, HI
ended at 1 mV or less and LO within 1 mV of VDD at every corner and ramp.

The test also fails on a missing netlist, a netlist without the cell or with
its outputs in another port order, a bench without a title line, a device line
cut short and an ngspice output that lacks a figure, a run or a number. Every
ngspice process loads the corner's models through ``etchloop.spice`` in about
9 s, so the test takes about 20 s on 8 cores and 40 s on 2.

Outputs bench
-------------

A DCVSL output is buffered by a static inverter, so its delay depends on its
own load and hardly on its partner's. What remains is the partner inverter's
gate to drain capacitance, which slows the falling edge of an output most when
the partner carries no load (finding 13 of the second round of the design
review). Liberty characterises each output's falling arcs with its partner
unloaded, the slowest case of a falling edge, and its rising arcs with the
partner at max_capacitance (the Characterisation document, section Partner
loads). One table for each edge stands only while the spread between an
unloaded partner and one at its max_capacitance stays small. The outputs bench
measures that spread on both DCVSL cells, and the switching energy that the
sizing study scores.

Circuit
~~~~~~~

The deck ``benches/outputs.sp`` drives A and A_N as a complementary pair with
a linear edge of 0.2 ns from 10% to 90% of VDD, A rising at 2 ns and falling at
12 ns. B is held at the level at which A alone steers both outputs, high for
the AND2 and low for the XOR2, so X follows A and X_N follows A_N. Each cell is
placed four times.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Copy
     - Output measured, into 10 fF
     - Partner
   * - ``x_free``
     - X
     - X_N unloaded
   * - ``x_loaded``
     - X
     - X_N at 383 fF
   * - ``xn_free``
     - X_N
     - X unloaded
   * - ``xn_loaded``
     - X_N
     - X at 383 fF

383 fF is the max_capacitance of a driver of the inv_1's size. A delay runs
from A at VDD/2 to the output at VDD/2. The bench prints the rise and fall
delay of each copy, and for each cell ``CELL_spread_pct``, the largest of
``abs(free - loaded) / loaded`` over both outputs and both edges, in percent. The
rows dand2_partner_load and dxor2_partner_load hold it to at most 5% at every
corner.

A fifth copy of each cell has 10 fF on both outputs and a supply of its own.
``CELL_energy_fj`` is the charge drawn from that supply from 1 ns to 21 ns,
one rise and one fall of A, less the leakage current at 21 ns over the same
20 ns, times VDD, in fJ. The load of this copy is the deck parameter
``energy_load``, 10 fF unless a sweep sets it.

Results
~~~~~~~

The command ``signoff sim signoff/etchloop.toml outputs`` gave these figures
on the extracted cells as drawn. Delays are in ps.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Cell
     - Figure
     - tt
     - ss
     - fs
   * - dand2_1
     - X rise, partner free
     - 341
     - 475
     - 456
   * -
     - X fall, partner free
     - 482
     - 689
     - 645
   * -
     - X fall, partner loaded
     - 477
     - 681
     - 637
   * -
     - X_N rise, partner free
     - 265
     - 356
     - 330
   * -
     - X_N fall, partner free
     - 557
     - 807
     - 770
   * -
     - X_N fall, partner loaded
     - 545
     - 788
     - 750
   * -
     - spread (%)
     - 2.17
     - 2.37
     - 2.65
   * -
     - energy (fJ)
     - 546
     - 452
     - 470
   * - dxor2_1
     - X rise, partner free
     - 357
     - 508
     - 491
   * -
     - X fall, partner free
     - 723
     - 1062
     - 1000
   * -
     - X fall, partner loaded
     - 711
     - 1042
     - 979
   * -
     - X_N rise, partner free
     - 363
     - 516
     - 499
   * -
     - X_N fall, partner free
     - 735
     - 1078
     - 1015
   * -
     - X_N fall, partner loaded
     - 723
     - 1060
     - 995
   * -
     - spread (%)
     - 1.74
     - 1.93
     - 2.22
   * -
     - energy (fJ)
     - 680
     - 565
     - 591

The rising delays agree between the two partner loads to within 1 ps, and the
falling delays are the longer with the partner unloaded, as finding 13 found.
Both rows are met at every corner, the largest spread being 2.65%, of the AND2
at fs.

Energy check
~~~~~~~~~~~~

``tests/test_outputs.py`` runs the bench at tt with ``energy_load`` at 10 fF and
at 50 fF. Both outputs rise and fall once in the window, so the 40 fF added to
each output must add 2 x 40 fF x VDD^2 = 871.2 fJ. The test allows 3%. In the
run made when this section was written the energy grew by 873.8 fJ for the AND2
and 868.4 fJ for the XOR2.
