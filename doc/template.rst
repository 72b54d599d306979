Row template
============

Every ``etchloop_hv`` cell is drawn on one row template, so that any two cells
abut side by side and meet the rows above and below in either flip. The
template is the module ``etchloop.template``. It fixes the row height, the site,
the routing tracks, the rails, the wells, implants, HVI and HVNTM, the bulk
ports and the boundary. The cell generators draw their devices and wiring inside
it, and the tap cell draws its own variant of it. Every coordinate in this
document is taken from that module. Every derivation names rules of the Rule
table document and gives their drawn values, which are the kit's values plus
the published margins.

Row and site
------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Value
   * - Row height
     - 4.07 um
   * - Site
     - ``etchloop_hv_site``, 0.48 um by 4.07 um, class CORE, symmetry Y
   * - Cell width
     - a whole number of sites
   * - Placement
     - rows alternate in flip, so a cell meets the rows above and below
       mirrored about a shared rail
   * - Boundary
     - prBoundary (235/4) on the cell outline, from x = 0 to the cell width
       and from y = 0 to 4.07 um

The site is written to ``cells/etchloop_hv_site.lef``. Each cell's LEF names
the site and gives the cell symmetry X and Y. The test layouts take each cell's
width from its prBoundary, and sign-off's lef check compares the LEF size with
the layout.

Routing tracks
--------------

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 30

   * - Layer
     - Direction
     - Pitch (um)
     - Offset (um)
     - Tracks in a cell
   * - met1
     - horizontal
     - 0.37
     - 0.185
     - 11, of which 9 are free
   * - li1 and met2
     - vertical
     - 0.48
     - 0.24
     - one on the centre of each site

The met1 tracks lie at y = 0.185, 0.555, 0.925, 1.295, 1.665, 2.035, 2.405,
2.775, 3.145, 3.515 and 3.885 um. The row height is exactly eleven pitches, and
the offset is half a pitch, so rows flipped about either rail keep the same
grid. The tracks at 0.185 and 3.885 um lie under the rails. The other nine, from
0.555 to 3.515 um, are free, because a met1 wire on any of them keeps the drawn
met1 spacing m1.2 (0.16 um) from the rail beside it. The vertical tracks stand
at x = 0.24 um plus whole multiples of 0.48 um, so they map onto themselves when a
cell is flipped in x.

Rails
-----

VGND runs along the lower edge of the cell, centred on y = 0, and VPWR along
the upper edge, centred on y = 4.07 um. Each rail is met1, 0.48 um wide, over an
li1 rail 0.24 um wide, and the two are stitched by one mcon (0.17 um square) on
the li1 track of every site. The met1 rail reaches 0.24 um past the cell edge,
so it coincides with the rail of the flipped row next to it and the two rows
share it.

The rails meet their rules with room to spare. The li1 rail encloses each mcon
by 0.035 um (ct.4, 0.02 um), the met1 rail encloses it by 0.155 um (m1.4, 0.05 um,
and m1.5, 0.08 um), neighbouring mcons stand 0.31 um apart (ct.2, 0.21 um), and
the li1 rail is wider than li.1 (0.19 um). The rails carry the met1 pins VGND
and VPWR of every cell.

Vertical plan
-------------

The table lists the template from the bottom edge to the top edge. The wells,
implants, HVI and HVNTM of a logic or fill cell run across its full width and
past both sides, as the section Side overhangs gives. The derivation gives the
rule that fixes each edge and the other rules that the edge meets.

.. list-table:: Vertical plan (um)
   :header-rows: 1
   :widths: 18 20 62

   * - Item
     - y
     - Derivation
   * - VGND rail
     - met1 -0.24 to 0.24, li1 -0.12 to 0.12
     - Centred on the lower edge, as in the section Rails.
   * - P tap (tap cell only)
     - 0.175 to 0.465
     - The lower edge is n/psd.5b (0.175 um) above VGND, so that the psdm,
       which starts at y = 0, encloses the tap in a tap cell alone or at the
       bottom of a block. The tap is 0.29 um tall, one licon.1 (0.17 um) with
       licon.5a (0.06 um) above and below it. The P taps of two tap cells
       mirrored about VGND stand 0.35 um apart, which meets difftap.3
       (0.29 um) and hvdifftap.15a (0.32 um).
   * - psdm strip along VGND
     - 0 to 0.64
     - The top is the P tap's top plus n/psd.5b (0.175 um). The strips of rows
       mirrored about VGND merge into one strip 1.28 um tall. In a cell alone
       the strip is 0.64 um tall, more than n/psd.1 (0.43 um).
   * - HVNTM strip
     - 0.70 to 2.035
     - The bottom is the P tap's top plus hvntm.6a (0.235 um). The top is the
       N band's top plus hvntm.3 (0.235 um). The strip is 1.335 um tall
       (hvntm.1, 0.75 um). The strips of rows mirrored about VGND stand
       1.40 um apart (hvntm.2, 0.75 um), and the strip stands 0.625 um below
       the P band (hvntm.5, 0.235 um).
   * - nsdm
     - 0.64 to 2.48
     - Fills the space between the psdm strip and the implant edge.
   * - N band
     - 0.935 to 1.80
     - The bottom is the HVNTM strip's bottom plus hvntm.3 (0.235 um). It also
       stands 0.47 um above the P tap (hvdifftap.15b, 0.39 um) and 0.295 um
       above the psdm strip (n/psd.5a, 0.175 um), and the N bands of rows
       mirrored about VGND stand 1.87 um apart across a P tap
       (hvdifftap.25, 1.09 um). The top is the nwell edge less hvdifftap.18
       and hvdifftap.24 (0.48 um).
   * - Gate contact row
     - centre 2.23, licon 2.145 to 2.315, npc 1.995 to 2.465
     - The row lies midway between the N band's top and the P band's bottom.
       Its licon stands 0.345 um from each band (licon.14, 0.21 um, and
       licon.9, 0.285 um, toward the P+ diffusion). The npc encloses the licon
       by licon.15 (0.15 um), which makes it 0.47 um square (npc.1, 0.32 um)
       and leaves 0.195 um to the gates of each band (npc.4, 0.14 um). The row
       sits between the free met1 tracks at 2.035 and 2.405 um.
   * - nsdm and psdm edge
     - 2.48
     - Placed 0.165 um above the gate contact row's licons, so that every poly
       contact lies in nsdm and clear of psdm, and 0.18 um below the P band,
       so that the psdm encloses the band by n/psd.5a (0.175 um). The nsdm
       encloses the N band by 0.68 um.
   * - nwell
     - 2.28 to 4.27
     - The edge is the N band's top plus hvdifftap.18 (0.48 um), and the P
       band's bottom less hvdifftap.17 (0.38 um). The nwell reaches 0.20 um
       past the top edge, so that in a cell alone it encloses the P band by
       0.55 um above (hvdifftap.17, 0.38 um). Rows mirrored about VPWR share
       one nwell. No logic or fill cell has any other nwell edge.
   * - P band
     - 2.66 to 3.72
     - The bottom is the nwell edge plus hvdifftap.17 (0.38 um). The top is the
       value that the architecture proposed. It leaves 0.35 um to the VPWR
       rail's centre, so that the P bands of rows mirrored about VPWR stand
       0.70 um apart (hvdifftap.15a, 0.32 um) and their gate end caps 0.40 um
       apart (poly.2, 0.23 um), and the psdm encloses the band by 0.35 um in a
       cell alone (n/psd.5a, 0.175 um).
   * - VPWR rail
     - met1 3.83 to 4.31, li1 3.95 to 4.19
     - Centred on the upper edge, as in the section Rails.
   * - HVI
     - -0.50 to 4.57
     - HVI covers the full width and reaches 0.50 um past the bottom and top
       edges, 0.30 um further than the nwell at the top, so that every nwell
       lies inside HVI in a cell alone (hvnwell.9). The HVI of abutted and
       mirrored rows overlaps into one region.

The N to P gap, from the N band's top to the P band's bottom, is 0.86 um, which
is hvdifftap.18 and hvdifftap.17 together. The nwell edge lies at 2.28 um and
the implant edge 0.20 um above it, at 2.48 um.

Side overhangs
--------------

Every layer that runs across a cell reaches past both of its sides by a fixed
overhang, the same in every cell, the tap cell included. Abutting cells draw the
same layers at the same heights, so the overhangs fall on their neighbours' own
shapes and merge with them. A cell alone, or the cell at the end of a row,
keeps every enclosure that its neighbours would otherwise give it. The kit's
own cells do the same with their nwell.

A diffusion may lie as close to its cell's side as half of hvdifftap.15a
(0.16 um), so that two abutting cells keep that spacing. The inverter's
diffusion lies 0.165 um from each side. Each overhang is chosen so that
such a diffusion keeps its enclosure with the neighbour gone.

.. list-table:: Side overhangs (um)
   :header-rows: 1
   :widths: 18 12 70

   * - Layer
     - Past each side
     - Derivation
   * - nwell
     - 0.25
     - Encloses P diffusion 0.16 um from the side by 0.41 um (hvdifftap.17,
       0.38 um). A one-site fill alone draws nwell 0.98 um wide (nwell.1,
       0.89 um).
   * - HVNTM
     - 0.25
     - Encloses N diffusion at the side by 0.41 um (hvntm.3, 0.235 um). A
       one-site fill alone draws HVNTM 0.98 um wide (hvntm.1, 0.75 um).
   * - nsdm and psdm
     - 0.25
     - Enclose diffusion at the side by 0.41 um (n/psd.5a, 0.175 um). The
       overhang stays 0.065 um clear of the tap cell's N tap nsdm, which
       stands 0.315 um in from the tap cell's sides (section Tap cell).
   * - HVI
     - 0.30
     - Encloses diffusion at the side by 0.46 um (hvdifftap.22, 0.23 um) and
       reaches 0.05 um past the nwell, so that the nwell lies inside HVI
       (hvnwell.9).

The overhangs are not part of the LEF. The cell's size there is its outline,
and the LEF's VPB is the nwell inside it.

Devices in the bands
--------------------

An NMOS is drawn from the bottom of the N band upward, and a PMOS from the top
of the P band downward. A device narrower than its band leaves the rest of the
band empty, on the side of the gap. One finger can therefore be at most
0.865 um wide in the N band and 1.06 um wide in the P band, so W_N + W_P is at
most 1.925 um a finger. Wider devices use fingers. The fingers of one diffusion
may differ in W, each drawn from the band's edge to its own width, and the
diffusion then steps between them, as the Cells document describes in its
section DCVSL layout.

Every gate that needs a contact takes it in the gate contact row, where a poly
column that crosses the gap carries a licon, its npc and an li1 pad. The gap
holds one such row, so a column carries at most one gate contact.

Pins
----

Signal pins are drawn on li1. A router reaches a pin with an mcon, so the pin
has to cover the mcon with the li1 enclosure ct.4 (0.02 um), which takes
0.105 um of li1 either side of the mcon's centre. The template asks that each
pin cover such an mcon on one of the vertical li1 tracks, and that it be
reachable in this way from at least two free met1 tracks. The wiring of the
cell generators widens a pin over its nearest li1 track and stretches it toward
the middle of the row until it spans two free met1 tracks. The inverter's input
A, on its gate contact, thus reaches from 1.56 to 2.415 um and spans the tracks
at 1.665 and 2.035 um.

Bulk ports
----------

Every cell has the bulk ports VPB and VNB besides VPWR and VGND. VPB is the
nwell, labelled on the nwell layer (64/5) at the middle of the cell's nwell. VNB
is the substrate, labelled on the pwell label layer (64/59) between the psdm
strip and the N band. The LEF gives VPB as the nwell inside the cell outline and
VNB as the rest of the outline. Only the tap cell ties the wells to the rails.
No logic or fill cell has a tap.

Tap cell
--------

The tap cell, ``etchloop_hv__tap_1``, is three sites wide (1.44 um). Its LEF
class is CORE WELLTAP, and it is the tap that sign-off places beside each row
cell. It draws the rails, the psdm strip along VGND, the nsdm below the implant
edge, the HVNTM strip and the side overhangs of every other cell, and the
following.

.. list-table:: Tap cell (um)
   :header-rows: 1
   :widths: 22 28 50

   * - Item
     - Extent
     - Derivation
   * - P tap
     - x 0.49 to 0.95, y 0.175 to 0.465
     - In the psdm strip along VGND, below the HVNTM strip, as in the
       vertical plan. One licon, strapped on li1 to the VGND rail, ties VNB to
       VGND. The tap stands 1.815 um from the nwell edge (hvdifftap.20,
       0.48 um).
   * - N tap
     - x 0.49 to 0.95, y 2.66 to 3.465
     - The lower edge is the nwell edge plus hvdifftap.19 (0.38 um), the upper
       edge lies n/psd.5b (0.175 um) below the psdm along VPWR. Two licons,
       strapped on li1 to the VPWR rail, tie VPB to VPWR.
   * - nsdm of the N tap
     - x 0.315 to 1.125, y 2.48 to 3.64
     - The N tap grown by n/psd.5b (0.175 um), joined below to the nsdm of
       the row.
   * - psdm beside the N tap
     - x -0.25 to 0.315 and 1.125 to 1.69, y 2.48 to 3.64
     - Fills the rest of the width above the implant edge, as in every other
       cell, and joins the psdm along VPWR. Alone it is 0.565 um wide with its
       overhang (n/psd.1, 0.43 um). Two abutting tap cells join their sides
       into psdm 0.63 um wide between their N tap nsdm (n/psd.2, 0.43 um).
   * - psdm along VPWR
     - y 3.64 to 4.07
     - One implant width, n/psd.1 (0.43 um), so that the psdm along VPWR runs
       whole through the tap cell.

Both taps are 0.46 um wide, a licon of 0.17 um with 0.145 um of tap on either
side (licon.7, 0.14 um), centred in the cell. They lie wholly inside the tap
cell and clear of the bands of the rows above and below. Because the psdm along
VPWR is unbroken in every cell, the psdm of a row mirrored about VPWR joins it
across the rail at any horizontal offset.

The psdm beside the N tap is what a neighbour's P band meets at the shared
side. A P diffusion 0.165 um from its own side, as the inverter's is, is
enclosed by psdm by at least 0.48 um there (n/psd.5a, 0.175 um), and
``tests/test_cells.py`` asserts the enclosure for every logic cell beside the
tap cell, as drawn and mirrored.

Cells alone
-----------

With the side overhangs, every cell alone meets the drawn values of the rule
table at its sides. A one-site fill alone draws nwell and HVNTM 0.98 um wide
and HVI 1.08 um wide. ``tests/test_template.py`` asserts the template's edges,
the overhangs and the tap cell's implants against the drawn values.

Test layouts
------------

``python3 -m etchloop.arrays`` places the built cells into four test layouts,
each a flat GDS in ``build/tests``. Each row is placed either as drawn or flipped
upside down in its place, and rows stack upward, so the rows of a layout meet
mirrored about a shared rail. The cells' own labels are dropped, and each rail
line is labelled once on met1. Every VGND line is the net VGND, since the P
taps join them through the substrate, and each VPWR line is a net of its own,
named ``VPWR_`` and the number of the line, counted from 0 at the bottom. The
same module writes a schematic of each layout into ``build/tests``, from each
cell's topology and ``cells/sizes.toml``, with the supplies of its row.

.. list-table:: Test layouts, rows numbered from the bottom and cells listed from the left
   :header-rows: 1
   :widths: 30 6 12 52

   * - Layout
     - Row
     - Placed
     - Cells
   * - ``etchloop_hv__test_mirror_vgnd``
     - 1
     - flipped
     - tap, inv_1, tie_1, fill_2, inv_1, dand2_1, dxor2_1, tap
   * -
     - 2
     - as drawn
     - tap, tie_1, dxor2_1, inv_1, fill_1, dand2_1, inv_1, tap
   * - ``etchloop_hv__test_mirror_vpwr``
     - 1
     - as drawn
     - tap, inv_1, tie_1, fill_2, inv_1, dand2_1, dxor2_1, tap
   * -
     - 2
     - flipped
     - tap, tie_1, dxor2_1, inv_1, fill_1, dand2_1, inv_1, tap
   * - ``etchloop_hv__test_tap_above_below``
     - 1
     - as drawn
     - tap, inv_1, fill_1, tap, fill_1, tie_1, inv_1, tap
   * -
     - 2
     - flipped
     - tap, tap, inv_1, tap, tie_1, inv_1, tap, tap
   * -
     - 3
     - as drawn
     - tap, inv_1, tap, fill_2, tie_1, tap, inv_1, tap
   * - ``etchloop_hv__test_fill_between``
     - 1
     - as drawn
     - tap, inv_1, fill_1, tie_1, fill_2, inv_1, fill_4, tie_1,
       fill_8, inv_1, tap

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Layout
     - Case
   * - ``etchloop_hv__test_mirror_vgnd``
     - Two rows mirrored about VGND, with cells at different offsets, the
       DCVSL cells among them.
   * - ``etchloop_hv__test_mirror_vpwr``
     - Two rows mirrored about VPWR, with cells at different offsets, the
       DCVSL cells among them.
   * - ``etchloop_hv__test_tap_above_below``
     - The tap cell above and below logic cells, across VPWR between
       rows 1 and 2 and across VGND between rows 2 and 3, and tap
       cells side by side.
   * - ``etchloop_hv__test_fill_between``
     - Every fill width between logic cells.

Each cell alone is covered by sign-off's own drc, which places a row cell
between tap cells. Sign-off's abutment check places every pair of row cells side
by side in every flip, and above and below it sets each cell against itself and
a sample of the others. The test layouts add fixed cases of several rows.

The same module builds a fifth layout for the project's own decks, the
abutment array ``etchloop_hv__test_abutment``. Every cell of the library, the tap
cell and the fills included, takes part as drawn and mirrored left to right,
which makes 18 placed forms and 324 ordered pairs of them. The array places
one walk in which each of these pairs stands side by side exactly once. The
walk is cut into four rows of about equal width, and each row repeats the last
cell of the row before it, so no pair is lost at a cut. Fills pad the rows to
the widest, and a tap cell closes each row at both ends. The rows alternate as
drawn and flipped from the bottom, so they meet mirrored about VPWR, VGND and
VPWR again. ``tests/test_arrays.py`` asserts that every ordered pair occurs in
every form, and that the placed cells abut without gap or overlap in their
orientation. The array has a schematic like the other layouts but is not part
of ``signoff/testrows.toml``.

The test layouts are judged by
``signoff run signoff/testrows.toml --only drc,lvs``, which ``make testrows``
runs after building the cells and the layouts, and which ``make check``
includes. The configuration lists the four layouts as cells
that are not row cells, each with its rail ports. Sign-off's drc judges each
layout as a whole with Magic's rules and the kit's KLayout deck, and its LVS
matches each layout against its schematic. ``make check-full-deck`` runs the
kit's full KLayout deck with its front-end rules switched on over every cell
alone, the four test layouts and the abutment array (the Rule table document,
section Running the full deck). ``make check-margins`` runs the project's margin
deck over the same layouts, which holds them to the drawn values of the rule
table (the Rule table document, section Margin deck).

Departures from the architecture's proposal
-------------------------------------------

The architecture, section Row template, proposed an HVNTM strip from y = 0 in
every logic and fill cell, and a tap cell with no HVNTM that leaves a window
around its P tap. That template failed sign-off's abutment check. Runs of
``signoff run signoff/etchloop.toml --only abutment`` on this project's first
layouts showed three failures. A one-site fill between two tap cells left an
HVNTM piece 0.48 um wide, against hvntm.1 (0.7 um). Tap windows in rows
mirrored about VGND at an offset left HVNTM and implant necks 0.48 um wide,
which broke hvntm.1 and the nsdm and psdm width and spacing rules. Magic's
generated HVNTM bridged the N diffusions of mirrored rows diagonally across a
tap window and left a piece 0.55 um wide, which broke hvntm.1 again.

No two-site tap cell with an HVNTM window can serve both a fill_1 between two
tap cells and two tap cells that abut. A fill_1 between two tap cells keeps
only its own strip, 0.48 um wide, unless the tap cells carry strip beside their
windows. Two abutting tap cells then join two such side pieces into one, which
needs 0.375 um from each, and a window of at least 0.75 um in a cell 0.96 um
wide leaves too little room for that.

The template therefore runs one HVNTM strip through every cell, the tap cell
included. The strip starts above a psdm strip along VGND, in which the P tap
sits, and the N band starts at 0.935 um. The strips of rows mirrored about VGND
then stand 1.40 um apart (hvntm.2), and Magic's generated HVNTM does not bridge
across VGND. The cost is device height. W_N + W_P of one finger is at most
1.925 um, against about 2.2 um in the architecture's proposal.

The fix of the design review's finding 3 moves with this change. The
architecture asked for the P tap at least 0.185 um plus margin above y = 0, for
hvntm.6a against a strip that started there. No HVNTM now lies below the P tap.
It sits 0.175 um above VGND, and hvntm.6a holds between its top and the HVNTM
strip above it.

The architecture also expected an N to P gap of about 1.2 um, unless the
template staggered gate contact columns, because a column that holds both an
input-gate and a load-gate contact needs about 1.18 um. The template's gap is
0.86 um and holds a single gate contact row, so such contacts go into separate
columns.

The architecture's tap policy gives the tap cell two sites (0.96 um). The tap
cell is three sites wide, because two sites cannot keep psdm beside the N tap.
The N tap's nsdm is at least 0.64 um wide, a licon (0.17 um) with licon.5a
(0.06 um) and n/psd.5b (0.175 um) on each side, which leaves at most 0.16 um
of psdm at each side of a two-site cell. Two abutting tap cells would join
these into psdm 0.32 um wide between two nsdm shapes, short of n/psd.1 and
n/psd.2 (0.43 um drawn, 0.38 um kit). Without that psdm, the nsdm of the N tap
met the tap cell's sides, and the inverter's P diffusion beside it was enclosed
by psdm by only 0.165 um against n/psd.5a (0.175 um drawn). Three sites leave
0.315 um at each side, 0.63 um between abutting tap cells. The cost is one site
a tap, about 2% of a row with taps 24 um apart.
