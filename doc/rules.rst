Rule table
==========

``etchloop/rules.toml`` holds every design rule that the cell generators, the
row template and the project's margin deck use: the kit's value of the rule,
the project's published margin, and the value the cells are drawn to. It is read
only through ``etchloop.rules``, which checks the file whenever it loads it.

Where the values come from
--------------------------

The kit gives its rules in three files, and the table records the value each of
them gives for every rule, or that it has none:

* **Magic's technology file**, ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``,
  its ``drc`` section (the file writes nm; the table gives um). Magic checks the
  thick-oxide ("mv") devices with their own rule lines, which carry the
  thin-oxide rule numbers (``diff/tap.14``, ``poly.13``).
* **The sign-off KLayout deck**, ``$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc``.
* **The kit's full KLayout deck**, ``$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc``.

The source values were taken by reading each rule in the three files: the whole
``drc`` section of Magic's technology file (with the templayers of its ``drc``
CIF style that those rules use) and every rule of both decks. No script
extracted them. The table below was then written out from ``rules.toml``, and a
test (``tests/test_rules.py``) checks that the two agree.

**The kit value is the largest value that the three sources give**, so a cell
that meets it meets all three. The only exceptions are the two latch-up rules,
LU.2 and LU.3, which are maxima (a largest distance to a tap): for them the kit
value is the smallest. ``etchloop.rules`` refuses to load a table whose kit value
is not the strictest source value.

Rule names are the kit manual's (the SkyWater periphery rules). The full deck
uses them for most rules; where a source names a rule otherwise, or checks
something else under the same name, the rule's *What* says so in brackets. Four
names differ from the full deck's because its own name differs from the manual's:
``hvi.2a`` (full deck ``hvi.2``), ``licon.5a`` (``licon.5``), ``via.5a``
(``via1.5a``) and the implant rules ``n/psd.*`` (``nsdm.1``, ``psdm.1``,
``n/psdm.*``; the sign-off deck numbers them ``nsdm.1`` for spacing and
``nsdm.2`` for width). ``nsd.10b`` is Magic's name for its tap area rule.

A *condition* is a rule with nothing to size, such as "diffusion may not straddle
HVI". It has the value 0 in each source that checks it, and margin 0.

Margins and drawn values
------------------------

The margins are the project's published ones (architecture, "Published margins"),
kept in the ``[margins]`` table of ``rules.toml``:

.. list-table::
   :header-rows: 1

   * - Group
     - Margin (um)
   * - diffusion and tap, poly, licon, li1, mcon: width, spacing, enclosure, extension
     - +0.02
   * - met1 and via: width, spacing, enclosure
     - +0.02
   * - wells, implants (nsdm, psdm, npc), HVI, HVNTM
     - +0.05
   * - latch-up tap distance, LU.2 and LU.3 (15 um in the kit)
     - drawn as 12 um (-3)

Exact cut sizes (``licon.1``, ``ct.1``, ``via.1a``), areas and conditions get
margin 0. So do the two device parameters, the minimum thick-oxide gate length
``hvpoly.13`` (0.5 um) and the minimum transistor width ``difftap.2`` (0.42 um):
gate L and W are set by the model range (L 0.5 to 20 um, W 0.42 to 1000 um), not
by a layout margin. The diffusion width inside HVI, ``hvdifftap.14``, is a
layout width and takes +0.02.

The drawn value is kit + margin rounded up to the 0.005 um grid (an area to the
grid squared; the latch-up maxima, rounded down). ``etchloop.rules`` refuses to
load a table whose drawn value or margin does not follow these rules.

Rules that only the full deck checks
------------------------------------

Sign-off runs Magic and the sign-off KLayout deck. **The thick-oxide rules
hvdifftap.18 and .24 (0.43 um) and hvntm.3 to .6 (hvntm.3, .4, .5 and .6a,
0.185 um) are checked only by the full deck**: the sign-off deck has no such
rules, and Magic checks N+ diffusion to nwell at its thin-oxide 0.34 um
(``diff/tap.9``) and makes its own HVNTM. The same holds for hvdifftap.20
(P+ tap to HV nwell 0.43 um, where Magic uses its thin-oxide 0.13 um), and for
these, whose kit value only the full deck gives: ``hvdifftap.21``,
``hvdifftap.22``, ``hvdifftap.23``, ``hvdifftap.25``, ``hvpoly.14``, ``hvi.4``,
``hvntm.9``, ``poly.10``, ``licon.11c``, ``licon.15``, ``licon.18``, ``npc.4``,
``n/psd.7``, ``n/psd.10a``, ``n/psd.10b`` and the VHVI rules ``hv.*``.

Three facts about the full deck limit what it catches:

* As shipped it sets ``FEOL = false`` (line 46) with no switch to turn it on from
  the command line, so run unchanged it checks no front-end rule at all (none of
  the above, and no diffusion, poly, licon, well or implant rule): only li1 and
  up and the grid. It checks these rules only in a copy with ``FEOL = true``,
  which the project writes and runs as the next section describes.
* Its hvntm.3 picks diffusion inside nwell (P+, not the HV N+ diffusion that
  the rule is about), and its hvntm.4, .5 and .6a pick only shapes outside HVI.
  In a cell whose every diffusion and tap lies inside HVI none of the four can
  fire, so on etchloop cells only the margin deck checks hvntm.3 to .6a.
* Its hvpoly.13 is coded at 0.35 um although its message says 0.5 um; the kit
  value 0.5 um comes from Magic.

The sign-off deck, for its part, checks front-end rules only when it is run
with ``feol=1``.

Running the full deck
---------------------

The project runs the kit's full deck with its front-end rules switched on, as a
check of its own beside sign-off. ``make check-full-deck`` builds the cells and
the test layouts, writes the build copy ``build/drc/sky130A_feol.lydrc`` with
``python3 -m etchloop.checks.fulldeck``, and runs it with
``python3 -m etchloop.checks.drc``. ``make check`` runs the target after the
sign-off run of the test layouts.

The build copy is the kit's ``sky130A.lydrc`` with two lines changed.
``FEOL    = false`` becomes ``FEOL    = true``, which turns the front-end rules
on, and ``threads(4)`` becomes ``threads(1)``, so that each KLayout run uses one
thread. Every rule text is the kit's. The writer refuses a kit deck in which
either line is missing or appears more than once, and ``tests/test_fulldeck.py``
asserts that the copy differs from the kit's file in these two lines alone.
KLayout runs the copy in batch as it is, in its XML wrapper, so no rule text is
taken out of it. The same test file draws P+ diffusion in HVI whose nwell
enclosure is 0.30 um and shows that the build copy reports hvdifftap.17 there,
while the kit's deck with only its thread count changed reports nothing.

The deck runs once on each layout of the standard set, one KLayout process a
layout and two processes at a time.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Set
     - Layouts
     - Built by
   * - ``cells``
     - Every cell of the library alone, ``build/gds/CELL.gds``
     - ``make cells``
   * - ``tests``
     - The four test layouts in ``build/tests``
     - ``make arrays``
   * - ``abutment``
     - The abutment array ``build/tests/etchloop_hv__test_abutment.gds``
     - ``make arrays``

The Row template document, section Test layouts, describes the test layouts and
the abutment array.

The runner
~~~~~~~~~~

``etchloop.checks.drc`` runs any KLayout deck that reads the variables ``input``
and ``report``, and the project's other layout checks use it too.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Name
     - Use
   * - ``run(deck, gds, report)``
     - Runs the deck on one GDS with ``klayout -b -r`` and returns its
       violations.
   * - ``read_report(report)``
     - Reads a KLayout report database into violations.
   * - ``Violation(rule, cell, x, y)``
     - One marker. The rule is the report's category, the cell is the cell the
       marker lies in, and x and y are the centre of the marker in um, in that
       cell's coordinates.
   * - ``DeckError``
     - Raised when a deck cannot be run or its report cannot be read.

A run that cannot be judged raises ``DeckError`` and never counts as clean.
This covers a missing ``klayout``, a missing deck, a GDS that is missing, cannot
be read, holds more or fewer than one top cell or holds no shapes, a deck that
exits with an error or prints a line starting with ``ERROR``, a report that was
not written, cannot be read, has no rule categories or belongs to another cell,
a marker without geometry, and a run still going after 1,800 s. The runner
deletes an old report before each run, since KLayout writes a report even when
the deck stops on a Ruby error.

The command line is ``python3 -m etchloop.checks.drc DECK [GDS ...]``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Argument
     - Meaning
   * - ``DECK``
     - The deck to run.
   * - ``GDS ...``
     - Layouts to check in place of the standard set.
   * - ``--layouts``
     - Sets of the standard set, separated by commas. The default is
       ``cells,tests,abutment``.
   * - ``--workers``
     - KLayout runs at a time, 1 by default.
   * - ``--root``
     - The project root, the current directory by default.

It prints each violation as ``RULE CELL at X, Y``, a count for each layout, and
a last line with the totals. A layout that cannot be checked prints ``FAIL`` and
the reason. The command exits 1 on any violation or any such failure. Each
layout gets a folder ``build/drc/DECK/LAYOUT`` with the report database
``report.lyrdb`` and KLayout's output ``report.log``.

Results
~~~~~~~

``make check-full-deck`` under ``taskset -c 0,1`` on commit 4a7773e of this
repository, with the side overhangs and the three-site tap cell of the Row
template document, found no violation in any of the 14 layouts, which are the nine cells
alone, the four test layouts and the abutment array. The run took 83 s.

The same target on commit ce30717, before the side overhangs, found no
violation in the test layouts or the abutment array and 17 in five cells
standing alone, each at a side of its cell, where nwell and HVI stopped at the
outline. Places are in the cell's own um.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Cell
     - Rule
     - Markers at (x, y)
   * - ``etchloop_hv__inv_1``
     - difftap.8
     - (0.0825, 3.195) and (1.3575, 3.195)
   * - ``etchloop_hv__inv_1``
     - hvdifftap.17
     - (0.0825, 3.195) and (1.3575, 3.195)
   * - ``etchloop_hv__inv_1``
     - hvdifftap.22
     - (0.0825, 1.31), (1.3575, 1.31), (0.0825, 3.195) and (1.3575, 3.195)
   * - ``etchloop_hv__tie_1``
     - hvdifftap.17
     - (0.1425, 3.395) and (3.2175, 3.395)
   * - ``etchloop_hv__dand2_1``
     - hvdifftap.17
     - (0.0925, 3.195) and (7.1075, 3.195)
   * - ``etchloop_hv__dxor2_1``
     - hvdifftap.17
     - (0.0925, 3.195) and (9.4725, 3.195)
   * - ``etchloop_hv__fill_1``
     - nwell.1, hvi.1, hvntm.1
     - (0.24, 3.275), (0.24, 2.035) and (0.24, 1.3675)

The tap cell and the fills of two or more sites were clean alone. The cells'
P diffusion stood 0.165 to 0.285 um from the cell side, short of the 0.33 um of
hvdifftap.17 with no nwell beyond the side. In a row the neighbour's nwell and
HVI continue past the side, which is why the test layouts and the abutment array
were clean. The side overhangs mended all 17.

Rules read and left out
-----------------------

These rules of the three files were read and left out because they concern
layers or devices that etchloop never draws: ``hvtp.*`` and ``hvtr.*``
(thin-oxide threshold layers 78/44 and 18/20), the sign-off deck's ``thkox.1``
and ``thkox.2`` (layer 75/21), Magic's MV varactor, MV diode (including its
1.07 um "hvntm.2 + 2 * hvntm.3") and extended-drain (LDNFET, LDPFET) rules, the
butting-tap rules ``difftap.4`` to ``.7`` and ``licon.5b`` (full deck
``licon.6``), since no cell butts a tap to diffusion, ``poly.11``, ``poly.12``,
``licon.12``, ``m1.3ab`` and ``m1.7``. The full deck's ``hv.poly.6`` is
commented out, and ``hvnwell.7``, ``hvntm.7`` and ``npc.5`` are in none of the
three files. The VHVI rules (``hv.*``) are kept in the table for completeness,
marked as such, though etchloop never draws VHVI.

Contact count
-------------

The architecture's published margins (section Published margins) ask for at
least two licons on every diffusion node whose width allows it, and for one on
a narrower node. ``python3 -m etchloop.checks.contacts`` counts them on the
built cells. ``make check-contacts`` builds the cells, runs it on every cell of
the library and writes ``reports/contacts.md``, which is committed. ``make
check`` runs the target after the test rows.

A diffusion node is a connected piece of diffusion (65/20) that no poly
covers, that is, the source or drain at either end of a device or the
diffusion between two gates. Taps (65/44) are not nodes. The gates of a node
are the pieces of poly over diffusion that it touches, and its width W is the
longest of its edges along a gate. Licons (66/44) are counted on the node they
overlap.

A licon may stand where the diffusion encloses it by ``licon.5a`` (0.06 um) and
where it keeps ``licon.11`` (0.075 um) from every gate. Two licons fit when those
places reach across the node, parallel to its gate edges, far enough for two
licons of ``licon.1`` (0.17 um) with ``licon.2`` (0.19 um) between them. In a
rectangular node this is W of at least 0.65 um, together with a length of at
least 0.32 um between two gates (twice ``licon.11`` and one ``licon.1``) or
0.305 um at the end of a device (``licon.11``, ``licon.1`` and ``licon.5a``). A
shorter node has no room for a licon and is not asked for one. Where a node
steps from a wide gate to a narrow one, as the shared PMOS source of each
DCVSL half does, the room for two is sought beside the wide gate, and the wide
part has to be long enough for a licon. The values are the drawn values of the
rule table, read through ``etchloop.rules``. Licons are sought across the width
only, so a long narrow node that could hold two licons one behind the other is
still asked for one.

A node passes when it holds as many licons as it has room for, up to two, and
fails when it has room for two and holds fewer. A node at the end of a device
with no licon fails, and so does a piece of diffusion that touches no gate.

A node between two gates that holds no licon passes, and is counted as an
uncontacted series node. It carries the current of one channel into the next
and has no need of a contact. Once such a node holds a licon, it is counted
like any other node, because the drawing alone cannot tell it from a node
between two gates that the cell wires, such as ``leg_a`` of the XOR2 between
its A and B_N gates. The AND2's ``stack`` node, between the gates B and A, is
drawn by the device PCell with two licons under an li1 strap that joins nothing
else, so it counts among the nodes with two or more.

The check reads ``build/gds/CELL.gds`` and fails a cell whose layout is missing,
does not open with a GDSII header record, cannot be read, has a database unit
other than 0.001 um, lacks the cell, has a diffusion, poly or licon shape off
the 5 nm grid or a slanted gate edge, or holds no diffusion while the cell's
topology lists devices. A name that is not a cell of ``etchloop.cells`` fails as
well. The tap and fill cells have no devices and no diffusion, and pass with
no node. The command prints one line a cell, with each failing node's box,
width, licons and room, and exits 1 on any failing node or any cell it could
not read. With ``--report FILE`` it also writes the table of the counts, whose
first lines name the command and the commit, as ``git describe --always
--dirty`` gives it.

.. list-table:: Columns of the report
   :header-rows: 1
   :widths: 30 70

   * - Column
     - Nodes counted
   * - Nodes
     - every diffusion node of the cell
   * - Licons
     - the licons on those nodes, gate contacts left out
   * - Two or more
     - nodes that hold two licons or more
   * - Too narrow or short for two
     - nodes with room for fewer than two licons that hold what fits
   * - Uncontacted series
     - nodes between two gates without a licon
   * - Failing
     - nodes with fewer licons than fit, and nodes that touch no gate

``make check-contacts`` at commit e8ac4ad counted the following, with no
failing node. The two narrow nodes of each DCVSL cell are the drains of its
loads, 0.42 um wide, with one licon each. The tie cell's nodes are 0.65 um
wide, the narrowest that takes two. ``tests/test_contacts.py`` compares the
AND2's count, node by node, with one made from a listing of its diffusion, poly
and licon shapes.

.. list-table:: Contact count at commit e8ac4ad
   :header-rows: 1

   * - Cell
     - Nodes
     - Licons
     - Two or more
     - Too narrow or short for two
     - Uncontacted series
     - Failing
   * - ``etchloop_hv__dand2_1``
     - 15
     - 32
     - 13
     - 2
     - 0
     - 0
   * - ``etchloop_hv__dxor2_1``
     - 18
     - 38
     - 16
     - 2
     - 0
     - 0
   * - ``etchloop_hv__inv_1``
     - 4
     - 10
     - 4
     - 0
     - 0
     - 0
   * - ``etchloop_hv__tie_1``
     - 7
     - 14
     - 7
     - 0
     - 0
     - 0
   * - ``etchloop_hv__tap_1`` and the four fill cells
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The check counts licons and leaves their placement to sign-off's DRC. It does
not follow li1, so a licon counts whether or not anything is wired to it, and
a node between two gates that the cell should have wired but left without a
licon passes as a series node. Such a node is left to LVS. Overlapping or
abutting licons merge and count as one. The room for two ignores ``licon.5c``
(0.08 um on one of two adjacent sides). A node at the end of a device that is
0.65 to 0.685 um wide and at least 0.305 but less than 0.325 um long may have
room for only one licon under that rule, while the check asks for two. No node
of the library lies in that window.

Margin deck
-----------

The margin deck is a KLayout DRC deck that holds a layout to the drawn values of
this table, where sign-off holds it to the kit's values. It is generated from
``etchloop/rules.toml`` by ``etchloop.margins`` and is never committed:

.. code-block:: sh

   python3 -m etchloop.margins build/drc/margins.drc
   klayout -b -r build/drc/margins.drc -rd input=LAYOUT.gds -rd report=REPORT.lyrdb

``make check-margins`` builds the cells and the test layouts, writes the deck and
runs it through the project's DRC runner (``etchloop.checks.drc``) on the
standard set of the section Running the full deck: every cell alone, the four
test layouts and the abutment array. ``make check`` runs the target after the
full deck. The deck takes ``$input`` and ``$report`` as the
kit's deck does, runs in deep mode on one thread, and writes a KLayout report
database with one category for every rule it checks, named as in this table,
whose description gives the drawn and the kit value. A category is written even
when it holds no marker. The deck stops with an error when either variable is
missing, and KLayout then exits with a non-zero status and writes no report.

Generation
~~~~~~~~~~

The generator loads the table through ``etchloop.rules``, so a table that fails
its checks is refused first. It then takes each rule's measurement from its own
table, ``CHECKS``, keyed by the rule's name: the layer expressions, the metric
and the kind of check. The value is always the rule's drawn value from
``rules.toml``. A second list, ``NOT_CHECKED``, names the rules the deck does
not check, each with its reason. The generator refuses a table that has a rule
in neither list, and a table that lacks a rule named in either list. The deck's
first line says that it was generated and from which file.

Layers
~~~~~~

The deck reads the drawing layers of ``etchloop.layers`` (datatype 20, or 44 for
tap, licon, mcon and nsdm). Pin and label shapes are not read. It also reads
via (68/44) and some layers that etchloop never draws, so that the rules about
them can report any shape found there: VHVI (74/21), tunm (80/20), areaid.ce
(81/2), areaid.sc (81/4) and the resistor markers 65/13, 66/13, 79/20 and 86/20.

Diffusion and tap take their type from the implant over them, and the deck
names the following derived layers.

.. list-table:: Derived layers
   :header-rows: 1
   :widths: 20 35 45

   * - Name
     - Expression
     - Meaning
   * - ``gate``
     - diff and poly
     - the channel of every transistor
   * - ``n_diff``, ``p_diff``
     - diff and nsdm, diff and psdm
     - N+ and P+ diffusion
   * - ``n_tap``, ``p_tap``
     - tap and nsdm, tap and psdm
     - N+ and P+ tap
   * - ``hv_n_diff``
     - diff and nsdm and HVI, less nwell
     - HV N+ diffusion
   * - ``hv_nwell``
     - nwell and HVI
     - HV nwell
   * - ``lv_nwell``
     - nwell that does not touch HVI
     - thin-oxide nwell
   * - ``gate_sd``
     - gate edges on poly edges and not on diffusion edges
     - the source and drain edges of each gate, whose length is W
   * - ``gate_ends``
     - gate edges on diffusion edges
     - the edges where the poly end caps start

How rules are measured
~~~~~~~~~~~~~~~~~~~~~~

A marker means that the layout is below the drawn value: widths, spacings and
enclosures are reported where they are smaller than it, areas where they are
smaller than it, and cut sizes where an edge differs from it. Unless the table
below says otherwise, a rule is measured in the euclidian metric on the layers
its name gives, and the following hold.

* A spacing of one layer (``space``) covers both the gap between two shapes and
  a notch in one shape. This is also how the "merge if less" rules are read.
* A spacing between two layers also reports where they overlap, since KLayout's
  separation check does not.
* An enclosure also reports the part of the inner shape that lies outside the
  outer one, since KLayout's enclosing check measures only what lies inside.
* An enclosure on one of two sides is measured in projection on every edge of
  the cut. A cut fails when it has a short edge both among its left and right
  edges and among its top and bottom edges, so that neither pair of opposite
  sides holds the value. For a rectangle this is the same as the sign-off
  deck's "two adjacent edges".
* A cut size (``licon.1``, ``ct.1``, ``via.1a``) fails when the cut is not a
  square or when any of its edges differs from the value.

.. list-table:: Rules measured otherwise than on the plain layers
   :header-rows: 1
   :widths: 18 82

   * - Rule
     - What the deck measures
   * - ``difftap.1``
     - the width of tap anywhere and of diffusion outside HVI, where
       ``hvdifftap.14`` does not bind
   * - ``difftap.2``
     - the length of each source and drain edge of a gate, W
   * - ``difftap.3``
     - tap to tap, diffusion to tap (an overlap counts) and diffusion to
       diffusion outside HVI
   * - ``hvdifftap.14``, ``.15a``
     - diffusion inside HVI
   * - ``hvdifftap.15b``
     - HV N+ diffusion to P+ tap
   * - ``hvdifftap.16``
     - every tap edge that lies on a diffusion edge. etchloop butts no tap to
       diffusion, and the deck does not measure butting taps, so it reports
       every butting edge
   * - ``hvdifftap.25``
     - HV N+ diffusion to HV N+ diffusion, where the region between the two
       facing edges holds P+ tap
   * - ``poly.4``
     - poly outside diffusion to diffusion, leaving out the edges where the
       poly meets the gate, and any edge where such poly touches diffusion
       away from a gate
   * - ``poly.5``
     - poly to tap, poly over tap included
   * - ``poly.6``
     - gate to tap in projection, where the region between them lies in
       diffusion
   * - ``poly.7``
     - a box of the drawn depth beyond each source and drain edge, which
       diffusion must cover
   * - ``poly.8``
     - a box of the drawn depth beyond each end edge of a gate, which poly must
       cover
   * - ``poly.10``
     - poly over a corner of diffusion, or with its edge through one
   * - ``hvpoly.13``
     - the distance between the source and drain edges of a gate inside HVI, in
       projection, L
   * - ``licon.5a``, ``.5c``
     - diffusion around a licon that overlaps diffusion
   * - ``licon.7``
     - tap around a licon that overlaps tap (it must also lie wholly in the
       tap)
   * - ``licon.8``, ``.8a``, ``.14``
     - a licon that overlaps poly
   * - ``licon.9``
     - a licon that overlaps poly, to P+ diffusion
   * - ``licon.11``, ``.11a``
     - a licon that overlaps diffusion or tap, to a gate outside or inside
       areaid.sc
   * - ``licon.13``
     - npc to a licon that overlaps diffusion or tap
   * - ``licon.15``, ``.18``
     - npc around a licon that overlaps poly; npc that overlaps no such licon
   * - ``licon.16``
     - a tap that no licon overlaps
   * - ``licon.17``
     - a licon that overlaps poly and also diffusion or tap
   * - ``n/psd.5a``
     - psdm around every diffusion that psdm overlaps, and nsdm around every
       diffusion that nsdm overlaps, each implant alone; diffusion under
       neither implant
   * - ``n/psd.5b``
     - the same for tap
   * - ``n/psd.7``
     - diffusion or tap in nsdm to diffusion or tap in psdm
   * - ``li.5``
     - li1 around every licon
   * - ``ct.4``, ``m1.4``, ``m1.5``
     - li1 and met1 around every mcon
   * - ``difftap.8`` to ``.11``
     - P+ diffusion, N+ diffusion, N+ tap and P+ tap outside HVI, against nwell
   * - ``hvdifftap.17``, ``.19``
     - nwell around P+ diffusion and N+ tap inside HVI
   * - ``hvdifftap.18``, ``.20``
     - HV nwell to N+ diffusion and to P+ tap
   * - ``hvdifftap.24``
     - N+ diffusion inside HVI to nwell
   * - ``hvnwell.8``
     - an nwell that touches HVI to another nwell shape
   * - ``hvnwell.9``
     - the part outside HVI of an nwell that touches HVI
   * - ``hvi.5``
     - HVI to an nwell that does not touch HVI
   * - ``hvdifftap.21``, ``hvpoly.14``
     - an HVI edge that runs inside diffusion, tap or poly
   * - ``hvdifftap.22``
     - HVI around diffusion or tap that HVI overlaps
   * - ``hvdifftap.23``
     - HVI to diffusion or tap clear of HVI
   * - ``hvntm.3``
     - HVNTM around HV N+ diffusion
   * - ``hvntm.4``
     - HVNTM to N+ diffusion outside HVI
   * - ``hvntm.5``, ``.6a``
     - HVNTM to P+ diffusion and to P+ tap, inside HVI as well as outside
   * - ``hvi.4``, ``hvntm.9``
     - HVI over tunm, HVNTM over areaid.ce
   * - ``hv.*``
     - any VHVI shape: these rules apply only under VHVI, which etchloop never
       draws
   * - ``hvdifftap.14a``, ``poly.9``
     - any diffusion or poly resistor marker: etchloop draws no resistor

Three of these selections depart from the kit's full deck on purpose. Its
``hvntm.3`` picks diffusion inside nwell and its ``hvntm.4`` to ``.6a`` pick only
shapes outside HVI, so none of them can fire on an etchloop cell. The margin
deck measures ``hvntm.3`` on HV N+ diffusion and ``hvntm.5`` and ``.6a`` inside
HVI too. The full deck measures ``n/psd.5a`` and ``.5b`` against the union of
both implants, which hides a P+ diffusion that a neighbour's nsdm meets closer
than the rule. The margin deck measures each implant alone. It also grants no
exception along a butting edge, since etchloop butts no tap.

Rules not checked
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Rule
     - Reason
   * - ``licon.10``
     - etchloop draws no varactor. Its channel is poly over tap, which
       ``poly.5`` reports.
   * - ``licon.11c``
     - applies only inside a few named cells of the kit, which etchloop does
       not use
   * - ``LU.2``, ``LU.3``
     - a largest distance to a tap across a placed block, which the block's tap
       check measures

Tests
~~~~~

``tests/test_margins.py`` draws its cases in Python into one GDS, each case in a
cell of its own, runs the deck once and assigns every marker to the case whose
place holds it. Every checked rule has a case at its drawn value, which must
pass, and a case one 5 nm step past it, which must fail with that rule. Where a
rule picks a least value or one of two sides, both directions are drawn. A case
must report its own rule and nothing else, except where the geometry cannot
avoid another rule: the case lists those rules, and the test asserts them too.
The rules that can only fire together with others are ``hvdifftap.15b`` and
``.25`` (with ``hvntm.6a``, since ``hvntm.3`` and ``.6a`` keep HV N+ diffusion
0.47 um from a P+ tap), ``poly.6`` and ``n/psd.7`` (a gap that small also breaks
``difftap.3`` and the implant enclosures), ``nsd.10b`` (a tap that small cannot
hold a licon), ``hvdifftap.24`` (which ``hvdifftap.18`` repeats inside HVI) and
the conditions ``hvdifftap.16``, ``.21`` and ``licon.17``. The tests also run
the deck through the runner on a missing and on an unreadable GDS, and alone in
KLayout without an input and on an unreadable GDS, and each of these must fail.
They check that the report holds a category for every checked rule, and that
the generator refuses a table with an unknown rule or without a checked or
listed one, and a missing or garbled table.

Result on the present cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-margins`` on commit ``4505097`` found no violation in any of the
fourteen layouts: the nine cells alone, the four test layouts and the abutment
array. Under ``taskset -c 0,1`` the target took 73 s, of which the abutment
array takes about 9 s and KLayout's start-up about 3.8 s a layout.

The same deck had been run on the cells of commit ``a75967c``, before the row
template gave every cell its side overhangs and the tap cell its psdm beside
the N tap, directly with KLayout on each cell alone and each test layout:

.. code-block:: sh

   for gds in build/gds/*.gds build/tests/*.gds; do
       klayout -b -r build/drc/margins.drc -rd input=$PWD/$gds \
           -rd report=$PWD/build/drc/margins/$(basename $gds .gds).lyrdb
   done

Those thirteen runs took 69 s under ``taskset -c 0,1`` and found the following.
Places are in the layout's own um.

.. list-table:: Findings on the cells of commit a75967c
   :header-rows: 1
   :widths: 22 16 62

   * - Layout
     - Rule
     - Place
   * - ``inv_1`` alone
     - ``n/psd.5a``
     - P+ diffusion (y 2.67 to 3.72) and N+ diffusion (y 0.935 to 1.685) at
       both sides, x = 0.165 and 1.275, where the implants stopped at the
       outline
   * - ``inv_1`` alone
     - ``hvdifftap.17``
     - P+ diffusion at both sides, 0.165 um from the nwell edge
   * - ``inv_1`` alone
     - ``hvdifftap.22``
     - both bands at both sides, 0.165 um from the HVI edge
   * - ``inv_1`` alone
     - ``hvntm.3``
     - N+ diffusion at both sides, 0.165 um from the HVNTM edge
   * - ``dand2_1`` alone
     - ``hvdifftap.17``, ``hvdifftap.22``, ``hvntm.3``
     - as for ``inv_1``, at both sides (x = 0.185 and 7.015), 0.185 um
   * - ``dxor2_1`` alone
     - ``hvdifftap.17``
     - P+ diffusion at x = 0.185 (0.185 um) and x = 9.345 (0.255 um)
   * - ``dxor2_1`` alone
     - ``hvdifftap.22``, ``hvntm.3``
     - both bands (HVI) and the N+ band (HVNTM) at x = 0.185, 0.185 um
   * - ``tie_1`` alone
     - ``hvdifftap.17``
     - P+ diffusion at both sides (x = 0.285 and 3.075), 0.285 um
   * - ``fill_1`` alone
     - ``nwell.1``, ``hvi.1``, ``hvntm.1``
     - nwell, HVI and HVNTM 0.48 um wide
   * - ``test_fill_between``
     - ``n/psd.5a``
     - the inverter's P+ diffusion beside a tap cell, 0.165 um from the nsdm at
       x = 0.96 and 19.2
   * - ``test_mirror_vgnd``
     - ``n/psd.5a``
     - the same, at x = 0.96 (row 1) and 24.48 (row 2)
   * - ``test_mirror_vpwr``
     - ``n/psd.5a``
     - the same, at x = 0.96 (row 1) and 24.48 (row 2)
   * - ``test_tap_above_below``
     - ``n/psd.5a``
     - the same, at every inverter beside a tap cell: x = 0.96 and 9.12
       (row 1), 1.92, 3.36 and 9.12 (row 2), 0.96, 2.4, 8.64 and 10.08 (row 3)

Each of these was a real shortfall against the drawn value, and none came from
the deck's own coding. The findings of the cells alone lay at the cell sides,
where nwell, HVI, HVNTM and the implants stopped at the outline. The findings
of the test layouts were the tap cell's nsdm meeting the inverter's P+
diffusion 0.165 um away, which the kit's full deck does not report because it
measures both implants together.

Reading the table from Python
-----------------------------

.. code-block:: python

   from etchloop import rules

   rules.kit("hvdifftap.18")     # 0.43, the kit value in um
   rules.margin("hvdifftap.18")  # 0.05, the published margin
   rules.drawn("hvdifftap.18")   # 0.48, what the cells are drawn to
   rules.table()                 # every rule, with each source's value
   rules.load(path)              # another table file, checked the same way

An unknown name raises ``KeyError`` with the name. A table that fails a check
raises ``rules.RulesError`` (a ``ValueError``) naming the file and the rule.

The table
---------

.. list-table:: Rule table (um; areas in um2)
   :header-rows: 1
   :widths: 10 44 12 6 10 6 6

   * - Rule
     - What
     - Magic / sign-off / full
     - Kit
     - Kit from
     - Margin
     - Drawn
   * - ``difftap.1``
     - Diffusion or tap width; inside HVI it binds taps only, since hvdifftap.14 covers diffusion (Magic: diff/tap.1, also MV tap; sign-off deck: difftap.1_a, difftap.1_c)
     - 0.15 / 0.15 / 0.15
     - 0.15
     - Magic, sign-off, full
     - 0.02
     - 0.17
   * - ``difftap.2``
     - Minimum transistor width W; a device parameter (model W 0.42 to 1000 um), so margin 0 (Magic: diff/tap.2; the sign-off deck's difftap.2 is another rule, core diffusion width 0.14)
     - 0.42 / – / 0.42
     - 0.42
     - Magic, full
     - 0
     - 0.42
   * - ``difftap.3``
     - Diffusion or tap spacing; inside HVI it binds diffusion to tap, which hvdifftap.15a does not cover (Magic: diff/tap.3, also MV diffusion to MV tap)
     - 0.27 / 0.27 / 0.27
     - 0.27
     - Magic, sign-off, full
     - 0.02
     - 0.29
   * - ``hvdifftap.14``
     - Diffusion width inside HVI, except P+ diffusion resistors (Magic: diff/tap.14)
     - 0.29 / – / 0.29
     - 0.29
     - Magic, full
     - 0.02
     - 0.31
   * - ``hvdifftap.14a``
     - P+ diffusion resistor width inside HVI; etchloop draws no resistor (Magic: diff/tap.14a)
     - 0.15 / – / 0.15
     - 0.15
     - Magic, full
     - 0.02
     - 0.17
   * - ``hvdifftap.15a``
     - Diffusion to diffusion spacing inside HVI (Magic: diff/tap.15a)
     - 0.3 / – / 0.3
     - 0.3
     - Magic, full
     - 0.02
     - 0.32
   * - ``hvdifftap.15b``
     - HV N+ diffusion to non-abutting P+ tap spacing (Magic: diff/tap.15b, MV N diffusion to MV P tap; the full deck checks N+ to P+ diffusion instead)
     - 0.37 / – / 0.37
     - 0.37
     - Magic, full
     - 0.02
     - 0.39
   * - ``hvdifftap.16``
     - Width of a tap butting diffusion inside HVI; etchloop butts no taps (Magic: diff/tap.16, butting tap length)
     - 0.7 / – / 0.7
     - 0.7
     - Magic, full
     - 0.02
     - 0.72
   * - ``hvdifftap.25``
     - HV N+ diffusion spacing across a non-abutting P+ tap (full deck only)
     - – / – / 1.07
     - 1.07
     - full
     - 0.02
     - 1.09
   * - ``nsd.10b``
     - N+ or P+ tap minimum area, um2 (Magic only, named nsd.10b and psd.10b there; not the manual's n/psd.10b, the psdm area)
     - 0.07011 / – / –
     - 0.07011
     - Magic
     - 0
     - 0.070125
   * - ``hv.diff.1``
     - VHVI diffusion spacing; applies only under VHVI (74/21), which etchloop never draws (full deck only)
     - – / – / 0.3
     - 0.3
     - full
     - 0.02
     - 0.32
   * - ``poly.1a``
     - Poly width (the gate length is hvpoly.13)
     - 0.15 / 0.15 / 0.15
     - 0.15
     - Magic, sign-off, full
     - 0.02
     - 0.17
   * - ``poly.2``
     - Poly spacing
     - 0.21 / 0.21 / 0.21
     - 0.21
     - Magic, sign-off, full
     - 0.02
     - 0.23
   * - ``poly.4``
     - Poly on field to diffusion spacing
     - 0.075 / – / 0.075
     - 0.075
     - Magic, full
     - 0.02
     - 0.095
   * - ``poly.5``
     - Poly on field to tap spacing (Magic also for MV taps)
     - 0.055 / – / 0.055
     - 0.055
     - Magic, full
     - 0.02
     - 0.075
   * - ``poly.6``
     - Gate to abutting tap spacing (Magic also MV tap to MV gate; the full deck checks any tap, in projection)
     - 0.3 / – / 0.3
     - 0.3
     - Magic, full
     - 0.02
     - 0.32
   * - ``poly.7``
     - Diffusion extension past the gate, source or drain length (Magic also MV devices)
     - 0.25 / – / 0.25
     - 0.25
     - Magic, full
     - 0.02
     - 0.27
   * - ``poly.8``
     - Poly extension past diffusion, gate endcap
     - 0.13 / – / 0.13
     - 0.13
     - Magic, full
     - 0.02
     - 0.15
   * - ``poly.9``
     - Poly resistor to poly or diffusion spacing; etchloop draws no resistor
     - 0.48 / – / 0.48
     - 0.48
     - Magic, full
     - 0.02
     - 0.5
   * - ``poly.10``
     - Condition: poly may not overlap a diffusion corner (full deck only)
     - – / – / 0
     - 0
     - full
     - 0
     - 0
   * - ``hvpoly.13``
     - Minimum thick-oxide gate length L; a device parameter (model L 0.5 to 20 um), so margin 0 (Magic: poly.13, MV gate length; the full deck's check is coded at 0.35 although its message says 0.5)
     - 0.5 / – / 0.35
     - 0.5
     - Magic
     - 0
     - 0.5
   * - ``hv.poly.2``
     - VHVI poly to diffusion spacing; applies only under VHVI (74/21), which etchloop never draws (full deck only)
     - – / – / 0.3
     - 0.3
     - full
     - 0.02
     - 0.32
   * - ``licon.1``
     - Licon size, exact square (Magic: contact width, also MV contacts; sign-off deck: licon.3 width, its licon.1 checks rectangles)
     - 0.17 / 0.17 / 0.17
     - 0.17
     - Magic, sign-off, full
     - 0
     - 0.17
   * - ``licon.2``
     - Licon spacing
     - 0.17 / 0.17 / 0.17
     - 0.17
     - Magic, sign-off, full
     - 0.02
     - 0.19
   * - ``licon.5a``
     - Diffusion enclosure of licon (full deck: licon.5; the sign-off deck's licon.5 is licon.17)
     - 0.04 / – / 0.04
     - 0.04
     - Magic, full
     - 0.02
     - 0.06
   * - ``licon.5c``
     - Diffusion enclosure of licon on one of two adjacent sides (Magic only, 'in one direction')
     - 0.06 / – / –
     - 0.06
     - Magic
     - 0.02
     - 0.08
   * - ``licon.7``
     - Tap enclosure of licon on one of two sides (Magic: in one direction; full deck: one of two opposite edges)
     - 0.12 / – / 0.12
     - 0.12
     - Magic, full
     - 0.02
     - 0.14
   * - ``licon.8``
     - Poly enclosure of poly licon
     - 0.05 / – / 0.05
     - 0.05
     - Magic, full
     - 0.02
     - 0.07
   * - ``licon.8a``
     - Poly enclosure of poly licon on one of two sides (Magic: in one direction; full deck: one of two opposite edges)
     - 0.08 / – / 0.08
     - 0.08
     - Magic, full
     - 0.02
     - 0.1
   * - ``licon.10``
     - Licon on tap to varactor channel spacing; etchloop draws no varactor
     - 0.25 / – / 0.25
     - 0.25
     - Magic, full
     - 0.02
     - 0.27
   * - ``licon.11``
     - Diffusion licon to gate spacing (Magic: 0.055 for MV gates; under the same name it also checks 0.075 to SONOS, 0.05 to standard-cell and 0.04 to SRAM gates)
     - 0.055 / – / 0.055
     - 0.055
     - Magic, full
     - 0.02
     - 0.075
   * - ``licon.11a``
     - Diffusion licon to gate spacing inside areaid.sc (Magic: licon.11 for standard-cell gates)
     - 0.05 / – / 0.05
     - 0.05
     - Magic, full
     - 0.02
     - 0.07
   * - ``licon.11c``
     - Diffusion licon to gate spacing in a few named kit cells (full deck only)
     - – / – / 0.04
     - 0.04
     - full
     - 0.02
     - 0.06
   * - ``licon.14``
     - Poly licon to diffusion or tap spacing
     - 0.19 / – / 0.19
     - 0.19
     - Magic, full
     - 0.02
     - 0.21
   * - ``licon.16``
     - Condition: every tap holds a licon (Magic: all taps must be contacted)
     - 0 / – / 0
     - 0
     - Magic, full
     - 0
     - 0
   * - ``licon.17``
     - Condition: a licon may not overlap both poly and diffusion or tap (sign-off deck: licon.5; the full deck's licon.17 checks instead that tap does not straddle poly)
     - – / 0 / –
     - 0
     - sign-off
     - 0
     - 0
   * - ``licon.9``
     - Poly licon to P+ diffusion spacing, as Magic checks it ('licon.9 + psdm.5a'); the manual's licon.9, poly licon to psdm, is coded in neither KLayout deck; implant margin, as both parts are measured to the psdm edge
     - 0.235 / – / –
     - 0.235
     - Magic
     - 0.05
     - 0.285
   * - ``licon.13``
     - npc to licon on diffusion or tap spacing (sign-off deck: licon.4)
     - – / 0.09 / 0.09
     - 0.09
     - sign-off, full
     - 0.05
     - 0.14
   * - ``licon.15``
     - npc enclosure of poly licon (full deck only; Magic draws npc itself, 0.1 around poly contacts; the sign-off deck's licon.6 is the core rule, 0.045)
     - – / – / 0.1
     - 0.1
     - full
     - 0.05
     - 0.15
   * - ``licon.18``
     - Condition: every npc shape encloses a poly licon (full deck only)
     - – / – / 0
     - 0
     - full
     - 0
     - 0
   * - ``npc.1``
     - npc width
     - – / 0.27 / 0.27
     - 0.27
     - sign-off, full
     - 0.05
     - 0.32
   * - ``npc.2``
     - npc spacing (merge if less)
     - – / 0.27 / 0.27
     - 0.27
     - sign-off, full
     - 0.05
     - 0.32
   * - ``npc.4``
     - npc to gate spacing (full deck only)
     - – / – / 0.09
     - 0.09
     - full
     - 0.05
     - 0.14
   * - ``n/psd.1``
     - nsdm or psdm width (full deck: nsdm.1, psdm.1; sign-off deck: nsdm.2, psdm.2)
     - – / 0.38 / 0.38
     - 0.38
     - sign-off, full
     - 0.05
     - 0.43
   * - ``n/psd.2``
     - nsdm or psdm spacing, merge if less (full deck: n/psdm.1; sign-off deck: nsdm.1, psdm.1)
     - – / 0.38 / 0.38
     - 0.38
     - sign-off, full
     - 0.05
     - 0.43
   * - ``n/psd.5a``
     - nsdm or psdm enclosure of diffusion, except butting edges (full deck: n/psdm.5a; Magic: nsd.5a, psd.5a, checked across butted junctions only)
     - 0.125 / – / 0.125
     - 0.125
     - Magic, full
     - 0.05
     - 0.175
   * - ``n/psd.5b``
     - nsdm or psdm enclosure of tap, except butting edges (full deck: n/psdm.5b; Magic: nsd.5b, psd.5b, checked across butted junctions only)
     - 0.125 / – / 0.125
     - 0.125
     - Magic, full
     - 0.05
     - 0.175
   * - ``n/psd.7``
     - nsdm diffusion or tap to psdm diffusion or tap spacing, except butting edges (full deck: n/psdm.7)
     - – / – / 0.13
     - 0.13
     - full
     - 0.05
     - 0.18
   * - ``n/psd.10a``
     - nsdm minimum area, um2 (full deck: n/psdm.10a)
     - – / – / 0.265
     - 0.265
     - full
     - 0
     - 0.265
   * - ``n/psd.10b``
     - psdm minimum area, um2 (full deck: n/psdm.10b)
     - – / – / 0.265
     - 0.265
     - full
     - 0
     - 0.265
   * - ``li.1``
     - li1 width
     - 0.17 / 0.17 / 0.17
     - 0.17
     - Magic, sign-off, full
     - 0.02
     - 0.19
   * - ``li.3``
     - li1 spacing
     - 0.17 / 0.17 / 0.17
     - 0.17
     - Magic, sign-off, full
     - 0.02
     - 0.19
   * - ``li.5``
     - li1 enclosure of licon on one of two sides (Magic: in one direction; sign-off deck: adjacent edges; full deck: opposite edges)
     - 0.08 / 0.08 / 0.08
     - 0.08
     - Magic, sign-off, full
     - 0.02
     - 0.1
   * - ``li.6``
     - li1 minimum area, um2
     - 0.0561 / 0.0561 / 0.0561
     - 0.0561
     - Magic, sign-off, full
     - 0
     - 0.0561
   * - ``ct.1``
     - mcon size, exact square (Magic: mcon.1; sign-off deck: ct.1_a, ct.1_b)
     - 0.17 / 0.17 / 0.17
     - 0.17
     - Magic, sign-off, full
     - 0
     - 0.17
   * - ``ct.2``
     - mcon spacing (Magic: mcon.2)
     - 0.19 / 0.19 / 0.19
     - 0.19
     - Magic, sign-off, full
     - 0.02
     - 0.21
   * - ``ct.4``
     - li1 enclosure of mcon; the decks check only that li1 covers mcon, value 0 (Magic's mcon sits on li1 by its contact type)
     - – / 0 / 0
     - 0
     - sign-off, full
     - 0.02
     - 0.02
   * - ``m1.1``
     - met1 width (Magic: met1.1)
     - 0.14 / 0.14 / 0.14
     - 0.14
     - Magic, sign-off, full
     - 0.02
     - 0.16
   * - ``m1.2``
     - met1 spacing (Magic: met1.2)
     - 0.14 / 0.14 / 0.14
     - 0.14
     - Magic, sign-off, full
     - 0.02
     - 0.16
   * - ``m1.4``
     - met1 enclosure of mcon (Magic: met1.4; sign-off deck: 791_m1.4)
     - 0.03 / 0.03 / 0.03
     - 0.03
     - Magic, sign-off, full
     - 0.02
     - 0.05
   * - ``m1.5``
     - met1 enclosure of mcon on one of two sides (Magic: met1.5, in one direction; sign-off deck: adjacent edges; full deck: opposite edges, but it picks mcons through a poly enclosure and so seldom fires)
     - 0.06 / 0.06 / 0.06
     - 0.06
     - Magic, sign-off, full
     - 0.02
     - 0.08
   * - ``m1.6``
     - met1 minimum area, um2 (Magic: met1.6)
     - 0.083 / 0.083 / 0.083
     - 0.083
     - Magic, sign-off, full
     - 0
     - 0.083
   * - ``via.1a``
     - via (met1 to met2) size, exact square (sign-off deck: via.1a_a, via.1a_b; Magic draws via with its met1 enclosure, 0.26 = via.1a + 2 via.4a)
     - – / 0.15 / 0.15
     - 0.15
     - sign-off, full
     - 0
     - 0.15
   * - ``via.2``
     - via spacing (Magic checks its enlarged via at 0.06 = via.2 - 2 via.4a)
     - – / 0.17 / 0.17
     - 0.17
     - sign-off, full
     - 0.02
     - 0.19
   * - ``via.4a``
     - met1 enclosure of via
     - – / 0.055 / 0.055
     - 0.055
     - sign-off, full
     - 0.02
     - 0.075
   * - ``via.5a``
     - met1 enclosure of via on one of two sides (full deck: via1.5a, opposite edges; sign-off deck: adjacent edges; Magic: 0.03 past its enlarged via, via.5a - via.4a)
     - – / 0.085 / 0.085
     - 0.085
     - sign-off, full
     - 0.02
     - 0.105
   * - ``nwell.1``
     - nwell width
     - 0.84 / 0.84 / 0.84
     - 0.84
     - Magic, sign-off, full
     - 0.05
     - 0.89
   * - ``nwell.2a``
     - nwell spacing (merge if less)
     - 1.27 / 1.27 / 1.27
     - 1.27
     - Magic, sign-off, full
     - 0.05
     - 1.32
   * - ``difftap.8``
     - nwell enclosure of P+ diffusion, thin oxide; hvdifftap.17 is larger (Magic: diff/tap.8)
     - 0.18 / – / 0.18
     - 0.18
     - Magic, full
     - 0.05
     - 0.23
   * - ``difftap.9``
     - N+ diffusion to nwell spacing, thin oxide; hvdifftap.18 and .24 are larger (Magic: diff/tap.9, also for MV N diffusion)
     - 0.34 / – / 0.34
     - 0.34
     - Magic, full
     - 0.05
     - 0.39
   * - ``difftap.10``
     - nwell enclosure of N+ tap, thin oxide; hvdifftap.19 is larger (Magic: diff/tap.10)
     - 0.18 / – / 0.18
     - 0.18
     - Magic, full
     - 0.05
     - 0.23
   * - ``difftap.11``
     - P+ tap to nwell spacing, thin oxide; hvdifftap.20 is larger (Magic: diff/tap.11, also for MV P taps)
     - 0.13 / – / 0.13
     - 0.13
     - Magic, full
     - 0.05
     - 0.18
   * - ``hvdifftap.17``
     - HV nwell enclosure of P+ diffusion (Magic: diff/tap.17)
     - 0.33 / – / 0.33
     - 0.33
     - Magic, full
     - 0.05
     - 0.38
   * - ``hvdifftap.18``
     - HV N+ diffusion to nwell spacing, measured from the HV nwell (Magic applies its thin-oxide diff/tap.9 to MV N diffusion)
     - 0.34 / – / 0.43
     - 0.43
     - full
     - 0.05
     - 0.48
   * - ``hvdifftap.19``
     - HV nwell enclosure of N+ tap (Magic: diff/tap.19)
     - 0.33 / – / 0.33
     - 0.33
     - Magic, full
     - 0.05
     - 0.38
   * - ``hvdifftap.20``
     - P+ tap to HV nwell spacing (Magic applies its thin-oxide diff/tap.11 to MV P taps, and checks 'diff/tap.20 + diff/tap.17,19' as 0.76 from HV P+ diffusion or N+ tap in nwell to a P tap)
     - 0.13 / – / 0.43
     - 0.43
     - full
     - 0.05
     - 0.48
   * - ``hvdifftap.24``
     - HV N+ diffusion to nwell spacing, measured from the HV diffusion (Magic applies its thin-oxide diff/tap.9)
     - 0.34 / – / 0.43
     - 0.43
     - full
     - 0.05
     - 0.48
   * - ``hvnwell.8``
     - HV nwell to another nwell spacing (Magic: nwell.8, MV nwell to LV or MV nwell; full deck message: hvnwelli.8)
     - 2 / – / 2
     - 2
     - Magic, full
     - 0.05
     - 2.05
   * - ``hv.nwell.1``
     - VHVI nwell to nwell spacing; applies only under VHVI (74/21), which etchloop never draws (full deck only)
     - – / – / 2.5
     - 2.5
     - full
     - 0.05
     - 2.55
   * - ``hv.diff.2``
     - VHVI nwell to N+ diffusion spacing; applies only under VHVI (74/21), which etchloop never draws (full deck only)
     - – / – / 0.43
     - 0.43
     - full
     - 0.05
     - 0.48
   * - ``hv.diff.3a``
     - VHVI N+ diffusion to nwell spacing; applies only under VHVI (74/21), which etchloop never draws (full deck only)
     - – / – / 0.55
     - 0.55
     - full
     - 0.05
     - 0.6
   * - ``hv.poly.3``
     - VHVI poly to nwell spacing; applies only under VHVI (74/21), which etchloop never draws (full deck only)
     - – / – / 0.55
     - 0.55
     - full
     - 0.05
     - 0.6
   * - ``hv.poly.4``
     - nwell enclosure of VHVI poly; applies only under VHVI (74/21), which etchloop never draws (full deck only)
     - – / – / 0.3
     - 0.3
     - full
     - 0.05
     - 0.35
   * - ``hvi.1``
     - HVI width
     - – / 0.6 / 0.6
     - 0.6
     - sign-off, full
     - 0.05
     - 0.65
   * - ``hvi.2a``
     - HVI spacing, merge if less (full deck: hvi.2; Magic checks it as part of its hvi.5, HVI to HVI or LV nwell)
     - 0.7 / 0.7 / 0.7
     - 0.7
     - Magic, sign-off, full
     - 0.05
     - 0.75
   * - ``hvi.4``
     - Condition: HVI may not overlap tunm (full deck only)
     - – / – / 0
     - 0
     - full
     - 0
     - 0
   * - ``hvi.5``
     - HVI to LV nwell spacing (Magic only; it also checks 'hvi.5 + nsd/psd.5' as 0.825 from MV diffusion outside HVI to LV nwell); every etchloop nwell lies inside HVI
     - 0.7 / – / –
     - 0.7
     - Magic
     - 0.05
     - 0.75
   * - ``hvnwell.9``
     - Condition: an nwell that touches HVI lies inside it (sign-off deck: nwell.9; the full deck's hvnwel.9 checks instead that areaid.hl lies inside HVI)
     - – / 0 / –
     - 0
     - sign-off
     - 0
     - 0
   * - ``hvdifftap.21``
     - Condition: diffusion or tap may not straddle HVI (full deck only; Magic's diff/tap.21 checks instead that an HV nwell holds only HV diffusion)
     - – / – / 0
     - 0
     - full
     - 0
     - 0
   * - ``hvdifftap.22``
     - HVI enclosure of diffusion or tap (full deck only; Magic checks 'diff/tap.23 + diff/tap.22' as 0.36 between LV and MV diffusion)
     - – / – / 0.18
     - 0.18
     - full
     - 0.05
     - 0.23
   * - ``hvdifftap.23``
     - HVI to diffusion or tap outside HVI spacing (full deck only; see hvdifftap.22 for Magic)
     - – / – / 0.18
     - 0.18
     - full
     - 0.05
     - 0.23
   * - ``hvpoly.14``
     - Condition: poly (the gate) may not straddle HVI (full deck only)
     - – / – / 0
     - 0
     - full
     - 0
     - 0
   * - ``hvntm.1``
     - HVNTM width (Magic checks the HVNTM it makes itself from MV N diffusion grown by 0.185)
     - 0.7 / 0.7 / 0.7
     - 0.7
     - Magic, sign-off, full
     - 0.05
     - 0.75
   * - ``hvntm.2``
     - HVNTM spacing (Magic: on the HVNTM it makes itself)
     - 0.7 / 0.7 / 0.7
     - 0.7
     - Magic, sign-off, full
     - 0.05
     - 0.75
   * - ``hvntm.3``
     - HVNTM enclosure of HV N+ diffusion (full deck only, and its check picks diffusion inside nwell, which is P+)
     - – / – / 0.185
     - 0.185
     - full
     - 0.05
     - 0.235
   * - ``hvntm.4``
     - HVNTM to N+ diffusion outside HVI spacing (full deck only)
     - – / – / 0.185
     - 0.185
     - full
     - 0.05
     - 0.235
   * - ``hvntm.5``
     - HVNTM to P+ diffusion spacing (full deck only, and it checks only diffusion outside HVI)
     - – / – / 0.185
     - 0.185
     - full
     - 0.05
     - 0.235
   * - ``hvntm.6a``
     - HVNTM to P+ tap spacing, except along a diffusion-butting edge (full deck only, and it checks only taps outside HVI; Magic keeps the HVNTM it makes 0.185 from MV P taps)
     - – / – / 0.185
     - 0.185
     - full
     - 0.05
     - 0.235
   * - ``hvntm.9``
     - Condition: HVNTM may not overlap areaid.ce (full deck only)
     - – / – / 0
     - 0
     - full
     - 0
     - 0
   * - ``LU.2``
     - Largest distance from N diffusion to a P tap (Magic only, measured from the tap's licon centre); a maximum, drawn as 12 um
     - 15 / – / –
     - 15
     - Magic
     - -3
     - 12
   * - ``LU.3``
     - Largest distance from P diffusion to an N tap (Magic only, measured from the tap's licon centre); a maximum, drawn as 12 um
     - 15 / – / –
     - 15
     - Magic
     - -3
     - 12
