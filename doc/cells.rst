Cells
=====

This document describes the cells of the ``etchloop_hv`` library that are built
so far. They are the release 1 central cells other than the two DCVSL cells,
namely the static inverter, the tie cell, the tap cell and four fill cells.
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
asserts both for every pin. The LEF class is CORE for the inverter and the tie
cell, CORE WELLTAP for the tap cell and CORE SPACER for the fill cells.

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
   * - ``etchloop_hv__inv_1``
     - 3
     - 1.44
     - 5.8608
   * - ``etchloop_hv__tie_1``
     - 7
     - 3.36
     - 13.6752
   * - ``etchloop_hv__tap_1``
     - 2
     - 0.96
     - 3.9072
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

Sign-off measures the area of each cell as the figure ``CELL.area_um2``. The
inverter takes three sites, as the kit's own thick-oxide ``inv_1`` does, whose
Liberty area is 5.86 um2.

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
   * - ``inv_1``
     - n
     - nfet
     - n
     - 0.75
     - 0.5
     - 1
     - Y, A, VGND
     - VNB
   * - ``inv_1``
     - p
     - pfet
     - p
     - 1.05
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
tie bench that measures this, from a supply ramp with the pulls connected, is
not written yet, so the drop of HI and the rise of LO are not measured.

Tap and fill cells
~~~~~~~~~~~~~~~~~~

The tap cell holds a P tap in the psdm strip along VGND and an N tap in nsdm
above the nwell edge, each strapped on li1 to its rail. It is the only
cell that ties the wells. Its layout is given in the Row template document,
section Tap cell.

A fill cell draws only the template, which gives it the rails, the wells, the
implants, HVI, HVNTM, the bulk labels and the boundary.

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
     - ``etchloop.views``, from the cell's function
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
committed views equal freshly built ones. No Liberty file exists yet, so the
Verilog models carry no specify delays.

Cells not built yet
-------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cell
     - Release and function
   * - ``etchloop_hv__dand2_1``
     - release 1, DCVSL AND2 and NAND2
   * - ``etchloop_hv__dxor2_1``
     - release 1, DCVSL XOR2 and XNOR2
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
