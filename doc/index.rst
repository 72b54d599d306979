etchloop reference manual
=========================

This manual describes ``etchloop_hv``, the library of DCVSL standard cells for
SKY130 thick-oxide rows that etchloop sizes and draws. It begins with the rules
and the row template that every cell is drawn on, goes on to the cells, the
corners they are simulated at, the benches that judge them, the loop that
sizes them, their characterisation into Liberty, the block that uses them and their comparison
with the kit's own cells, and ends with the project's record of the design
review findings.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Document
     - Contents
   * - Rule table
     - The kit's design rules, the published margins and the drawn values that
       the generators, the template and the margin deck use.
   * - Row template
     - The row, site, tracks, rails, wells, implants, tap cell and test layouts
       that every cell shares, with the rule behind each dimension.
   * - Cells
     - The cells built so far, with their ports, functions, sizes, devices and
       views.
   * - Corners
     - The process, voltage and temperature corners and how ngspice runs are
       made at them.
   * - Benches
     - The project's own benches that sign-off runs: the ratio margin and
       the switching at fs of the DCVSL cells, the tie cell's outputs after
       power-up, the DCVSL outputs' partner load and switching energy, and
       the cells' leakage against the kit's.
   * - Sizing loop
     - The grid of device widths, the constraints and the ranking against
       the kit, the chosen sizes and the run of ``make size`` that chose them.
   * - Characterisation
     - The Liberty files of the three corners: what is simulated and how, the
       table grid, the side states, the results and the time it takes.
   * - Release 1 block
     - The dual-rail comparator with parity that OpenROAD places and routes
       from the row cells: its function, platform, flow, own checks and
       results.
   * - Comparison with the kit's cells
     - Area, delay and energy against the kit's thick-oxide cells on
       one ngspice bench, the two libraries' tables and chains, and the block
       synthesised onto the kit's cells, written by ``make compare``.
   * - Design review findings
     - The findings of the design review and of the second review, each with
       its fix and what covers it.
