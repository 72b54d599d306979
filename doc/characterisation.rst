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
``libs.tech/combined/sky130.lib.spice``. ``etchloop.spice.section_lines`` reads
the section's ``.param`` and ``.include`` lines from that file, and the
characteriser writes them into the deck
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
liberty check passed everything but the Verilog ``specify`` delays, which the
models did not carry yet. Once the models took their delays from the tt
library, the CI run of commit 0d9c350 passed all 120 items of liberty and all
411 of arcs, and its characterisation took 4.40 min on two cores at
0.495 s to 0.498 s a table point.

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
     - The locked corners give the three library names, and a missing corner
       list fails. The section reader's own tests, in ``tests/test_spice.py``,
       assert that the kit's tt section gives its own files with absolute
       paths, and that a section named ``nokit``, a section with an unknown
       line, an empty one, one without ``.endl`` and a missing model file fail.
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

Second opinions
---------------

Sign-off's arcs check simulates the delays and slews of the Liberty tables
again, and holds pin capacitance, leakage and energy only within a factor of
1.35. The project therefore compares each kind of figure that sign-off does
not simulate again with a figure of its own, at one point and to a tighter
bound, and checks max_capacitance and the other output's load, which sign-off
does not check at all. ``tests/test_second_opinions.py`` makes these
comparisons. Its measurement module, ``tests/second_opinions.py``, reads the
three corner libraries in ``lib/`` with liberty-parser and simulates the
netlists that ``signoff extract`` writes. It does not import
``etchloop.characterise``.

Simulation
~~~~~~~~~~

Each corner runs in one ngspice process, and the test runs two at a time.
The models come from the corner's section of the kit's combined library,
whose ``.param`` lines and included files the test takes through the same
reader as the characteriser, ``etchloop.spice.section_lines``. The figures
under test never pass through the characteriser's code. A lone device then loaded and solved in 0.39 s, against 11.7 s with
``.lib``, and gave the same current to six digits.

Each copy of a cell starts from its DC operating point and switches once. Its
input is a straight ramp whose length follows from the table slew and the
library's slew thresholds and derate, 0.25 ns for a slew of 0.15 ns. A and A_N
switch together, and B and B_N hold the level at which A alone steers both
outputs, high for the AND2 and low for the XOR2. The timing and power groups
are those whose ``when`` holds at that level. Delays and slews are measured at
the library's thresholds.

The copies with small loads are measured in a transient of 5 ns with a step of
at most 5 ps, and the copies near max_capacitance in a second transient with
a step of at most 50 ps. Both transients simulate every copy, since the copies
share one circuit. Every copy is costly to set up, because each kit device is
a subcircuit that holds its own 56 binned model cards. An operating point of
1, 10 and 40 copies of the AND2 took 0.49, 1.25 and 5.6 s.

Comparisons
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 40 10 30

   * - Figure
     - Second opinion
     - Bound
     - Reason for the bound
   * - inv_1 rise_power from A, at the slew nearest 0.2 ns and 10 fF
       (interpolated in load)
     - Charge drawn from VPWR and VPB while Y rises into 10 fF, times VDD,
       less the end current over the window and less C x VDD^2 of the load
     - 10%
     - Both take the same supplies of the same netlist, so only the window
       and the step differ. A factor of 2 is 50% off, and the falling edge's
       energy is far from the rising one's.
   * - leakage_power of inv_1 at A high and A low, of dand2_1 at A and B high,
       and of dxor2_1 at A high and B low, and inv_1's cell_leakage_power
     - VDD times the current of VPWR and VPB in a DC operating point
     - 5%
     - The same DC state of the same netlist. The two states of the inverter
       differ by a factor of about 2.
   * - capacitance of inv_1's pin A
     - Oxide capacitance W x L x epsrox x e0 / toxe of both gates, overlap
       W x (cgso + cgdo), and the extracted wiring capacitors on A, with the
       model bin's toxe, epsrox, cgso and cgdo
     - 25%
     - The gate passes through depletion, which lowers the true figure, and
       its drain overlap sees Y move the other way, which raises it. A factor
       of 2 is at least 50% off.
   * - max_capacitance of every output at tt
     - The worst output slew at max_capacitance and at 1.25 times it, with
       the table's largest input slew and the partner unloaded
     - 1%
     - The slew at max_capacitance must not pass max_transition by more than
       1%, which covers the interpolation between two table loads. At 25%
       more load the slew must pass max_transition.
   * - cell_rise and cell_fall of both outputs of dand2_1 and dxor2_1 from A,
       at tt, ss and fs, at the point nearest 0.2 ns and 10 fF
     - The delay with the partner at its own max_capacitance, and with the
       partner free for comparison
     - 5%
     - Finding 13 of the design review's second round. The loaded delay must
       also be no slower than the table.

The index nearest a target is the closer of the two around it, and the larger
where both are equally far. 10 fF lies midway between the table loads of 5 and
15 fF, so the partner comparison is made at 15 fF.

Results
~~~~~~~

The command ``python3 -m pytest tests/test_second_opinions.py -s`` at commit
48d25af printed the following, with 97 tests passed and 12 strict xfails, in
21 s. It read the three libraries of commit 5a736cb of the branch
``characterise``, copied into ``lib/`` before their merge. The characteriser's
earlier working copies of the libraries gave the same figures. Run one after
another by hand, the measurements of the three corners took 12.2 s at tt,
3.0 s at ss and 3.3 s at fs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Liberty
     - Second opinion
     - Difference
   * - inv_1 rise energy, 0.15 ns, 10 fF
     - 32.95 fJ
     - 32.88 fJ
     - +0.2%
   * - inv_1 leakage, A high
     - 10.915 pW
     - 10.915 pW
     - 0.0%
   * - inv_1 leakage, A low
     - 22.717 pW
     - 22.717 pW
     - 0.0%
   * - dand2_1 leakage, A and B high
     - 90.698 pW
     - 90.698 pW
     - 0.0%
   * - dxor2_1 leakage, A high, B low
     - 123.368 pW
     - 123.368 pW
     - 0.0%
   * - inv_1 pin A capacitance
     - 3.729 fF
     - 4.029 fF
     - -7.4%

The rising output's internal energy was 32.88 fJ and the falling output's
-5.68 fJ, negative because the supplies took back more charge than they gave
while Y fell. The hand figure of pin A is 2.659 fF of oxide, 0.821 fF of
overlap and 0.548 fF of wiring.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20 15

   * - Output at tt
     - max_capacitance
     - Slew at it
     - Slew at 1.25 times it
     - max_transition
   * - inv_1 Y
     - 235.2 fF
     - 3.7402 ns
     - 4.5671 ns
     - 3.75 ns
   * - dand2_1 X
     - 244.1 fF
     - 3.7498 ns
     - 4.6786 ns
     - 3.75 ns
   * - dand2_1 X_N
     - 244.3 fF
     - 3.7495 ns
     - 4.6793 ns
     - 3.75 ns
   * - dxor2_1 X
     - 244.0 fF
     - 3.7475 ns
     - 4.6759 ns
     - 3.75 ns
   * - dxor2_1 X_N
     - 244.0 fF
     - 3.7479 ns
     - 4.6763 ns
     - 3.75 ns

The worst slew is the rising one at every output.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 16 20 20

   * - Corner
     - Cell
     - Output
     - Edge
     - Table (ps)
     - Partner loaded (ps)
     - Partner free (ps)
   * - tt
     - dand2_1
     - X
     - rise
     - 400.98
     - 401.29 (+0.08%)
     - 401.01
   * - tt
     - dand2_1
     - X
     - fall
     - 524.33
     - 519.41 (-0.94%)
     - 524.37
   * - tt
     - dand2_1
     - X_N
     - rise
     - 321.60
     - 321.78 (+0.06%)
     - 321.63
   * - tt
     - dand2_1
     - X_N
     - fall
     - 598.55
     - 586.87 (-1.95%)
     - 598.59
   * - tt
     - dxor2_1
     - X
     - rise
     - 422.36
     - 422.50 (+0.03%)
     - 422.39
   * - tt
     - dxor2_1
     - X
     - fall
     - 768.58
     - 759.18 (-1.22%)
     - 771.40
   * - tt
     - dxor2_1
     - X_N
     - rise
     - 428.34
     - 430.57 (+0.52%)
     - 430.45
   * - tt
     - dxor2_1
     - X_N
     - fall
     - 780.45
     - 768.95 (-1.47%)
     - 780.48
   * - ss
     - dand2_1
     - X
     - rise
     - 559.11
     - 559.62 (+0.09%)
     - 559.14
   * - ss
     - dand2_1
     - X
     - fall
     - 746.11
     - 738.96 (-0.96%)
     - 746.15
   * - ss
     - dand2_1
     - X_N
     - rise
     - 433.67
     - 433.97 (+0.07%)
     - 433.70
   * - ss
     - dand2_1
     - X_N
     - fall
     - 864.39
     - 846.06 (-2.12%)
     - 864.42
   * - ss
     - dxor2_1
     - X
     - rise
     - 599.96
     - 600.15 (+0.03%)
     - 599.99
   * - ss
     - dxor2_1
     - X
     - fall
     - 1124.13
     - 1109.19 (-1.33%)
     - 1128.19
   * - ss
     - dxor2_1
     - X_N
     - rise
     - 609.14
     - 612.34 (+0.53%)
     - 612.17
   * - ss
     - dxor2_1
     - X_N
     - fall
     - 1141.08
     - 1123.21 (-1.57%)
     - 1141.10
   * - fs
     - dand2_1
     - X
     - rise
     - 529.57
     - 530.09 (+0.10%)
     - 529.60
   * - fs
     - dand2_1
     - X
     - fall
     - 701.52
     - 693.79 (-1.10%)
     - 701.56
   * - fs
     - dand2_1
     - X_N
     - rise
     - 396.19
     - 396.47 (+0.07%)
     - 396.22
   * - fs
     - dand2_1
     - X_N
     - fall
     - 827.00
     - 807.41 (-2.37%)
     - 827.03
   * - fs
     - dxor2_1
     - X
     - rise
     - 572.44
     - 572.64 (+0.04%)
     - 572.48
   * - fs
     - dxor2_1
     - X
     - fall
     - 1061.14
     - 1044.37 (-1.58%)
     - 1065.15
   * - fs
     - dxor2_1
     - X_N
     - rise
     - 581.55
     - 584.86 (+0.57%)
     - 584.69
   * - fs
     - dxor2_1
     - X_N
     - fall
     - 1075.78
     - 1056.10 (-1.83%)
     - 1075.78

Every loaded delay lies within 5% of the table, and every falling edge is
faster with the partner loaded. Every rising edge is 0.1 to 0.5 ps slower with
the partner loaded than with it free, and therefore slower than the table.
These twelve cases of the test that the loaded delay is no slower than the
table are strict xfails, and ``characterisation:other_output_load`` stays
open. A rerun of the tt deck by hand with a step of at most 0.5 ps and
``reltol=1e-5`` gave the same 0.28 ps between the loaded and the free
dand2_1 X rise.

Findings
~~~~~~~~

The XOR2 is slower from rest than its table at two points. Its X_N rise from
rest is 2.1, 3.0 and 3.1 ps later than the table at tt, ss and fs, and its X
fall 2.8, 4.1 and 4.0 ps later. Everywhere else the free copy agrees with the
table within 0.05 ps. A deck run by hand at tt switched the same copy of the
XOR2 from rest, 20 ns after the opposite edge and 200 ns after it. Its X_N rise
took 430.45, 428.28 and 429.20 ps, against 428.34 ps in the table, and the node
``leg_a_n`` stood at 2.58, 2.33 and 2.44 V before the edge. The node is still
charging 200 ns after an edge, and at tt the table matches a cell that
switched 20 ns earlier. Such a cell is up to 0.54% faster than one at rest.

Most of the leakage at tt comes from ngspice's gmin, whose default is 1 pS. A
rerun by hand of the same operating points with ``.option gmin=1e-15`` gave
0.036 pW for the inverter with A high, 11.84 pW with A low, 36.30 pW for the
AND2 and 43.67 pW for the XOR2, against 10.915, 22.717, 90.698 and 123.368 pW
with the default. The second opinion keeps the default, as the characteriser
does, so the two agree. The published leakage at tt is thus mostly a setting
of the simulator, and a comparison with the kit's cells has to allow for it.

Inputs
~~~~~~

The measurement module raises an error, and the test fails, on a missing,
empty or truncated Liberty file, a missing unit or threshold, an unknown
unit, a figure that is not a number, a table with a short row or other
axes, a missing cell, a ``when`` that names a pin the state leaves open, no
group or two groups that hold at a state, a missing extracted netlist or one
without its cell, a missing model section, model or gate, an ngspice error, an
ngspice output that lacks a figure, holds a figure twice or holds one that is
not a finite number, and an energy window whose output has not settled. The
nearest index and the worst slew are tested with unequal values in both
orders. These tests read ``tests/cases/liberty/etchloop_hv__tt_025C_3v30.lib``,
a library written for them whose made-up tables are planes in slew and load.
