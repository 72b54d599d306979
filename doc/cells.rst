Cells
=====

This document describes the cells of the ``etchloop_hv`` library that are built
so far, which are the release 1 central cells. They are the DCVSL AND2 and
XOR2, the static inverter, the tie cell, the tap cell and four fill cells.
Each is drawn from source by ``python3 -m etchloop.build`` on the row template
(see the document Row template), with the device sizes of ``cells/sizes.toml``.

Ports and functions
-------------------

The table gives the signal ports and the function of each cell. Every cell
also has the supply ports VPWR and VGND, on the met1 rails, and the bulk ports
VPB, the nwell, and VNB, the substrate.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 46

   * - Cell
     - Signal port
     - Direction
     - Function
   * - ``etchloop_hv__dand2_1``
     - A, A_N, B, B_N
     - input
     - two complementary pairs
   * -
     - X
     - output
     - X = A & B
   * -
     - X_N
     - output
     - X_N = !(A & B)
   * - ``etchloop_hv__dxor2_1``
     - A, A_N, B, B_N
     - input
     - two complementary pairs
   * -
     - X
     - output
     - X = A ^ B
   * -
     - X_N
     - output
     - X_N = !(A ^ B)
   * - ``etchloop_hv__inv_1``
     - A
     - input
     -
   * -
     - Y
     - output
     - Y = !A, a static inverter
   * - ``etchloop_hv__tie_1``
     - HI
     - output
     - HI = 1, driven from VPWR
   * -
     - LO
     - output
     - LO = 0, driven from VGND
   * - ``etchloop_hv__tap_1``
     - none
     -
     - ties VPB to VPWR and VNB to VGND
   * - ``etchloop_hv__fill_1``, ``_2``, ``_4``, ``_8``
     - none
     -
     - filler, with no device

The signal pins are on li1, and the supply pins VPWR and VGND on met1. Each
signal pin covers an mcon on one of the vertical li1 tracks and spans at least
two free met1 tracks, as the row template asks, and ``tests/test_cells.py``
asserts both for every pin. The LEF class is CORE for the DCVSL cells, the
inverter and the tie cell, CORE WELLTAP for the tap cell and CORE SPACER for
the fill cells.

The inputs of a DCVSL cell are legal only as complementary pairs, A_N = !A and
B_N = !B, and sign-off is told so with ``legal = "(A ^ A_N) & (B ^ B_N)"``.
The Verilog model drives both outputs to x whenever a settled pair is not
complementary, so a miswired rail cannot pass a logic simulation of a block.

Size
----

A cell is a whole number of 0.48 um sites wide and 4.07 um tall.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
   * - ``etchloop_hv__dand2_1``
     - 15
     - 7.20
     - 29.304
   * - ``etchloop_hv__dxor2_1``
     - 21
     - 10.08
     - 41.0256
   * - ``etchloop_hv__inv_1``
     - 3
     - 1.44
     - 5.8608
   * - ``etchloop_hv__tie_1``
     - 7
     - 3.36
     - 13.6752
   * - ``etchloop_hv__tap_1``
     - 3
     - 1.44
     - 5.8608
   * - ``etchloop_hv__fill_1``
     - 1
     - 0.48
     - 1.9536
   * - ``etchloop_hv__fill_2``
     - 2
     - 0.96
     - 3.9072
   * - ``etchloop_hv__fill_4``
     - 4
     - 1.92
     - 7.8144
   * - ``etchloop_hv__fill_8``
     - 8
     - 3.84
     - 15.6288

Sign-off measures the area of each cell as the figure ``CELL.area_um2``, and
the goals of ``signoff/etchloop.toml`` hold three of them to the kit's own
thick-oxide cells that do the same job, from their tt_025C_3v30 Liberty data.

.. list-table::
   :header-rows: 1
   :widths: 28 40 16 16

   * - Cell
     - Kit equivalent
     - Kit area (um2)
     - Goal met
   * - ``etchloop_hv__inv_1``
     - ``inv_1``
     - 5.8608
     - no, level with it
   * - ``etchloop_hv__dand2_1``
     - ``and2_1`` and ``nand2_1``
     - 23.4432
     - no
   * - ``etchloop_hv__dxor2_1``
     - ``xor2_1`` and ``xnor2_1``
     - 42.9792
     - yes

The inverter takes three sites, as the kit's ``inv_1`` does. The goal of the
inverter is 5.86 um2, the kit's area as the architecture rounds it, and both
cells measure 5.8608 um2. Why the AND2 needs its fifteen sites is told in the
section DCVSL layout. Both open goals are rows of ``signoff/pending``.

The widths of the DCVSL cells follow their sizes. The generator takes the
fewest whole sites that leave 0.185 um between the diffusion and the right
side, as on the left. A tree whose levels differ in W has longer strips
(section DCVSL layout), and over the sizing grid of the section Devices and
sizes this costs one site, whichever level is the wider. Both levels of the
AND2 are 0.85 um wide in ``cells/sizes.toml``, so it takes 15 sites. The
XOR2's levels differ, 0.85 um for tree_a and 0.72 um for tree_b, so it takes
21 sites, one more than with both levels at one W.

Devices and sizes
-----------------

Every device is a ``sky130_fd_pr__nfet_g5v0d10v5`` or
``sky130_fd_pr__pfet_g5v0d10v5``, drawn by the device PCell of ``etchloop.pcell``.
The sizes come from ``cells/sizes.toml``, where each device of a cell's topology
names one size entry. All widths and lengths lie inside the 3.3 V model range
(L 0.5 to 20 um, W 0.42 to 1000 um).

.. list-table:: Devices (W and L in um)
   :header-rows: 1
   :widths: 18 13 8 11 10 10 10 10 10

   * - Cell
     - Device
     - Type
     - Size entry
     - W
     - L
     - Fingers
     - Drain, gate, source
     - Bulk
   * - ``dand2_1``
     - x_a
     - nfet
     - tree_a
     - 0.85
     - 0.5
     - 1
     - node_x, A, stack
     - VNB
   * - ``dand2_1``
     - x_b
     - nfet
     - tree_b
     - 0.85
     - 0.5
     - 1
     - stack, B, VGND
     - VNB
   * - ``dand2_1``
     - x_n_a
     - nfet
     - tree_a
     - 0.85
     - 0.5
     - 1
     - node_x_n, A_N, VGND
     - VNB
   * - ``dand2_1``
     - x_n_b
     - nfet
     - tree_b
     - 0.85
     - 0.5
     - 1
     - node_x_n, B_N, VGND
     - VNB
   * - ``dand2_1``
     - load_x
     - pfet
     - load
     - 0.5
     - 0.5
     - 1
     - node_x, node_x_n, VPWR
     - VPB
   * - ``dand2_1``
     - load_x_n
     - pfet
     - load
     - 0.5
     - 0.5
     - 1
     - node_x_n, node_x, VPWR
     - VPB
   * - ``dand2_1``
     - x_down
     - nfet
     - inverter_n
     - 0.55
     - 0.5
     - 1
     - X, node_x, VGND
     - VNB
   * - ``dand2_1``
     - x_up
     - pfet
     - inverter_p
     - 0.7
     - 0.5
     - 1
     - X, node_x, VPWR
     - VPB
   * - ``dand2_1``
     - x_n_down
     - nfet
     - inverter_n
     - 0.55
     - 0.5
     - 1
     - X_N, node_x_n, VGND
     - VNB
   * - ``dand2_1``
     - x_n_up
     - pfet
     - inverter_p
     - 0.7
     - 0.5
     - 1
     - X_N, node_x_n, VPWR
     - VPB
   * - ``dxor2_1``
     - base_a
     - nfet
     - tree_a
     - 0.85
     - 0.5
     - 1
     - leg_a, A, VGND
     - VNB
   * - ``dxor2_1``
     - base_a_n
     - nfet
     - tree_a
     - 0.85
     - 0.5
     - 1
     - leg_a_n, A_N, VGND
     - VNB
   * - ``dxor2_1``
     - x_b_n
     - nfet
     - tree_b
     - 0.72
     - 0.5
     - 1
     - node_x, B_N, leg_a
     - VNB
   * - ``dxor2_1``
     - x_b
     - nfet
     - tree_b
     - 0.72
     - 0.5
     - 1
     - node_x, B, leg_a_n
     - VNB
   * - ``dxor2_1``
     - x_n_b
     - nfet
     - tree_b
     - 0.72
     - 0.5
     - 1
     - node_x_n, B, leg_a
     - VNB
   * - ``dxor2_1``
     - x_n_b_n
     - nfet
     - tree_b
     - 0.72
     - 0.5
     - 1
     - node_x_n, B_N, leg_a_n
     - VNB
   * - ``dxor2_1``
     - load_x
     - pfet
     - load
     - 0.5
     - 0.5
     - 1
     - node_x, node_x_n, VPWR
     - VPB
   * - ``dxor2_1``
     - load_x_n
     - pfet
     - load
     - 0.5
     - 0.5
     - 1
     - node_x_n, node_x, VPWR
     - VPB
   * - ``dxor2_1``
     - x_down
     - nfet
     - inverter_n
     - 0.55
     - 0.5
     - 1
     - X, node_x, VGND
     - VNB
   * - ``dxor2_1``
     - x_up
     - pfet
     - inverter_p
     - 0.7
     - 0.5
     - 1
     - X, node_x, VPWR
     - VPB
   * - ``dxor2_1``
     - x_n_down
     - nfet
     - inverter_n
     - 0.55
     - 0.5
     - 1
     - X_N, node_x_n, VGND
     - VNB
   * - ``dxor2_1``
     - x_n_up
     - pfet
     - inverter_p
     - 0.7
     - 0.5
     - 1
     - X_N, node_x_n, VPWR
     - VPB
   * - ``inv_1``
     - n
     - nfet
     - n
     - 0.6
     - 0.5
     - 1
     - Y, A, VGND
     - VNB
   * - ``inv_1``
     - p
     - pfet
     - p
     - 0.9
     - 0.5
     - 1
     - Y, A, VPWR
     - VPB
   * - ``tie_1``
     - drive_lo
     - nfet
     - n
     - 0.65
     - 0.5
     - 1
     - LO, lo_gate, VGND
     - VNB
   * - ``tie_1``
     - hold_low
     - nfet
     - n
     - 0.65
     - 0.5
     - 1
     - hi_gate, hi_gate, VGND
     - VNB
   * - ``tie_1``
     - hold_high
     - pfet
     - p
     - 0.65
     - 0.5
     - 1
     - lo_gate, lo_gate, VPWR
     - VPB
   * - ``tie_1``
     - drive_hi
     - pfet
     - drive
     - 0.65
     - 0.5
     - 2
     - HI, hi_gate, VPWR
     - VPB

The tap and fill cells have no devices.

Each level of a DCVSL tree, the set of its devices gated by one input pair, has
a size entry of its own, so that the sizing loop can give the two levels
different widths. The output stage has three more entries.

.. list-table:: Size entries of the DCVSL cells
   :header-rows: 1
   :widths: 16 42 42

   * - Entry
     - ``dand2_1``
     - ``dxor2_1``
   * - tree_a
     - x_a, x_n_a (gates A, A_N)
     - base_a, base_a_n (gates A, A_N)
   * - tree_b
     - x_b, x_n_b (gates B, B_N)
     - x_b_n, x_b, x_n_b, x_n_b_n (gates B, B_N)
   * - load
     - load_x, load_x_n
     - load_x, load_x_n
   * - inverter_n
     - x_down, x_n_down
     - x_down, x_n_down
   * - inverter_p
     - x_up, x_n_up
     - x_up, x_n_up

The sizing loop searches a grid of these sizes, every L at 0.5 um, which the
Sizing loop document gives in its section Grid. ``tests/test_levels.py`` draws
every pair of level widths of the grid with the output stage at its least and
at its greatest widths, runs the margin deck on them and checks their pins and
the width of every tree finger.

DCVSL cells
~~~~~~~~~~~

``etchloop_hv__dand2_1`` and ``etchloop_hv__dxor2_1`` are differential cascode
voltage switch logic. Each has two internal nodes. ``node_x`` is pulled low by
the true tree, the NMOS network that conducts when the function is 1, and
``node_x_n`` by the false tree, which conducts when it is 0. Two cross-coupled
PMOS loads pull the other node up: ``load_x`` holds ``node_x`` high while
``node_x_n`` is low, and ``load_x_n`` the reverse. A static inverter from each
node drives an output, ``x_down`` and ``x_up`` from ``node_x`` to X, and
``x_n_down`` and ``x_n_up`` from ``node_x_n`` to X_N, so each output's delay
depends on its own load rather than on its partner's. The output inverters
take their own size entries, inverter_n and inverter_p, and are narrower than
``inv_1``.

The AND2's true tree is A over B in series (``x_a``, ``x_b``, through the node
``stack``), and its false tree is A_N and B_N in parallel (``x_n_a``,
``x_n_b``). The XOR2 shares its bottom devices between the trees. A
(``base_a``) or A_N (``base_a_n``) pulls one of the nodes ``leg_a`` and
``leg_a_n`` to VGND, and B or B_N steers that leg to ``node_x`` when A and B
differ (``x_b_n``, ``x_b``) or to ``node_x_n`` when they agree (``x_n_b``,
``x_n_b_n``). Every path from a node to VGND is thus two devices high in both
cells.

Inverter
~~~~~~~~

``etchloop_hv__inv_1`` has one NMOS on the bottom of the N band and one PMOS
hanging from the top of the P band, with one poly column that crosses the gap
between them. The gate contact in the gate contact row is the input pin A. The
sources are strapped on li1 to their rails, and the two drains are joined by
an li1 strap that is the output pin Y.

Tie cell
~~~~~~~~

``etchloop_hv__tie_1`` has the four-device form that the design review's
finding 10 asks for. The HI driver, drive_hi, is a PMOS from VPWR to HI, and
the LO driver, drive_lo, is an NMOS from VGND to LO. A diode-connected NMOS,
hold_low, holds the HI driver's gate low, and a diode-connected PMOS, hold_high,
holds the LO driver's gate high. Neither driver's gate depends on the other
output, so the cell has no second stable state that a pull on HI or LO could
find during power-up.

The two NMOS devices share one diffusion with two fingers, and the three PMOS
fingers share another. The first poly column is the gate of drive_lo and of
hold_high. The second is the gate of hold_low and of the first finger of
drive_hi, and the third, which crosses the P band only, is the second finger of
drive_hi. Each column has a contact in the gate contact row. The generator
draws all three PMOS fingers with one W and L, so drive and p in
``cells/sizes.toml`` must agree in W and L, and drive must have two fingers.

drive_hi is two fingers of 0.65 um, 1.3 um in all, against the architecture's
about 1.2 um for holding HI within 0.1 V of VPWR with 10 uA drawn at ss. The
tie bench (the Benches document, section Tie bench) starts the supply from 0 V
with a 10 uA pull on each output toward the other rail. On the extracted cell,
``signoff sim signoff/etchloop.toml tie`` at commit 8f885c2 measured a drop of
HI of 56.6, 82.3 and 73.0 mV and a rise of LO of 34.7, 51.9 and 54.1 mV at tt,
ss and fs, against a limit of 0.1 V.

Tap and fill cells
~~~~~~~~~~~~~~~~~~

The tap cell holds a P tap in the psdm strip along VGND and an N tap in nsdm
above the nwell edge, each strapped on li1 to its rail. It is the only
cell that ties the wells. Its layout is given in the Row template document,
section Tap cell.

A fill cell draws only the template, which gives it the rails, the wells, the
implants, HVI, HVNTM, the bulk labels and the boundary.

DCVSL layout
------------

Both DCVSL cells are drawn from the same two halves, one at each end of the
cell, with the pull-down trees between them.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Drawing
   * - X_N half, left
     - The inverter ``x_n_down`` and ``x_n_up`` on one poly column, with X_N
       on the outer side. ``load_x``, whose gate is ``node_x_n`` like the
       inverter's, stands on the inner side and shares the PMOS source. The
       two gates are joined by a poly bar under the P band, so the pair takes
       one contact in the gate contact row.
   * - trees, middle
     - The NMOS trees, in strips of shared diffusion with the inputs' gate
       contacts and pins in the gate contact row.
   * - X half, right
     - The mirror image, ``x_down`` and ``x_up`` with ``load_x_n``.

The load is 0.5 um wide and the inverter PMOS 0.7 um, so the shared source
steps down from the full PMOS height to the load's. The step lies 0.305 um from
the inverter's gate, far enough for poly.7 and for the source's own contact
column, and the load's gate keeps poly.4 from the taller part. The nearest tree
gate stands poly.2 from the load's gate, because the contacts of the tree's
gates reach the height of the bar. This clearance, about 1.1 um on each side,
is what makes the AND2 three sites wider than the kit's and2_1 and nand2_1
together.

The fingers of a tree strip take the W of their levels, each from the bottom
of the N band up to its own W, so where two fingers of different W share a
node, the diffusion steps. The step lies poly.4 (0.095 um) from the narrower
gate, so that this gate's end cap keeps poly.4 from the taller diffusion and no
diffusion corner lies under poly (poly.10), and at least poly.7 (0.27 um)
from the wider gate, so that the wider finger keeps a source or drain of its
full width. The node's contact column stands licon.11 from the wider gate.

.. list-table:: Length of a node between two fingers (um)
   :header-rows: 1
   :widths: 40 18 42

   * - Fingers
     - Length
     - Contact column
   * - of one W
     - 0.32
     - the node's own, in its middle
   * - of two W, the narrower holding as many licons as the wider (0.72 and 0.85 um)
     - 0.365
     - the narrower finger's, which lies below the step
   * - of two W, the wider holding more licons (0.6 um beside 0.72 or 0.85 um)
     - 0.42
     - the wider finger's, licon.5c (0.08 um) clear of the step

Each step therefore lengthens its strip by 0.045 or 0.1 um. The AND2's strip
alternates B and A fingers, so it has three steps when the levels differ, and
each of the XOR2's strips has one.

The gate contact row is the only place for gate contacts, because the row
template keeps every poly contact in nsdm and clear of psdm, and psdm covers
the P band. Each input has one
contact there. Its pin is the li1 around the contact, widened over the nearest
li1 track on the side away from any node that rises past it, and reaches the
met1 tracks at 2.035 and 2.405 um, which lie in the gap between the bands.
Because the steps move the gates against the tracks, two pins could reach for
the same track, or a pin come within li.3 of a node. The generator then turns
the fewest pins to the nearest track on their other side. Nodes that cannot
stay on li1 without crossing another node use met1 on one of the free tracks
above the gap. The output pins X_N and X are the straps that join each
inverter's two drains, at the cell's ends, widened over the nearest li1 track
on the outer side, away from the inverter's gate contact.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Tree and wiring
   * - ``dand2_1``
     - One strip, left to right VGND, B_N, ``node_x_n``, A_N, VGND, B,
       ``stack``, A, ``node_x``. ``node_x`` runs along the gate contact row to
       the X inverter's gate and on met1 (track 3.515 um) to ``load_x``'s drain
       in the other half. ``node_x_n`` rises from the tree into an li1 channel
       above the input pins, runs right to ``load_x_n``'s drain and left, down
       beside the B_N pin, to the X_N inverter's gate.
   * - ``dxor2_1``
     - Two strips, VGND, A, ``leg_a``, B_N, ``node_x``, B, ``leg_a_n`` and
       ``leg_a``, B, ``node_x_n``, B_N, ``leg_a_n``, A_N, VGND. The two B gates
       face each other across the break and share one contact through a poly
       bar at the contact's height. The two B_N gates are joined by a poly bar
       0.23 um above the contacts, which passes over both B gates. ``leg_a``
       runs on li1 under the tree and ``leg_a_n`` on met1 (track 0.925 um).
       ``node_x`` (track 2.775 um) and ``node_x_n`` (track 3.515 um) run on
       met1 from their tree regions to their inverter's gate and to the
       opposite half's load drain.

Every diffusion node at least 0.65 um wide, or with a part so wide beside a
step, has two licons or more. The loads' drains, 0.5 um wide, and the drains
and sources of the inverter NMOS, 0.55 um wide, have one each, which
``make check-contacts`` counts in ``reports/contacts.md`` as too narrow for
two. The cells' own met1 takes one free track over
most of the AND2's width (3.515 um), and three over parts of the XOR2's
(0.925, 2.775 and 3.515 um). The router sees these wires as obstructions in
the LEF.

Sizes
-----

The widths of the DCVSL cells and the inverter are the sizing loop's choice,
which ``make size`` writes into ``cells/sizes.toml``. The Sizing loop document
gives the grid, the constraints, the ranking against the kit and the run that
made the choice. The tie cell's sizes are set by its own bench (section Tie
cell above) and are not on the loop's grid.

Outputs and ratio margin
------------------------

The benches of the Benches document measure the chosen cells on their
extracted netlists. The figures of this section come from runs at commit
8f885c2, whose cells are those of ``cells/sizes.toml`` as the sizing loop
chose them. ``signoff sim signoff/etchloop.toml ratio`` put the ratio margin
of each cell least at fs, 125 C and 3.0 V, 1.9529 for the AND2 and 1.7787 for
the XOR2, against the limit of 1.5. ``signoff sim signoff/etchloop.toml
outputs`` measured each output's delay into 10 fF, with its partner unloaded
and with its partner at 383 fF, the max_capacitance of the kit's own inv_1 at
tt. Delays are in ps.

.. list-table::
   :header-rows: 1
   :widths: 16 26 14 14 14 16

   * - Cell
     - Edge
     - tt
     - ss
     - fs
     - Partner 383 fF, fs
   * - dand2_1
     - X rise
     - 405
     - 570
     - 536
     - 537
   * -
     - X fall
     - 452
     - 644
     - 609
     - 603
   * -
     - X_N rise
     - 324
     - 441
     - 399
     - 399
   * -
     - X_N fall
     - 525
     - 761
     - 734
     - 719
   * - dxor2_1
     - X rise
     - 446
     - 645
     - 619
     - 620
   * -
     - X fall
     - 686
     - 1014
     - 971
     - 950
   * -
     - X_N rise
     - 454
     - 658
     - 631
     - 631
   * -
     - X_N fall
     - 697
     - 1028
     - 984
     - 965

An unloaded partner is the slower case for every falling edge, and the rising
edges move by less than 1 ps. The largest spread between the two partner
loads is 2.27% (XOR2, X fall, fs) against the 5% that the rows
dand2_partner_load and dxor2_partner_load allow at every corner, tt, ss and
fs.

The falling outputs are slow. An output falls when its node rises, and the
node rises only through the 0.5 um load once the other node has fallen. At
tt the AND2's X falls in 452 ps, where the architecture's schematic-level study
gave 336 ps, and the kit's and2_1 373 ps. On the cell's schematic, with no
wiring and no diffusion areas, ``signoff sim signoff/etchloop.toml outputs
--corner tt --schematic`` gives 318 ps, so about 135 ps come from the layout.
The extraction puts 2.1 fF of wiring on ``node_x`` and 1.7 fF on ``node_x_n``,
besides the junctions of the tree and load drains. The comparison of delay and
energy with the kit's cells is the subject of the document Comparison with
the kit's cells.

Known shortfall
---------------

The inverter's diffusions lie 0.165 um from the cell's sides. Beside a tap
cell, whose nsdm around the N tap reaches its sides, the psdm therefore
encloses the inverter's P diffusion by 0.165 um, less than n/psd.5a drawn
(0.175 um) though more than the kit's 0.125 um. ``tests/test_cells.py`` records
this as an expected failure.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - View
     - Written by
     - Cells
   * - ``build/gds/CELL.gds``, layout
     - ``etchloop.build``, from the cell's generator in ``etchloop.cells``
     - every cell
   * - ``build/cells/CELL.devices.json``, device manifest
     - ``etchloop.build``
     - every cell (an empty list for the tap and fill cells)
   * - ``cells/CELL.spice``, schematic
     - ``etchloop.schematic``, from the topology and ``cells/sizes.toml``,
       never from the layout
     - every cell (ports only for the tap and fill cells)
   * - ``cells/CELL.lef``, abstract
     - ``etchloop.views``, from the GDS
     - every cell
   * - ``cells/CELL.v``, Verilog model
     - ``etchloop.views``, from the cell's function and, for a cell with
       inputs, the delays of ``lib/etchloop_hv__tt_025C_3v30.lib``
     - every cell
   * - ``cells/etchloop_hv_site.lef``, site
     - ``etchloop.views``, from ``etchloop.template``
     - the library
   * - ``build/extracted/CELL.spice``, extracted netlist
     - ``signoff extract signoff/etchloop.toml`` (``make extract``)
     - every cell

The GDS, the manifest and the extracted netlist are built and never committed.
``python3 -m etchloop.build`` writes the schematic, the LEF and the Verilog of
each cell, and the site LEF, into ``build/views``, and ``make views`` copies them
over the committed ones in ``cells/``. Sign-off's rebuilt check asserts that the
committed views equal freshly built ones. The Liberty files of the three
corners are described in the Characterisation document.

Verilog models
--------------

Each Verilog model gives the cell's function in continuous assignments. A cell
with inputs also has a specify block with one path from each input to each
output, whose delays are taken from the committed tt Liberty file,
``lib/etchloop_hv__tt_025C_3v30.lib``, which the characteriser writes.
``etchloop.delays`` reads that file with the liberty-parser package, and
``etchloop.views`` writes the models. The first line of a model names the
Liberty file its delays came from. The tie, tap and fill cells have no arcs, so
their models have no specify block and need no Liberty entry.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Liberty file
     - ``lib/etchloop_hv__tt_025C_3v30.lib``, time unit 1 ns, capacitance unit
       1 pF
   * - Timescale
     - ``1ns / 1ps``
   * - Table entry
     - the index_1 point nearest 0.2 ns input slew and the index_2 point
       nearest 0.010 pF output load, the lower point where two are equally near
   * - Rise delay of a path
     - the arc's ``cell_rise`` at that entry, the greatest over its timing
       groups
   * - Fall delay of a path
     - the arc's ``cell_fall`` at that entry, the greatest over its timing
       groups
   * - Cells with a specify block
     - ``etchloop_hv__inv_1``, ``etchloop_hv__dand2_1``,
       ``etchloop_hv__dxor2_1``

The table entry is the point at which the etchloop architecture compares the
cells with the kit's own (section Comparison with the kit's own cells). A delay is
written as the Liberty file gives it, without rounding, so that it is one of
the table's own values. A path reads ``(A => X) = (rise, fall);``. Verilog
takes the first delay whenever the output rises and the second whenever it
falls, whichever edge of the input caused it, so this one form is right for
positive unate, negative unate and non-unate arcs alike. The XOR2's arcs carry
a ``when`` on the side input and have two timing groups each, one of either
sense. Its path takes the slower ``cell_rise`` and the slower ``cell_fall`` of
the two, which may come from different groups, so each edge of the model is
never faster than the Liberty file allows.

Specify delays act only when the simulator is asked for them, as with
``iverilog -gspecify``. Without it the models switch with no delay and give the
same logic.

The DCVSL models keep their check of the input pairs. While a settled pair is
not complementary both outputs are x, and with delays on, the x reaches each
output through the path from the input that broke the pair. In a legal
simulation both inputs of a pair switch in the same time step. Icarus Verilog
then moves the output after the shorter of the pair's two paths. In
``test_pair_switching_together_takes_the_shorter_of_its_two_paths`` the test's
Liberty case gives 0.305 ns from A to X and 0.307 ns from A_N to X for a rising
X, and X rises 0.305 ns after the pair switches.

Building the models
~~~~~~~~~~~~~~~~~~~

``python3 -m etchloop.build`` draws the layouts and writes the schematics and
LEF first, and then writes the models into ``build/views``, reading the
committed ``lib/etchloop_hv__tt_025C_3v30.lib``. ``make views`` copies them
into ``cells/``. Since the committed models and the freshly built ones take
their delays from the same committed file, sign-off's rebuilt comparison of
``cells/*.v`` with ``build/views/*.v`` is exact. When the characteriser writes
a new tt file, ``make views`` writes the models anew, and the Liberty file and
the models are committed together.

The build stops with a message, after the layouts are drawn, when

* the Liberty file is missing or cannot be read,
* its time unit is not 1 ns or its capacitance unit not 1 pF,
* its library is not named as the file's stem,
* a delay table's template does not have input slew as its first axis and
  output load as its second, or names no template that the library defines,
* a table's values do not fill its index, or a value is not a finite number
  or lies below zero,
* a cell with inputs has no entry, lacks an arc from one of its inputs to one
  of its outputs, or has an arc from a pin that its model does not have.

Tests of the models
~~~~~~~~~~~~~~~~~~~

The tests run against ``tests/cases/liberty/nokit_hv__tt_025C_3v30.lib``, a
small Liberty file written by hand for them. Its numbers are made up and its
tables are 3 by 3, but it has the units, template axes, arcs and ``when``
groups of the characteriser's file. Its entry nearest 0.2 ns and 10 fF is at
0.21 ns and 0.009 pF.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test file
     - What it shows
   * - ``tests/test_delays.py``
     - Each delay of each model is the ``cell_rise`` or ``cell_fall`` value at
       the chosen entry of its arc's slowest group, read back from the case
       with the Liberty parser alone. The nearest index point is picked with
       either point nearer, on a tie and just past one. The slower ``when``
       group is taken for each edge with it first and with it second. A
       missing file, a missing cell, a missing arc, an arc the model lacks, a
       negative delay, eleven kinds of garbled file and a library named unlike
       its file fail, and a delay of zero passes. The models built in a project root name
       ``lib/etchloop_hv__tt_025C_3v30.lib``, and are the same when built
       twice.
   * - ``tests/test_verilog.py``
     - Icarus Verilog runs each DCVSL model over every legal vector and with
       each pair held equal at either level, with and without
       ``-gspecify``. With delays on, the inverter's Y falls 0.152 ns after A
       rises and rises 0.168 ns after A falls, the case's ``cell_fall`` and
       ``cell_rise``, and a broken pair drives the AND2's outputs to x after
       its path delays.

Cells not built yet
-------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cell
     - Release and function
   * - ``etchloop_hv__dmux2_1``
     - release 2, DCVSL MUX2
   * - ``etchloop_hv__dao21_1``
     - release 2, DCVSL AO21
   * - ``etchloop_hv__dxor3_1``
     - release 2, DCVSL XOR3
   * - ``etchloop_hv__buf_2``, ``etchloop_hv__buf_4``
     - release 2, static buffers
   * - ``etchloop_hv__dbuf_4``
     - release 2, differential buffer

Each of these cells has a row in ``signoff/pending``, as do the checks, benches
and faults that wait for them.
