.. written by python -m etchloop.sizing from the candidate tables of make size at 90549b9, which make size rewrites

Sizing loop
===========

The sizing loop chooses the device widths of the DCVSL cells and the inverter. Every candidate of a fixed grid is drawn, extracted by ``signoff extract`` in a project root of its own under ``build/sizing``, and simulated. The candidates are scored against the kit's cells on the bench of the comparison with the kit, and the committed choice is the best kept candidate of its cell. ``make size`` runs the whole grid and writes ``cells/sizes.toml``, the candidate tables ``reports/sizing/CELL.csv`` and this document. CI does not rerun the grid. Its ``make check-sizing`` re-simulates each committed choice with its neighbours on the grid.

Grid
----

A DCVSL cell varies the width of each level of its tree (``tree_a`` for the devices gated by A and A_N, ``tree_b`` for those gated by B and B_N), the width of the cross-coupled PMOS loads and the widths of the output inverters' NMOS and PMOS. The inverter varies its NMOS and PMOS widths. Every gate is 0.5 um long. Only the classic form of the DCVSL cells is drawn, so the grid holds no pull-up or pass-gate candidate, and both forms stand as open items in ``signoff/pending``.

.. list-table:: Widths on the grid (um)
   :header-rows: 1
   :widths: 40 20 40

   * - Cell
     - Size
     - Widths
   * - ``etchloop_hv__inv_1``
     - ``n``
     - 0.42, 0.5, 0.6, 0.75, 0.85
   * - ``etchloop_hv__inv_1``
     - ``p``
     - 0.6, 0.75, 0.9, 1.05
   * - ``etchloop_hv__dand2_1``
     - ``tree_a``
     - 0.6, 0.72, 0.85
   * - ``etchloop_hv__dand2_1``
     - ``tree_b``
     - 0.6, 0.72, 0.85
   * - ``etchloop_hv__dand2_1``
     - ``load``
     - 0.42, 0.5, 0.6
   * - ``etchloop_hv__dand2_1``
     - ``inverter_n``
     - 0.55, 0.75, 0.85
   * - ``etchloop_hv__dand2_1``
     - ``inverter_p``
     - 0.7, 0.88, 1.05
   * - ``etchloop_hv__dxor2_1``
     - ``tree_a``
     - 0.6, 0.72, 0.85
   * - ``etchloop_hv__dxor2_1``
     - ``tree_b``
     - 0.6, 0.72, 0.85
   * - ``etchloop_hv__dxor2_1``
     - ``load``
     - 0.42, 0.5, 0.6
   * - ``etchloop_hv__dxor2_1``
     - ``inverter_n``
     - 0.55, 0.75, 0.85
   * - ``etchloop_hv__dxor2_1``
     - ``inverter_p``
     - 0.7, 0.88, 1.05

Measures, constraints and ranking
---------------------------------

Delay and energy come from the same-bench comparison's code at tt and ss, at the datasheet point and in the chain, with the kit's published netlists in the same ngspice process. The delay ratio is that of the slower rail against the kit cell that makes it, the energy ratio is against the kit cells of both rails together, each the geometric mean of the tt and ss ratios in the chain, and the area ratio is the cell's LEF area against the kit cells'. The ratio margin is the ratio bench's least figure over fs at -40 C and 125 C and 3.0 V and 3.6 V, and the switching figure is the fs switching bench's at the same four points. The contacts of each candidate are counted by the contact check and recorded in its table.

Each candidate runs alone in an ngspice process at each corner, and the kit cells of its cell in another. The transients of one deck share their time steps, so a deck of 16 candidates of dand2_1 took 264 s at tt where one candidate alone takes about 3.5 s. Alone, a candidate gives the same figures in the re-check as in the full grid. The fs points hold several candidates a deck, because they judge pass or fail.

A DCVSL candidate is kept only if it switches at fs and its ratio margin is at least 1.5 at every vector. The inverter has no ratioed node, so both constraints leave it unbound. The kept candidates are ranked by the number of the three ratios at 1 or more (fewest first), then by the largest of those ratios, then by the product of all three. Of two candidates that rank alike, the one earlier in the grid's order wins.

Run
---

The figures below come from ``make size`` at 90549b9, with 7 workers on a machine of 8 cores. It evaluated 506 candidates in 38.8 minutes.

.. list-table:: Candidates
   :header-rows: 1
   :widths: 50 25 25

   * - Cell
     - Candidates
     - Kept
   * - ``etchloop_hv__inv_1``
     - 20
     - 20
   * - ``etchloop_hv__dand2_1``
     - 243
     - 162
   * - ``etchloop_hv__dxor2_1``
     - 243
     - 162

Chosen sizes
------------

.. list-table:: Committed widths (um), each with L 0.5 um
   :header-rows: 1
   :widths: 50 25 25

   * - Cell
     - Size
     - W (um)
   * - ``etchloop_hv__inv_1``
     - ``n``
     - 0.6
   * - ``etchloop_hv__inv_1``
     - ``p``
     - 0.9
   * - ``etchloop_hv__dand2_1``
     - ``tree_a``
     - 0.85
   * - ``etchloop_hv__dand2_1``
     - ``tree_b``
     - 0.85
   * - ``etchloop_hv__dand2_1``
     - ``load``
     - 0.5
   * - ``etchloop_hv__dand2_1``
     - ``inverter_n``
     - 0.55
   * - ``etchloop_hv__dand2_1``
     - ``inverter_p``
     - 0.7
   * - ``etchloop_hv__dxor2_1``
     - ``tree_a``
     - 0.85
   * - ``etchloop_hv__dxor2_1``
     - ``tree_b``
     - 0.72
   * - ``etchloop_hv__dxor2_1``
     - ``load``
     - 0.5
   * - ``etchloop_hv__dxor2_1``
     - ``inverter_n``
     - 0.55
   * - ``etchloop_hv__dxor2_1``
     - ``inverter_p``
     - 0.7

.. list-table:: The chosen candidates against the kit, geometric mean of tt and ss in the chain
   :header-rows: 1

   * - Cell
     - Delay ratio
     - Energy ratio
     - Area ratio
     - Least ratio margin
     - fs switching margin
   * - ``etchloop_hv__inv_1``
     - 1.4278
     - 0.9970
     - 1.0000
     - not bound
     - not bound
   * - ``etchloop_hv__dand2_1``
     - 2.3659
     - 2.2654
     - 1.2500
     - 1.9529
     - 0.300 V
   * - ``etchloop_hv__dxor2_1``
     - 1.5026
     - 1.5104
     - 0.9546
     - 1.7787
     - 0.300 V

A ratio under 1 beats the kit. The sign-off configuration's same-bench rows measure the chosen cells again, all compared cells in one deck a corner, and hold each ratio to its committed figure plus 1%. A ratio at 1 or more is a listed miss in ``signoff/pending``.

Re-check in CI
--------------

``make check-sizing`` locates each committed choice on the grid, draws and extracts it with its neighbours one step up and down on each axis, and scores them all at tt and ss. The fs points run for the committed choice and for any neighbour that would outrank it on its ratios. The re-check fails if the committed choice is not kept, if a kept neighbour outranks it, or if one of its three ratios has moved by more than 1% from its row in ``reports/sizing``. It prints its minutes against its budget row of 6 minutes on 2 cores.

Best candidates
---------------

.. list-table:: ``etchloop_hv__inv_1``, the 5 best kept candidates
   :header-rows: 1

   * - ``n``
     - ``p``
     - Delay
     - Energy
     - Area
     - Margin
   * - 0.6
     - 0.9
     - 1.4278
     - 0.9970
     - 1.0000
     - not bound
   * - 0.5
     - 0.9
     - 1.4896
     - 0.9613
     - 1.0000
     - not bound
   * - 0.6
     - 0.75
     - 1.5206
     - 0.9533
     - 1.0000
     - not bound
   * - 0.42
     - 1.05
     - 1.5284
     - 0.9825
     - 1.0000
     - not bound
   * - 0.42
     - 0.9
     - 1.5623
     - 0.9328
     - 1.0000
     - not bound

.. list-table:: ``etchloop_hv__dand2_1``, the 5 best kept candidates
   :header-rows: 1

   * - ``tree_a``
     - ``tree_b``
     - ``load``
     - ``inverter_n``
     - ``inverter_p``
     - Delay
     - Energy
     - Area
     - Margin
   * - 0.85
     - 0.85
     - 0.5
     - 0.55
     - 0.7
     - 2.3659
     - 2.2654
     - 1.2500
     - 1.9529
   * - 0.85
     - 0.85
     - 0.42
     - 0.75
     - 0.7
     - 2.3688
     - 2.3178
     - 1.2500
     - 2.2768
   * - 0.72
     - 0.72
     - 0.5
     - 0.55
     - 0.88
     - 2.3653
     - 2.3739
     - 1.2500
     - 1.6476
   * - 0.72
     - 0.85
     - 0.42
     - 0.55
     - 0.7
     - 2.3933
     - 2.2983
     - 1.3333
     - 2.0737
   * - 0.85
     - 0.85
     - 0.42
     - 0.55
     - 0.7
     - 2.3168
     - 2.4008
     - 1.2500
     - 2.2768

Of the 243 candidates of ``etchloop_hv__dand2_1``, 81 have a ratio margin under 1.5 (least 1.1603, at tree_a 0.6, tree_b 0.6, load 0.6, inverter_n 0.55, inverter_p 0.7) and 0 fail to switch at fs.

.. list-table:: ``etchloop_hv__dxor2_1``, the 5 best kept candidates
   :header-rows: 1

   * - ``tree_a``
     - ``tree_b``
     - ``load``
     - ``inverter_n``
     - ``inverter_p``
     - Delay
     - Energy
     - Area
     - Margin
   * - 0.85
     - 0.72
     - 0.5
     - 0.55
     - 0.7
     - 1.5026
     - 1.5104
     - 0.9546
     - 1.7787
   * - 0.72
     - 0.85
     - 0.5
     - 0.55
     - 0.7
     - 1.5218
     - 1.5135
     - 0.9546
     - 1.7924
   * - 0.85
     - 0.6
     - 0.42
     - 0.55
     - 0.7
     - 1.5221
     - 1.5156
     - 0.9546
     - 1.8632
   * - 0.72
     - 0.72
     - 0.42
     - 0.55
     - 0.7
     - 1.5222
     - 1.5137
     - 0.9091
     - 1.9209
   * - 0.6
     - 0.6
     - 0.42
     - 0.55
     - 0.88
     - 1.5321
     - 1.5325
     - 0.9091
     - 1.6092

Of the 243 candidates of ``etchloop_hv__dxor2_1``, 81 have a ratio margin under 1.5 (least 1.1603, at tree_a 0.6, tree_b 0.6, load 0.6, inverter_n 0.55, inverter_p 0.7) and 0 fail to switch at fs.
