Characterisation
================

Second opinions
---------------

Sign-off's arcs check simulates the delays and slews of the Liberty tables
again, and holds pin capacitance, leakage and energy only within a factor of
1.35. The project therefore compares each kind of figure that sign-off does
not simulate again with a figure of its own, at one point and to a tighter
bound, and checks max_capacitance and the other output's load, which sign-off
does not check at all. ``tests/test_second_opinions.py`` makes these
comparisons. Its measurement module, ``tests/second_opinions.py``, reads the
three corner libraries in ``lib/`` with liberty-parser and simulates the
netlists that ``signoff extract`` writes. It does not import
``etchloop.characterise``.

Simulation
~~~~~~~~~~

Each corner runs in one ngspice process, and the test runs two at a time.
The models come from the corner's section of the kit's combined library, but
the test copies the section's ``.param`` lines and includes its files one by
one. A lone device then loaded and solved in 0.39 s, against 11.7 s with
``.lib``, and gave the same current to six digits.

Each copy of a cell starts from its DC operating point and switches once. Its
input is a straight ramp whose length follows from the table slew and the
library's slew thresholds and derate, 0.25 ns for a slew of 0.15 ns. A and A_N
switch together, and B and B_N hold the level at which A alone steers both
outputs, high for the AND2 and low for the XOR2. The timing and power groups
are those whose ``when`` holds at that level. Delays and slews are measured at
the library's thresholds.

The copies with small loads are measured in a transient of 5 ns with a step of
at most 5 ps, and the copies near max_capacitance in a second transient with
a step of at most 50 ps. Both transients simulate every copy, since the copies
share one circuit. Every copy is costly to set up, because each kit device is
a subcircuit that holds its own 56 binned model cards. An operating point of
1, 10 and 40 copies of the AND2 took 0.49, 1.25 and 5.6 s.

Comparisons
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 40 10 30

   * - Figure
     - Second opinion
     - Bound
     - Reason for the bound
   * - inv_1 rise_power from A, at the slew nearest 0.2 ns and 10 fF
       (interpolated in load)
     - Charge drawn from VPWR and VPB while Y rises into 10 fF, times VDD,
       less the end current over the window and less C x VDD^2 of the load
     - 10%
     - Both take the same supplies of the same netlist, so only the window
       and the step differ. A factor of 2 is 50% off, and the falling edge's
       energy is far from the rising one's.
   * - leakage_power of inv_1 at A high and A low, of dand2_1 at A and B high,
       and of dxor2_1 at A high and B low, and inv_1's cell_leakage_power
     - VDD times the current of VPWR and VPB in a DC operating point
     - 5%
     - The same DC state of the same netlist. The two states of the inverter
       differ by a factor of about 2.
   * - capacitance of inv_1's pin A
     - Oxide capacitance W x L x epsrox x e0 / toxe of both gates, overlap
       W x (cgso + cgdo), and the extracted wiring capacitors on A, with the
       model bin's toxe, epsrox, cgso and cgdo
     - 25%
     - The gate passes through depletion, which lowers the true figure, and
       its drain overlap sees Y move the other way, which raises it. A factor
       of 2 is at least 50% off.
   * - max_capacitance of every output at tt
     - The worst output slew at max_capacitance and at 1.25 times it, with
       the table's largest input slew and the partner unloaded
     - 1%
     - The slew at max_capacitance must not pass max_transition by more than
       1%, which covers the interpolation between two table loads. At 25%
       more load the slew must pass max_transition.
   * - cell_rise and cell_fall of both outputs of dand2_1 and dxor2_1 from A,
       at tt, ss and fs, at the point nearest 0.2 ns and 10 fF
     - The delay with the partner at its own max_capacitance, and with the
       partner free for comparison
     - 5%
     - Finding 13 of the design review's second round. The loaded delay must
       also be no slower than the table.

The index nearest a target is the closer of the two around it, and the larger
where both are equally far. 10 fF lies midway between the table loads of 5 and
15 fF, so the partner comparison is made at 15 fF.

Results
~~~~~~~

The command ``python3 -m pytest tests/test_second_opinions.py -s`` at commit
48d25af printed the following, with 97 tests passed and 12 strict xfails, in
21 s. It read the three libraries of commit 5a736cb of the branch
``characterise``, copied into ``lib/`` before their merge. The characteriser's
earlier working copies of the libraries gave the same figures. Run one after
another by hand, the measurements of the three corners took 12.2 s at tt,
3.0 s at ss and 3.3 s at fs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Liberty
     - Second opinion
     - Difference
   * - inv_1 rise energy, 0.15 ns, 10 fF
     - 32.95 fJ
     - 32.88 fJ
     - +0.2%
   * - inv_1 leakage, A high
     - 10.915 pW
     - 10.915 pW
     - 0.0%
   * - inv_1 leakage, A low
     - 22.717 pW
     - 22.717 pW
     - 0.0%
   * - dand2_1 leakage, A and B high
     - 90.698 pW
     - 90.698 pW
     - 0.0%
   * - dxor2_1 leakage, A high, B low
     - 123.368 pW
     - 123.368 pW
     - 0.0%
   * - inv_1 pin A capacitance
     - 3.729 fF
     - 4.029 fF
     - -7.4%

The rising output's internal energy was 32.88 fJ and the falling output's
-5.68 fJ, negative because the supplies took back more charge than they gave
while Y fell. The hand figure of pin A is 2.659 fF of oxide, 0.821 fF of
overlap and 0.548 fF of wiring.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20 15

   * - Output at tt
     - max_capacitance
     - Slew at it
     - Slew at 1.25 times it
     - max_transition
   * - inv_1 Y
     - 235.2 fF
     - 3.7402 ns
     - 4.5671 ns
     - 3.75 ns
   * - dand2_1 X
     - 244.1 fF
     - 3.7498 ns
     - 4.6786 ns
     - 3.75 ns
   * - dand2_1 X_N
     - 244.3 fF
     - 3.7495 ns
     - 4.6793 ns
     - 3.75 ns
   * - dxor2_1 X
     - 244.0 fF
     - 3.7475 ns
     - 4.6759 ns
     - 3.75 ns
   * - dxor2_1 X_N
     - 244.0 fF
     - 3.7479 ns
     - 4.6763 ns
     - 3.75 ns

The worst slew is the rising one at every output.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 16 20 20

   * - Corner
     - Cell
     - Output
     - Edge
     - Table (ps)
     - Partner loaded (ps)
     - Partner free (ps)
   * - tt
     - dand2_1
     - X
     - rise
     - 400.98
     - 401.29 (+0.08%)
     - 401.01
   * - tt
     - dand2_1
     - X
     - fall
     - 524.33
     - 519.41 (-0.94%)
     - 524.37
   * - tt
     - dand2_1
     - X_N
     - rise
     - 321.60
     - 321.78 (+0.06%)
     - 321.63
   * - tt
     - dand2_1
     - X_N
     - fall
     - 598.55
     - 586.87 (-1.95%)
     - 598.59
   * - tt
     - dxor2_1
     - X
     - rise
     - 422.36
     - 422.50 (+0.03%)
     - 422.39
   * - tt
     - dxor2_1
     - X
     - fall
     - 768.58
     - 759.18 (-1.22%)
     - 771.40
   * - tt
     - dxor2_1
     - X_N
     - rise
     - 428.34
     - 430.57 (+0.52%)
     - 430.45
   * - tt
     - dxor2_1
     - X_N
     - fall
     - 780.45
     - 768.95 (-1.47%)
     - 780.48
   * - ss
     - dand2_1
     - X
     - rise
     - 559.11
     - 559.62 (+0.09%)
     - 559.14
   * - ss
     - dand2_1
     - X
     - fall
     - 746.11
     - 738.96 (-0.96%)
     - 746.15
   * - ss
     - dand2_1
     - X_N
     - rise
     - 433.67
     - 433.97 (+0.07%)
     - 433.70
   * - ss
     - dand2_1
     - X_N
     - fall
     - 864.39
     - 846.06 (-2.12%)
     - 864.42
   * - ss
     - dxor2_1
     - X
     - rise
     - 599.96
     - 600.15 (+0.03%)
     - 599.99
   * - ss
     - dxor2_1
     - X
     - fall
     - 1124.13
     - 1109.19 (-1.33%)
     - 1128.19
   * - ss
     - dxor2_1
     - X_N
     - rise
     - 609.14
     - 612.34 (+0.53%)
     - 612.17
   * - ss
     - dxor2_1
     - X_N
     - fall
     - 1141.08
     - 1123.21 (-1.57%)
     - 1141.10
   * - fs
     - dand2_1
     - X
     - rise
     - 529.57
     - 530.09 (+0.10%)
     - 529.60
   * - fs
     - dand2_1
     - X
     - fall
     - 701.52
     - 693.79 (-1.10%)
     - 701.56
   * - fs
     - dand2_1
     - X_N
     - rise
     - 396.19
     - 396.47 (+0.07%)
     - 396.22
   * - fs
     - dand2_1
     - X_N
     - fall
     - 827.00
     - 807.41 (-2.37%)
     - 827.03
   * - fs
     - dxor2_1
     - X
     - rise
     - 572.44
     - 572.64 (+0.04%)
     - 572.48
   * - fs
     - dxor2_1
     - X
     - fall
     - 1061.14
     - 1044.37 (-1.58%)
     - 1065.15
   * - fs
     - dxor2_1
     - X_N
     - rise
     - 581.55
     - 584.86 (+0.57%)
     - 584.69
   * - fs
     - dxor2_1
     - X_N
     - fall
     - 1075.78
     - 1056.10 (-1.83%)
     - 1075.78

Every loaded delay lies within 5% of the table, and every falling edge is
faster with the partner loaded. Every rising edge is 0.1 to 0.5 ps slower with
the partner loaded than with it free, and therefore slower than the table.
These twelve cases of the test that the loaded delay is no slower than the
table are strict xfails, and ``characterisation:other_output_load`` stays
open. A rerun of the tt deck by hand with a step of at most 0.5 ps and
``reltol=1e-5`` gave the same 0.28 ps between the loaded and the free
dand2_1 X rise.

Findings
~~~~~~~~

The XOR2 is slower from rest than its table at two points. Its X_N rise from
rest is 2.1, 3.0 and 3.1 ps later than the table at tt, ss and fs, and its X
fall 2.8, 4.1 and 4.0 ps later. Everywhere else the free copy agrees with the
table within 0.05 ps. A deck run by hand at tt switched the same copy of the
XOR2 from rest, 20 ns after the opposite edge and 200 ns after it. Its X_N rise
took 430.45, 428.28 and 429.20 ps, against 428.34 ps in the table, and the node
``leg_a_n`` stood at 2.58, 2.33 and 2.44 V before the edge. The node is still
charging 200 ns after an edge, and at tt the table matches a cell that
switched 20 ns earlier. Such a cell is up to 0.54% faster than one at rest.

Most of the leakage at tt comes from ngspice's gmin, whose default is 1 pS. A
rerun by hand of the same operating points with ``.option gmin=1e-15`` gave
0.036 pW for the inverter with A high, 11.84 pW with A low, 36.30 pW for the
AND2 and 43.67 pW for the XOR2, against 10.915, 22.717, 90.698 and 123.368 pW
with the default. The second opinion keeps the default, as the characteriser
does, so the two agree. The published leakage at tt is thus mostly a setting
of the simulator, and a comparison with the kit's cells has to allow for it.

Inputs
~~~~~~

The measurement module raises an error, and the test fails, on a missing,
empty or truncated Liberty file, a missing unit or threshold, an unknown
unit, a figure that is not a number, a table with a short row or other
axes, a missing cell, a ``when`` that names a pin the state leaves open, no
group or two groups that hold at a state, a missing extracted netlist or one
without its cell, a missing model section, model or gate, an ngspice error, an
ngspice output that lacks a figure, holds a figure twice or holds one that is
not a finite number, and an energy window whose output has not settled. The
nearest index and the worst slew are tested with unequal values in both
orders. These tests read ``tests/cases/liberty/etchloop_hv__tt_025C_3v30.lib``,
a library written for them whose made-up tables are planes in slew and load.
