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

============================ ==========================================================
terminal                     connection
============================ ==========================================================
inputs                       VDD or 0, as the vector gives
VPWR, VPB                    VDD
VGND, VNB                    0
node under test              VDD/2 through a 0 V source, which carries the tree current
its load's net               VDD/2 through a second 0 V source, which carries the load
                             current
the other node and its load  0 through a third source, so the load's gate is low
X, X_N                       open
============================ ==========================================================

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

==================== =========================================================
variable             use
==================== =========================================================
``SIGNOFF_HEADER``   models of the corner, ``.temp`` and ``.param vdd``,
                     included by the deck
``SIGNOFF_NETLIST``  the cells' subcircuits, extracted, or from the schematics
                     under ``signoff sim ... --schematic``
``SIGNOFF_DIR``      the run folder, where the deck and the ngspice log go
``SIGNOFF_VDD``      the supply of this point, in V
==================== =========================================================

Each variable has an option of the same name (``--header``, ``--netlist``,
``--folder``, ``--vdd``) for runs by hand. The temperature comes from the
header's ``.temp`` alone. Sign-off takes each printed line of the form
``name = number`` as a figure of the bench, so that the row figure
``ratio.etchloop_hv__dand2_1_margin`` is the line
``etchloop_hv__dand2_1_margin``.

======================================== ====== ===========================================
figure                                   unit   meaning
======================================== ====== ===========================================
``CELL_margin``                          none   least ratio of the cell, judged by the rows
``CELL_NODE_a1_b0`` and the like         none   the ratio of one node and vector
``nfet_unit_ua``, ``pfet_unit_ua``       uA     drain currents of the unit devices
======================================== ====== ===========================================

A line ``CELL least at NODE, A 1 B 1`` names the node and vector that give the
margin. The bench itself judges nothing against the limit. It exits with
code 1 and a message on standard error when a variable is unset, the header or
netlist is missing or empty, a netlist line is not a device, capacitor or
resistor of the expected form, a cell's subcircuit, node or load is missing,
ngspice reports an error, a current is not printed, or a load carries no
current into its node.

Results on the schematics
~~~~~~~~~~~~~~~~~~~~~~~~~

The layouts of the two cells were not drawn when the bench was written, so it
was run on their schematics, written by ``etchloop.schematic`` from the
topologies and ``cells/sizes.toml`` (tree W 0.85 um, load W 0.42 um, both
L 0.5 um). The run was ``signoff sim CONFIG ratio --schematic``, where CONFIG
was a copy of ``signoff/etchloop.toml`` in build/ that listed the two cells as
``[[cell]]`` entries with those schematics.

====== =============== ======= ========== ========== ============= =============
corner temperature (C) VDD (V) nfet (uA)  pfet (uA)  dand2_1       dxor2_1
                                                     margin        margin
====== =============== ======= ========== ========== ============= =============
tt     -40             3.0     327.0      142.9      3.1471        3.1471
tt     -40             3.6     437.8      208.4      3.0238        3.0238
tt     125             3.0     250.7      117.9      2.7257        2.7258
tt     125             3.6     337.8      168.8      2.6658        2.6658
ss     -40             3.0     299.1      127.6      3.2737        3.2737
ss     -40             3.6     404.4      188.9      3.1276        3.1276
ss     125             3.0     227.3      105.1      2.8039        2.8039
ss     125             3.6     309.6      152.7      2.7370        2.7370
fs     -40             3.0     302.4      156.9      2.6024        2.6024
fs     -40             3.6     412.4      224.0      2.6167        2.6167
fs     125             3.0     230.2      128.6      2.2768        2.2768
fs     125             3.6     316.0      181.0      2.3152        2.3152
====== =============== ======= ========== ========== ============= =============

The least margin of both cells is 2.2768, at fs, 125 C and 3.0 V, where the
Corners section of the architecture places it. The AND2 is least at ``node_x``
with A and B high, its series pair. Every vector of the XOR2 drives a two-high
stack of the same size, so its four ratios agree to five digits and the
bench names the first of them. At each point the fs nfet carries less current
than the tt nfet and the fs pfet more, so the printed unit currents show that
sign-off's fs corner is slow NMOS and fast PMOS.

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
