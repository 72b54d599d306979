Release 1 block
===============

The release 1 block is a dual-rail 8-bit comparator with parity. It takes two
single-rail words, A and B, and gives their equality and the parity of their
difference, each on a true and a complementary rail. It exists to show that
every row cell of release 1 places, routes, abuts in real rows and passes the
decks in a block, and it is the block that sign-off's routed check judges.
``make block`` builds it and ``make check-block`` runs its own checks.

Function
--------

EQ is 1 when A equals B, and PAR is the parity of A XOR B. EQ_N and PAR_N are
their complements.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - A[7:0]
     - input
     - first word, single rail
   * - B[7:0]
     - input
     - second word, single rail
   * - EQ
     - output
     - 1 when A equals B
   * - EQ_N
     - output
     - complement of EQ
   * - PAR
     - output
     - parity of A XOR B
   * - PAR_N
     - output
     - complement of PAR
   * - VPWR
     - supply
     - 3.3 V, on the met4 straps
   * - VGND
     - supply
     - ground, on the met4 straps

Structure
---------

The netlist is written by ``block/netlist.py`` and read by OpenROAD as it is,
with no synthesis. An inverter makes the complement of each input bit. One
XOR2 a bit pair takes both rails of A and B and gives A XOR B on X (the net
``differ_i``) and its complement on X_N (``same_i``), which is the bit's
equality. An AND2 tree over the bits' X_N rails gives the equality of the
whole word, and one more AND2 stage takes it with a constant enable, whose
complementary pair comes from HI and LO of the tie cell. An XOR2 tree over
the bits' X rails gives the parity.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Cell
     - Count
     - Role
   * - etchloop_hv__inv_1
     - 16
     - complement of each input bit
   * - etchloop_hv__dxor2_1
     - 15
     - one a bit pair, and seven in the parity tree
   * - etchloop_hv__dand2_1
     - 8
     - seven in the equality tree, and the enable stage
   * - etchloop_hv__tie_1
     - 1
     - the enable pair
   * - etchloop_hv__tap_1
     - 41
     - tap at each row end and between, placed by ``tapcell``
   * - etchloop_hv__fill_1, _2, _4, _8
     - 15, 22, 18, 39
     - filler, placed by ``filler_placement``

Every DCVSL input pair of the block is complementary in one of the forms that
the architecture lists. The 16 first-level pairs are an input and its
inverter, 29 are X and X_N of one DCVSL cell, and the enable pair is HI and LO
of the tie cell.

Platform
--------

The kit installs only the thin-oxide library's technology LEF.
``block/platform.py`` writes the platform into ``build/block/platform`` at
build time from that file, ``sky130_fd_sc_hd__nom.tlef`` under
``$PDK_ROOT/sky130A/libs.ref``, and no kit file is copied into the
repository. It keeps every layer and via of the kit's file and makes three
kinds of change.

- It adds the site ``etchloop_hv_site``, 0.48 um by 4.07 um.
- It sets the pitches and offsets of li1 and met2 (vertical, 0.48 um and
  0.24 um) and met1 (horizontal, 0.37 um and 0.185 um) to the Row template's
  tracks, and writes ``tracks.tcl`` with a ``make_tracks`` line for every
  routing layer. Met3 to met5 keep the kit's pitches.
- It raises the rules that the router draws li1, mcon, met1 and the met1 side
  of the met1 to met2 via by to their drawn values in ``etchloop/rules.toml``.
  These are li1 width and spacing, mcon spacing and its li1 and met1
  enclosures, met1 width and spacing, via spacing and its met1 enclosures.
  The router's shapes therefore carry the same published margins as the
  cells, and the project's margin deck judges the routed block as it judges
  every cell. The kit's fixed vias ``L1M1_PR*`` and ``M1M2_PR*`` and their
  generate rules are redrawn with those enclosures. A kit file in which one
  of the replaced phrases or enclosures is not found fails the generator.

Flow
----

``block/flow.tcl`` is plain OpenROAD Tcl, run from the repository root with
two threads.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Step
     - What it does
   * - Floorplan
     - A core of 96 sites by 11 rows (46.08 um by 44.77 um), one row and ten
       sites inside the die, so that every track of the template lands on its
       pitch from the die origin.
   * - Taps
     - ``tapcell -distance 12`` with ``etchloop_hv__tap_1`` as tap cell and as
       end cap, so that every row starts and ends on a tap. Inside, taps
       stand 23.04 um apart in each row, 24 um brought down to the site grid,
       and alternate rows are offset by 11.52 um. The first and last rows,
       which have no neighbour on one side, have a tap every 11.52 um.
   * - Power
     - VPWR and VGND on met1 rails along the rows, 0.48 um wide, joined to
       met4 straps 1.6 um wide at a pitch of 13.8 um, which are the block's
       supply pins. VPB joins VPWR and VNB joins VGND.
   * - Pins
     - Signal pins on met3 at the left and right edges and on met2 at the top
       and bottom edges, placed by ``place_pins``.
   * - Placement
     - Global placement at a target density of 0.6, pin placement, global
       placement again, detailed placement, then fill with the four fill
       cells, largest first. The placed DEF is written here.
   * - Routing
     - Global routing, then detailed routing on met1 to met4 with the
       router's seed fixed at 1. A route that leaves any violation ends the
       flow.
   * - Outputs
     - ``final.odb``, ``final.def`` and ``final.v`` in ``build/block``,
       written before extraction, then ``final_tt.spef`` from the kit's
       nominal OpenRCX rules and ``final_ss.spef`` from its largest.
   * - Stream
     - ``block/gds.py`` reads the routed DEF with the platform and the cells'
       LEF in KLayout, replaces each abstract with the cell's own GDS from
       ``build/gds`` and writes ``build/block/comparator.gds``. It fails if a
       placed cell has no GDS.

Nothing in the flow draws at random. Placement and routing read the same
netlist and platform each time, and the router's one seed is fixed.

Own checks
----------

``make check-block`` runs five commands on the built block. Each prints one
line a finding and a summary line, and each fails on a missing, empty or
unreadable input and on any line it cannot read. The target runs them all and
fails if any fails.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Check
     - What it asserts
     - Tests
   * - Pair check, ``etchloop.checks.pairs``
     - Every DCVSL input pair of ``final.v`` is complementary in one of the
       five forms of the architecture, section DCVSL output stage. Cell roles
       come from the cell generators. Declared port pairs are given with
       ``--pair``.
     - ``tests/test_pairs.py``, with one accepted and one rejected netlist of
       each form in ``tests/cases/pairs``.
   * - Tap distance, ``etchloop.checks.taps``
     - Every diffusion of ``placed.def`` and of ``final.def`` lies within
       12 um of a tap of its well: an N tap in the same connected nwell, or a
       P tap anywhere outside nwell. The distance is Euclidean from the
       farthest point of each diffusion, decided exactly on the 5 nm grid by
       branch and bound. A case left undecided fails.
     - ``tests/test_taps.py``, with DEF cases at 12.000 um and 12.005 um for
       each well in ``tests/cases/taps``.
   * - Block logic, ``etchloop.checks.blocklogic``
     - Icarus Verilog runs ``final.v`` with the cells' Verilog models and
       their specify delays against the behavioural model
       ``block/comparator_model.v`` in the testbench
       ``block/comparator_bench.v``, over all 65,536 input vectors. Every
       output matches the model and none is x or z 12 ns after each vector,
       and none moves in the second half of that wait.
     - ``tests/test_blocklogic.py``. The committed netlist
       ``tests/cases/block/miswired.v`` has one miswired pair and fails.
   * - Block timing, ``etchloop.checks.blocktiming``
     - OpenSTA reads ``final.v``, the tt and ss Liberty files and the SPEF of
       each corner, with 0.2 ns input transitions and 10 fF on every output,
       and reports the worst input to output path. Every net but the two
       supplies must carry parasitics.
     - ``tests/test_blocktiming.py``, on committed reports and SPEF cases.
   * - Second opinion of the timing, ``etchloop.checks.pathspice``
     - ngspice simulates the first two stages of the tt worst path from the
       cells' extracted netlists, with each routed net's capacitance from the
       SPEF and every fanout cell instantiated. The two stages' delay must lie
       within 10% of OpenSTA's.
     - ``tests/test_blocktiming.py``, with one hand calculation of the first
       stage from the tt Liberty table.

The kit's full KLayout deck with its front-end rules on and the project's
margin deck also run on ``build/block/comparator.gds``, in
``make check-full-deck`` and ``make check-margins``.

Results
-------

The figures below are from ``make check-block``, which builds the block first,
at commit 8f885c2, on the cells of the sizes that the sizing loop chose.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Die
     - 55.68 um by 52.91 um, 2,946 um2
   * - Core
     - 46.08 um by 44.77 um, 2,063 um2
   * - Logic cells, 40 instances
     - 957.3 um2
   * - Logic and tap cells
     - 1,198 um2, 58% of the core
   * - Worst diffusion to tap distance
     - 5.778 um in the P well, 5.653 um in the N well
   * - Pair check
     - 46 pairs, all complementary
   * - Block logic
     - 65,536 vectors, no mismatch, no output at x or z

The worst path is the same at both corners, from A[0] falling to PAR_N
falling through five cells. Its delays are from the same run, with the
committed Liberty files of the present sizes.

.. list-table::
   :header-rows: 1
   :widths: 18 22 22 19 19

   * - Instance
     - Cell
     - Arc
     - tt delay (ns)
     - ss delay (ns)
   * - a_inverter_0
     - etchloop_hv__inv_1
     - A fall to Y rise
     - 0.1277
     - 0.1570
   * - bit_0
     - etchloop_hv__dxor2_1
     - A_N rise to X fall
     - 0.6589
     - 0.9810
   * - parity_1_0
     - etchloop_hv__dxor2_1
     - A fall to X fall
     - 0.6217
     - 0.9364
   * - parity_2_0
     - etchloop_hv__dxor2_1
     - A fall to X fall
     - 0.6190
     - 0.9282
   * - parity_3_0
     - etchloop_hv__dxor2_1
     - A fall to X_N fall
     - 0.7290
     - 1.0842
   * - Arrival at PAR_N
     -
     -
     - 2.7575
     - 4.0883

In the second opinion at tt, ngspice gives 0.7791 ns through the first two
stages against OpenSTA's 0.7868 ns, 1.0% faster.

Sign-off's routed check, ``signoff run signoff/etchloop.toml``, finds every
row cell in the block as now drawn and runs Magic's and KLayout's DRC and
LVS on the GDS. ``signoff run signoff/etchloop.toml --only routed`` passed on
this block at commit 8f885c2, with 175 instances, and ``make check-full-deck``
and ``make check-margins`` at the same commit found no violation on it.

Limits of the checks
--------------------

- The block logic check leaves the supply ports unconnected, as the cells'
  Verilog models ignore them. A fault in the power wiring is left to LVS.
- The block logic check uses the tt specify delays only. It is a check of
  function, not of timing.
- The timing check's second opinion lumps each net's capacitance, coupling
  included, to ground, and leaves out wire resistance. OpenSTA's wire delays
  in this block are under 0.3 ps.
- The tap distance check takes a tap as N or P by whether it lies in nwell,
  and does not read its implant.
