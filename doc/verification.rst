..
   =============================================================================
    verification.rst   Run records of the Munvik flow
   =============================================================================

====================
Munvik verification
====================

1. Tables against second simulations
====================================

The tables of nfet_01v8 and pfet_01v8 are compared with second simulations of
one finger that carries the table's diffusion areas. The table below gives the
figures of the run ``tclsh tests/tables.test`` at the compared point of each
device (L = 0.15 um, tt, 27 C, VGS = VDS = 0.9 V in magnitude, VSB = 0). ID/W,
gm/ID and gm/gds come out equal to the separate operating point in all printed
digits.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Table
     - Second simulation
     - Limit
   * - nfet_01v8 ft
     - 44.6 GHz
     - 47.6 GHz (current gain of one)
     - 10%
   * - nfet_01v8 ft without the overlaps
     - 72.8 GHz
     - 47.6 GHz
     - must fail
   * - nfet_01v8 Cdb + Cgd
     - 3.135 fF
     - 3.135 fF (AC at 1 MHz)
     - 10%
   * - pfet_01v8 ft
     - 10.55 GHz
     - 11.04 GHz
     - 10%
   * - pfet_01v8 ft without the overlaps
     - 12.21 GHz
     - 11.04 GHz
     - must fail
   * - pfet_01v8 Cdb + Cgd
     - 1.693 fF
     - 1.687 fF
     - 10%
   * - nfet_01v8 Cgg
     - 6.375 fF
     - 6.309 fF (AC at 1 MHz)
     - 3%
   * - nfet_01v8 Cgg without the overlaps
     - 3.912 fF
     - 6.309 fF
     - must fail
   * - pfet_01v8 Cgg
     - 5.409 fF
     - 5.353 fF
     - 3%
   * - pfet_01v8 Cgg without the overlaps
     - 4.675 fF
     - 5.353 fF
     - must fail

Without the overlaps the pfet_01v8 ft stands only 10.6% above its current
gain, because its overlaps are a smaller share of its larger intrinsic gate
capacitance. The gate capacitance is therefore also compared with an AC run of
the gate current. The overlap-less Cgg lies 12.7% below it, 4.2 times the 3%
limit, where the table's Cgg lies 1.1% above it.

2. gm/ID peak of the pair device
================================

The run ``::munvik::lookup::peak`` over every corner of the tables built by
``make tables`` gives the gm/ID peaks of pfet_01v8 at L = 0.15 um,
VSD = 0.9 V and VBS = 0. The lowest peak over the 15 corners is 11.66, at ff
and 125 C, a local maximum at VSG = 0.25 V where ID/W is 0.3 uA/um. At 27 C
the peaks lie between 15.29 and 15.38, and at -40 C between 19.58 and 19.67.

3. Mismatch table
=================

The mismatch table was compared with a second simulation and with the kit's
coefficient in the run ``tclsh tests/mismatch.test``. A Monte Carlo of pairs
of 16 fingers a side (pfet_01v8, L = 0.15 um, near 0.3 uA/um) gave 2.324 mV
and 3.557% against the table's one-finger 9.49 mV and 14.45% over 4, which are
2.372 mV and 3.612%. The kit's ``sw_mm_vth0`` coefficient of pfet_01v8,
worked through its formula, gives 9.563 mV for the gate-voltage difference of
a one-finger pair at L = 0.15 um, and the table gives 9.413 mV at 0.03 uA/um.

Every deck of the table draws the same sequence of normal values, so the
tables of all lengths share one sampling error and sigma runs smoothly with
length. In the nfet_01v8 model the mismatch term is multiplied by geometry
factors (1.54 at W = 5 um and L = 0.15 um), so a hand value from the
coefficient alone does not hold for that device.

4. Finger model in ngspice
==========================

The schematic and the extracted netlist of each cell are run at one bias, at
tt and 27 C, once with the kit's ``.spiceinit`` and once without it, beside the
schematic rewritten as one device of the total width with ``nf`` equal to the
finger count. The table below gives the figures of the run
``tclsh tests/extracted.test`` on the provisional sizes before wire resistance
was extracted, when the extracted netlist held capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Source
     - Schematic
     - Extracted
     - Difference
     - Total width, kit's ``.spiceinit``
     - Total width, plain ngspice
   * - input_pair ``fold_p``, ``fold_n``
     - 96.99 uA
     - 97.11 uA
     - 0.13%
     - 0.00%
     - 9.8%
   * - sink_mirror ``fold_p``, ``fold_n``
     - 264.25 uA
     - 264.60 uA
     - 0.13%
     - 0.00%
     - 4.7%

The finger form agreed with the extracted netlist within 0.13% in both modes.
The kit's ``.spiceinit`` sets ``ngbehavior=hsa``, under which ngspice splits a
device with ``nf`` into its fingers, so the total-width form then draws the
same current. Sign-off simulates in that mode, and the 55% of finding 13 of
"Munvik design review" holds only for ngspice without that setting.

5. Extracted cells against the schematic
========================================

The input pair and the sink mirror are extracted with wire resistance and run
against their schematics on the provisional sizes, which keep a 4-finger
reference at the sinks' density. Currents are taken with the pair's tail at 1.05 V and its inputs at 0.42 V,
and with the sinks' gates at 0.65 V and every drain at 0.5 V. Capacitances
come from an AC run at 1 MHz with every other port held. The table below gives
the figures of the run ``tclsh tests/extracted.test`` on the provisional sizes,
with the RC netlists that ``signoff extract`` writes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Schematic
     - Extracted
     - Limit
   * - input_pair ``fold_p`` current
     - 96.99 uA
     - 96.62 uA (-0.38%)
     - 2%
   * - input_pair sides apart
     - 0
     - 0.002%
     - 0.1%
   * - input_pair ``fold_p``, ``fold_n`` load
     - 187.9 fF
     - 206.2 fF
     - 40 fF of wiring
   * - input_pair ``inp``, ``inn`` load apart
     - 0
     - 0.012%
     - 0.5%
   * - sink_mirror ``fold_p`` current
     - 264.25 uA
     - 262.43 uA (-0.69%)
     - 2%
   * - sink_mirror ``reference`` current
     - 17.62 uA
     - 17.51 uA (-0.62%)
     - 2%
   * - sink_mirror sinks apart
     - 0
     - 0.008%
     - 0.1%
   * - sink_mirror sink to reference ratio
     - 15.000
     - 14.989
     - 0.5%
   * - sink_mirror ``fold_p`` load
     - 233.3 fF
     - 268.4 fF
     - 40 fF of wiring
   * - sink_mirror ``fold_p``, ``fold_n`` load apart
     - 0
     - 0.37%
     - 2%

6. Bias network and block check
===============================

The bias network is drawn within "Munvik architecture", section 6.4. The NMOS
cascode's gate is set by a diode stacked on a foot device that shares its gate
and runs in triode, both one finger of L = 2 um. A single diode of that size
would draw 41 uA at the gate voltage that puts the folding node at 0.25 V at
tt and 27 C, and 54 uA at ss and -40 C (table lookups), while the stack draws
24.7 uA at the design point. The NMOS cascode bias and the sink reference are
fed by PMOS mirrors of the tail diode, so every branch is forced by the 10 uA
reference.

The block check runs the sized OTA on the sizing's own operating point at three
conditions. The table below gives the worst ratio of simulated to predicted
value in the run
``tclsh bin/munvik check block --sizing design/folded_cascode/sizing.tcl`` of
the change that added the block check.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Condition
     - ID
     - gm
     - gds
     - Branch
     - Supply
   * - tt, 27 C, 1.8 V
     - 1.000 (sink_ref)
     - 0.988 (ncas_bias)
     - 1.036 (ncas_foot)
     - 1.000 (sink_ref)
     - 1.000
   * - ff, 125 C, 1.62 V
     - 1.000 (ncas_n)
     - 0.992 (ncas_bias)
     - 0.970 (sink_cascode)
     - 1.000 (load)
     - 1.000
   * - ss, -40 C, 1.62 V
     - 1.001 (pcas_feed)
     - 0.985 (ncas_bias)
     - 1.045 (ncas_foot)
     - 1.001 (pcas_bias)
     - 1.000

7. Predicted against simulated figures
======================================

The sizing's figures were compared with the benches on the schematic of the
whole OTA. The simulated figures come from the run
``signoff run signoff/folded_cascode.toml`` of commit 2b7c8a3 (its
``spec/values.csv``), the predicted ones from that commit's "Folded-cascode
OTA sizing". The
table below gives the worst GBW condition and two others.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Condition
     - Gain dB, predicted / simulated
     - GBW MHz
     - Phase margin deg
     - Slew V/us, rising and falling
   * - ff, 125 C, 1.62 V
     - 57.4 / 57.51
     - 55.2 / 55.68
     - 73.7 / 75.21
     - 54.4, 51.4 / 48.33, 53.87
   * - ss, -40 C, 1.62 V
     - 64.0 / 64.06
     - 97.1 / 96.35
     - 67.8 / 67.86
     - 52.3, 51.5 / 52.37, 58.26
   * - tt, 27 C, 1.98 V
     - 61.7 / 61.83
     - 78.8 / 79.00
     - 70.4 / 71.17
     - 55.8, 53.9 / 59.78, 60.00

Over all 30 conditions the worst ratio of predicted to simulated figure is
0.998 for the gain, 0.991 for GBW, 0.975 for the phase margin, 1.001 for the
supply current, 0.866 for the slew rate (at sf, -40 C and 1.98 V), 1.073 for
the output swing and 0.524 for the input noise at 1 MHz. The noise prediction
of that commit counts thermal noise alone, and the simulated figure holds the
flicker noise that the tables do not describe. Its slew model leaves out the
tail node and the folding nodes, and its fastest edge lies 8 to 13% under the
bench's. Both models were corrected afterwards (section 8).

The offset budget of that sizing report at tt, 27 C and 1.8 V is 1.599 mV (the
pair 1.367 mV, the sinks 0.508 mV and the load mirror 0.656 mV). The run
``signoff sim signoff/folded_cascode.toml offset --corner tt --schematic
--samples 30 --at vdd=1.8`` gave a sigma of 1.75 mV over 30 samples, so the
budget lies 9% under the Monte Carlo, inside the 13% that a sigma of 30
samples carries. Over the six tt conditions of the sign-off run the sigma runs
from 1.718 to 1.778 mV against the 3 mV row.

8. Characterisation and the sizer's accuracy
============================================

``make characterise`` ran every bench at the 30 conditions on the schematic
and the offset bench with 30 samples at each of them. Its report,
"Folded-cascode OTA characterisation", names the commit and the netlist that it
ran. Every binding row meets the design goal of 10% inside its limit at every
condition, with the least room on GBW (55.68 MHz against the goal of 55 MHz at
ff, 125 C and 1.62 V) and on the phase margin (67.20 deg against 66 deg at ss,
-40 C and 1.98 V). No sizing target was changed to reach them.

The sizer's figures were held against the benches at every condition. Two of
them lay more than 10% away and were corrected, and a third lay there only
through the sampling of its Monte Carlo. The table below gives the worst ratio
of predicted to simulated figure before and after.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Figure
     - Worst ratio before
     - Worst ratio now
     - Correction and cover
   * - Input noise at 1 MHz
     - 0.519 (ff, -40 C, 1.98 V)
     - 1.031 (ss, -40 C, 1.98 V)
     - The thermal-only formula missed the flicker noise, which in these
       models is 50 to 90% of an nfet_01v8 finger's noise power at 1 MHz even
       in strong inversion. ``make tables`` now writes a noise table of each
       device's gate noise at 1 MHz, and the sizing sums the pair's, the
       sinks' and the load mirror's from it. ``noise-bench-tt`` holds the
       prediction at tt, 27 C and 1.8 V against the noise bench (9.349
       against 9.218 nV/rtHz).
   * - Slew rate
     - 0.866 (sf, -40 C, 1.98 V)
     - 1.085 (rising edge at ss, 27 C, 1.62 V) as the largest slope, and
       0.907 (rising edge at ff, -40 C, 1.62 V) from 20% to 80% of each edge
       (section 11)
     - Probes of the step bench found three effects that the model left out.
       A folding node swinging up lifts the sinks' gate through their
       gate-drain capacitance, the load cascodes' gate follows the mirror's
       drain nodes and leaves the top devices in triode on the rising edge,
       and the rising folding node reaches the tail, so that pair device hands
       the rest of the tail to the other side. The model now follows the tail,
       both folding nodes, the mirror's gate and the two bias nodes in time
       over the shift's 1 ns edge (``shift_edge`` of the levels file), with
       each bias node relaxing through the diode that sets it.
       ``size-slew-bench`` holds both edges at sf, -40 C and 1.62 V against
       the step bench, and ``size-slew-bias-coupling`` holds the new terms
       against a hand calculation.
   * - Offset sigma
     - 0.883 (sf, -40 C, 1.98 V)
     - 0.883 at 30 samples, 0.97 at 200
     - A sigma of 30 samples carries about 13% of sampling error, and every
       condition draws the same 30 seeds. At sf, -40 C and 1.98 V the run
       ``signoff sim signoff/folded_cascode.toml offset --corner sf
       --schematic --samples 200 --at vdd=1.98`` gave 1.643 mV against the
       budget's 1.59 mV, so the budget was kept.
       ``characterise-offset-budget`` holds it at tt, 27 C and 1.8 V against
       100 samples (1.60 mV against 1.599 mV).

The other figures lay within 10% before and were left alone: gain 0.999,
GBW 0.990, phase margin 0.975, supply current 1.000 and output swing 1.073.
The tables hold only the total gate and gate-drain capacitances, so the sinks'
gate lift comes out smaller in the slew model than on the bench, and the NMOS
cascodes' gate, which the bench also lifts, is not followed. As the largest
slope, every rising edge was predicted 2 to 9% high. From 20% to 80% of each
edge, in the report of commit 67910aa, the rising edges lie from 9.3% low to
5.1% high and every falling edge lies 2.9 to 7.9% low.

The crossings of slow and cold and of fast and hot at low supply lie on the
grid of the 30 conditions, and "Folded-cascode OTA characterisation",
section 6, gives the loop bench there. The crossing of passives against
transistors waits for the extracted wiring of the whole OTA, because the block
holds no kit passive (``munvik:crossings:passives``).

9. Figures held against the findings
====================================

The table below gives the figures that "Munvik design review", section 2,
rests on beyond those of the sections above, each with the report or run that
holds it. Four were recorded with no command or commit.

.. list-table::
   :header-rows: 1
   :widths: 8 56 36

   * - Finding
     - Figure
     - Source
   * - 1
     - The pair's gm/ID is read at every condition and its density is 95% of
       the lowest peak. The greatest supply current on the schematic is
       695.5 uA.
     - "Folded-cascode OTA sizing", section 1, and "Folded-cascode OTA
       characterisation", section 1
   * - 5, 29
     - The least predicted input-window margin is 0.126 V and the least
       diode-node headroom 0.146 V, both at sf, -40 C and 1.62 V.
     - "Folded-cascode OTA sizing", section 3
   * - 7
     - The output swing is predicted at 0.68 Vpp at fs, 125 C and 1.62 V, and
       the swing bench gives 0.643 Vpp at ff, 125 C and 1.62 V. The stretch
       row is missed at every condition of 1.62 V and at ff, 125 C and 1.98 V
       (0.997 Vpp).
     - "Folded-cascode OTA sizing", section 3, and "Folded-cascode OTA
       characterisation", sections 2 and 4
   * - 8
     - Under the ``gbw_two_pi`` fault the sizing keeps the pair's density and
       sizes a pair current of 118 uA a side against 226 uA, and sign-off's
       entry fails the gbw row on the schematic.
     - Sign-off's ``gbw_two_pi`` fault entry, no command or commit recorded
   * - 12
     - Against the tight settings of ``step-bench-tolerance``, the step bench
       on the schematic with default tolerances and a 0.1 ns step came within
       5 ps, and only a 1 ns step missed, by about 3 ns.
     - No command or commit recorded
   * - 23
     - The bias branches draw 75 uA of the 672 uA at the design point, and
       the loop bench gives 672.27 uA there.
     - "Folded-cascode OTA sizing", section 2, for the branches. No command
       or commit recorded for the loop bench
   * - 28
     - The step run takes 0.83 s on the schematic and 10.3 s on a netlist of
       every finger as a device of its own.
     - No command or commit recorded
   * - 29
     - The offset at every corner of the characterisation is at most
       1.800 mV.
     - "Folded-cascode OTA characterisation", section 5

10. Mutation draws
==================

The mutation draws below were run on the product code with fixed seeds. Each
survivor is given with the test or check that now covers it.

10.1 Tables, equations and prediction check
-------------------------------------------

A draw of 16 mutants of the product code with a fixed seed ran against the
tests of the tables, the design equations and the prediction check, and the
tests killed 9. The weaknesses it showed are findings 30 to 41 of "Munvik
design review", section 2. Each covering test was run against the wrong code
named in its finding and failed there, and passes on the code of the change
that added it.

10.2 Draw of seed 20261225
--------------------------

After those repairs a draw of 24 mutants (seed 20261225, one mutation on each
of 24 lines drawn from the 379 lines of munvik/equations.tcl, topologies.tcl,
ngspice.tcl, lookup.tcl, layout/routing.tcl, check/gds.tcl, the ring check's
record reader and the symbol writer that hold a comparison, an operator or a
constant) was run against the test files that load each file. The tests
killed 17. The survivors and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Survivor
     - Effect
     - Cover now
   * - Gate rail of a left-spine net cut 0.06 um short
     - The rail leaves its mcon strip uncovered
     - Sign-off DRC (m1.4 and met1.4 on both cells in a run of
       ``signoff run --only drc`` on the mutant)
   * - Drain track of a left-spine net ended at its last via1
     - The via1 leaves its metal2 track
     - Sign-off DRC (m2.5 and met2.5 in the same run)
   * - Via stack 0.05 um above its rail
     - DRC clean, because the via paints its own metal
     - ``layout-via-stack-inside``
   * - A five-point boundary with a slanted first edge read as a box
     - A slanted shape counts as a rectangle
     - ``gds-2.6``
   * - Bytes left in the truncated-record message
     - A wrong count in the message
     - ``input-1.17``
   * - Problems left out of an ngspice failure message
     - A wrong count in the message
     - ``ngspice-failure-more``
   * - Printed VDS of the prediction doubled
     - No test read VDS
     - ``topologies-folded_cascode-vds``, within 5%

10.3 Draw of seed 20261226
--------------------------

A draw of 24 mutants (seed 20261226, one mutation on each of 24 lines drawn
from the 504 lines of munvik/size.tcl, munvik/check/block.tcl and
munvik/mismatch.tcl that hold a comparison, an operator or a constant) was
run against ``tests/size.test``, ``tests/block.test`` and ``tests/mismatch.test``. The
tests killed 18. The survivors and their cover are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Survivor
     - Effect
     - Cover now
   * - A mismatch table row whose density equals the row before it read as
       rising
     - Two rows at one density load
     - ``mismatch-repeated-density``
   * - The least-shortfall pick kept the last of equal candidates
     - A tie goes to the higher ratio
     - ``size-choose-tie``, in both orders, for candidates that meet their
       goals and for those that miss them
   * - The pass count of a branch ratio off by two
     - The count was kept in each candidate and never read
     - The count was removed
   * - The interpolation's search taking the lower segment at a point
     - None, both segments give the point's value
     - None needed
   * - The sizing loop's stop taken below one only
     - None unless the scale is exactly one
     - None needed
   * - A branch current of exactly zero let through
     - None unless the rounded currents give a branch of exactly zero
     - None needed

10.4 Draw of seed 20261227
--------------------------

A draw of 20 mutants (seed 20261227, one mutation on each of 20 lines drawn
from the 170 lines of munvik/cells.tcl, munvik/xschem.tcl and the seven
measurement files of ``benches/measure/`` that hold a comparison, an operator
or a constant) was run against ``tests/xschem.test`` for the Tcl files and against
``tests/loop.test``, ``tests/step.test`` or ``tests/benches.test`` for the
measurement files. The tests killed 17. The survivors and their cover are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Survivor
     - Effect
     - Cover now
   * - A size file's current of zero let through
     - Vias sized for no current
     - ``layout-zero-current``
   * - One row too many in the sink mirror's pattern
     - A row of units with no place in the array
     - ``layout-sink-*`` of ``tests/layout.test``, which the draw did not run
       for this file, failed on it
   * - Half the groups of the pair's rows
     - The pair drawn with half its fingers
     - ``layout-pair-*`` of ``tests/layout.test``, as above

10.5 Draw of seed 20261228
--------------------------

A draw of 18 mutants (seed 20261228, one mutation on each of 18 lines drawn
from the 620 lines of munvik/characterise.tcl, munvik/noise.tcl and
munvik/size.tcl that hold a comparison, an operator or a constant) was run
against ``tests/size.test``, ``tests/noise.test`` and ``tests/characterise.test`` in
copies of the checkout that held the tables but no netlist. The tests that run
a bench therefore failed in every copy and are not counted. The other tests
killed 16. The survivors are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Survivor
     - Effect
     - Cover now
   * - The slew model's node curves stop one point short of 1.8 V
     - None, because the curve holds its end value beyond its last point and
       no folding node of the step comes near 1.8 V
     - None needed
   * - The failure list of the characterisation says "and 0 more" after
       exactly ten failed runs
     - A wrong word in a failure message
     - None needed

10.6 Draw of seed 20261231
--------------------------

A draw of 14 mutants (seed 20261231, one mutation on each of 14 lines drawn
from the 63 lines that commits 9e0a723 to f851e50 added to munvik/size.tcl,
munvik/characterise.tcl, tests/all.tcl, benches/measure/step.ctl,
munvik/mismatch.tcl and munvik/tables.tcl that hold a comparison, an operator
or a constant) was run against the test files that load each, in copies of
the checkout at f851e50. The tests killed 12. The survivors and their cover
are listed below. A probe beside the draw found that a worker whose reply
starts with a line that is no length hung the sizing, because the error was
raised in the channel's handler and the wait never ended. The handler now
catches it and the prediction fails with the message.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Survivor
     - Effect
     - Cover now
   * - An empty line where a message length is due taken for the end of the
       channel
     - A garbled reply read as a worker that ended
     - ``size-workers-empty-length``
   * - The driver's channels left blocking
     - A worker freed by a short file waits for a long one to end
     - ``driver-6.4``
   * - (probe) A reply line that is no length
     - The sizing hangs
     - ``size-workers-garbled-length``

11. Slew from 20% to 80% of each edge
=====================================

The step bench judges the slew row as the average slope from 20% to 80% of
each edge, and the sizing's slew model predicts the same figure. The table
below gives both measures of the step bench on the schematic netlist of commit
67910aa, run at three conditions by ngspice outside the project's runner with
the bench's own deck, once with the measurement lines of that commit and once
with those of aec91a3, and the sizing's prediction of 67910aa. The settling
times of both runs agree in every printed digit.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Condition
     - Largest slope, rise and fall
     - 20% to 80%, rise and fall
     - Sizing, rise and fall
   * - tt, 27 C, 1.8 V
     - 57.67 and 58.93 V/us
     - 54.22 and 47.62 V/us
     - 54.32 and 44.45 V/us
   * - ff, 125 C, 1.62 V
     - 48.33 and 53.87 V/us
     - 38.84 and 38.29 V/us
     - 37.5 and 36.1 V/us
   * - fs, 125 C, 1.62 V
     - 48.88 and 54.72 V/us
     - 39.95 and 40.41 V/us
     - 39.9 and 39.1 V/us

The sizing lies 0.2% above to 6.7% below the bench, and below it on every
falling edge. The model's tests hold it against a hand calculation of a pair
that limits hard, slewing at the edge's current down to an error of I / gm and
then decaying with C / gm (``size-slew-design``, ``size-slew-order``).

12. Offset budget against one deck of 100 followers
===================================================

``characterise-offset-budget`` compares the sizing's offset budget with a
Monte Carlo of the whole OTA at tt, 27 C and 1.8 V. The 100 samples are 100
instances of the shifted follower in one deck on the ``tt_mm`` section with
seed 1, each with its own reference and shift source, because the kit draws
every device instance's threshold shift on its own and the models then load
once. The run of ``tclsh tests/characterise.test`` at commit 67910aa gave a
sigma of 1.677 mV and a mean of -0.224 mV, against a budget of 1.599 mV
(pair 1.367 mV, sinks 0.508 mV, load mirror 0.656 mV), 4.7% under the
Monte Carlo and inside the test's 10%.
