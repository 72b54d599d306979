Characterisation
================

The characteriser ``etchloop.characterise`` simulates every cell of the
library in ngspice and writes one Liberty file for each corner. Its tables are
7 by 7 over input slew and output load, with the thresholds and the driver
waveform stated in each library's header, as the Characterisation section of
the etchloop architecture asks. Sign-off reads the files in ``lib/`` at every
corner, and its liberty and arcs checks judge them against the other views and
against fresh ngspice runs of its own.

Libraries
---------

Each library is named after its file. The corners are those of the locked
limits, which the characteriser reads for the section, the supply and the
temperature of each.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 16 26

   * - Library
     - Section
     - VDD (V)
     - Temperature (C)
     - Use
   * - ``etchloop_hv__tt_025C_3v30``
     - tt
     - 3.3
     - 25
     - typical timing, the Verilog delays
   * - ``etchloop_hv__ss_100C_3v00``
     - ss
     - 3.0
     - 100
     - slow NMOS and slow PMOS
   * - ``etchloop_hv__fs_125C_3v00``
     - fs
     - 3.0
     - 125
     - slow NMOS and fast PMOS

``make liberty`` extracts the cells and writes the three files into
``build/lib``, running two ngspice processes at a time. ``make lib`` copies
them over the committed ones in ``lib/``, as ``make views`` does for
``cells/``. ``make library``, the build of the README, includes ``make
liberty``, so CI rebuilds every table on every run. ``make check`` builds the
library in its first step and judges that build in its step ``signoff-run``,
without characterising again. Sign-off's rebuilt check compares the committed
files with the rebuilt ones. The first line of each file names the
characteriser.

Netlist and models
------------------

Every cell is simulated on the netlist that ``signoff extract
signoff/etchloop.toml`` writes to ``build/extracted/CELL.spice``, the netlist
with wiring capacitance that sign-off's own checks simulate. The cell's area
comes from its LEF in ``build/views``.

The models are those of the corner's section of the kit's combined library,
``libs.tech/combined/sky130.lib.spice``. The characteriser reads the section's
``.param`` and ``.include`` lines from that file and writes them into the deck
with absolute paths, as sign-off's own headers do. In a run of one operating
point of one device at tt, the included files loaded in 0.33 s and ``.lib`` of
the same section in 9.6 s. A section that the file lacks, or a line in it that
is neither ``.param`` nor ``.include``, fails the run.

Thresholds and driver
---------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Definition
   * - delay
     - input at 50% of VDD to output at 50% of VDD
   * - slew
     - 20% to 80% of VDD, with ``slew_derate_from_library`` 1.0
   * - driver
     - a straight ramp from rail to rail, so a table slew s is a ramp of s/0.6
   * - units
     - ns, V, mA, pF, nW, kohm, and energy in pJ

The header holds the thresholds, a ``normalized_driver_waveform`` named
``ramp`` that gives the time at which the ramp reaches 0, 20, 50, 80 and 100%
of VDD at each slew, and ``driver_waveform_rise`` and ``driver_waveform_fall``
of ``ramp`` in every logic cell. It also holds one ``operating_conditions``
group, the nominal process, voltage and temperature, the supplies'
``voltage_map`` and ``default_max_transition``, which is the largest slew of
the grid.

Table grid
----------

Every table uses the same two indices.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Index
     - Points
   * - input slew (ns)
     - 0.01, 0.05, 0.15, 0.4, 0.9, 1.8, 3.75
   * - output load (pF)
     - 0.0005, 0.002, 0.006, 0.016, 0.04, 0.1, 0.25

The last slew, 3.75 ns, is the library's ``max_transition``, the value that the
kit's own thick-oxide library gives in its Liberty header. The loads end at
0.25 pF because every logic output reaches a slew of 3.75 ns below that load at
each corner, so the grid covers each output's ``max_capacitance`` and little
more. Both indices
are nearly geometric, with points close together where the tables bend most.
At small loads an output's slew is set by the input's rather than by the load,
and at small slews a cell's delay first comes to depend on its input's ramp.
The loads begin at 0.5 fF rather than at zero. With a slow input the
inverter's delay grows with the load at first much as the root of the load
does, since the current that discharges the output grows with time along the
ramp, and no straight line from zero load follows that. The smallest load that
a cell drives in a block is one input pin, about 2 fF. Sign-off's arcs check
holds each table to 5% or 2 ps of ngspice at its grid
points and at sharp bends. The choice was checked with ``python3 -m
etchloop.characterise --between``, which simulates every middle of the grid,
between two slews, two loads or both, and logs how far the tables'
interpolation lies from it. The section Results gives its findings.

Cases and side states
---------------------

A case is one input pair that switches while the other pairs hold one legal
state. A DCVSL pair switches as one. The true input rises with a ramp of the
table's slew while its complement falls with the same ramp, and the reverse.
The inverter's single input is a pair of its own without a complement. The
characteriser simulates every case in which some output switches, so a state
that blocks the pair, such as B low for the AND2's pair A, is not simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Cell
     - Cases
     - Timing groups
   * - ``etchloop_hv__inv_1``
     - A
     - A to Y
   * - ``etchloop_hv__dand2_1``
     - A with B high, B with A high
     - one for each output and input, 8 in all
   * - ``etchloop_hv__dxor2_1``
     - A with B low and high, B with A low and high
     - two for each output and input, one for each sense, 16 in all

Every input of a pair has its own arcs. The complement's arcs hold the same
tables as the true input's, since both cross 50% at the same moment, with the
opposite timing sense, so that timing analysis sees a late complement rail.
A_N to X of the AND2 is negative unate. Where the sense of an arc depends on
another pair, as in the XOR2, each sense has a timing group of its own with a
``when`` in the true inputs of the other pairs (A to X is positive unate when
``!B`` and negative unate when ``B``). Where the delay depends on a side pair
but the sense does not, the group has no ``when``. In each case the group's
delay at each table point is that of the slowest side state that its ``when``
allows. The function ``slowest`` picks that state from the simulated states
at each point, and the group takes that state's slew and energy as well. In
release 1 every group allows exactly one state. Release 2's MUX2 and XOR3 are
the first cells in which a group allows two.

Each output of a DCVSL cell is characterised with its partner unloaded, its
slowest case, as finding 13 of the second round of the design review of the
etchloop plan asks. The outputs bench bounds the spread between an unloaded
partner and one at 383 fF (the Benches document, section Outputs bench).

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Liberty figure
     - Measurement
   * - ``cell_rise``, ``cell_fall``
     - delay from the related input to the output, at each slew and load
   * - ``rise_transition``, ``fall_transition``
     - the output's slew at each slew and load
   * - ``rise_power``, ``fall_power``
     - the charge drawn from the cell's supply from 0.5 ns before the input
       ramp to 0.5 ns before the next, less the supply current at the end of
       that time over the whole time, and where the output rises less the
       charge that the load took, times VDD. With the load settled at VDD that is the energy less
       C VDD\ :sup:`2`.
   * - ``capacitance``
     - the charge into an input pin over its rise or its fall, over VDD,
       the largest of the pin's cases, in ``rise_capacitance`` and
       ``fall_capacitance``, and the larger of the two in ``capacitance``
   * - ``leakage_power``
     - VDD times the supply current at a DC operating point, in every legal
       input state, with a ``when`` that names every input. Their mean is the
       ``cell_leakage_power``.
   * - ``max_capacitance``
     - the load at which the largest output slew of the output's tables, over
       all input slews and both edges, reaches the library's
       ``max_transition``, interpolated between two loads of the grid

The energy of a group belongs to the whole cell, so a DCVSL cell's groups on
X and on X_N each hold the energy of the event in which both outputs switch.
Each output pin's energy is what sign-off's arcs check compares.

The tie cell has no arcs. Its ``max_capacitance`` is the load on which an
output, moved off its rail, returns from 20% to 80% within ``max_transition``.
The output's resistance comes from two operating points, one with no pull and
one with 10 uA drawn toward the other rail, and the output is taken as that
resistance charging the load. The tie has one leakage state.
The tap and fill cells are physical cells with their area, ``dont_use``,
``dont_touch``, ``is_physical_only`` and their supply pins, and are not
simulated. Sign-off's liberty check accepts a library without them, noting
that cells without outputs have no Liberty, and checks their pins and area
when they are present.

Simulation
----------

Each cell and corner is one ngspice process, in its own run folder
``build/characterise/CORNER/CELL``, with one thread and ``.option seed=1``.
The process holds every table point of the cell. Each transient carries the
seven loads of one input slew as seven copies of the extracted cell on one set
of input sources, as finding 11 of the second round of the design review
asks. A DCVSL cell
has two groups of copies, one with X loaded and one with X_N loaded, so a DCVSL
transient holds 14 copies. Each copy has a supply source of its own, which
feeds VPWR and VPB, so that its charge can be counted. The input pair rises at
1 ns and falls one window later, a window being the ramp and 25 ns in which
even the largest load settles. The copy of the first group with the first load
carries a current meter on each input pin for the pin capacitance, read at the
slew of 0.4 ns. The leakage states follow as DC operating points in the same
process.

The light loads switch during the input ramp or just after it, and their
outputs change within a few tens of picoseconds, while the heavy loads switch
for nanoseconds and settle for many more. ngspice allows one step limit for a
whole transient, so the limit is 0.2 ns and eight sources of 0 V, with a
corner at each time where a step must end, set the smaller steps. From the
start of each ramp to 0.5 ns after its end the corners stand 10 ps apart, or
one hundredth of the slew where that is more, and from there each gap grows by
8% up to 0.2 ns. A source carries at most 200 corners, a line of about 2,000
characters, because ngspice ignored an ``alter`` line of 8,000 characters
without a word, where one of 4,000 took effect. In a trial run of the
inverter at ss, on the grid with loads from zero, the delays and slews that
this step control gave lay within 0.33% or 0.17 ps, whichever is more, of a
run whose every step was held to 0.1 ps.

The run fails, and writes no Liberty, in each of the following cases.

- ngspice is missing, exits with an error or prints one, or a measure fails.
- A figure that the deck asks for is not printed, a printed figure is not one
  finite number, or a figure is printed that the deck does not ask for.
- A transient has fewer time points than pacing corners, the mark of an
  ``alter`` line that ngspice dropped.
- An output is more than 2% of VDD from its rail at the end of a window, or an
  output slew is not positive.
- An output is off its level at a leakage operating point, or the supply takes
  current there.
- A tie output does not move under its pull.
- The extracted netlist, the LEF, the model section or a corner is missing or
  cannot be read, or the written file cannot be read back.

A delay may be negative. With the slowest inputs and the lightest loads the
inverter's output falls through 50% before its input rises through it. An
energy may be negative too. The inverter's ``fall_power`` is negative at most
points, as the kit's own thick-oxide inverter's is, because over its falling
output the supply takes back more charge than it gives.

The characteriser logs the time of each cell and corner, with its table
points and its time a point, the time of each corner's processes and the
whole time, to standard output and to ``build/characterise/characterise.log``.

Results
-------

The committed files come from ``taskset -c 0,1 make liberty`` at commit
41f6461. ``signoff run signoff/etchloop.toml --only logic,liberty,arcs,rebuilt``
then passed logic, rebuilt and every arcs item at all three corners. Its
liberty check passed everything but the Verilog ``specify`` delays, which come
from the tt library through the Verilog generator and are an open item.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Arcs check, largest difference
     - tt
     - ss
     - fs
   * - delay, table against ngspice
     - +3.01%
     - +2.09%
     - +2.59%
   * - slew, table against ngspice
     - -1.35%
     - -1.52%
     - -1.19%

At each corner the check compared 50 delays and 50 slews at grid points, and 6
delays and 6 slews of the inverter at the sharp bends it found, which lay
within 0.67%. The largest differences are all falling delays of a DCVSL
output, where the table is the slower, which is the direction of the partner's
load in finding 13. The inverter's delays and slews and every rising delay lay
within 0.81%. The pin capacitances, leakage states and energies that the check
compared lay within 2.2% of its runs, the capacitance against the largest of
its states.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - ``max_capacitance`` (fF)
     - tt
     - ss
     - fs
   * - ``inv_1`` Y
     - 235.0
     - 168.2
     - 193.5
   * - ``dand2_1`` X, X_N
     - 244.1, 244.3
     - 177.3, 177.5
     - 207.3, 207.6
   * - ``dxor2_1`` X, X_N
     - 244.0, 244.0
     - 177.0, 177.1
     - 207.2, 207.2
   * - ``tie_1`` HI, LO
     - 477.6, 787.0
     - 328.5, 520.8
     - 370.8, 499.6

The command ``python3 -m etchloop.characterise --between --cells
etchloop_hv__inv_1 etchloop_hv__dand2_1 etchloop_hv__dxor2_1`` at commit
41f6461 simulated the three logic cells at all 13 by 13 points of the grid
with its middles, at each corner, in 20.1 min with two workers. The table
gives the largest difference between a table's interpolation and the
simulation at a middle, as a share of the arcs check's allowance of 5% or
2 ps, whichever is more.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Largest share of the allowance
     - tt
     - ss
     - fs
   * - ``dand2_1`` delay
     - 0.52
     - 0.44
     - 0.42
   * - ``dand2_1`` slew
     - 0.45
     - 0.47
     - 0.48
   * - ``dxor2_1`` delay
     - 0.61
     - 0.42
     - 0.42
   * - ``dxor2_1`` slew
     - 0.51
     - 0.45
     - 0.52
   * - ``inv_1`` delay
     - 4.68
     - 2.97
     - 0.84
   * - ``inv_1`` slew
     - 1.11
     - 1.14
     - 1.07

The tables of the AND2 and the XOR2 lie within the allowance at every middle.
The inverter's do not. Of its 1,440 middles over the three corners, 33 lie
outside the allowance (18 at tt, 14 at ss, 1 at fs). 28 of them are falling
delays, 21 of those with inputs of 0.65 ns or slower and loads of 11 fF or
less, and 5 are slews under 4 ps off at inputs of 0.1 ns or faster. The worst
is 9.4 ps at tt, at a slew of 2.775 ns and a load of 4 fF. There a slow input
turns the NMOS on gradually and the delay bends in both indices at once. The
same check with the loads starting at zero, as first chosen, left 68 middles
of the inverter outside, the worst at 9.1 times the allowance, and trial runs
of the inverter alone with six other grids of seven slews and seven loads each
left between 2 and 33 at a corner. Sign-off's arcs check compares a library of kind
cells at its grid points and sharp bends, where the inverter passed, and not
at its middles. The inverter's middles outside the allowance are an open item.

Not characterised
-----------------

- Energy on an input pin whose switch moves no output, such as A of the AND2
  while B is low. The library has no input pin power.
- The partner's load. The tables hold the unloaded partner only.
- Pin capacitance in the states that block a pair, which is lower than in the
  states that the tables use.
- Any corner other than tt, ss and fs, and any supply or temperature between
  them.
- Noise, current source models and the receiver capacitance of a pin.

A power analysis that adds the energy of both outputs of a DCVSL cell counts
the cell's energy twice, because each output's groups hold all of it.

Budget
------

``taskset -c 0,1 make liberty`` at commit 41f6461, on two cores of the
project's machine, took 3 min 57 s, of which the characterisation took
3.83 min. Its ngspice processes ran for 7.42 min on one core each, over 1,029
table points (7 cases, 49 points, 3 corners), or 0.433 s a table point.
``taskset -c 0,1 make library``, the first step of ``make check``, took
4 min 27 s at the same commit, of which the characterisation took 4.32 min,
while the grid check ran on two other cores of the machine.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Time a table point (s)
     - tt
     - ss
     - fs
   * - ``inv_1``
     - 0.035
     - 0.041
     - 0.047
   * - ``dand2_1``
     - 0.472
     - 0.438
     - 0.348
   * - ``dxor2_1``
     - 0.534
     - 0.543
     - 0.529
   * - corner, all cells
     - 0.446
     - 0.442
     - 0.409

The release 2 row of the budget in the Build, test and CI section of the
etchloop architecture gives characterisation 10 of 58 minutes. Release 2 adds
26 cases. The 23 DCVSL cases (dxor3 12, dmux2 6, dao21 5) at 0.50 s a point,
the mean of the release 1 DCVSL cells over all corners, take 28.0 min of
processes, and the 3 buffer cases at the inverter's 0.041 s take 0.3 min.
With release 1's 7.4 min that is 35.7 min of processes, or 17.8 min on two
cores if both workers stay busy. The release 2 DCVSL cells are larger than
the AND2 and XOR2 and will take longer a point, so this is the least to
expect. Characterisation of release 2 does not fit its 10 minutes, and with
it the release 2 total comes to about 66 minutes, which does not fit the
60 minutes of CI. The table grid and the side states stay as they are, and
the plan has to find the time elsewhere.

Tests
-----

``tests/test_characterise.py`` runs one small ngspice run and otherwise works
on figures and tables that it writes itself.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Part
     - What the tests assert
   * - corners and models
     - The locked corners give the three library names. The kit's tt section
       gives its own files with absolute paths. A section named ``nokit``, a
       section with an unknown line, an empty one, one without ``.endl``, a
       missing model file and a missing corner list fail.
   * - cases
     - The AND2 has two cases, the XOR2 four and the inverter one. The
       complement's arcs have the opposite sense and the same tables, and the
       XOR2's senses have the conditions ``B`` and ``!B``.
   * - slowest side state
     - Unequal delays in both orders give the larger at each point, with that
       state's slew and energy. Equal delays keep the first state. No state or
       tables of different shapes fail.
   * - max_capacitance
     - The load where the slew crosses the limit, a slew just past the limit at
       a grid load, the last load when no slew reaches it, and a failure when
       the slew is past the limit without load.
   * - reading a run
     - The energy of clean figures. An output 1% past the settled limit fails
       and one 1% within it passes. A zero slew, a missing figure, an empty
       output, a run that printed nothing, three garbled figures, an unasked
       figure, too few time points, an output off its level, a supply that
       takes current and a missing netlist fail. A stuck inverter whose output
       never rises fails the run on ngspice's failed measure.
   * - Liberty
     - A library written from made-up figures reads back through
       liberty-parser with its header, units, thresholds, ramp, tables,
       conditions, functions, leakage states and the tap cell's area, and a
       file cut short fails.
   * - grid check
     - A plane interpolates without error between its points, a bend shows
       as the interpolation error, and a table of even size fails.
