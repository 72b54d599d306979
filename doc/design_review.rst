Design review findings
======================

The etchloop architecture was examined in a design review before any design
work, in a second review, in the design review's second round after the
first cells had landed, and in a third round after the DCVSL cells and their
Liberty files had landed. This document keeps the project's own
record of each finding. It gives the failing case, the severity, the fix in the
design or the reason why there is none yet, and the test or run that covers it
now. A finding that nothing covers yet says so. The open items named here are
rows of ``signoff/pending``.

Design review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 32 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An nwell that runs past the top edge while HVI stops at the outline
       lies partly outside HVI, so every cell alone fails hvnwell.9.
     - high
     - HVI covers the full width and reaches 0.50 um past the top and bottom
       edges, 0.30 um further than the nwell (the Row template document,
       section Vertical plan).
     - Sign-off's drc on every cell, and the drc of the test layouts
       (``make testrows``).
   * - 2
     - The HVNTM strips of rows mirrored about VGND stand 0.23 um apart,
       against hvntm.2 (0.7 um).
     - high
     - Changed from the review's fix. One HVNTM strip runs through every cell,
       the tap cell included, from 0.70 to 2.035 um, above a psdm strip along
       VGND, so mirrored strips stand 1.40 um apart. The review's own fix failed
       sign-off's abutment check, as the Row template document, section
       Departures from the architecture's proposal, explains.
     - Sign-off's abutment check, and the drc and LVS of the test layouts
       mirrored about VGND and VPWR.
   * - 3
     - A P tap centred on VGND comes too close to the mirrored row's NMOS band
       (difftap.3 and hvdifftap.15b).
     - high
     - Both taps lie wholly inside the tap cell. The P tap sits in the psdm
       strip 0.175 um above VGND, below the HVNTM strip, and the N tap in nsdm
       above the nwell edge.
     - Sign-off's abutment check, and the drc and LVS of the test layout with
       the tap cell above and below logic cells, and sign-off's routed check,
       whose DRC of the release 1 block holds 41 tap cells beside logic and
       fill cells in rows mirrored about both rails (the Release 1 block
       document).
   * - 4
     - Parallel sizing workers that share the GDS, schematic and netlist
       paths can score one candidate on another's netlist.
     - medium
     - The sizing loop, ``etchloop.sizing``, draws and extracts every
       candidate in a run folder of its own under ``build/sizing``, laid out
       as a project root and named by the candidate's widths, and matches
       each extracted device to its topology device and the candidate's own
       sizes to 1 nm before it simulates it. ``cells/sizes.toml`` is written
       once, from the choice.
     - ``tests/test_sizing.py`` prepares two candidates of dxor2_1 at once in
       two processes and checks each netlist against its own sizes and
       against the other's, which must fail.
   * - 5
     - A device check whose reference comes from the PCell misses a W one
       grid step off, and LVS's 1% misses it above 0.5 um.
     - high
     - The device check, ``etchloop.checks.devices``, takes type, W and L from
       each cell's topology and ``cells/sizes.toml`` and matches them to 1 nm.
       The manifest only names the fingers.
     - The device check, ``make check-devices``, with its tests in
       ``tests/test_devices.py``, and the planted fault
       ``tests/faults/pcell_width_step.patch``, which sign-off's faults check
       builds with ``make cells`` and requires ``make check-devices`` to fail on.
       That build draws the committed sizes and never runs the sizing loop.
       When the loop keeps no candidate it fails and names the best ratio
       margin that it found, which a test in ``tests/test_sizing.py`` holds.
   * - 6
     - OpenROAD's ``tapcell -distance`` is a half pitch in interior rows, so a
       wrong value leaves diffusion about 24 um from its nearest tap.
     - high
     - The block flow, ``block/flow.tcl``, runs ``tapcell -distance 12`` with
       the tap cell as end cap, and the tap distance check,
       ``etchloop.checks.taps``, asserts that every diffusion of the placed
       and the routed DEF lies within 12 um of a tap of its well.
     - The tap distance check in ``make check-block``, which finds the
       farthest diffusion of the release 1 block 5.778 um from a tap, and its
       tests in ``tests/test_taps.py``, whose DEF cases at 12.005 um fail for
       each well and at 12.000 um pass. Sign-off's routed check runs the DRC
       of the whole block.
   * - 7
     - CI overruns its 60 minutes, because ngspice spends 6 to 7 s loading a
       corner for each short transient.
     - high
     - Each deck batches the runs of one cell or candidate and corner in one
       ngspice process, as ``etchloop.spice`` and the corner test do now. The
       full sizing grid runs outside CI (``make size``). CI's
       ``make check-sizing`` re-simulates each committed choice with its grid
       neighbours, all of a cell's candidates and its kit cells in one
       ngspice process a corner.
     - CI's log of each step's minutes, which the Makefile's ``check`` target
       prints. The log is not compared with the budget automatically.
   * - 8
     - A ratio corner chosen on one device misses that stacked trees have
       their least ratio at 3.0 V, not 3.6 V.
     - medium
     - The fs corner is at 125 C and 3.0 V, and the ratio rows of the locked
       limits sweep -40 C and 125 C and 3.0 V and 3.6 V.
     - The ratio bench (the Benches document, section Ratio bench), which
       sign-off runs on the extracted DCVSL cells at tt, ss and fs, each at
       -40 and 125 C and 3.0 and 3.6 V, against the locked rows dand2_ratio
       and dxor2_ratio. Both cells are least at fs, 125 C and 3.0 V, with
       2.2768. The bench prints the unit currents in every run,
       ``tests/test_corners.py`` repeats them, and ``tests/test_ratio.py``
       compares the margin with a DC run of the same devices written in the
       test. The sizing loop takes every candidate's margin from the same
       bench's code at the same four points.
   * - 9
     - The N to P gap used the thin-oxide 0.34 um where the kit's full
       KLayout deck asks 0.43 um (hvdifftap.18 and hvdifftap.24).
     - medium
     - ``etchloop/rules.toml`` takes the largest value that the kit's sources
       give, and ``etchloop.rules`` refuses a table that does not. The N band
       stands 0.48 um from the nwell edge.
     - ``tests/test_rules.py``, and ``tests/test_template.py``, which asserts
       the template against the drawn values. The margin deck checks
       hvdifftap.18 and hvdifftap.24 at 0.48 um on every cell alone, the test
       layouts and the abutment array (the Rule table document, section Margin
       deck). The kit's full deck, which ships with its front-end checks
       switched off, runs in a copy with them on, and reported no hvdifftap.18
       or .24 on the cells alone, the test layouts or the abutment array (the
       Rule table document, section Running the full deck).
   * - 10
     - A two-device tie settles with HI at 0 V and LO at VDD once a pull
       toward the other rail is connected during power-up.
     - medium
     - The four-device tie, in which diode-connected devices hold the drivers'
       gates. drive_hi is two fingers of 0.65 um, 1.3 um in all.
     - The tie bench (the Benches document, section Tie bench), which
       sign-off runs on the extracted tie cell at every corner against the
       locked rows tie_hi and tie_lo. HI drops by at most 82.3 mV and LO
       rises by at most 54.2 mV. ``tests/test_tie.py`` runs the same bench on
       a two-device tie in ``tests/cases/tie`` and shows it latching the wrong
       way at every corner, with a ramp of 1 ns, 1 us and 10 us.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - Case
     - Failing case
     - Rule or fix
     - Covered by
   * - 1
     - A DCVSL output's Liberty delay ignores the load on the other output,
       although an unbuffered output rises only after the other has fallen.
     - Each output is buffered by a static inverter of inv_1's size (the
       architecture, section DCVSL output stage), so an output's delay
       depends on its own load. Liberty is to characterise each output with
       its partner unloaded, its slowest case.
     - The outputs bench (the Benches document), whose rows
       dand2_partner_load and dxor2_partner_load hold the spread of each
       output's delay into 10 fF between a partner at 0 fF and at 383 fF to
       5% at tt, ss and fs. The largest spread is 2.65%. On the
       characterised tables, ``tests/test_second_opinions.py`` simulates one
       table point of each output at tt, ss and fs with the partner at its
       max_capacitance. Every delay lies within 5% of the table, but every
       rising delay is 0.1 to 0.5 ps slower than with the partner free, and
       so slower than the table (the Characterisation document, section
       Second opinions). Those cases are strict xfails, and
       ``characterisation:other_output_load`` stays open.
   * - 2
     - Nothing requires the cells to beat the kit's own cells on area, delay
       and energy.
     - Each compared cell has two sign-off rows for each of its area, delay
       and energy ratios against its kit equivalent, measured on one bench
       (design review finding 17). The sizing loop is to take the kit's
       figures as its scores.
     - Partly. The same-bench comparison, ``etchloop.compare``, simulates the
       extracted cells beside the kit's published netlists at tt and ss, and
       sign-off's command bench ``samebench`` prints the ratios in the loop's
       form. The sizing loop chose the present sizes against those ratios
       (the Sizing loop document). In the chain, inv_1 now beats the kit's
       energy at 0.997 and is 1.43 times its delay, dand2_1 is 2.37 and 2.27
       times, and dxor2_1 1.50 and 1.51 times. On area dxor2_1 beats the kit
       with 0.95 and inv_1 ties it, while dand2_1 and tie_1 are 1.25 and 1.40
       times. Every miss is a row of ``signoff/pending`` with its ratio (the
       Comparison with the kit's cells document, written by ``make compare``
       at 8f885c2).
   * - 3
     - A block that feeds a DCVSL cell a pair that is not complementary, a
       rail swapped or tied, still passes a logic simulation if the cell's
       model reads only the true inputs.
     - The Verilog model drives both outputs to x whenever a settled pair is
       not complementary. The block flow is to check that every DCVSL input
       pair of the routed netlist is complementary.
     - The model part, by ``tests/test_verilog.py``, which simulates each
       DCVSL model in Icarus Verilog over every legal vector and with each
       pair held equal at either level, with and without its specify delays. Sign-off's logic check runs the
       transistors against the same models at tt, ss and fs with the legal
       pairs. The block's pair check, ``etchloop.checks.pairs``, finds all 46
       DCVSL input pairs of the routed release 1 block complementary, and the
       block logic check runs the routed netlist against a behavioural model
       over all 65,536 input vectors with no x on any output. A committed
       netlist with one miswired pair, ``tests/cases/block/miswired.v``,
       fails the logic check in ``tests/test_blocklogic.py``.
   * - 4
     - Release 2's characterisation, with one load a transient, leaves no
       room in CI's 60 minutes.
     - Each transient carries the seven load points of one input slew as
       seven copies of the extracted cell on one source, and the
       characteriser logs its time a table point and a corner.
     - The Characterisation document, section Budget. The budget's release 2
       row for characterisation is now 22 minutes, counted from measured
       events. Two CI runs with the present characteriser project release 2
       to at least 16.7 and 20.4 min, and as the release 2 cells are larger
       the budget is not shown to hold, listed as
       ``characterisation:release2_budget``. The grid and the side states are
       kept.

Design review, second round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 32 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Release 2 characterisation at one load a transient overruns CI's
       60 minutes.
     - high
     - Each transient carries the seven load points of one input slew, and
       the characteriser logs its time a point.
     - The characteriser's log of its time a table point and a corner, and
       the projection in the Characterisation document, section Budget, which
       finds from two CI runs that release 2's characterisation takes at least
       16.7 and 20.4 min against the 22 of the re-counted budget, listed as
       ``characterisation:release2_budget``.
   * - 12
     - The block's pair check accepted only two forms of a complementary
       pair, so the release 1 block itself would fail it.
     - medium
     - A pair is complementary in any of the five forms that the
       architecture lists, section DCVSL output stage.
     - The pair check, ``etchloop.checks.pairs``, in ``make check-block``,
       which accepts the release 1 block by forms 1, 2 and 3, and its tests
       in ``tests/test_pairs.py``, with one accepted and one rejected netlist
       of each of the five forms.
   * - 13
     - An output's falling edge is slowest with its partner unloaded, through
       the partner inverter's gate to drain capacitance.
     - medium
     - Every output is characterised with its partner unloaded, and a test
       bounds the spread from 0 fF to max_capacitance on the partner to 5%.
     - The outputs bench rows dand2_partner_load and dxor2_partner_load, at
       tt, ss and fs on the extracted cells. Every falling edge is slower
       with the partner unloaded, by at most 2.65%, and every rising edge
       agrees within 1 ps. ``tests/test_second_opinions.py`` holds one table
       point of each output to 5% with the partner at max_capacitance, and
       finds the rising edges slower than the table by under 0.6%, listed as
       ``characterisation:other_output_load``.

The second round also changed the plan in two ways that the table does not
number. Every cell gets a side overhang of nwell, HVI and HVNTM, and the kit's
full deck runs with its front-end rules switched on. The Row template document,
section Side overhangs, gives the overhangs, which the implants share, and
``make check-full-deck`` runs the switched copy of the full deck on every cell
alone, the test layouts and the abutment array (the Rule table document,
section Running the full deck). The reviewer noted that the full deck's
hvntm.3 selects P+ diffusion in the nwell and that its hvntm.4 to .6a skip
shapes inside HVI, so that nothing the kit runs checks the HVNTM strip's
enclosure of the N band. The project's margin deck checks hvntm.3 to .6a on HV
N+ and P+ diffusion inside HVI at 0.235 um, on the same layouts, with
``make check-margins`` (the Rule table document, section Margin deck). Both
decks were clean in the CI run of commit bb73643.

Design review, third round
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 32 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Kit figures taken from the kit's Liberty files beside etchloop's from
       ngspice carry a bias that differs by cell, so a slower cell can score
       below 1.
     - high
     - The sign-off rows and the loop take the kit's figures from its
       published netlists, simulated in the same ngspice runs as the etchloop
       cells. The Liberty comparisons go to the report alone, with the bias
       of each compared kit cell and corner beside them.
     - The same-bench comparison, ``etchloop.compare``, and its tests in
       ``tests/test_compare.py``, whose second opinions run the kit's inv_1
       and the extracted dand2_1 alone and agree with the bench within 0.3%.
       The section Bias of the kit's tables of the Comparison with the kit's
       cells document, written by ``make compare``, finds the kit's tables
       1.03 to 1.23 times ngspice on its netlists at tt and 1.11 to 1.42 times
       at ss.
   * - 15
     - A dand2_1 compared with and2_1 alone hides a NAND rail far slower than
       nand2_1.
     - high
     - Each output is compared with the kit cell that makes that rail, over
       the same arcs on both sides, and a cell's delay ratio is the larger of
       its two rails'.
     - ``etchloop.compare``, whose tests pick the worse rail in both orders,
       and the rows ``dand2_x_delay_kit`` and ``dand2_x_n_delay_kit`` and
       those of dxor2_1. The X_N rail of dand2_1 is 2.19 times nand2_1 in the
       chain, its X rail 1.33 times and2_1.
   * - 16
     - A choice rule that minimises the largest ratio trades a delay that
       beats the kit for 0.7% of energy.
     - high
     - The loop ranks by the number of figures that miss the kit, then by the
       largest missed ratio, then by the product (``etchloop.sizing``,
       ``rank_key``).
     - ``tests/test_sizing.py`` reads the committed table
       ``tests/cases/sizing/finding16.csv`` with P (0.95, 1.41, 1.25) and
       Q (1.39, 1.40, 1.25), and P wins with the table in either order. Other
       tests take each step of the rule with unequal values in both orders.
   * - 17
     - A row bounded by the kit's figure and listed in pending cannot stop a
       change that makes a cell worse.
     - high
     - Two rows a figure and cell from one command bench in the loop's form:
       one bounded by 1 and listed where it misses, one bounded by the
       committed figure plus 1% and never listed.
     - The 28 rows of the bench ``samebench`` in ``signoff/etchloop.toml``.
       Eleven rows bounded by 1 are listed in ``signoff/pending`` with their
       ratios, and no row bounded by the committed figure is listed, so CI
       fails on a cell made worse by more than 1%. The ratchets moved with the
       sizing loop's choice to its figures plus 1%. The loop's rule traded
       delay for energy, so the delay ratchets of all three cells rose (inv_1
       from 1.3397 to 1.4422, dand2_1 from 2.2100 to 2.3896, dxor2_1 from
       1.4994 to 1.5178) while their energy ratchets fell (1.1166 to 1.0070,
       3.0290 to 2.2882, 2.2222 to 1.5257). dxor2_1's area ratchet rose from
       0.9182 to 0.9642, as its unequal tree levels take a 21st site.
   * - 18
     - Budget rows that were guessed rather than counted overrun CI's
       60 minutes at release 2.
     - high
     - The rows are counted from measured events, and CI's log gives each
       step's minutes.
     - The Makefile's ``check`` target prints each step's minutes and the
       block's minutes against its row of 6, which took 24 s in the CI run
       of commit 0d592ea. The characterisation logs of two CI runs project
       release 2 to at least 16.7 and 20.4 of its 22 minutes (the
       Characterisation document, section Budget), listed as
       ``characterisation:release2_budget``. The sizing re-check,
       ``make check-sizing``, prints its minutes against its row of 6. It took
       3.1 minutes with 2 workers pinned to two cores at 8f885c2, and
       3 min 38 s in the CI run of cb85d31. The full grid of ``make size``
       took 38.8 minutes with 7 workers on 8 cores.
