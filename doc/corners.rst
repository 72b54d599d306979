Corners
=======

The ``etchloop_hv`` cells are sized, characterised and signed off at three
process, voltage and temperature corners. Each corner loads one section of the
kit's combined model library, ``$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice``
(``PDK`` is ``sky130A`` unless set), which ngspice reads several times faster
than the sections under ``libs.tech/ngspice``.

Corner table
------------

The corners are those of the Corners section of the etchloop architecture.

==== ======= ======= ================ ===========================================
name section VDD (V) temperature (C)  use
==== ======= ======= ================ ===========================================
tt   tt      3.3     25               scoring, Liberty, sign-off
ss   ss      3.0     100              scoring, Liberty, sign-off
fs   fs      3.0     125              ratio margin and switching check, Liberty
==== ======= ======= ================ ===========================================

The ss corner matches the kit's own thick-oxide library point
``ss_100C_3v00``. The fs corner sits at 3.0 V because a stacked DCVSL tree with
its node held at VDD/2 has its least pull-down to load ratio there, although a
single device has its least ratio at 3.6 V. The sizing loop and the ratio bench
still sweep -40 C and 125 C and 3.0 V and 3.6 V at fs, as finding 8 of the
design review of the etchloop plan asks.

Simulating a corner
-------------------

Decks are run through ``etchloop.spice``.

================================================ ==========================================
call                                             result
================================================ ==========================================
``models()``                                     path of the combined model library
``library(section)``                             the ``.lib`` line of one section
``deck(netlist, *blocks, section=, title=)``     deck text with ``.lib`` of the section and
                                                 one ``.control`` block that runs the blocks
                                                 in order and ends with ``quit``
``run(deck, folder)``                            text that ngspice printed
``figures(text)``                                every ``name = number`` line, as floats
================================================ ==========================================

``run`` writes the deck and a ``.spiceinit`` holding ``set num_threads=1`` into
the run folder, and starts ``ngspice -b`` there with ``OMP_NUM_THREADS=1``. It
raises ``SpiceError`` when ngspice is missing, exits with a non-zero code, or prints an
error, an unknown model, a syntax fault or a failed measure, because ngspice
exits normally after most of these. It sets no time limit.

The combined models set ``.option scale=1.0u`` themselves, so the devices are
instantiated as subcircuits with W and L in um, as in
``xn d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5``. With ngspice 45 they
need nothing else in ``.spiceinit``. The ``ngbehavior=hsa`` and
``ng_nomodcheck`` settings of the kit's own start-up file moved the unit
currents by less than 2 parts per million, and their effect on load time was
lost in the spread between runs.

Loading one section takes several seconds, while an operating point or a short
transient takes a fraction of that. All runs of one section therefore go into
one deck and one ngspice process, as several ``op``, ``dc`` and ``tran`` runs,
``alter`` and ``alterparam`` changes and ``foreach`` loops that print figures
with names of their own. ``figures`` refuses a name printed twice, so each run of
a loop has to put its loop values into the name. A second section needs a
process of its own. Sourcing a deck with another ``.lib`` section into a
running ngspice worked, but took about 14 s against about 5 s for a fresh
process.

Unit currents
-------------

The corner test measures the drain current of one device of each type at
W = 1 um, L = 0.5 um, \|Vgs\| = \|Vds\| = 3.3 V and 25 C, in one ngspice process a
section. It asserts that every current lies within 10% of the table in the
Devices and models section of the etchloop architecture, and that the fs
section has a slower NMOS and a faster PMOS than tt. The command
``python3 -m pytest tests/test_corners.py -s`` printed the following.

======= ======================== ========================
section nfet_g5v0d10v5 (uA)      pfet_g5v0d10v5 (uA)
======= ======================== ========================
tt      347.5                    158.8
fs      323.7                    172.2
======= ======================== ========================

The same process also runs a supply sweep, whose measured currents at 3.3 V
must agree with the operating point, and a loop over the fs sweep with both
drains held at VDD/2. The loop printed the following NMOS to PMOS current
ratios at equal W.

================= ======= =====
temperature (C)   VDD (V) ratio
================= ======= =====
-40               3.0     2.105
-40               3.6     2.026
125               3.0     1.962
125               3.6     1.942
================= ======= =====

The test asserts that the least of these lies at 125 C and 3.6 V and within 3%
of the 1.94 that the architecture gives for a single device.

Section names
-------------

In the kit's naming the ``fs`` section is the one with a slow NMOS and a fast
PMOS, and ``sf`` has a fast NMOS and a slow PMOS. The comment at the head of the
combined model library describes them the other way round, but the parameters
that the sections load do not. The ``fs`` section adds a positive threshold
shift (``delvto``) to both thick-oxide devices. On the NMOS it raises the
threshold. On the PMOS, whose threshold is negative, the same sign lowers the
magnitude of the threshold and so raises the current. The mobility and
saturation velocity factors of these two subcircuits are commented out in the
kit. A tt deck with only the two threshold parameters set to their fs values
gave the fs unit currents to all seven printed digits.

The project names its corner by what it does to the devices, and loads the
``fs`` section for it. The corner test repeats the measurement above on every
run, so a change of model files that swapped the two sections fails the test
rather than silently turning the ratio corner into the easiest one.
