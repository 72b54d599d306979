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

Leakage and gmin
----------------

Every deck sets ``gmin`` to 1e-15 S. ngspice's default of 1e-12 S is a
conductance across every junction, and at tt it outweighs what the thick-oxide
devices leak, so the leakage that the library published was mostly a setting
of the simulator. Sign-off's own runs take the same value from the
configuration's ``[spice]`` options, ``options = "gmin=1e-15"``.

The command ``python3 -m etchloop.characterise --corners tt,ss,fs --workers 2``
at commit 6e495a6 gave the libraries of that commit unchanged, and the same
command with only the ``gmin`` option added to the decks gave the following
leakage at tt. These runs were of the cells before the sizing loop chose their
present sizes, with an inverter of W 0.75 and 1.05 um, and the figures of this
section are a record of them. The leakage of the present cells is given in the
section Second opinions and in the Benches document, section Leakage bench.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Leakage at tt (pW)
     - gmin 1e-12 S
     - gmin 1e-15 S
   * - ``inv_1``, A high
     - 10.915
     - 0.036
   * - ``inv_1``, A low
     - 22.717
     - 11.838
   * - ``inv_1``, ``cell_leakage_power``
     - 16.816
     - 5.937
   * - ``dand2_1``, ``cell_leakage_power``
     - 74.539
     - 23.941
   * - ``dxor2_1``, every state
     - 123.368
     - 43.668

At ss and fs the devices leak more and gmin matters less. The inverter with A
high went from 11.22 to 2.23 pW at ss and from 242.5 to 233.5 pW at fs. Every
transient converged at the lower gmin. Every delay, slew, energy and pin
capacitance lay within 0.34% of the run with the default, and within 0.05% at
ss and fs. The largest change was a falling delay of ``dxor2_1`` at tt, 1.3 ps
in 399 ps, of an edge that then came 25 ns after the opposite one while the
XOR2's internal nodes still charge (section Second opinions, Findings).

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

Partner loads
-------------

The other output of a DCVSL cell, its partner, reaches an output's edge
through the partner inverter's gate-drain capacitance. At 0.15 ns and 6 fF a
partner at max_capacitance slows a rising output by 0.09 to 0.45 ps against a
free one, and an unloaded partner slows a falling output by 0.9 to 2.3%
against one at max_capacitance (finding 13 of the second round of the design
review of the etchloop plan, and the section Second opinions). Each output's
rising arcs are therefore characterised with every other output of the cell at
its max_capacitance, and its falling arcs with the other outputs unloaded, the
slowest case of each edge. The outputs bench bounds the spread between an
unloaded partner and one at 383 fF (the Benches document, section Outputs
bench).

An output's max_capacitance comes from its own tables, whose rising arcs need
the partner's max_capacitance first. The characteriser breaks that circle with
a short partner run of each DCVSL cell and corner before its tables. The
partner run simulates every case at the largest input slew, 3.75 ns, and every
load, with the partners unloaded, and takes each output's max_capacitance from
those slews as it does from the tables. The tables' run then loads each
partner with that value. At the heavy loads where an output's slew reaches
``max_transition``, the slew hardly depends on the input's, so the full tables
give nearly the same load. The published max_capacitance is the one of the
tables, but never more than the partner run's, so that every rising arc holds
the largest load that the library allows on the partner. Both runs are
deterministic, so a rebuild gives the same loads.

The characteriser logs both loads of every DCVSL output. The log of the run
that wrote the committed files, the ``make lib`` step of ``make size`` at
commit 90549b9, is not in the repository, so the partner loads of the present
cells are known only through their published max_capacitance, which is never
more than the partner run's (section Results). The figures below are from the
characteriser's run at commit fdb3b45, on the cells before the sizing loop. In
that run the tables gave up to 0.07 fF more than the partner run in 11 of the
12 DCVSL outputs, whose published max_capacitance was therefore the partner
run's. For ``dand2_1`` X_N at tt the tables gave 244.30 fF against the partner
run's 244.32 fF.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Partner load at commit fdb3b45 (fF)
     - tt
     - ss
     - fs
   * - ``dand2_1`` X, X_N
     - 244.08, 244.32
     - 177.30, 177.51
     - 207.34, 207.63
   * - ``dxor2_1`` X, X_N
     - 243.99, 244.03
     - 177.03, 177.06
     - 207.17, 207.20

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
     - the edge's energy, shared equally among the outputs that the input
       edge switches: the charge drawn from the copy's supply from 0.5 ns
       before the input ramp to 0.5 ns before the end of the transient, less
       the supply current at the end of that time over the whole time, and
       less the charge that every rising load took, times VDD. With a load
       settled at VDD that is the energy less its C VDD\ :sup:`2`.
   * - ``capacitance``
     - the charge into an input pin over its rise or its fall, over VDD,
       the largest of the pin's cases, in ``rise_capacitance`` and
       ``fall_capacitance``, and the larger of the two in ``capacitance``
   * - ``leakage_power``
     - VDD times the supply current at a DC operating point at a gmin of
       1e-15 S, in every legal input state, with a ``when`` that names every
       input. Their mean is the ``cell_leakage_power``.
   * - ``max_capacitance``
     - the load at which the largest output slew of the output's tables, over
       all input slews and both edges, reaches the library's
       ``max_transition``, interpolated between two loads of the grid, and for
       a DCVSL output no more than its partner load

Both outputs of a DCVSL cell switch on every input edge, and a power tool adds
the internal energy of every output that switches. Each output's
``rise_power`` and ``fall_power`` therefore hold half of the edge's energy, so
that the two outputs' shares of one edge add up to the edge and the tool
counts it once. The inverter's single output holds the whole edge. The
library's ``comment`` says how the energy is split. The share of a rising
output is measured on the copy that loads it and holds its partner at
max_capacitance, and the share of a falling output on the copy that loads it
and leaves its partner free. A heavy partner lowers the energy of an edge. The
deck of ``dxor2_1`` at tt of the characteriser of commit fdb3b45, on the cell
before the sizing loop, run by hand with every partner load at 1e-21 F, gave
164.0 fJ for the edge in which B falls with A high, at 0.01 ns and 16 fF on X,
against 151.9 fJ with X_N at 244 fF, so X's share there was 7.4% less than
with a light partner. The second
opinion in the section Second opinions compares the sum of the shares with
the supplies' charge of one edge.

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
``build/characterise/CORNER/CELL``, with one thread, ``.option seed=1`` and
``.option gmin=1e-15``. A DCVSL cell first runs its partner run, in the run
folder's ``partner`` folder. The process holds every table point of the cell.
Each transient carries the seven loads of one input slew as seven copies of
the extracted cell, as finding 11 of the second round of the design review
asks.

Every copy starts from its DC operating point, and its input pair switches
once, at 1 ns, followed by 25 ns in which even the largest load settles. Each
output has one group of seven copies for its rising edge and one for its
falling edge. Each group has input sources of its own, whose pair rises or
falls in each case as the group's edge needs, so that copies of both edges run
side by side in one transient. The copies of a rising edge carry the other
outputs at their partner loads. A DCVSL transient therefore holds 28 copies,
and the inverter's 14. Each copy has a supply source of its own, which feeds
VPWR and VPB, so that its charge can be counted. The first output's two copies
with the first load carry a current meter on each input pin for the pin
capacitance, one for each edge of the pair, read at the slew of 0.4 ns. The
leakage states follow as DC operating points in the same process, read from
the supply of the first output's falling copy with the first load. The partner
run is the same deck at the largest slew alone, without partner loads and
without operating points.

Until commit fdb3b45 each copy switched twice in one transient, up and then
down one ramp and 25 ns later, so that half the edges came shortly after an
opposite one. Sign-off's arcs check and the second opinions switch each copy
once from its operating point, as the characteriser now does. The XOR2's
delays depend on the time since its previous edge (section Second opinions,
Findings), so its tables moved with the change by up to 2.8%.

The light loads switch during the input ramp or just after it, and their
outputs change within a few tens of picoseconds, while the heavy loads switch
for nanoseconds and settle for many more. ngspice allows one step limit for a
whole transient, so the limit is 0.2 ns and eight sources of 0 V, with a
corner at each time where a step must end, set the smaller steps. From the
start of the ramp to 0.5 ns after its end the corners stand 10 ps apart, or
one hundredth of the slew where that is more, and from there each gap grows by
8% up to 0.2 ns. A source carries at most 200 corners, a line of about 2,000
characters, because ngspice ignored an ``alter`` line of 8,000 characters
without a word, where one of 4,000 took effect. In a trial run of the
inverter at ss, on the grid with loads from zero, the delays and slews that
this step control gave lay within 0.33% or 0.17 ps, whichever is more, of a
run whose every step was held to 0.1 ps.

The run fails, and writes no Liberty, in each of the following cases.

- ngspice is missing, exits with an error or prints one, or a measure fails,
  in the partner run or in the tables' run.
- A figure that the deck asks for is not printed, a printed figure is not one
  finite number, or a figure is printed that the deck does not ask for.
- The partner run gives no partner load for some output, or no slew at some
  load.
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

The characteriser logs the time of each cell and corner, partner run
included, with its table points and its time a point, the partner loads and
max_capacitance of each DCVSL cell, the time of each corner's processes and
the whole time, to standard output and to
``build/characterise/characterise.log``.

Results
-------

The committed files come from the ``make lib`` step of ``make size`` at commit
90549b9, which characterised the cells of the sizes that the loop chose, and
the Verilog models' delays from the ``make views`` after it. At commit
8f885c2, which holds them, ``signoff run signoff/etchloop.toml --only
liberty,arcs,logic,rebuilt`` passed all 120 items of liberty, all 43 of logic
and all 405 of arcs. Its rebuilt check passed 28 of its 29 items, those of
the views, and ended in an error on the Liberty files, since ``make liberty``
was not run before it and ``build/lib`` held none to compare. The
configuration's ``[spice]`` options set ``gmin=1e-15``. In an earlier run, on
the libraries of commit fdb3b45 before the sizing loop, the arcs check passed
all its items without that option as well, since its leakage items simulate
each state at the configured gmin and at 1e-15 S and the library matched the
latter.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Arcs check, largest difference
     - tt
     - ss
     - fs
   * - delay, table against ngspice
     - +1.46%
     - +1.52%
     - +1.49%
   * - slew, table against ngspice
     - -0.69%
     - -0.79%
     - -1.13%

At each corner the check compared 50 delays and 50 slews at grid points, and
delays and slews of the inverter at the sharp bends it found, 6 of each at tt
and fs and 3 at ss, which lay within 0.30%. The largest delay differences are
all falling delays of a DCVSL output, where the table is the slower, since the
check loads the partner as much as the output and the table leaves it free.
Every rising delay of a DCVSL output lay within 0.13% and the inverter's
delays and slews within 0.41%. The leakage states lay within 0.1% of the
check's runs and the inverter's energy within 0.9%. The pin capacitances lay
within 4.6% of the largest of the check's states, the largest difference at
``dxor2_1`` B_N at tt (3.538 fF against 3.384 fF). Each DCVSL output's energy
is 49.5 to 50.2% of the check's figure, since the check compares each output's
share with the whole edge (``dand2_1`` X at tt, 167.1 fJ against 334.2 fJ),
and the check passed these items too, outside the factor of 1.35 that
``signoff help models`` gives.

The committed files give these max_capacitance figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - ``max_capacitance`` (fF)
     - tt
     - ss
     - fs
   * - ``inv_1`` Y
     - 200.0
     - 142.7
     - 164.3
   * - ``dand2_1`` X, X_N
     - 160.6, 160.8
     - 114.4, 114.5
     - 135.2, 135.3
   * - ``dxor2_1`` X, X_N
     - 160.6, 160.6
     - 114.4, 114.4
     - 135.2, 135.2
   * - ``tie_1`` HI, LO
     - 477.6, 787.0
     - 328.5, 520.8
     - 370.8, 499.6

The command ``python3 -m etchloop.characterise --between --cells
etchloop_hv__inv_1 etchloop_hv__dand2_1 etchloop_hv__dxor2_1`` at commit
41f6461 simulated the three logic cells at all 13 by 13 points of the grid
with its middles, at each corner, in 20.1 min with two workers. Those were the
cells before the sizing loop chose their present sizes, and the figures that
follow are a record of that run. The table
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
left between 2 and 33 at a corner. Sign-off's arcs check compares a library of
kind cells at its grid points and sharp bends, where the inverter passed, and
not at its middles. The inverter's middles outside the allowance are an open
item.

The present inverter, as the sizing loop sized it, fails between its points
too. The same command for ``etchloop_hv__inv_1`` alone at commit eedea84 logged
its worst falling delay at tt with a 2.775 ns input and 4 fF, at 5.26 times the
allowance, and its worst at ss, with the same input and 1.25 fF, at 3.33
times. Its worst slew lay outside the allowance at each corner, by at most 1.14
times. The command logs only the worst of each kind of table, so the present
inverter's middles outside the allowance have not been counted, and the AND2
and the XOR2 have not been checked between their points at their present
sizes.

Not characterised
-----------------

- Energy on an input pin whose switch moves no output, such as A of the AND2
  while B is low. The library has no input pin power.
- A partner load between none and max_capacitance. A rising arc holds the
  partner at max_capacitance and a falling arc holds it free, the slowest case
  of each, and the energy of an edge follows the same two cases.
- The time since the previous edge. Every copy switches once from its
  operating point, while the XOR2's internal nodes still charge 200 ns after
  an edge (section Second opinions, Findings).
- Pin capacitance in the states that block a pair, which is lower than in the
  states that the tables use.
- Any corner other than tt, ss and fs, and any supply or temperature between
  them.
- Noise, current source models and the receiver capacitance of a pin.

Budget
------

``make lib`` at commit fdb3b45, with two workers on the project's machine
while other jobs shared it, took 2 min 32 s, of which the characterisation
took 2.48 min. Its ngspice processes, partner runs included, ran for 4.77 min
on one core each, over 1,029 table points (7 cases, 49 points, 3 corners), or
0.278 s a table point.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Time a table point (s)
     - tt
     - ss
     - fs
   * - ``inv_1``
     - 0.028
     - 0.025
     - 0.030
   * - ``dand2_1``
     - 0.270
     - 0.271
     - 0.302
   * - ``dxor2_1``
     - 0.337
     - 0.337
     - 0.339
   * - corner, all cells
     - 0.274
     - 0.274
     - 0.285

Each DCVSL table point costs more than before. Run one after the other with
two workers on the same netlists, the characteriser of commit 6e495a6 took
0.219 s a table point and that of commit fdb3b45 0.315 s, 1.44 times as much.
A DCVSL transient holds twice the copies for half the time, and the partner
run adds a seventh of the transients and a second process. Run by hand at tt
with the characteriser of commit fdb3b45, the AND2's partner run took 4.7 s
and its tables' run 21.1 s, of which ngspice spent 1.3 s setting up the 28
copies.

The release 2 row of the budget in the Build, test and CI section of the
etchloop architecture gives characterisation 22 minutes. Release 2 adds 26
cases. The 23 DCVSL cases (dxor3 12, dmux2 6, dao21 5), 3,381 table points at
0.319 s a point, the mean of the release 1 DCVSL cells over all corners in
the run above, take 18.0 min of processes, and the 3 buffer cases, 441 points
at the inverter's 0.028 s, take 0.2 min. With release 1's 4.8 min that is
22.9 min of processes, or 11.5 min on two cores if both workers stay busy.
The release 2 DCVSL cells are larger than the AND2 and XOR2 and will take
longer a point, so this is the least to expect. On this run, characterisation
of release 2 fits its 22 minutes.

The machine's speed varies more than that margin, so the row is decided on
CI's own log. In the CI run of commit 0d592ea, on two cores, the
characterisation took 3.53 min with two workers, and its ngspice processes ran
for 6.73 min over the 1,029 table points.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Time a table point in CI (s)
     - tt
     - ss
     - fs
   * - ``inv_1``
     - 0.045
     - 0.033
     - 0.034
   * - ``dand2_1``
     - 0.401
     - 0.355
     - 0.471
   * - ``dxor2_1``
     - 0.450
     - 0.467
     - 0.495
   * - corner, all cells
     - 0.379
     - 0.374
     - 0.423

At CI's 0.440 s a point, the mean of the DCVSL cells over all corners, the 23
release 2 DCVSL cases take 24.8 min of processes and the 3 buffer cases 0.3
min at the inverter's 0.037 s. With release 1's 6.7 min that is 31.8 min of
processes, which the two workers of that run, busy 1.9 times the wall time,
would finish in about 16.7 min.

The next CI run, of commit 1cb4b81 with the same characteriser, took 4.49 min
for release 1, with 8.74 min of processes at 0.510 s a table point and 0.546 s
a DCVSL point. On the same count release 2 then takes 39.7 min of processes,
about 20.4 min on the two workers. Both runs fit the 22 minutes, but the count
takes a release 2 DCVSL point at the release 1 cells' time, and the larger
trees of dxor3, dmux2 and dao21 will take longer, so these are the least to
expect. A margin of 1.6 min in the slower run is inside the spread between two
runs of one commit's characteriser, so the budget row is not shown to hold and
stays open.

Tests
-----

``tests/test_characterise.py`` runs two small ngspice runs and otherwise works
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
       The deck sets ``gmin`` to 1e-15 S.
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
       the slew is past the limit without load. The published value stops at
       a partner load just below the tables' value and keeps the tables'
       value below a partner load just above it.
   * - partner loads
     - With unequal partner loads on X and X_N, each rising copy carries the
       other output at its own partner load, each falling copy leaves it free,
       and the deck holds those capacitors on the rising copies only. The
       XOR2's copies in which X rises drive A down while B is high. The
       partner load takes the larger slew of either edge and of either case,
       each in both orders. A slew missing at some load and a partner load
       missing for some output fail.
   * - energy shares
     - At each AND2 edge each output holds half of its copy's energy, the
       rising output's less its load's C VDD\ :sup:`2`, and a partner load
       that rises is taken out as well.
   * - reading a run
     - The energy of clean figures. An output 1% past the settled limit fails
       and one 1% within it passes. A zero slew, a missing figure, an empty
       output, a run that printed nothing, three garbled figures, an unasked
       figure, too few time points, an output off its level, a supply that
       takes current and a missing netlist fail. A stuck inverter whose output
       never rises fails the run on ngspice's failed measure. The AND2's
       partner run with an empty output or a garbled figure fails before the
       tables' run. The AND2's schematic runs its partner run and its tables
       in ngspice on a grid of one slew and two loads, with partner loads of
       the last load and two shares of one edge within 10% of each other.
   * - Liberty
     - A library written from made-up figures reads back through
       liberty-parser with its header, units, thresholds, ramp, tables,
       conditions, functions, leakage states and the tap cell's area, and a
       file cut short fails. The header's comment says how the energy of an
       edge is shared.
   * - grid check
     - A plane interpolates without error between its points, a bend shows
       as the interpolation error, and a table of even size fails.

Second opinions
---------------

Sign-off's arcs check simulates the delays and slews of the Liberty tables
again, and holds pin capacitance, leakage and energy only within a factor of
1.35. It passed each DCVSL output's energy at half of the whole edge that it
simulates, so it cannot tell a share from the whole (section Results). The
project therefore compares each kind of figure that sign-off does not simulate
again with a figure of its own, at one point and to a tighter bound, and
checks max_capacitance, the other output's load and the sum of the outputs'
energy shares, which sign-off does not check at all.
``tests/test_second_opinions.py`` makes these comparisons. Its measurement
module, ``tests/second_opinions.py``, reads the three corner libraries in
``lib/`` with liberty-parser and simulates the netlists that ``signoff
extract`` writes. It does not import ``etchloop.characterise``.

Simulation
~~~~~~~~~~

Each corner runs in one ngspice process, and the test runs two at a time.
The models come from the corner's section of the kit's combined library,
whose ``.param`` lines and included files the test takes through the same
reader as the characteriser, ``etchloop.spice.section_lines``, and the deck
sets ``gmin`` to 1e-15 S as the characteriser and sign-off do. The figures
under test never pass through the characteriser's code. A lone device then
loaded and solved in 0.39 s, against 11.7 s with ``.lib``, and gave the same
current to six digits.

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
   * - the sum of X's and X_N's rise_power and fall_power from A for one edge
       of A, of dand2_1 and dxor2_1 at tt, at the point nearest 0.2 ns and
       10 fF
     - Charge drawn from VPWR and VPB by one copy with both outputs into the
       table's load while A switches, times VDD, less the end current over
       the window and less C x VDD^2 of the rising output's load
     - 10%
     - The same supplies of the same netlist, but the tables hold the partner
       at max_capacitance or free, where this copy loads both outputs alike.
       One output's share alone is half the edge, 50% off, and a test asserts
       that each share lies outside twice the bound.

The index nearest a target is the closer of the two around it, and the larger
where both are equally far. 10 fF lies between the table loads of 6 and 16 fF
and nearer 6 fF, so the partner and energy comparisons of the DCVSL cells are
made at 6 fF. The inverter's energy is interpolated at 10 fF.

Results
~~~~~~~

The command ``python3 -m pytest tests/test_second_opinions.py -s`` at commit
8f885c2, reading the committed libraries of the present sizes, printed the
following, with 107 tests passed and 12 strict xfails, in 29.9 s.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Liberty
     - Second opinion
     - Difference
   * - inv_1 rise energy, 0.15 ns, 10 fF
     - 28.79 fJ
     - 28.76 fJ
     - +0.1%
   * - inv_1 leakage, A high
     - 0.039 pW
     - 0.039 pW
     - +0.2%
   * - inv_1 leakage, A low
     - 11.331 pW
     - 11.330 pW
     - 0.0%
   * - dand2_1 leakage, A and B high
     - 35.755 pW
     - 35.755 pW
     - 0.0%
   * - dxor2_1 leakage, A high, B low
     - 42.225 pW
     - 42.225 pW
     - 0.0%
   * - inv_1 pin A capacitance
     - 3.240 fF
     - 3.475 fF
     - -6.8%

The rising output's internal energy was 28.76 fJ and the falling output's
-5.11 fJ, negative because the supplies took back more charge than they gave
while Y fell. The hand figure of pin A is 2.216 fF of oxide, 0.680 fF of
overlap and 0.580 fF of wiring. The inverter's leakage with A high, 3.94079e-05
nW in the library, is the smallest figure compared and the only one that
differs by more than 0.05%.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Edge at tt, 0.15 ns, 6 fF
     - X's share
     - X_N's share
     - Sum
     - Supplies
     - Difference
   * - dand2_1, X rises
     - 79.68 fJ
     - 80.35 fJ
     - 160.03 fJ
     - 158.76 fJ
     - +0.8%
   * - dand2_1, X falls
     - 70.05 fJ
     - 70.37 fJ
     - 140.42 fJ
     - 139.97 fJ
     - +0.3%
   * - dxor2_1, X rises
     - 104.59 fJ
     - 106.41 fJ
     - 211.01 fJ
     - 209.41 fJ
     - +0.8%
   * - dxor2_1, X falls
     - 112.48 fJ
     - 110.58 fJ
     - 223.06 fJ
     - 221.70 fJ
     - +0.6%

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20 15

   * - Output at tt
     - max_capacitance
     - Slew at it
     - Slew at 1.25 times it
     - max_transition
   * - inv_1 Y
     - 200.0 fF
     - 3.7130 ns
     - 4.5287 ns
     - 3.75 ns
   * - dand2_1 X
     - 160.6 fF
     - 3.7495 ns
     - 4.6774 ns
     - 3.75 ns
   * - dand2_1 X_N
     - 160.8 fF
     - 3.7489 ns
     - 4.6779 ns
     - 3.75 ns
   * - dxor2_1 X
     - 160.6 fF
     - 3.7473 ns
     - 4.6753 ns
     - 3.75 ns
   * - dxor2_1 X_N
     - 160.6 fF
     - 3.7478 ns
     - 4.6757 ns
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
     - 333.19
     - 333.22 (+0.01%)
     - 332.96
   * - tt
     - dand2_1
     - X
     - fall
     - 408.66
     - 405.02 (-0.89%)
     - 408.71
   * - tt
     - dand2_1
     - X_N
     - rise
     - 256.16
     - 256.20 (+0.01%)
     - 256.06
   * - tt
     - dand2_1
     - X_N
     - fall
     - 481.84
     - 472.95 (-1.84%)
     - 481.89
   * - tt
     - dxor2_1
     - X
     - rise
     - 365.29
     - 365.31 (+0.01%)
     - 365.22
   * - tt
     - dxor2_1
     - X
     - fall
     - 643.24
     - 632.12 (-1.73%)
     - 643.28
   * - tt
     - dxor2_1
     - X_N
     - rise
     - 376.27
     - 376.29 (+0.01%)
     - 376.19
   * - tt
     - dxor2_1
     - X_N
     - fall
     - 649.08
     - 638.77 (-1.59%)
     - 649.12
   * - ss
     - dand2_1
     - X
     - rise
     - 469.20
     - 469.22 (+0.00%)
     - 468.79
   * - ss
     - dand2_1
     - X
     - fall
     - 582.35
     - 577.01 (-0.92%)
     - 582.39
   * - ss
     - dand2_1
     - X_N
     - rise
     - 347.21
     - 347.24 (+0.01%)
     - 347.02
   * - ss
     - dand2_1
     - X_N
     - fall
     - 699.65
     - 685.48 (-2.03%)
     - 699.69
   * - ss
     - dxor2_1
     - X
     - rise
     - 530.31
     - 530.33 (+0.00%)
     - 530.19
   * - ss
     - dxor2_1
     - X
     - fall
     - 952.92
     - 935.35 (-1.84%)
     - 953.02
   * - ss
     - dxor2_1
     - X_N
     - rise
     - 546.96
     - 546.98 (+0.00%)
     - 546.82
   * - ss
     - dxor2_1
     - X_N
     - fall
     - 960.78
     - 944.48 (-1.70%)
     - 960.83
   * - fs
     - dand2_1
     - X
     - rise
     - 449.64
     - 449.66 (+0.00%)
     - 449.21
   * - fs
     - dand2_1
     - X
     - fall
     - 549.61
     - 543.78 (-1.06%)
     - 549.65
   * - fs
     - dand2_1
     - X_N
     - rise
     - 319.82
     - 319.85 (+0.01%)
     - 319.66
   * - fs
     - dand2_1
     - X_N
     - fall
     - 674.39
     - 659.14 (-2.26%)
     - 674.43
   * - fs
     - dxor2_1
     - X
     - rise
     - 518.34
     - 518.36 (+0.00%)
     - 518.18
   * - fs
     - dxor2_1
     - X
     - fall
     - 913.47
     - 893.95 (-2.14%)
     - 913.51
   * - fs
     - dxor2_1
     - X_N
     - rise
     - 534.95
     - 534.97 (+0.00%)
     - 534.78
   * - fs
     - dxor2_1
     - X_N
     - fall
     - 919.93
     - 901.67 (-1.99%)
     - 919.97

Every loaded delay lies within 5% of the table, and every falling edge is
faster with the partner loaded. Every free falling delay lies within 0.10 ps
of the table, which holds the partner free. Every rising edge is 0.09 to 0.45
ps slower with the partner loaded than with it free. The tables, which hold
the partner at max_capacitance, lie 0.02 to 0.04 ps under the loaded delay, so
the twelve cases of the test that the loaded delay is no slower than the table
remain strict xfails. The difference is that of the two benches' steps. The
characteriser steps through the ramp of a 0.15 ns slew in 10 ps, and this
bench in at most 5 ps. A deck of the characteriser of commit fdb3b45 for
dand2_1 at tt with the slew of 0.15 ns and loads of 6 and 16 fF alone, run by
hand with steps of 2 ps through the ramp on the cell before the sizing loop,
gave an X rise of 288.390 ps, against 288.376 ps with steps of 10 ps and
288.40 ps from this bench on the same cell. The step has not been tried again
on the present sizes.

Findings
~~~~~~~~

The XOR2's delays depend on the time since its previous edge. A deck run by
hand at tt at commit 48d25af, on the XOR2 before the sizing loop, switched the
same copy of the cell from rest, 20 ns after the opposite edge and 200 ns after
it. Its X_N rise took 430.45, 428.28 and 429.20 ps, and the node ``leg_a_n``
stood at 2.58, 2.33 and 2.44 V before the edge, so the node was still charging
200 ns after an edge. The figures of this section are of those earlier sizes,
and the deck has not been run on the present XOR2. Until
commit fdb3b45 the characteriser switched every falling edge of a positive
output, and every rising edge of a negative one, 25 ns after the ramp of the
opposite edge. The XOR2's X_N rise was then 2.1 to 3.1 ps faster in the table
than from rest, and its X fall 2.8 to 4.1 ps. Both are now switched from rest,
as here and in sign-off's arcs check, and agree with this bench. The history
does not slow every arc, however. Between the libraries of the two
characterisers, both at a gmin of 1e-15 S, B to X falling with A low at tt
became 11.1 ps faster from rest, 388.6 ps against 399.7 ps at 0.01 ns and 0.5
fF, a change of 2.8%. The tables hold the cell at rest, which is neither the
fastest nor the slowest history of every arc.

Inputs
~~~~~~

The measurement module raises an error, and the test fails, on a missing,
empty or truncated Liberty file, a missing unit or threshold, an unknown
unit, a figure that is not a number, a table with a short row or other
axes, a missing cell, a ``when`` that names a pin the state leaves open, no
group or two groups that hold at a state, a missing extracted netlist or one
without its cell, a missing model section, model or gate, an ngspice error, an
ngspice output that lacks a figure, holds a figure twice or holds one that is
not a finite number, and an energy window whose output has not settled, of
the inverter or of a DCVSL edge. A hand figure of a DCVSL edge takes out the
rising output's C x VDD\ :sup:`2` and not the falling one's. The
nearest index and the worst slew are tested with unequal values in both
orders. These tests read ``tests/cases/liberty/etchloop_hv__tt_025C_3v30.lib``,
a library written for them whose made-up tables are planes in slew and load.
