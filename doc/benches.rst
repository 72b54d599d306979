Benches
=======

The project's own benches measure what the locked limits ask of the cells
beyond sign-off's built-in checks, and record figures that no limit bounds.
Each is a ``[[bench]]`` of ``signoff/etchloop.toml``, and sign-off runs it on
the netlists that ``signoff extract`` writes, at every corner that its
``[[spec]]`` rows name, and judges or records its figures in those rows. ``signoff sim signoff/etchloop.toml BENCH`` prints every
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
   * - switching
     - ``etchloop.checks.switching``, a command
     - dand2_switching, dxor2_switching, and the stretch rows
       dand2_switching_margin and dxor2_switching_margin (the project's own)
   * - tie
     - ``benches/tie.sp``
     - tie_hi, tie_lo (locked)
   * - outputs
     - ``benches/outputs.sp``
     - dand2_partner_load, dxor2_partner_load (the project's own)
   * - leakage
     - ``etchloop.checks.leakage``, a command
     - inv_leakage, dand2_leakage, dxor2_leakage, tie_leakage and their
       ``_against_kit`` rows, recorded at tt (the project's own)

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

The command ``signoff sim signoff/etchloop.toml ratio`` at commit 8f885c2
measured the following on the extracted netlists of the cells as drawn with
the sizes that the sizing loop chose. Both levels of the AND2's trees are
0.85 um wide, the XOR2's tree_a 0.85 um and tree_b 0.72 um, the loads 0.5 um,
and every L is 0.5 um. Both rows are met at every corner and sweep point.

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
     - 2.7232
     - 2.4653
   * - tt
     - -40
     - 3.6
     - 437.8
     - 208.4
     - 2.6227
     - 2.3661
   * - tt
     - 125
     - 3.0
     - 250.7
     - 117.9
     - 2.3368
     - 2.1318
   * - tt
     - 125
     - 3.6
     - 337.8
     - 168.8
     - 2.2915
     - 2.0877
   * - ss
     - -40
     - 3.0
     - 299.1
     - 127.6
     - 2.8172
     - 2.5447
   * - ss
     - -40
     - 3.6
     - 404.4
     - 188.9
     - 2.7038
     - 2.4326
   * - ss
     - 125
     - 3.0
     - 227.3
     - 105.1
     - 2.3945
     - 2.1776
   * - ss
     - 125
     - 3.6
     - 309.6
     - 152.7
     - 2.3485
     - 2.1332
   * - fs
     - -40
     - 3.0
     - 302.4
     - 156.9
     - 2.2549
     - 2.0388
   * - fs
     - -40
     - 3.6
     - 412.4
     - 224.0
     - 2.2716
     - 2.0471
   * - fs
     - 125
     - 3.0
     - 230.2
     - 128.6
     - 1.9529
     - 1.7787
   * - fs
     - 125
     - 3.6
     - 316.0
     - 181.0
     - 1.9903
     - 1.8106

The least margin of each cell lies at fs, 125 C and 3.0 V, where the Corners
section of the architecture places it, 1.9529 for the AND2 and 1.7787 for the
XOR2. The AND2 is least at ``node_x`` with A and B high, its series pair.
Every vector of the XOR2 drives a two-high stack of one tree_a and one tree_b
device, so its four ratios agree to five digits and the bench names the first
of them. The XOR2's narrower second level makes its margin the lower of the
two at every point. At each point the fs nfet carries less current
than the tt nfet and the fs pfet more, so the printed unit currents show that
sign-off's fs corner is slow NMOS and fast PMOS. The ratio is a DC figure, and
the same bench on the schematics, ``signoff sim signoff/etchloop.toml ratio
--schematic`` at the same commit, gave the same margins to the fourth decimal
at every point.

Each run took 1.1 to 1.5 s on one thread, model loading included, when the
twelve runs were repeated one after another by hand with sign-off's headers
and netlists.

Tests
~~~~~

``tests/test_ratio.py`` runs the bench at tt, 25 C and 3.3 V on the schematics
of ``tests/cases/ratio/schematic.spice``, and runs a second deck written by
hand in the test: two nfets of W 0.85 um in series, both gates high, against
one pfet of W 0.42 um with its gate low, each drain held at 1.65 V. The case
keeps the sizes that the cells had before the sizing loop chose the present
ones. The AND2 margin must agree with the hand ratio within 1%. Both gave
2.979 in ``python3 -m pytest tests/test_ratio.py -s`` at commit 8f885c2, in
which all 38 tests passed. The test also runs the command as sign-off does,
with its variables set, on ``tests/cases/ratio/extracted.spice``, an AND2
written in the extracted form (devices renumbered, some drains and sources
exchanged, diffusion areas and wiring capacitors), and asserts the schematic's
ratios within 0.1%. Further tests give the least ratio in both orders, across
the two nodes and between cells, and the failures listed above.

Switching bench
---------------

The switching bench asks whether each DCVSL cell flips in time where its
trees fight their loads hardest. At fs, slow NMOS and fast PMOS, every legal
input transition must bring both outputs to within 10% of VDD of their rails
within 5 ns, at -40 C and 125 C and at 3.0 V and 3.6 V. This is the switching
measure of the Sizing loop section of the etchloop architecture, one of the
loop's two constraints beside the ratio margin, and the switching bench of its
Own benches section.

Testbench
~~~~~~~~~

The bench is ``etchloop.checks.switching``. A legal state sets every input
pair of the cell's module to complementary levels, so a cell of two pairs has
four states and twelve transitions, one for each ordered pair of distinct
states. The bench drives all of them in one transient, in an order that takes
every ordered pair once and starts each transition in the state where the one
before ended. This order is an Euler circuit of the complete directed graph on
the legal states, which exists because every state has as many transitions
into it as out of it. The bench finds it by Hierholzer's walk from A 1 B 1.
For both cells the states run A 1 B 1, A 1 B 0, A 1 B 1, A 0 B 1, A 1 B 1,
A 0 B 0, A 1 B 0, A 0 B 1, A 1 B 0, A 0 B 0, A 0 B 1, A 0 B 0 and back to
A 1 B 1.

Each transition has a slot of 10 ns, the first starting at 1 ns from the DC
operating point of the first state. At the start of its slot every input that
changes ramps in a straight line for 0.333 ns, which is 0.2 ns from 20% to
80%, the datasheet slew of the comparison with the kit's cells. Both rails of
a pair ramp on the same edge, so no pair ever settles at two equal levels.
Each output is read 5 ns after the ramp starts, with ``meas tran ... find
v(...) at=``. Counting from the start of the ramp rather than its midpoint is
the stricter reading. The second half of the slot lets a cell that passes
settle before the next transition.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Terminal
     - Connection
   * - inputs
     - piecewise-linear sources, one set for all the cells of one module
   * - VPWR, VPB
     - VDD
   * - VGND, VNB
     - 0
   * - X, X_N
     - 10 fF each to ground, the datasheet load

The transient runs with a step of at most 10 ps. A reading on a moving edge at
that step lay within 1.1 mV of one at 2 ps, while steps of 20 ps and 100 ps
moved it by 2.5 mV and 72 mV.

Judging
~~~~~~~

The cell's functions give the rail of each output in the new state. The
figure of an output is 10% of VDD less its distance from that rail, in volts,
so it is positive inside the band and negative outside. A transition's figure
is that of its worse output, and the cell passes when every transition's
figure is zero or more.

.. list-table::
   :header-rows: 1
   :widths: 42 10 48

   * - Figure
     - Unit
     - Meaning
   * - ``CELL_a1_b1_to_a1_b0_margin_v`` and the like
     - V
     - the figure of one transition, printed in the order driven
   * - ``CELL_switch_margin_v``
     - V
     - the least figure over the transitions
   * - ``CELL_fs_switch_ok``
     - none
     - 1 when every transition passed, else 0

A line ``CELL worst at A 1 B 1 to A 1 B 0, X_N`` names the transition and
output that give the margin. The flag is named for the corner that its rows
judge, and the bench prints the same names at whatever corner it runs.

A transition that misses is a figure, not a failure of the bench, which then
prints a flag of 0 and exits with code 0. A cell that misses may carry the
tail of a slow edge into the following slots, so the figures after a miss
depend on the order. The bench exits with code 1 and a message on standard
error when a variable is unset, the header or netlist is missing or empty, a
netlist line is not understood, a cell is not a DCVSL cell or has no
subcircuit, lacks a port or has one the bench does not know, ngspice reports
an error or a failed measure, or a level is not printed or is not a number.

Use by the sizing loop
~~~~~~~~~~~~~~~~~~~~~~

The sizing loop calls the bench's functions directly.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Function
     - Returns
   * - ``check(names, cells, header, folder, vdd, modules=None)``
     - ``{name: Result}`` for every named cell, from one ngspice process run
       in ``folder``
   * - ``measure(names, cells, header, folder, vdd, modules=None)``
     - the lines that the command prints
   * - ``deck(names, cells, header, vdd, modules=None, deadline=5e-9)``
     - the deck and its plan, each transition with the figure and rail of
       each output
   * - ``results(plan, figures, vdd)``
     - ``{name: Result}`` from the plan and ngspice's printed figures
   * - ``sequence(name, module)``
     - the transitions in the order driven

``cells`` maps a subcircuit name to the ``Subcircuit`` that
``etchloop.checks.ratio.subcircuits`` reads, and ``modules`` maps the same
name to its cell module, ``etchloop.cells.dand2`` or ``etchloop.cells.dxor2``.
Without ``modules`` a name must be one of the DCVSL cells' ``NAMES``. So the
loop can hand in thirty renamed candidates of one cell (``.subckt cand_0`` to
``cand_29``, each mapped to ``dxor2``) and read every result from one process.
All the cells of one module share one set of input sources. ``check`` raises
``BenchError`` or ``spice.SpiceError`` where the command exits with code 1.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field of Result
     - Meaning
   * - ``ok``
     - every transition passed
   * - ``margin_v``
     - the least figure, in V
   * - ``worst``
     - the ``Transition`` that gives it, with ``before`` and ``after`` states
   * - ``output``
     - the output that gives it
   * - ``margins``
     - the figure of every transition, in the order driven

Running under sign-off
~~~~~~~~~~~~~~~~~~~~~~

The bench is the command bench named ``switching`` in
``signoff/etchloop.toml``, whose ``cell`` key lists both DCVSL cells, as the
ratio bench's does. It reads the ratio bench's variables, ``SIGNOFF_HEADER``,
``SIGNOFF_NETLIST``, ``SIGNOFF_DIR`` and ``SIGNOFF_VDD``, with the options
``--header``, ``--netlist``, ``--folder`` and ``--vdd`` for runs by hand. The
temperature comes from the header's ``.temp``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - Figure
     - Limit
   * - dand2_switching, dxor2_switching
     - ``switching.CELL_fs_switch_ok``
     - at least 1
   * - dand2_switching_margin, dxor2_switching_margin
     - ``switching.CELL_switch_margin_v``
     - none, a stretch row

Every row names the corner fs alone, with the reason that the architecture
defines the measure there, and sweeps ``temp`` over -40 and 125 and ``vdd``
over 3.0 and 3.6, so sign-off runs the command four times.

Results
~~~~~~~

The command ``signoff sim signoff/etchloop.toml switching --corner fs`` at
commit 8f885c2 measured the extracted cells as drawn with the sizes that the
sizing loop chose. Both cells pass every transition at all four points, and
the switching rows are met.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - VDD (V)
     - dand2_1 margin (V)
     - dxor2_1 margin (V)
   * - -40
     - 3.0
     - 0.3
     - 0.3
   * - -40
     - 3.6
     - 0.36
     - 0.36
   * - 125
     - 3.0
     - 0.3
     - 0.3
   * - 125
     - 3.6
     - 0.36
     - 0.36

At 5 ns every output of both cells lay within 1.6 uV of its rail, so each
margin is the whole band of 10% of VDD. A sweep of the reading time down from
5 ns in steps of 0.1 ns, made at the same commit on the same headers and
netlists with the bench's ``deadline`` by a script that is not kept, found
every transition of dand2_1 inside its band 1.2 ns after its ramp started and
every transition of dxor2_1 at 1.4 ns, both at 125 C and 3.0 V, where the
ratio margin is also least. At the other three points both cells were inside
their bands sooner, within 0.8 to 1.2 ns.

A point took about 5 s on one thread, 1.4 s of it to start Python and import
the bench and 3.3 s for ngspice, model loading included. Thirty renamed copies
of dxor2_1 in one call of ``check``, as the loop would hand them in, took
82 s at fs, 125 C and 3.0 V.

Tests
~~~~~

``tests/test_switching.py`` checks the order of both cells, every ordered pair
of legal states once in one closed circuit, and the same for a module of three
pairs (56 transitions). It reads the deck's sources back and asserts that the
two rails of every pair stand at complementary levels at every breakpoint and
move on the same 0.333 ns ramp at the start of each slot, and that every
reading lies 5 ns after its ramp starts, with 10 fF on each output.

The judging is tested on numbers alone: an output 0.1 mV outside the band
fails and one 0.1 mV inside passes, at either rail, and the worst transition
and the worse output are picked with unequal values in both orders.

A second deck written by hand, ``tests/cases/switching/hand.spice``, drives
the extracted dand2_1 at tt, 25 C and 3.3 V from A 0 B 1 to A 1 B 1 with
sources of its own and reads X and X_N 5 ns and 0.45 ns after its ramp
starts. The bench's own deck, run twice, with the reading at 5 ns and at
0.45 ns, must give the same levels within 2 mV. The transition is the fourth
of the sequence, and X is low before it and falls again in the next slot, so a
reading in the wrong slot, of the wrong output or before the edge would differ
by volts. At 0.45 ns X is rising at about 7 V/ns, so a shift of the bench's
edges or readings by a picosecond would show. In ``python3 -m pytest
tests/test_switching.py -s`` at commit 8f885c2 the bench and the hand deck
agreed within 2 uV at 0.45 ns, and all 46 tests passed. The slope is that of
the hand deck run once more by hand at 0.44 and 0.46 ns. The same
run holds a renamed copy of dand2_1, mapped to ``dand2``, which must give the
cell's own figures.

The command, run as sign-off runs it on the extracted cells at fs, 125 C and
3.0 V, must print a flag of 1 for both cells. A copy of the dand2_1 schematic
whose X inverter pulls down through an nfet of W 0.42 um and L 20 um,
``tests/cases/switching/slow.spice``, must print a flag of 0, a negative
margin worst when X falls from A 1 B 1, and exit with code 0. Further tests
give the failures listed above, among them a missing and a garbled netlist, a
missing header, an ngspice error and an ngspice run that prints no level.
``make test`` runs ``signoff extract`` first, and a test that finds no
extracted netlist in ``build/extracted`` fails.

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
slowest at the lowest temperature. At ss and fs the outputs are settled to
0.1 uV by 10 ms. At tt, 25 C, the settling depends on the gmin of the run. At
ngspice's default of 1e-12 S, with which ``tests/test_tie.py`` runs, the LO rise
fell by 22 uV between 10 ms and 20 ms. At the 1e-15 S of sign-off's
``[spice]`` options, the bench's deck from ``signoff sim
signoff/etchloop.toml tie --corner tt`` at commit 8f885c2, run by hand to
200 ms, read a LO rise of 34.96, 34.72, 34.48, 34.39 and 34.37 mV at 10, 20,
50, 100 and 200 ms on the extracted cell. The run lasts 20 ms, so at tt under
sign-off the LO rise is read 0.35 mV above the level it settles to, an error
toward the limit.

Results
~~~~~~~

The command ``signoff sim signoff/etchloop.toml tie`` at commit 8f885c2
measured the following figures on the extracted netlist. Both rows are met at
every corner.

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
     - 34.72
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
``signoff sim signoff/etchloop.toml tie --schematic`` at the same commit gave
the same figures to within 1 uV at ss and fs and for the HI drop at tt, and a
LO rise of 34.40 mV at tt, where neither netlist has settled at 20 ms
(section Settling).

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
extracted cell. The command ``python3 -m pytest tests/test_tie.py -s`` at
commit 8f885c2, on the extracted cell, printed the figures of the sign-off run
above to within 1 uV at ss and fs and for the HI drop at tt. At tt it printed
a LO rise of 34.37 mV, against sign-off's 34.72 mV, because the test runs at
ngspice's default gmin, and its DC operating point agreed with its 20 ms
figures to within 0.4 uV. All 34 tests passed. With the two-device tie, HI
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
measures that spread on both DCVSL cells, and their switching energy.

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

383 fF is the max_capacitance of the kit's own inv_1 in its tt_025C_3v30
Liberty data. A delay runs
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

The command ``signoff sim signoff/etchloop.toml outputs`` at commit 8f885c2
gave these figures on the extracted cells as drawn with the sizes that the
sizing loop chose. Delays are in ps.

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
     - 405
     - 570
     - 536
   * -
     - X fall, partner free
     - 452
     - 644
     - 609
   * -
     - X fall, partner loaded
     - 448
     - 638
     - 603
   * -
     - X_N rise, partner free
     - 324
     - 441
     - 399
   * -
     - X_N fall, partner free
     - 525
     - 761
     - 734
   * -
     - X_N fall, partner loaded
     - 516
     - 746
     - 719
   * -
     - spread (%)
     - 1.75
     - 1.94
     - 2.17
   * -
     - energy (fJ)
     - 518
     - 430
     - 445
   * - dxor2_1
     - X rise, partner free
     - 446
     - 645
     - 619
   * -
     - X fall, partner free
     - 686
     - 1014
     - 971
   * -
     - X fall, partner loaded
     - 675
     - 994
     - 950
   * -
     - X_N rise, partner free
     - 454
     - 658
     - 631
   * -
     - X_N fall, partner free
     - 697
     - 1028
     - 984
   * -
     - X_N fall, partner loaded
     - 686
     - 1011
     - 965
   * -
     - spread (%)
     - 1.70
     - 1.98
     - 2.27
   * -
     - energy (fJ)
     - 648
     - 542
     - 567

The rising delays agree between the two partner loads to within 1 ps, and the
falling delays are the longer with the partner unloaded, as finding 13 found.
Both rows are met at every corner, the largest spread being 2.27%, of the XOR2
at fs.

Energy check
~~~~~~~~~~~~

``tests/test_outputs.py`` runs the bench at tt with ``energy_load`` at 10 fF and
at 50 fF. Both outputs rise and fall once in the window, so the 40 fF added to
each output must add 2 x 40 fF x VDD^2 = 871.2 fJ. The test allows 3%. At
commit 8f885c2 ``signoff sim signoff/etchloop.toml outputs --corner tt --at
energy_load=10f,50f`` gave the same two points on the extracted cells, and the
energy grew by 874.1 fJ for the AND2 and 871.2 fJ for the XOR2. The test
passed in the same commit.

Leakage bench
-------------

The leakage bench records the static power of each compared cell in each
legal input state at tt, against the figure that the kit publishes for the
cell or cells that do the same job. It is the leakage bench of the Own benches
section of the etchloop architecture, and its figures are recorded rather than
bounded. The pairing of cells is that of the section Comparison with the kit's
own cells.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Legal input states
     - Kit equivalent
   * - ``etchloop_hv__inv_1``
     - A high, A low
     - inv_1
   * - ``etchloop_hv__dand2_1``
     - the four levels of A and B, with A_N and B_N opposite
     - and2_1 and nand2_1, summed
   * - ``etchloop_hv__dxor2_1``
     - the four levels of A and B, with A_N and B_N opposite
     - xor2_1 and xnor2_1, summed
   * - ``etchloop_hv__tie_1``
     - one, as it has no input
     - conb_1

Testbench
~~~~~~~~~

The bench is ``etchloop.checks.leakage``. Its deck includes the corner's header
and the cells' netlist, and holds one instance of each cell in each of its
states. A single ``op`` solves them all in one ngspice process, run through
``etchloop.spice`` with one thread.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Terminal
     - Connection
   * - inputs
     - VDD or 0, as the state gives
   * - VPWR
     - VDD from a source of the instance's own, whose current is measured
   * - VPB
     - VDD from a second source of the instance's own, not counted
   * - VGND, VNB
     - 0
   * - outputs
     - open

The leakage of a state is VDD times the current that the instance's VPWR source
gives. The current of VPB is left out. In the inverter with A high it is
3.3 fA, the gmin across the PMOS drain junction, 0.011 pW against 0.028 pW
from VPWR, and the characteriser, which feeds VPWR and VPB from one source,
counts both. Each output must lie within 2% of VDD of the level that the cell's
function gives in that state, so that a cell cut off from its supply cannot
read as one that leaks nothing. A state list in which a pair's two inputs
stand at the same level is refused.

The deck sets ``gmin`` to 1e-15 S itself, after the header, so the value holds
whatever the configuration's ``[spice]`` options put into the header.
ngspice's default of 1e-12 S lies across every junction, and on the NMOS
drain of the inverter with A low, reversed by VDD, it adds 10.9 pW at 3.3 V,
as much as the NMOS itself leaks. The bench's ``--gmin`` option sets another
value for comparison runs.

Supply currents of a few aA either way are the operating point's noise. The
tie cell, which has no device path from VPWR to VGND, read between -6.9e-18
and 3.5e-18 A in runs at tt (25 C, -40 C and 125 C), ss and fs. A current within 0.1 fA of
zero is therefore taken as none, printed as 0 and named on a line of its own,
``CELL at STATE draws less than 0.1 fA from VPWR, the resolution, taken as
none``. A current of 0.1 fA or more into VPWR fails the bench.

The kit's figures
~~~~~~~~~~~~~~~~~

The kit's figures come from its Liberty data in ``tests/fixtures/sky130_fd_sc_hvl``,
at the kit's corner of the same process, temperature and supply
(``tt_025C_3v30`` at tt). The bench reads each kit cell's ``cell_leakage_power``
and, where the cell gives them, its ``leakage_power`` groups, and picks for
each state the one group whose ``when`` holds at the levels of A and B. Two
kit cells are summed for each state and for the cell. A state figure of the
kit is printed only where every kit cell of the pair gives one, so conb_1 has
its cell figure alone. The kit's ``cell_leakage_power`` of each compared cell
is the mean of its states, to four digits, so the bench compares it with the
mean of the own cell's states.

The kit's cells give their leakage in the unit of the corner's header, which
the fixture keeps in excerpt, ``sky130_fd_sc_hvl__tt_025C_3v30.corner.json``.
Its ``leakage_power_unit`` is 1uW, and neither the shared header nor any cell's
file names another, so the kit's inv_1, whose ``cell_leakage_power`` is
0.0001156021, leaks 115.6 pW. A unit given in a cell's file would be read
instead, and a corner header without a unit fails the bench. Read in 1nW, as
the thin-oxide library on these machines gives its leakage, the same figure
would be 0.1156 pW, a thousand times lower.

The kit's ``ss_100C_3v00`` data gives every compared cell a leakage of 0, and
the kit publishes no fs corner, so the bench has no kit figure there and fails
with a message, as it does for a missing, garbled or incomplete file.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Figure
     - Unit
     - Meaning
   * - ``CELL_a1_b0_pw`` and the like, ``CELL_rest_pw`` for the tie
     - pW
     - leakage of one state
   * - ``CELL_mean_pw``
     - pW
     - mean over the cell's states
   * - ``CELL_kit_a1_b0_pw`` and the like
     - pW
     - the kit's leakage of that state, summed over the kit cells
   * - ``CELL_kit_pw``
     - pW
     - the kit's ``cell_leakage_power``, summed over the kit cells
   * - ``CELL_ratio``
     - none
     - ``CELL_mean_pw`` over ``CELL_kit_pw``

The bench exits with code 1 and a message on standard error when a variable is
unset, the header, netlist or a kit file is missing, empty or garbled, a
cell's subcircuit or port is missing, a state is not complementary, ngspice
reports an error, a figure is not printed, an output is off its level, VPWR
takes current, or the kit's figure of a cell is 0.

Running under sign-off
~~~~~~~~~~~~~~~~~~~~~~

The bench is a command bench named ``leakage``, whose ``cell`` key lists the
four compared cells, so that sign-off writes them into one netlist. It reads
the variables of the ratio bench and also ``SIGNOFF_PROCESS`` and
``SIGNOFF_TEMP``, from which it names the kit's corner (``--process``,
``--temp`` and ``--kit-corner`` for runs by hand). Its rows are ``[[spec]]`` rows
with ``stretch = true``, which sign-off prints without a limit, and
``corners = ["tt"]``, since the kit publishes its leakage at tt alone. With
these rows sign-off runs the command at tt only.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Row
     - Figure
     - Unit
   * - inv_leakage, dand2_leakage, dxor2_leakage, tie_leakage
     - ``leakage.CELL_mean_pw``
     - pW
   * - inv_leakage_against_kit and the others
     - ``leakage.CELL_ratio``
     - none

Results
~~~~~~~

The command ``signoff sim signoff/etchloop.toml leakage --corner tt`` measured
the following at tt on the extracted cells at commit 8f885c2, with the kit's
figures read in 1uW. Figures are in pW.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 14 14 12

   * - Cell
     - State
     - Leakage
     - Mean
     - Kit state
     - Kit cell
     - Ratio
   * - inv_1
     - A 1
     - 0.02845
     - 5.679
     - 129.8
     - 115.6
     - 0.04913
   * -
     - A 0
     - 11.33
     -
     - 101.4
     -
     -
   * - dand2_1
     - A 1 B 1
     - 35.73
     - 23.37
     - 369.4
     - 311.8
     - 0.07496
   * -
     - A 1 B 0
     - 21.24
     -
     - 364.6
     -
     -
   * -
     - A 0 B 1
     - 23.54
     -
     - 354.1
     -
     -
   * -
     - A 0 B 0
     - 12.97
     -
     - 158.9
     -
     -
   * - dxor2_1
     - each state
     - 42.20
     - 42.20
     - 305.2 to 623.9
     - 501.8
     - 0.08411
   * - tie_1
     - rest
     - 0
     - 0
     -
     - 11.9
     - 0

The NMOS off current sets these figures. The inverter's nfet_g5v0d10v5, of
W 0.6 um and L 0.5 um, with gate and source at 0 V and drain at 3.3 V, carries
3.44 pA at tt and 25 C, 11.4 pW at VDD, where the inverter's pfet, of W 0.9 um,
leaks 8.6 fA from its source. These two figures come from an operating point
run by hand on sign-off's tt header, whose deck is not kept. The off current
hardly follows W, since a device of W 0.75 um carried 3.60 pA in the same
run. In every
state of the dxor2_1 the high internal node leaks through one tree NMOS that
is off into the grounded leg, and through one that is on and one that is off
in series, and one NMOS and one PMOS of the inverters are off, so its four
states agree. The tie cell has no path from VPWR to VGND, and reads 0.

The kit's published figures are 12 to 20 times the cells' own, but they do not
come from the same bench. The kit's own netlists from the fixtures, run once
through the same deck and gmin by a script that is not kept, before the sizing
loop chose the present sizes, leaked 5.945 pW for inv_1, 14.57 pW for and2_1
and nand2_1 together and 30.86 pW for xor2_1 and xnor2_1. The kit's netlists
have not changed since, so on one bench the present cells leak 0.96, 1.60 and
1.37 times as much as the kit's. The bias between the kit's characterisation
and ngspice is larger here than for any delay (design review finding 14).

The bench run by hand with ``--gmin 1e-12`` on the header and netlist of the
same sign-off run raised the inverter with A low from 11.33 to 22.21 pW and
left A high at 0.02845 pW, so the mean went from 5.679 to 11.12 pW. The
dand2_1 mean went from 23.37 to 52.21 pW and the dxor2_1 mean from 42.20 to
100.1 pW. In an earlier run of the bench, on the cells before the sizing loop,
each run took 0.73 s, model loading included.

At ss and fs the bench has no kit figure and fails, as ``signoff sim
signoff/etchloop.toml leakage --corner ss`` and ``--corner fs`` did at commit
8f885c2. Run by hand with the headers and netlists of those runs and
``--kit-corner tt_025C_3v30``, it gave these means in pW, which no row
records.

.. list-table::
   :header-rows: 1

   * - Corner
     - inv_1
     - dand2_1
     - dxor2_1
     - tie_1
   * - ss, 3.0 V, 100 C
     - 69.22
     - 304.2
     - 545.7
     - 0
   * - fs, 3.0 V, 125 C
     - 213.5
     - 950.5
     - 1258
     - 0

Tests
~~~~~

``tests/test_leakage.py`` runs the bench at tt, 25 C and 3.3 V on the
schematics in ``cells/``, and as sign-off runs it, with its variables set, on
``build/extracted``. A second deck written in the test holds each device that
is off in a state alone, its gate on its source and a whole VDD across it:
the inverter's nfet for A low, its pfet for A high, and for the AND2 with A and
B high both node_x_n trees, the X inverter's nfet, the node_x load and the X_N
inverter's pfet on one source. Each of these states must agree with the
second deck within 5% on both netlists. In ``python3 -m pytest
tests/test_leakage.py -s`` at commit 8f885c2 the second deck gave 11.36,
0.02845 and 35.83 pW, and all 77 tests passed. The AND2's four states lie more
than 10% apart, so a state printed under another's name fails the comparison.
A run at gmin 1e-12 S must add (1e-12 - 1e-15) S times VDD squared to the
inverter with A low, within 5%, and leave A high within 1%, and a header that
sets gmin to 1e-12 S must not move the bench's figures.

The kit's figures are checked against values read by hand from the fixture
files, among them 0.0001156021 uW for inv_1 and the sums of and2_1 and
nand2_1. A test shows that the corner header gives 1uW and that no cell's file
names a unit of its own, a corner header without a unit fails, and the case
``tests/cases/leakage/units`` reads a unit of 1pW from its corner header and
1fW from one cell's file. Further tests cover the mean in both orders, a state list
that is not complementary, a current on either side of the resolution, and
the failures listed above, among them a missing, garbled or incomplete kit
file, the kit's ss corner, a missing netlist and an ngspice run that fails.
