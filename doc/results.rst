Comparison with the kit's cells
===============================

This document is written by ``python -m etchloop.results``, run as ``make compare`` at commit 8f885c2, from the
sections that the same-bench, Liberty and block comparisons write into
``build/``. Do not edit it by hand.

Each etchloop cell is compared with the kit's thick-oxide cells that do the
same job. A DCVSL output is compared with the kit cell that makes that rail,
and a DCVSL cell's energy and area with the sum of the kit cells that make
both rails. The same-bench comparison is the one that the sign-off rows and
the sizing loop read. The Liberty and block comparisons show the libraries
as a user sees them, and carry the bias of the kit's own characterisation,
which the section on that bias gives for every compared kit cell.


Same-bench comparison
---------------------

Each compared cell and the kit's cells that make its rails are simulated side
by side in one ngspice process a corner, at tt (the tt section, 3.3 V, 25 C)
and ss (the ss section, 3.0 V, 100 C). Both sides have the same thresholds,
delays at 50% of VDD and slews from 20% to 80%, and the same input, a straight
ramp that takes 0.2 ns from 20% to 80%. The etchloop cells are the netlists
that ``signoff extract`` writes from their layouts. The kit's cells are its
published SPICE netlists, which the project keeps with its test fixtures. Those
netlists carry no wiring, so the kit's figures are its pre-layout ones and
never flatter etchloop, whose figures come from its extracted layouts.

The datasheet point drives each cell alone, with 10 fF on each output. The
chain is six equal stages, each driving the next one's inputs and 2 fF of wire
on every output, and the fourth stage is measured. In a DCVSL chain both rails
of a pair go to the next stage's pair, and each output is timed from the input
of the pair that it follows, the edge that moves it. The other pair is held at
the levels below, on both sides alike.

.. list-table:: Compared cells and arcs
   :header-rows: 1
   :widths: 20 44 36

   * - Cell
     - Switching input and held input
     - Kit cells
   * - ``inv_1``
     - A
     - ``inv_1`` for Y
   * - ``dand2_1``
     - A with B at 1; B with A at 1
     - ``and2_1`` for X, ``nand2_1`` for X_N
   * - ``dxor2_1``
     - A with B at 0; A with B at 1; B with A at 0; B with A at 1
     - ``xor2_1`` for X, ``xnor2_1`` for X_N

A rail's delay is the mean of its rise and fall over these arcs. Energy is the
charge drawn from the measured cell's own supply over one rise and one fall of
each output, less its leakage over the same time, times VDD, and a cell's
energy is its mean over the arcs. The leakage is the supply current of an
operating point in the state that follows each edge. A DCVSL cell's energy and
area are set against the sum of the two kit cells that make its rails, and the
tie cell's area against ``conb_1``. Area is the width in each LEF's SIZE times
4.07 um. A ratio is etchloop's figure over the kit's, so a ratio below 1 beats
the kit.

Ratios in the loop's form
~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing loop and the sign-off rows score the chain. Each delay and energy
ratio is the geometric mean of its tt and ss ratios, and a DCVSL cell's delay
ratio is that of its slower rail.

.. list-table:: Chain, etchloop over kit, geometric mean of tt and ss (``python -m etchloop.compare --workers 2 --rst build/compare/samebench.rst --commit 8f885c2`` at commit 8f885c2)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell
     - Delay
     - Y or X rail
     - X_N rail
     - Energy
     - Area
   * - ``inv_1``
     - 1.4278
     - 1.4278
     -
     - 0.9970
     - 1.0000
   * - ``dand2_1``
     - 2.3659
     - 1.3782
     - 2.3659
     - 2.2654
     - 1.2500
   * - ``dxor2_1``
     - 1.5026
     - 1.3677
     - 1.5026
     - 1.5104
     - 0.9545
   * - ``tie_1``
     -
     -
     -
     -
     - 1.4000

.. list-table:: Datasheet point, etchloop over kit, geometric mean of tt and ss (``python -m etchloop.compare --workers 2 --rst build/compare/samebench.rst --commit 8f885c2`` at commit 8f885c2)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Cell
     - Delay
     - Y or X rail
     - X_N rail
     - Energy
     - Area
   * - ``inv_1``
     - 1.2955
     - 1.2955
     -
     - 1.0292
     - 1.0000
   * - ``dand2_1``
     - 2.5538
     - 1.5907
     - 2.5538
     - 1.6537
     - 1.2500
   * - ``dxor2_1``
     - 2.2779
     - 2.1096
     - 2.2779
     - 1.6087
     - 0.9545
   * - ``tie_1``
     -
     -
     -
     -
     - 1.4000

Figures at each corner
~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Chain, fourth stage, delay (``python -m etchloop.compare --workers 2 --rst build/compare/samebench.rst --commit 8f885c2`` at commit 8f885c2)
   :header-rows: 1
   :widths: 22 10 16 20 14 18

   * - Rail
     - Corner
     - etchloop (ps)
     - Kit rail
     - Kit (ps)
     - Ratio
   * - ``inv_1`` Y
     - tt
     - 109.7
     - ``inv_1`` Y
     - 78.1
     - 1.4048
   * - ``inv_1`` Y
     - ss
     - 156.7
     - ``inv_1`` Y
     - 108.0
     - 1.4512
   * - ``dand2_1`` X
     - tt
     - 268.8
     - ``and2_1`` X
     - 195.8
     - 1.3730
   * - ``dand2_1`` X
     - ss
     - 391.5
     - ``and2_1`` X
     - 283.0
     - 1.3835
   * - ``dand2_1`` X_N
     - tt
     - 254.6
     - ``nand2_1`` Y
     - 108.8
     - 2.3394
   * - ``dand2_1`` X_N
     - ss
     - 371.3
     - ``nand2_1`` Y
     - 155.2
     - 2.3927
   * - ``dxor2_1`` X
     - tt
     - 310.9
     - ``xor2_1`` X
     - 232.7
     - 1.3360
   * - ``dxor2_1`` X
     - ss
     - 459.6
     - ``xor2_1`` X
     - 328.3
     - 1.4002
   * - ``dxor2_1`` X_N
     - tt
     - 322.2
     - ``xnor2_1`` Y
     - 218.4
     - 1.4750
   * - ``dxor2_1`` X_N
     - ss
     - 476.0
     - ``xnor2_1`` Y
     - 311.0
     - 1.5308

.. list-table:: Chain, fourth stage, energy (``python -m etchloop.compare --workers 2 --rst build/compare/samebench.rst --commit 8f885c2`` at commit 8f885c2)
   :header-rows: 1
   :widths: 22 10 20 28 20

   * - Cell
     - Corner
     - etchloop (fJ)
     - Kit cells (fJ)
     - Ratio
   * - ``inv_1``
     - tt
     - 79.3
     - 80.0
     - 0.9911
   * - ``inv_1``
     - ss
     - 65.4
     - 65.2
     - 1.0030
   * - ``dand2_1``
     - tt
     - 450.6
     - 109.6 + 91.0
     - 2.2462
   * - ``dand2_1``
     - ss
     - 371.7
     - 88.6 + 74.1
     - 2.2849
   * - ``dxor2_1``
     - tt
     - 497.2
     - 166.4 + 164.7
     - 1.5018
   * - ``dxor2_1``
     - ss
     - 407.8
     - 134.9 + 133.5
     - 1.5191

.. list-table:: Datasheet point, delay (``python -m etchloop.compare --workers 2 --rst build/compare/samebench.rst --commit 8f885c2`` at commit 8f885c2)
   :header-rows: 1
   :widths: 22 10 16 20 14 18

   * - Rail
     - Corner
     - etchloop (ps)
     - Kit rail
     - Kit (ps)
     - Ratio
   * - ``inv_1`` Y
     - tt
     - 190.4
     - ``inv_1`` Y
     - 149.3
     - 1.2757
   * - ``inv_1`` Y
     - ss
     - 242.9
     - ``inv_1`` Y
     - 184.6
     - 1.3155
   * - ``dand2_1`` X
     - tt
     - 448.7
     - ``and2_1`` X
     - 287.5
     - 1.5609
   * - ``dand2_1`` X
     - ss
     - 635.2
     - ``and2_1`` X
     - 391.8
     - 1.6211
   * - ``dand2_1`` X_N
     - tt
     - 431.0
     - ``nand2_1`` Y
     - 176.2
     - 2.4460
   * - ``dand2_1`` X_N
     - ss
     - 609.9
     - ``nand2_1`` Y
     - 228.7
     - 2.6663
   * - ``dxor2_1`` X
     - tt
     - 525.5
     - ``xor2_1`` X
     - 256.3
     - 2.0507
   * - ``dxor2_1`` X
     - ss
     - 750.3
     - ``xor2_1`` X
     - 345.7
     - 2.1702
   * - ``dxor2_1`` X_N
     - tt
     - 535.9
     - ``xnor2_1`` Y
     - 241.6
     - 2.2181
   * - ``dxor2_1`` X_N
     - ss
     - 765.6
     - ``xnor2_1`` Y
     - 327.3
     - 2.3393

.. list-table:: Datasheet point, energy (``python -m etchloop.compare --workers 2 --rst build/compare/samebench.rst --commit 8f885c2`` at commit 8f885c2)
   :header-rows: 1
   :widths: 22 10 20 28 20

   * - Cell
     - Corner
     - etchloop (fJ)
     - Kit cells (fJ)
     - Ratio
   * - ``inv_1``
     - tt
     - 133.5
     - 130.8
     - 1.0208
   * - ``inv_1``
     - ss
     - 109.7
     - 105.8
     - 1.0376
   * - ``dand2_1``
     - tt
     - 529.8
     - 182.5 + 140.3
     - 1.6411
   * - ``dand2_1``
     - ss
     - 438.1
     - 148.4 + 114.5
     - 1.6663
   * - ``dxor2_1``
     - tt
     - 589.2
     - 183.9 + 184.1
     - 1.6009
   * - ``dxor2_1``
     - ss
     - 484.3
     - 150.0 + 149.6
     - 1.6165

.. list-table:: Area (``python -m etchloop.compare --workers 2 --rst build/compare/samebench.rst --commit 8f885c2`` at commit 8f885c2)
   :header-rows: 1
   :widths: 18 18 24 22 18

   * - Cell
     - etchloop (um2)
     - Kit cells
     - Kit (um2)
     - Ratio
   * - ``inv_1``
     - 5.8608
     - ``inv_1``
     - 5.8608
     - 1.0000
   * - ``dand2_1``
     - 29.3040
     - ``and2_1``, ``nand2_1``
     - 13.6752 + 9.7680
     - 1.2500
   * - ``dxor2_1``
     - 41.0256
     - ``xor2_1``, ``xnor2_1``
     - 21.4896 + 21.4896
     - 0.9545
   * - ``tie_1``
     - 13.6752
     - ``conb_1``
     - 9.7680
     - 1.4000

Liberty tables at the datasheet point
-------------------------------------

Each compared output's delay is read from both libraries' tables at an input
slew of 0.2 ns and a load of 10 fF, interpolated bilinearly between the four
nearest table points. An etchloop output is compared with the kit cell that
makes the same rail, as the mean over the same arcs on both sides, and an arc
is an input, the state of the other inputs in which the output follows it, and
the output's edge. The libraries are tt ``lib/etchloop_hv__tt_025C_3v30.lib``
and ``tests/fixtures/sky130_fd_sc_hvl/sky130_fd_sc_hvl__tt_025C_3v30.lib``, ss
``lib/etchloop_hv__ss_100C_3v00.lib`` and
``tests/fixtures/sky130_fd_sc_hvl/sky130_fd_sc_hvl__ss_100C_3v00.lib``. The
figures were made by ``make compare`` at commit 8f885c2.

.. list-table::
   :header-rows: 1

   * - Corner
     - etchloop output
     - Kit output
     - Arcs
     - etchloop (ps)
     - Kit (ps)
     - Ratio
   * - tt
     - inv_1 Y
     - inv_1 Y
     - 2
     - 187.0
     - 153.6
     - 1.22
   * - tt
     - dand2_1 X
     - and2_1 X
     - 4
     - 446.4
     - 336.3
     - 1.33
   * - tt
     - dand2_1 X_N
     - nand2_1 Y
     - 4
     - 431.3
     - 186.1
     - 2.32
   * - tt
     - dxor2_1 X
     - xor2_1 X
     - 8
     - 523.9
     - 296.2
     - 1.77
   * - tt
     - dxor2_1 X_N
     - xnor2_1 Y
     - 8
     - 534.0
     - 296.4
     - 1.80
   * - ss
     - inv_1 Y
     - inv_1 Y
     - 2
     - 241.4
     - 204.7
     - 1.18
   * - ss
     - dand2_1 X
     - and2_1 X
     - 4
     - 632.3
     - 556.0
     - 1.14
   * - ss
     - dand2_1 X_N
     - nand2_1 Y
     - 4
     - 611.5
     - 271.0
     - 2.26
   * - ss
     - dxor2_1 X
     - xor2_1 X
     - 8
     - 748.8
     - 444.0
     - 1.69
   * - ss
     - dxor2_1 X_N
     - xnor2_1 Y
     - 8
     - 763.6
     - 458.5
     - 1.67

The arcs one by one, made by ``make compare`` at commit 8f885c2:

.. list-table::
   :header-rows: 1

   * - Corner
     - etchloop output
     - Kit output
     - Input
     - Other inputs
     - Output edge
     - etchloop (ps)
     - Kit (ps)
     - Ratio
   * - tt
     - inv_1 Y
     - inv_1 Y
     - A
     - none
     - rise
     - 221.9
     - 153.3
     - 1.45
   * - tt
     - inv_1 Y
     - inv_1 Y
     - A
     - none
     - fall
     - 152.0
     - 153.9
     - 0.99
   * - tt
     - dand2_1 X
     - and2_1 X
     - A
     - B=1
     - rise
     - 416.1
     - 294.5
     - 1.41
   * - tt
     - dand2_1 X
     - and2_1 X
     - A
     - B=1
     - fall
     - 457.9
     - 368.0
     - 1.24
   * - tt
     - dand2_1 X
     - and2_1 X
     - B
     - A=1
     - rise
     - 404.9
     - 287.1
     - 1.41
   * - tt
     - dand2_1 X
     - and2_1 X
     - B
     - A=1
     - fall
     - 506.7
     - 395.8
     - 1.28
   * - tt
     - dand2_1 X_N
     - nand2_1 Y
     - A
     - B=1
     - rise
     - 331.9
     - 167.0
     - 1.99
   * - tt
     - dand2_1 X_N
     - nand2_1 Y
     - A
     - B=1
     - fall
     - 535.1
     - 205.5
     - 2.60
   * - tt
     - dand2_1 X_N
     - nand2_1 Y
     - B
     - A=1
     - rise
     - 332.8
     - 174.6
     - 1.91
   * - tt
     - dand2_1 X_N
     - nand2_1 Y
     - B
     - A=1
     - fall
     - 525.4
     - 197.1
     - 2.67
   * - tt
     - dxor2_1 X
     - xor2_1 X
     - A
     - B=0
     - rise
     - 448.9
     - 335.5
     - 1.34
   * - tt
     - dxor2_1 X
     - xor2_1 X
     - A
     - B=0
     - fall
     - 690.8
     - 338.3
     - 2.04
   * - tt
     - dxor2_1 X
     - xor2_1 X
     - A
     - B=1
     - rise
     - 446.9
     - 297.2
     - 1.50
   * - tt
     - dxor2_1 X
     - xor2_1 X
     - A
     - B=1
     - fall
     - 687.9
     - 227.6
     - 3.02
   * - tt
     - dxor2_1 X
     - xor2_1 X
     - B
     - A=0
     - rise
     - 407.5
     - 329.5
     - 1.24
   * - tt
     - dxor2_1 X
     - xor2_1 X
     - B
     - A=0
     - fall
     - 547.8
     - 330.7
     - 1.66
   * - tt
     - dxor2_1 X
     - xor2_1 X
     - B
     - A=1
     - rise
     - 410.1
     - 276.9
     - 1.48
   * - tt
     - dxor2_1 X
     - xor2_1 X
     - B
     - A=1
     - fall
     - 551.5
     - 234.1
     - 2.36
   * - tt
     - dxor2_1 X_N
     - xnor2_1 Y
     - A
     - B=0
     - rise
     - 459.4
     - 318.4
     - 1.44
   * - tt
     - dxor2_1 X_N
     - xnor2_1 Y
     - A
     - B=0
     - fall
     - 697.6
     - 248.2
     - 2.81
   * - tt
     - dxor2_1 X_N
     - xnor2_1 Y
     - A
     - B=1
     - rise
     - 460.9
     - 288.0
     - 1.60
   * - tt
     - dxor2_1 X_N
     - xnor2_1 Y
     - A
     - B=1
     - fall
     - 697.1
     - 348.5
     - 2.00
   * - tt
     - dxor2_1 X_N
     - xnor2_1 Y
     - B
     - A=0
     - rise
     - 417.5
     - 307.8
     - 1.36
   * - tt
     - dxor2_1 X_N
     - xnor2_1 Y
     - B
     - A=0
     - fall
     - 557.7
     - 224.1
     - 2.49
   * - tt
     - dxor2_1 X_N
     - xnor2_1 Y
     - B
     - A=1
     - rise
     - 418.6
     - 295.9
     - 1.41
   * - tt
     - dxor2_1 X_N
     - xnor2_1 Y
     - B
     - A=1
     - fall
     - 563.1
     - 339.8
     - 1.66
   * - ss
     - inv_1 Y
     - inv_1 Y
     - A
     - none
     - rise
     - 281.4
     - 193.0
     - 1.46
   * - ss
     - inv_1 Y
     - inv_1 Y
     - A
     - none
     - fall
     - 201.4
     - 216.3
     - 0.93
   * - ss
     - dand2_1 X
     - and2_1 X
     - A
     - B=1
     - rise
     - 581.3
     - 489.8
     - 1.19
   * - ss
     - dand2_1 X
     - and2_1 X
     - A
     - B=1
     - fall
     - 650.4
     - 593.7
     - 1.10
   * - ss
     - dand2_1 X
     - and2_1 X
     - B
     - A=1
     - rise
     - 578.7
     - 495.0
     - 1.17
   * - ss
     - dand2_1 X
     - and2_1 X
     - B
     - A=1
     - fall
     - 718.9
     - 645.3
     - 1.11
   * - ss
     - dand2_1 X_N
     - nand2_1 Y
     - A
     - B=1
     - rise
     - 451.8
     - 212.7
     - 2.12
   * - ss
     - dand2_1 X_N
     - nand2_1 Y
     - A
     - B=1
     - fall
     - 771.1
     - 324.5
     - 2.38
   * - ss
     - dand2_1 X_N
     - nand2_1 Y
     - B
     - A=1
     - rise
     - 452.7
     - 222.0
     - 2.04
   * - ss
     - dand2_1 X_N
     - nand2_1 Y
     - B
     - A=1
     - fall
     - 770.6
     - 324.9
     - 2.37
   * - ss
     - dxor2_1 X
     - xor2_1 X
     - A
     - B=0
     - rise
     - 647.5
     - 492.6
     - 1.31
   * - ss
     - dxor2_1 X
     - xor2_1 X
     - A
     - B=0
     - fall
     - 1019.9
     - 510.0
     - 2.00
   * - ss
     - dxor2_1 X
     - xor2_1 X
     - A
     - B=1
     - rise
     - 644.5
     - 425.9
     - 1.51
   * - ss
     - dxor2_1 X
     - xor2_1 X
     - A
     - B=1
     - fall
     - 1015.7
     - 376.4
     - 2.70
   * - ss
     - dxor2_1 X
     - xor2_1 X
     - B
     - A=0
     - rise
     - 558.0
     - 492.2
     - 1.13
   * - ss
     - dxor2_1 X
     - xor2_1 X
     - B
     - A=0
     - fall
     - 768.6
     - 485.7
     - 1.58
   * - ss
     - dxor2_1 X
     - xor2_1 X
     - B
     - A=1
     - rise
     - 561.8
     - 395.4
     - 1.42
   * - ss
     - dxor2_1 X
     - xor2_1 X
     - B
     - A=1
     - fall
     - 774.5
     - 373.8
     - 2.07
   * - ss
     - dxor2_1 X_N
     - xnor2_1 Y
     - A
     - B=0
     - rise
     - 663.3
     - 465.0
     - 1.43
   * - ss
     - dxor2_1 X_N
     - xnor2_1 Y
     - A
     - B=0
     - fall
     - 1029.2
     - 415.9
     - 2.47
   * - ss
     - dxor2_1 X_N
     - xnor2_1 Y
     - A
     - B=1
     - rise
     - 665.4
     - 456.3
     - 1.46
   * - ss
     - dxor2_1 X_N
     - xnor2_1 Y
     - A
     - B=1
     - fall
     - 1028.5
     - 533.9
     - 1.93
   * - ss
     - dxor2_1 X_N
     - xnor2_1 Y
     - B
     - A=0
     - rise
     - 572.1
     - 438.4
     - 1.30
   * - ss
     - dxor2_1 X_N
     - xnor2_1 Y
     - B
     - A=0
     - fall
     - 784.2
     - 374.7
     - 2.09
   * - ss
     - dxor2_1 X_N
     - xnor2_1 Y
     - B
     - A=1
     - rise
     - 573.8
     - 455.2
     - 1.26
   * - ss
     - dxor2_1 X_N
     - xnor2_1 Y
     - B
     - A=1
     - fall
     - 792.1
     - 528.4
     - 1.50

Area is compared with the sum of the kit cells that make both rails. The tie
cell and conb_1 have no timing arcs, so area is their only figure here. The
areas were read by ``make compare`` at commit 8f885c2.

.. list-table::
   :header-rows: 1

   * - etchloop cell
     - Area (um2)
     - Kit cells
     - Area (um2)
     - Ratio
   * - inv_1
     - 5.861
     - inv_1
     - 5.861
     - 1.00
   * - dand2_1
     - 29.304
     - and2_1 and nand2_1
     - 23.443
     - 1.25
   * - dxor2_1
     - 41.026
     - xor2_1 and xnor2_1
     - 42.979
     - 0.95
   * - tie_1
     - 13.675
     - conb_1
     - 9.768
     - 1.40

Liberty chains in OpenSTA
-------------------------

OpenSTA times a generated netlist of 6 equal stages of each cell, in which
every stage drives the next one's inputs and 2 fF of wire on each net, with the
chain's inputs at 0.2 ns and the other inputs held (B at 1 for the AND and NAND
cells, B at 0 for the XOR and XNOR cells). The delay is that of the fourth
stage from its true input A in ``report_dcalc``, the mean of its rising and
falling output. The energy is the fourth stage's internal and switching power
from ``report_power``, with every chain pin toggling 0.1 times a ns, over one
rise and one fall of each output, leakage left out. An etchloop output's delay
is compared with the kit cell that makes that rail, and a cell's energy with
the sum of the kit cells that make both rails. The libraries are tt
``lib/etchloop_hv__tt_025C_3v30.lib`` and
``tests/fixtures/sky130_fd_sc_hvl/sky130_fd_sc_hvl__tt_025C_3v30.lib``, ss
``lib/etchloop_hv__ss_100C_3v00.lib`` and
``tests/fixtures/sky130_fd_sc_hvl/sky130_fd_sc_hvl__ss_100C_3v00.lib``. Each
output of a DCVSL cell holds half of an event's internal energy in its tables,
so a power tool that adds both outputs counts the event once. At tt the kit's
tables give an energy on the input pins of and2_1 and nand2_1, which the kit's
figures there include. At ss the kit's tables give an energy on the input pins
of and2_1, nand2_1, xor2_1 and xnor2_1, which the kit's figures there include.
The figures were made by ``make compare`` at commit 8f885c2.

.. list-table::
   :header-rows: 1

   * - Corner
     - etchloop output
     - Kit output
     - etchloop (ps)
     - Kit (ps)
     - Ratio
   * - tt
     - inv_1 Y
     - inv_1 Y
     - 109.9
     - 91.5
     - 1.20
   * - tt
     - dand2_1 X
     - and2_1 X
     - 335.4
     - 246.8
     - 1.36
   * - tt
     - dand2_1 X_N
     - nand2_1 Y
     - 334.3
     - 132.8
     - 2.52
   * - tt
     - dxor2_1 X
     - xor2_1 X
     - 466.2
     - 353.5
     - 1.32
   * - tt
     - dxor2_1 X_N
     - xnor2_1 Y
     - 471.9
     - 302.8
     - 1.56
   * - ss
     - inv_1 Y
     - inv_1 Y
     - 153.6
     - 147.6
     - 1.04
   * - ss
     - dand2_1 X
     - and2_1 X
     - 491.0
     - 440.1
     - 1.12
   * - ss
     - dand2_1 X_N
     - nand2_1 Y
     - 492.4
     - 221.7
     - 2.22
   * - ss
     - dxor2_1 X
     - xor2_1 X
     - 696.0
     - 562.3
     - 1.24
   * - ss
     - dxor2_1 X_N
     - xnor2_1 Y
     - 704.4
     - 497.8
     - 1.42

.. list-table::
   :header-rows: 1

   * - Corner
     - etchloop cell
     - Kit cells
     - etchloop (fJ)
     - Kit (fJ)
     - Ratio
   * - tt
     - inv_1
     - inv_1
     - 80.0
     - 100.5
     - 0.80
   * - tt
     - dand2_1
     - and2_1 and nand2_1
     - 408.3
     - 272.9
     - 1.50
   * - tt
     - dxor2_1
     - xor2_1 and xnor2_1
     - 448.4
     - 457.9
     - 0.98
   * - ss
     - inv_1
     - inv_1
     - 65.8
     - 119.8
     - 0.55
   * - ss
     - dand2_1
     - and2_1 and nand2_1
     - 339.0
     - 296.2
     - 1.14
   * - ss
     - dxor2_1
     - xor2_1 and xnor2_1
     - 372.2
     - 844.0
     - 0.44

Bias of the kit's tables
------------------------

The kit's own characterisation used other tools and its own extraction, so its
tables differ from the project's ngspice by an amount that varies from cell to
cell. For each compared kit cell and corner, the kit's table at 0.2 ns and 10
fF stands beside the project's ngspice on the kit's published netlist at the
same point. The tables were read by ``make compare`` at commit 8f885c2, and the
ngspice figures were made by ``make compare`` at commit 8f885c2. A ratio above
1 means that the kit's table is slower than ngspice.

.. list-table::
   :header-rows: 1

   * - Kit cell
     - Corner
     - Arcs
     - Table over ngspice
   * - inv_1
     - tt
     - 2
     - 1.03
   * - and2_1
     - tt
     - 4
     - 1.17
   * - nand2_1
     - tt
     - 4
     - 1.06
   * - xor2_1
     - tt
     - 8
     - 1.16
   * - xnor2_1
     - tt
     - 8
     - 1.23
   * - inv_1
     - ss
     - 2
     - 1.11
   * - and2_1
     - ss
     - 4
     - 1.42
   * - nand2_1
     - ss
     - 4
     - 1.18
   * - xor2_1
     - ss
     - 8
     - 1.28
   * - xnor2_1
     - ss
     - 8
     - 1.40

.. list-table::
   :header-rows: 1

   * - Kit cell
     - Arc
     - Corner
     - Table (ps)
     - ngspice (ps)
     - Ratio
   * - inv_1
     - A to Y rise
     - tt
     - 153.3
     - 162.9
     - 0.94
   * - inv_1
     - A to Y fall
     - tt
     - 153.9
     - 135.6
     - 1.13
   * - and2_1
     - A to X rise, B=1
     - tt
     - 294.5
     - 253.9
     - 1.16
   * - and2_1
     - A to X fall, B=1
     - tt
     - 368.0
     - 314.3
     - 1.17
   * - and2_1
     - B to X rise, A=1
     - tt
     - 287.1
     - 245.8
     - 1.17
   * - and2_1
     - B to X fall, A=1
     - tt
     - 395.8
     - 335.9
     - 1.18
   * - nand2_1
     - A to Y rise, B=1
     - tt
     - 167.0
     - 167.5
     - 1.00
   * - nand2_1
     - A to Y fall, B=1
     - tt
     - 205.5
     - 185.5
     - 1.11
   * - nand2_1
     - B to Y rise, A=1
     - tt
     - 174.6
     - 175.9
     - 0.99
   * - nand2_1
     - B to Y fall, A=1
     - tt
     - 197.1
     - 176.0
     - 1.12
   * - xor2_1
     - A to X rise, B=0
     - tt
     - 335.5
     - 294.2
     - 1.14
   * - xor2_1
     - A to X fall, B=0
     - tt
     - 338.3
     - 271.0
     - 1.25
   * - xor2_1
     - A to X rise, B=1
     - tt
     - 297.2
     - 270.6
     - 1.10
   * - xor2_1
     - A to X fall, B=1
     - tt
     - 227.6
     - 203.2
     - 1.12
   * - xor2_1
     - B to X rise, A=0
     - tt
     - 329.5
     - 276.7
     - 1.19
   * - xor2_1
     - B to X fall, A=0
     - tt
     - 330.7
     - 269.6
     - 1.23
   * - xor2_1
     - B to X rise, A=1
     - tt
     - 276.9
     - 252.6
     - 1.10
   * - xor2_1
     - B to X fall, A=1
     - tt
     - 234.1
     - 212.2
     - 1.10
   * - xnor2_1
     - A to Y rise, B=0
     - tt
     - 318.4
     - 270.2
     - 1.18
   * - xnor2_1
     - A to Y fall, B=0
     - tt
     - 248.2
     - 205.6
     - 1.21
   * - xnor2_1
     - A to Y rise, B=1
     - tt
     - 288.0
     - 229.5
     - 1.26
   * - xnor2_1
     - A to Y fall, B=1
     - tt
     - 348.5
     - 275.6
     - 1.26
   * - xnor2_1
     - B to Y rise, A=0
     - tt
     - 307.8
     - 267.1
     - 1.15
   * - xnor2_1
     - B to Y fall, A=0
     - tt
     - 224.1
     - 182.7
     - 1.23
   * - xnor2_1
     - B to Y rise, A=1
     - tt
     - 295.9
     - 235.6
     - 1.26
   * - xnor2_1
     - B to Y fall, A=1
     - tt
     - 339.8
     - 266.2
     - 1.28
   * - inv_1
     - A to Y rise
     - ss
     - 193.0
     - 195.5
     - 0.99
   * - inv_1
     - A to Y fall
     - ss
     - 216.3
     - 173.8
     - 1.24
   * - and2_1
     - A to X rise, B=1
     - ss
     - 489.8
     - 352.8
     - 1.39
   * - and2_1
     - A to X fall, B=1
     - ss
     - 593.7
     - 416.9
     - 1.42
   * - and2_1
     - B to X rise, A=1
     - ss
     - 495.0
     - 350.9
     - 1.41
   * - and2_1
     - B to X fall, A=1
     - ss
     - 645.3
     - 446.7
     - 1.44
   * - nand2_1
     - A to Y rise, B=1
     - ss
     - 212.7
     - 202.3
     - 1.05
   * - nand2_1
     - A to Y fall, B=1
     - ss
     - 324.5
     - 251.3
     - 1.29
   * - nand2_1
     - B to Y rise, A=1
     - ss
     - 222.0
     - 213.2
     - 1.04
   * - nand2_1
     - B to Y fall, A=1
     - ss
     - 324.9
     - 248.2
     - 1.31
   * - xor2_1
     - A to X rise, B=0
     - ss
     - 492.6
     - 399.4
     - 1.23
   * - xor2_1
     - A to X fall, B=0
     - ss
     - 510.0
     - 361.2
     - 1.41
   * - xor2_1
     - A to X rise, B=1
     - ss
     - 425.9
     - 359.5
     - 1.18
   * - xor2_1
     - A to X fall, B=1
     - ss
     - 376.4
     - 288.8
     - 1.30
   * - xor2_1
     - B to X rise, A=0
     - ss
     - 492.2
     - 381.4
     - 1.29
   * - xor2_1
     - B to X fall, A=0
     - ss
     - 485.7
     - 348.2
     - 1.39
   * - xor2_1
     - B to X rise, A=1
     - ss
     - 395.4
     - 335.8
     - 1.18
   * - xor2_1
     - B to X fall, A=1
     - ss
     - 373.8
     - 291.4
     - 1.28
   * - xnor2_1
     - A to Y rise, B=0
     - ss
     - 465.0
     - 358.5
     - 1.30
   * - xnor2_1
     - A to Y fall, B=0
     - ss
     - 415.9
     - 292.5
     - 1.42
   * - xnor2_1
     - A to Y rise, B=1
     - ss
     - 456.3
     - 316.7
     - 1.44
   * - xnor2_1
     - A to Y fall, B=1
     - ss
     - 533.9
     - 369.3
     - 1.45
   * - xnor2_1
     - B to Y rise, A=0
     - ss
     - 438.4
     - 345.1
     - 1.27
   * - xnor2_1
     - B to Y fall, A=0
     - ss
     - 374.7
     - 258.7
     - 1.45
   * - xnor2_1
     - B to Y rise, A=1
     - ss
     - 455.2
     - 318.6
     - 1.43
   * - xnor2_1
     - B to Y fall, A=1
     - ss
     - 528.4
     - 358.8
     - 1.47

Block
-----

The release 1 block's function, ``block/comparator_model.v``, is synthesised by
Yosys and ABC onto the kit's cells of the tt fixture Liberty with
``block/kit_synthesis.ys``, and compared with the routed etchloop block of
``make block``. OpenSTA reads each netlist with each corner's Liberty file, the
etchloop block with its SPEF and the kit's block with none, since it is not
placed. Inputs switch in 0.2 ns and every output drives 10 fF. The etchloop
block was read with ``lib/etchloop_hv__tt_025C_3v30.lib``,
``lib/etchloop_hv__ss_100C_3v00.lib`` and the kit's with
``tests/fixtures/sky130_fd_sc_hvl/sky130_fd_sc_hvl__tt_025C_3v30.lib``,
``tests/fixtures/sky130_fd_sc_hvl/sky130_fd_sc_hvl__ss_100C_3v00.lib``. The
figures were made by ``make compare`` at commit 8f885c2.

Icarus runs both netlists, without cell delays, over the same 1000 vectors
drawn with seed 1, one every 20 ns, and checks each output against
``comparator_model``. OpenSTA reads the dump with ``read_vcd`` under a virtual
clock of that period, and the energy per operation is ``report_power``'s total
times the period of 20 ns. The simulation has no glitches, so neither block's
figure holds glitch energy, and the energy that the block's input pins take
from their drivers is in neither, since no cell of the block drives them. Each
output of a DCVSL cell holds half of an event's internal energy in its tables,
so ``report_power`` counts every dand2_1 and dxor2_1 event once. At tt the
kit's tables give an energy on the input pins of and2_1 and nand2_1, which the
kit block's figure there includes. At ss the kit's tables give an energy on the
input pins of and2_1, nand2_1, xnor2_1 and xor2_1, which the kit block's figure
there includes.

The logic area counts the cells that have signal pins. The routed block's taps
stand apart, and its fill cells, which take up the rest of the floorplan, are
left out. The kit's block is not placed and has neither.

.. list-table::
   :header-rows: 1

   * - Block
     - Corner
     - Logic area (um2)
     - Tap area (um2)
     - Worst path (ns)
     - Path
     - Net changes per operation
     - Energy per operation (pJ)
   * - kit
     - tt
     - 449.3
     - 0.0
     - 1.509
     - A[2] fall to PAR fall, 4 stages
     - 17.8
     - 1.049
   * - kit
     - ss
     - 449.3
     - 0.0
     - 2.442
     - A[2] fall to PAR fall, 4 stages
     - 17.8
     - 1.773
   * - etchloop
     - tt
     - 957.3
     - 240.3
     - 2.757
     - A[0] fall to PAR_N fall, 5 stages
     - 34.7
     - 2.576
   * - etchloop
     - ss
     - 957.3
     - 240.3
     - 4.088
     - A[0] fall to PAR_N fall, 5 stages
     - 34.7
     - 2.140

The cells of each block, made by ``make compare`` at commit 8f885c2:

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Count
     - Area (um2)
   * - kit
     - sky130_fd_sc_hvl__and2_1
     - 7
     - 95.7
   * - kit
     - sky130_fd_sc_hvl__nand2_1
     - 1
     - 9.8
   * - kit
     - sky130_fd_sc_hvl__xnor2_1
     - 12
     - 257.9
   * - kit
     - sky130_fd_sc_hvl__xor2_1
     - 4
     - 86.0
   * - etchloop
     - etchloop_hv__dand2_1
     - 8
     - 234.4
   * - etchloop
     - etchloop_hv__dxor2_1
     - 15
     - 615.4
   * - etchloop
     - etchloop_hv__fill_1
     - 15
     - 29.3
   * - etchloop
     - etchloop_hv__fill_2
     - 22
     - 86.0
   * - etchloop
     - etchloop_hv__fill_4
     - 18
     - 140.7
   * - etchloop
     - etchloop_hv__fill_8
     - 39
     - 609.5
   * - etchloop
     - etchloop_hv__inv_1
     - 16
     - 93.8
   * - etchloop
     - etchloop_hv__tap_1
     - 41
     - 240.3
   * - etchloop
     - etchloop_hv__tie_1
     - 1
     - 13.7
