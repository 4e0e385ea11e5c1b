..
   =============================================================================
    design_review.rst   Findings of the design review and their cover
   =============================================================================

=====================
Munvik design review
=====================

1. Design and present state
===========================

Munvik sizes a PMOS-input folded-cascode OTA for SKY130 from gm/ID tables of
nfet_01v8 and pfet_01v8, writes its xschem schematic and Magic layout, and
hands the block to the machine's sign-off. The plan of this flow is set out in
"Munvik architecture". Before design work the plan was searched for faults that
a concrete case could show. Each fault found is kept below with its failing
case, its severity, the fix taken into the plan and the test or run that must
cover it. The findings of the first review are those of "Design review of the
Munvik plan" and keep its numbers.

Only part of the flow exists in this change. The parts in the table below are
built now, and every other test named in this document is not built yet. A test
that is not built yet is held by a row of the pending list, and that row is
named beside it where one exists. The only figures from a run are those of
sections 4 to 11, and each names its run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - State in this change
   * - input_pair and sink_mirror
     - xschem schematic, Magic layout drawn for RC extraction, and sign-off
       DRC, LVS and RC extraction of each cell
   * - Guard-ring check
     - The check, with tests that delete each ring in turn and a test that
       removes only the strap of a ring
   * - Finger model
     - A comparison of the schematic and extracted operating points of one
       cell, whose schematic draws each device as fingers of ``w=5 nf=1``
       with ``mult``
   * - Tables and lookup
     - Characterisation tables of nfet_01v8 and pfet_01v8 over 15 corners,
       interpolation and the inverse lookup
   * - Equations and prediction
     - Design equations of four topologies, the worked examples, and the
       prediction check of each topology against its operating point
   * - Sizing
     - ``munvik size`` with the whole bias network, the mismatch tables, the
       prediction of every row at the 30 conditions, and the block check of
       the sized OTA at three conditions
   * - Schematic and benches
     - Schematics and symbols of every group cell and of the whole OTA, the
       seven benches, every row measured by sign-off on the schematic at the
       30 conditions and the offset row with 30 samples, and the faults
       ``gbw_two_pi`` and ``tail_width``
   * - Characterisation
     - ``make characterise`` outside CI, the noise table, and the sizer's
       figures held within 10% of the benches
   * - CI
     - The CI set-up, whose time on two cores is recorded once the benches run
       on an extracted layout

2. First review
===============

The first review worked concrete cases through the plan at the worst corners
and found the thirteen faults listed in the table below. Finding 13 came up
while the others were being checked.

.. list-table::
   :header-rows: 1
   :widths: 4 12 28 8 24 14 10

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - Pair gm/ID below the planned value
     - At L = 0.15 um the pfet_01v8 pair peaks near a gm/ID of 12 at 125 C
       instead of the 15.3 first assumed. A 300 uA tail then gives only about
       47 to 50 MHz before wiring, and buying the lost gm with current takes
       the supply past 800 uA.
     - High
     - gm1 is sized from the table's gm/ID at the hottest, slowest corner,
       and Cout counts the inverting input's gate and the signal current lost
       in the pair's rds. The branch current is a sizing variable held to the
       supply row together with slew.
     - Per-condition GBW and supply-current prediction of the sizing report,
       and the gbw and supply_current rows of sign-off
     - Sizing built in this change. The pair's gm/ID is read at every
       condition and its density is 95% of the lowest peak (section 7). On
       the schematic the least GBW is 55.68 MHz and the greatest supply
       current 695.5 uA, and the rows wait for the layout
       (``folded_cascode:spec:gbw``, ``folded_cascode:spec:supply_current``)
   * - 2
     - DC gain below 50 dB at the input level
     - A plain follower holds the output at 0.42 V, where the sink and the
       cascode get about 0.2 V each and the pair's low rds loads the folding
       node. The first-guess core then gives 44.5 to 51.7 dB.
     - High
     - The follower benches carry a 0.48 V DC source in the feedback path, so
       the inputs sit at 0.42 V and the output at 0.90 V. The folding-node
       resistance counts the pair's rds, and the sinks and cascodes are long.
     - dc_gain row at all 30 conditions, and a sizing test with unequal sink
       and pair conductances
     - Levels and sizing built in this change (``size-figures-hand``). On
       the schematic the least gain is 57.51 dB at ff, 125 C and 1.62 V, and
       the row waits for the layout (``folded_cascode:spec:dc_gain``)
   * - 3
     - Group cells without a schematic
     - The group cells are signed off as cells of their own, but the plan drew
       one flat schematic. LVS of each group cell would find no subcircuit to
       compare against.
     - High
     - Every group cell gets its own schematic, symbol and netlist, and the
       top schematic instantiates them. Dummies are drawn with drain, gate and
       source on one net so that LVS drops them.
     - Sign-off LVS of every listed cell
     - Schematics and symbols of every group cell and of the whole OTA built
       in this change. LVS waits for the layouts of the other cells
       (``munvik:layout:*``)
   * - 4
     - Committed views equal to the built ones
     - The stages wrote into the design folder, which made the committed and
       the rebuilt view one file that the comparison could never fail.
       Figures tied to a commit cannot match a later rebuild, because the
       datasheet and model follow the sign-off run. The grid also has no
       1.8 V point for a typical column.
     - High
     - Stages write to a build folder and the rebuilt entries compare the
       committed copies with it. The datasheet and model are held by their
       own tests, runs are named by command and input digest, and the typical
       column comes from a sign-off simulation at tt, 27 C and 1.8 V.
     - Sign-off rebuilt entries, and the datasheet's independent-run test
     - Rebuilt entries built in this change for the schematics and symbols
       of input_pair and sink_mirror. The datasheet test is not built yet
       (``munvik:datasheet:*``)
   * - 5
     - Upper step level on the input window's edge
     - At ss, -40 C and 1.62 V the highest input the pair accepts is about
       0.52 to 0.57 V. That leaves 20 mV or less above the 0.50 V step level,
       where 50 mV is required.
     - Medium
     - The bench levels are given once and the sizing reads them. It reports a
       miss unless they lie 50 mV inside the predicted window at all 30
       conditions, and the pair stays at the shortest lengths.
     - A sizing test that fails just inside the margin, and the step and loop
       rows at ss, -40 C and 1.62 V
     - Levels file and the window check built in this change
       (``size-misses-window``, ``size-figures-window-low``). The least margin
       predicted is 0.126 V at sf, -40 C and 1.62 V. The step and loop rows
       are met on the schematic there, and wait for the layout
   * - 6
     - CI budget understated
     - About 500 ngspice starts at 4 s of model loading each already take
       17 minutes on two cores, and the fault builds repeat DRC and LVS. The
       plan's total did not show CI ending within 60 minutes.
     - Medium
     - The budget was recounted to about 50 minutes on two cores. A fault's
       build remakes only the stages after the one it touches and never the
       tables, and the step deck's window is bounded.
     - A timed CI run on two pinned cores when the benches first run on an
       extracted layout, recorded in "Munvik", section 5
     - CI set-up built earlier. The benches run on the schematic in this
       change, and the README gives the CI time on 8 and on 2 pinned cores.
       The run on an extracted layout waits for it (``munvik:layout:*``)
   * - 7
     - Output swing at 1.62 V (stretch row)
     - At 1.62 V and 125 C the four stacked output devices get about 0.16 V
       each, and the NMOS cascode and sink then give a lower-side gain near
       38 dB.
     - Medium
     - None within this stack. The row stays and the sizing predicts it.
       Where analysis and attempts show it out of reach it stays printed as
       unmet with its best figure.
     - output_swing stretch row at all 30 conditions
     - Predicted at 0.68 Vpp at fs, 125 C and 1.62 V. The swing bench gives
       0.643 Vpp at ff, 125 C and 1.62 V on the schematic. The stretch row
       is missed at every condition of 1.62 V and at ff, 125 C and 1.98 V
       (0.997 Vpp)
   * - 8
     - 2 pi fault crashing instead of being caught
     - With 2 pi dropped the slew row took over and the sizing lowered the
       pair's gm/ID to about 4. The pair's source-gate voltage rose to 1.2 V
       at -40 C and the follower lost its operating point, which is a crash
       and not a catch.
     - Medium
     - Where slew is short the sizing raises the tail current and keeps the
       pair's gm/ID, so the faulted OTA still works and misses GBW at about
       27 MHz.
     - The gbw fault entry of sign-off, and a sizing test that the faulted
       design lies inside the input window
     - Built in this change. Under the fault the sizing keeps the pair's
       density and sizes a pair current of 118 uA a side against 226 uA, and
       sign-off's ``gbw_two_pi`` entry fails the gbw row on the schematic
   * - 9
     - Guard-ring check passing with either pair ring
     - The pair's n-tap well ring sits inside a p-tap ring. A check that asks
       only for one closed ring around each group still passes when either of
       the two is deleted.
     - Medium
     - The check holds each group to its own list of rings, with tap type,
       nesting and continuity.
     - Tests that delete each ring in turn, and the deleted guard ring fault
     - Check, tests and the deleted guard ring fault (the pair's n-tap ring)
       built in this change. The rings of the mirrors that are not laid out
       yet wait for their cells (``munvik:layout:*``)
   * - 10
     - Inverse lookup clamping at the gm/ID peak
     - A gm/ID of 15 for pfet_01v8 at L = 0.15 um and 125 C lies above the
       curve's peak. Bisection returned the peak's VGS, so the current came
       out 21% short while the report predicted a pass.
     - Medium
     - A wanted value above the peak is an error that names device, length,
       corner, VDS and VSB with both values. Bisection runs only above the
       peak, and the sizing asks for at most a set fraction of it.
     - Lookup tests just above and just below the peak
     - Built in this change (``lookup-real-pfet-*``, ``lookup-inverse-*``)
   * - 11
     - Prediction check at an open-loop operating point
     - A bare OTA's output sits where its currents balance on several hundred
       kilohm. A current mismatch of 0.5% moves it by 0.3 V and throws the
       output devices' gds off by 15%.
     - Medium
     - The operating point runs in closed loop at the sized levels, as a
       follower for three topologies and with a DC servo for the telescopic
       one. Predicted VDS is printed beside the simulated value.
     - Prediction tests of each topology (``topologies-folded_cascode-*``
       and ``predict-*`` of the telescopic, Miller and symmetrical OTAs),
       and ``topologies-folded_cascode-doubled-tail``, which must miss
     - Built in this change
   * - 12
     - Settling band finer than the simulator's accuracy
     - The 0.1% band is 150 uV wide, while default tolerances leave
       millivolts of truncation error. A band centred on the input is never
       entered because of the static gain error.
     - Medium
     - The step deck sets ``reltol=1e-5`` and a 20 ps largest step over the
       settling window. The band is centred on the output's mean over the
       last 10 ns of each half period.
     - A test that runs the step deck at two tolerances and requires the
       settling times to agree within 1 ns
     - Built in this change (``step-bench-tolerance``, against reltol 1e-6
       and a 10 ps step). On the schematic the default tolerances with a
       0.1 ns step came within 5 ps of the tight run, and only a 1 ns step
       missed, by about 3 ns
   * - 13
     - Multi-finger device unlike its layout
     - For nfet_01v8 at L = 0.15 um and VGS = 0.6 V one ``w=400 nf=80`` device
       draws 395 uA, where 80 separate fingers of ``w=5`` draw 254 uA. Magic
       extracts separate fingers, and a schematic written as total width
       would be sized and simulated 55% away from what sign-off judges.
     - High
     - Tables, schematic and layout all describe one finger of ``w=5 nf=1``,
       with the diffusion areas of a finger between shared diffusions. The
       schematic repeats the finger with ``m`` and ``mult`` together.
     - A comparison of one cell's schematic and extracted operating points,
       and the prediction check with a device of many fingers
     - Comparison and finger tables built in this change, with the table's
       finger times 80 held within 1% of 80 repeated fingers
       (``tables-*-fingers``), and the prediction check, whose devices are
       repeated fingers of ``w=5``. See section 5 for what the comparison
       found

3. Second review
================

A second review of the plan and the specification, made by reading them and
without simulation, gave the three cases listed in the table below. Each was
worked through the plan here, and each holds for it. They are numbered with
the letter S to keep them apart from the first review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 12 28 8 24 14 10

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - S1
     - Datasheet and model tested before their measurements
     - CI tests the datasheet and the Verilog-A model before the run whose
       values they print exists. A sizing change that raises the supply
       current from 600 to 700 uA still passes sign-off, and the committed
       datasheet keeps the old figure.
     - High
     - After the sign-off run the datasheet and model are generated again
       from that run's values. CI fails when a committed copy differs from
       them by more than a stated rounding tolerance.
     - The comparison of the committed datasheet and model with the copies
       made from the sign-off run
     - Not built yet (``munvik:datasheet:*``, ``munvik:veriloga:*``)
   * - S2
     - Guard ring not wired to its net
     - A p-tap ring that is not connected to vss passes the tap type, nesting,
       continuity and contact checks. LVS still matches, because the ring
       reaches vss through the substrate.
     - Medium
     - The guard-ring check traces each ring to its required net through
       metal and contacts only.
     - Guard-ring tests that remove only the strap of a ring, and the
       ``unstrapped_rings`` fault of the sign-off configuration
     - Built in this change (guard-ring check)
   * - S3
     - Miller slew and zero equations
     - The plan takes the Miller slew rate as Itail/CL, but the first stage
       charges Cc. With Itail = 200 uA, Cc = 5 pF and CL = 20 pF that limit
       is 40 V/us, not 10 V/us. The zero is written with gm2 where the second
       stage's gm6 belongs, and with gm6/gm1 = 4 CL/Cc = 16 it lies at
       16 GBW.
     - High
     - The Miller slew rate becomes the lesser of Itail/Cc and the output
       stage current over CL, and the zero becomes gm6/(2 pi Cc).
     - ``equations-slew-miller-*`` and ``equations-miller-zero`` against
       hand calculations, and the slew and zero tests of
       ``tests/predict_miller.test`` against a simulated Miller OTA
     - Built in this change

4. Third review
===============

The third review ran the first two cells with wire resistance extracted and
worked the tables through the kit's models. The findings listed in the table
below bear on the layout and the tables. They keep the numbers of the
review's own list, whose other findings bear on the sizing and CI and are
taken up with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 12 28 8 24 14 10

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 17
     - No wire resistance in sign-off
     - With ``parasitics = "rc"`` the first sink mirror's sinks lost 4% of
       their current and the reference 5% against the schematic, through the
       resistance of a metal2 source rail 1.1 um high, and no bench saw it.
     - High
     - The locked limits extract RC. Each row's source rides a metal2 rail
       under a metal3 bus that joins a 2 um metal3 spine at each side, and
       via cuts are counted against a third of the kit's rating.
     - ``extracted-*`` current tests on the RC netlists, and the via-cut
       tests of ``tests/layout.test``
     - Built in this change
   * - 21
     - Reference off the sinks' centroid
     - The first reference was one unit in the top row, 3.9 um off the sinks'
       centroid in y and on a narrower rail, so the RC-extracted ratio was
       30.38 instead of 30.
     - Medium
     - The reference takes two units in the two inner rows, mirrored through
       the array's centre with two dummy units, so that sinks and reference
       share one centroid in x and in y.
     - ``layout-sink-centroid`` from Magic's extraction, and the
       ``extracted-sink_mirror-ratio-*`` tests
     - Built in this change, with the reference's fingers from a ratio-error
       budget read from the mismatch table
   * - 23
     - Reference size against the supply row
     - A reference runs at its mirror's current density, so a 4-finger
       reference at a gm/ID of 7 and L = 1 um draws 172 uA.
     - High
     - The sizing sizes each reference from a ratio-error budget and counts
       every bias branch in the supply prediction. The provisional sizes keep
       a 4-finger reference at the sinks' density, 17.7 uA at the extracted
       tests' bias.
     - The supply_current row and the sizing report's branch currents
     - Sizing and block check built in this change. The bias branches draw
       75 uA of the 672 uA at the design point, and the loop bench gives
       672.27 uA there. The row waits for the layout
       (``folded_cascode:spec:supply_current``)
   * - 18
     - ft from ngspice's cgg
     - ngspice's cgg of these models leaves out the overlaps, so gm/(2 pi
       cgg) of nfet_01v8 at L = 0.15 um and VGS = VDS = 0.9 V comes out
       73 GHz where the current gain falls to one at 48 GHz.
     - Medium
     - The tables store Cgg = cgg + cgso + cgdo and Cgd = abs(cgd) + cgdo.
     - ``tables-*-ft`` against an AC run of the current gain, and
       ``tables-overlap-fault``, which applies a patch that drops the
       overlaps
     - Built in this change
   * - 19
     - Inverse lookup with several gm/ID peaks
     - pfet_01v8 at L = 0.15 um, tt, 27 C and VSD = 0.9 V meets a gm/ID of
       15 three times, and the largest gm/ID of the sweep lies at VSG = 0.
     - Medium
     - The peak that counts is the first local maximum met as VGS falls,
       and the crossing is found above it only.
     - ``lookup-real-pfet-*``
     - Built in this change
   * - 24
     - Peak deep in weak inversion
     - pfet_01v8 at L = 0.18 um, ss, 125 C and VSD = 0.9 V rises as VSG
       falls, so its first local maximum lies near the bottom of the sweep.
     - Medium
     - Only rows with ID/W at or above 0.1 uA/um count, and the peak is the
       largest gm/ID on the branch from the top of the sweep down to the
       first local maximum or the floor.
     - ``lookup-real-floor-*``. The case that the curve rises all the way to
       VSG = 0 is a listed miss (``munvik:miss:lookup-real-floor-rising``)
     - Built in this change
   * - 25
     - Drain capacitance without the junction
     - ngspice's cdb of a finger is negative at some biases, so a Cdb/W from
       it alone understates the folding node.
     - Low
     - Cdb/W holds the drain's own capacitance (cdd) less its gate share,
       plus the junction capbd of a finger between shared diffusions, so
       that Cdb + Cgd is what the drain node sees with every other terminal
       held.
     - ``tables-*-drain`` against an AC run at 1 MHz
     - Built in this change

The table below gives the figures of the run ``tclsh tests/extracted.test`` on
the provisional sizes, with the RC netlists that ``signoff extract`` writes.
Currents are taken with the pair's tail at 1.05 V and its inputs at 0.42 V,
and with the sinks' gates at 0.65 V and every drain at 0.5 V. Capacitances
come from an AC run at 1 MHz with every other port held.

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

The table below gives the figures of the run ``tclsh tests/tables.test`` at
the compared point of each device (L = 0.15 um, tt, 27 C, VGS = VDS = 0.9 V
in magnitude, VSB = 0). The second simulations hold one finger with the
table's diffusion areas. ID/W, gm/ID and gm/gds come out equal to the
separate operating point in all printed digits.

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
capacitance. The gate capacitance is therefore also compared with an AC run
of the gate current. The overlap-less Cgg lies 12.7% below it, 4.2 times the
3% limit, where the table's Cgg lies 1.1% above it.

The lowest gm/ID peak of pfet_01v8 at L = 0.15 um, VSD = 0.9 V and VBS = 0
over the 15 corners is 11.66, at ff and 125 C, a local maximum at
VSG = 0.25 V where ID/W is 0.3 uA/um. At 27 C the peaks lie between 15.29 and 15.38,
and at -40 C between 19.58 and 19.67 (run ``::munvik::lookup::peak`` over
every corner of the tables built by ``make tables``).

5. Finger model in ngspice
==========================

The comparison of finding 13 runs the schematic and the extracted netlist of
each cell at one bias, at tt and 27 C, once with the kit's ``.spiceinit`` and
once without it. It also runs the schematic rewritten as one device of the
total width with ``nf`` equal to the finger count. The figures below are those
of the run ``tclsh tests/extracted.test`` on the provisional sizes before wire
resistance was extracted, when the extracted netlist held capacitance only.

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
same current. Sign-off simulates in that mode. The 55% of finding 13 holds
only for ngspice without that setting, and the schematic keeps the finger
form because it matches the extracted devices one for one in either mode.

6. Review of the tables, equations and prediction check
========================================================

A review of the tables, the design equations and the prediction check drew
16 mutants of the product code with a fixed seed, and the tests killed 9. The
findings below name, for each weakness, the case that must fail on the wrong
code. Each covering test was run against the wrong code named in its row and
failed there, and passes on the code of this change.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 8 20 14

   * - No.
     - Finding
     - Wrong code run
     - Severity
     - Fix
     - Covered by
   * - 30
     - The folded-cascode worked example multiplied the file's current ratio
       by the printed telescopic current, so no folded-cascode equation stood
       behind it
     - Branch current halved in the shared equation (3 times the input
       current instead of 4), and halved in the sizer's call to it
     - High
     - ``folded_cascode_currents`` gives tail, branch, sink and supply
       current, and the sizer and the example both use it. The example's
       total and its ratio to the telescopic total are formed from the
       recomputed input current
     - ``examples-folded-*``, ``examples-fault-folded-branch`` (patch on a
       copy), ``topologies-folded_cascode-supply*``
   * - 31
     - The prediction's misses were tested above one only
     - ``($ratio - 1)`` in place of ``abs($ratio - 1)``
     - Medium
     - None needed
     - ``topologies-misses-low*`` at 0.80, 0.849 and 0.851
   * - 32
     - A negative predicted value was not tested
     - ``$predicted == 0`` in place of ``<= 0``
     - Low
     - None needed
     - ``topologies-ratio-negative``, ``topologies-ratio-zero``
   * - 33
     - The report's tolerance line was not tested
     - The tolerance printed as a fraction
     - Low
     - None needed
     - ``topologies-report-tolerance``
   * - 34
     - Two predict runs of one topology shared one folder, and the runner
       empties its folder first
     - One folder for every run of a topology (two runs at once failed in 4
       of 4 tries)
     - Medium
     - Each process runs in ``build/predict/TOPOLOGY.PID``, which is removed
       after a run within the tolerance
     - ``topologies-predict-together``, ``topologies-predict-folder``
   * - 35
     - Via cuts were tested only where one cut suffices
     - A third of the rating multiplied instead of divided, halved, rounded
       or floored, and the via1 rating used for via2
     - Medium
     - None needed
     - ``layout-cuts-needed*``, just past 96.7 uA and 160 uA a cut
   * - 36
     - A groups record box with a word in it was not tested
     - The number test of the box dropped
     - Low
     - None needed
     - ``input-2.14``, ``input-2.15``
   * - 37
     - A TEXT element with a PRESENTATION record was never read
     - PRESENTATION listed with data type 2, dropped from the TEXT body, or
       its data type not checked
     - Low
     - None needed. KLayout 0.30.8 writes PRESENTATION with data type 1, as
       the reader expects
     - ``gds-3.3``, ``gds-3.4`` on raw bytes
   * - 38
     - The symbol's pin boxes and leads were not tested
     - A pin box of zero height, a lead dropped, mirrored or moved inside the
       body, a box off the lead's end
     - Medium
     - None needed
     - ``xschem-9.*``
   * - 39
     - A plain ngspice run read ``.spiceinit`` from HOME
     - The runner without an init file of its own for ``init none``
     - Medium
     - Every run folder gets an init file, the kit's or one of a comment
     - ``ngspice-home-init``, ``ngspice-init-none``
   * - 40
     - The overlap fault was told apart by a narrow margin on pfet_01v8
     - The patch ``table_overlaps.patch`` on a copy
     - Medium
     - Cgg of both devices is compared with an AC run within 3% (section 4)
     - ``tables-*-gate``, ``tables-overlap-fault-gate``
   * - 41
     - ``munvik lookup ... | head -1`` printed a broken-pipe error
     - The command line without its EPIPE trap
     - Low
     - A closed pipe ends the command with status 141 and no message. Other
       write errors are still reported
     - ``lookup-command-head``, ``lookup-command-full``

After these repairs a second draw of 24 mutants (seed 20261225, one mutation
on each of 24 lines drawn from the 379 lines of munvik/equations.tcl,
topologies.tcl, ngspice.tcl, lookup.tcl, layout/routing.tcl, check/gds.tcl,
the ring check's record reader and the symbol writer that hold a comparison,
an operator or a constant) was run against the test files that load each
file. The tests killed 17. The survivors and their cover are listed below.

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

7. Fourth review: sizing, bias network and benches
===================================================

The fourth review of "Design review of the Munvik plan" bears on the sizing,
the bias network, the benches and their budget. Its findings are listed below
with what this change builds against each. The benches themselves are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 12 28 8 24 14 10

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 26
     - The step bench measured GBW instead of slew
     - An input step of 0.15 V never steers the pair at 125 C, so the
       largest slope was 24 V/us where the current allows 55 V/us.
     - High
     - The step moves the feedback shift source by 0.4 V
       (``shift_low`` and ``shift_high`` of ``benches/levels.inc``), and the
       sizing's slew model follows the pair's steering curve and the load
       mirror's gate node through that step.
     - ``size-slew-design``, ``size-slew-order``, the slew row at 30
       conditions and the comparison of predicted and simulated slew
     - Built. The slow edge of the schematic is 48.3 V/us at ff, 125 C and
       1.62 V, and section 11 gives the comparison at every condition
   * - 27
     - GBW and gain sized at the wrong corner
     - The pair's gm/gds at L = 0.15 um is 5.7 at ff and 125 C against 11.5
       at ss and 125 C, so gm1 k is 13% lower at fast PMOS and hot.
     - High
     - The pair current is scaled until the least GBW over the 30 conditions
       meets its goal, with the pair's gm/ID and gm/gds read at each.
     - ``size-ratio-least-gbw``, ``size-finding-27-report``,
       ``size-finding-27-conditions``, and the gbw and dc_gain rows at 30
       conditions
     - Sizing built in this change. The least GBW (55.2 MHz) and the least
       gain (57.4 dB) are both predicted at ff, 125 C and 1.62 V, where the
       schematic gives 55.68 MHz and 57.51 dB. The rows wait for the layout
   * - 28
     - The RC step budget was off by a factor of two
     - 30 step runs of 343 s each take 86 minutes of two cores.
     - High
     - A step run on the RC netlist may take at most 80 s of one core, and
       fault entries count in the budget.
     - The step run timed on the first RC netlist of the whole OTA, and the
       CI time on two pinned cores
     - The step run takes 0.83 s on the schematic and 10.3 s on a netlist
       of every finger as a device of its own. The RC netlist waits for the
       layout (``munvik:layout:*``)
   * - 29
     - The load mirror's diode node ran out of headroom
     - With the mirror at L = 1 um the diode-side node falls below the
       folding level at sf, -40 C and 1.62 V.
     - Medium
     - The top devices of the mirror are 0.25 um long, and the sizing
       holds the diode-side cascode's drain 50 mV above its saturation
       voltage at every condition, printing a miss where it is not.
     - ``size-misses-diode``, ``size-finding-29-diode-node``, and the offset
       bench at the corners of the characterisation
     - Built, with 0.146 V predicted at sf, -40 C and 1.62 V. The
       characterisation's offset at every corner is at most 1.800 mV

The bias network is drawn within "Munvik architecture", section 6.4. The NMOS
cascode's gate is set by a diode stacked on a foot device that shares its gate
and runs in triode, both one finger of L = 2 um. A single diode of that size
would draw 41 uA at the gate voltage that puts the folding node at 0.25 V at
tt and 27 C, and 54 uA at ss and -40 C (table lookups), while the stack draws
24.7 uA at the design point. The NMOS cascode bias and the sink reference are
fed by PMOS mirrors of the tail diode, so every branch is forced by the
10 uA reference.

The table below gives the worst ratio of simulated to predicted value in the
run ``tclsh bin/munvik check block --sizing design/folded_cascode/sizing.tcl``
of this change, with the sizing's own operating point at each condition.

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

The mismatch table was compared with a second simulation and with the kit's
coefficient in ``tclsh tests/mismatch.test``. A Monte Carlo of pairs of 16
fingers a side (pfet_01v8, L = 0.15 um, near 0.3 uA/um) gave 2.324 mV and
3.557% against the table's one-finger 9.49 mV and 14.45% over 4, which are
2.372 mV and 3.612%. The kit's ``sw_mm_vth0`` coefficient of pfet_01v8 gives
9.563 mV by hand for the gate-voltage difference of a one-finger pair at
L = 0.15 um, and the table gives 9.413 mV at 0.03 uA/um. Every deck of the
table draws the same sequence of normal values, so the tables of all lengths
share one sampling error, and sigma runs smoothly with length. In the nfet_01v8
model the mismatch term is multiplied by geometry factors (1.54 at W = 5 um
and L = 0.15 um), so a hand value from the coefficient alone does not hold for
that device.

8. Review of the sizing and the block check
============================================

A draw of 24 mutants (seed 20261226, one mutation on each of 24 lines drawn
from the 504 lines of munvik/size.tcl, munvik/check/block.tcl and
munvik/mismatch.tcl that hold a comparison, an operator or a constant) was run
against ``tests/size.test``, ``tests/block.test`` and ``tests/mismatch.test``.
The tests killed 18. The survivors and their cover are listed below.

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

9. Predicted against simulated figures
======================================

The sizing's figures were compared with the benches on the schematic of the
whole OTA. The simulated figures below come from the run ``signoff run
signoff/folded_cascode.toml`` of commit 2b7c8a3 (its ``spec/values.csv``), the
predicted ones from that commit's ``design/folded_cascode/sizing.md``. The three conditions
are the worst GBW condition and two others.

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
the output swing and 0.524 for the input noise at 1 MHz. The noise
prediction counts thermal noise alone, and the simulated figure holds the
flicker noise that the tables do not describe. The slew model leaves out the
tail node and the folding nodes, and its fastest edge lies 8 to 13% under the
bench's. The predicted figures of this section are those of the sizing of
commit 2b7c8a3. Both models were corrected afterwards, as section 11 gives.

The offset budget of ``sizing.md`` at tt, 27 C and 1.8 V is 1.599 mV (the pair
1.367 mV, the sinks 0.508 mV and the load mirror 0.656 mV). The run
``signoff sim signoff/folded_cascode.toml offset --corner tt --schematic
--samples 30 --at vdd=1.8`` gave a sigma of 1.75 mV over 30 samples, so the
budget lies 9% under the Monte Carlo, inside the 13% that a sigma of 30
samples carries. Over the six tt conditions of the sign-off run the sigma runs
from 1.718 to 1.778 mV against the 3 mV row.

10. Review of the schematics and the measurement lines
=======================================================

A draw of 20 mutants (seed 20261227, one mutation on each of 20 lines drawn
from the 170 lines of munvik/cells.tcl, munvik/xschem.tcl and the seven
measurement files of ``benches/measure/`` that hold a comparison, an operator
or a constant) was run against ``tests/xschem.test`` for the Tcl files and
against ``tests/loop.test``, ``tests/step.test`` or ``tests/benches.test``
for the measurement files. The tests killed 17. The survivors and their
cover are listed below.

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
     - ``layout-sink-*`` of ``tests/layout.test``, which the draw did not
       run for this file, failed on it
   * - Half the groups of the pair's rows
     - The pair drawn with half its fingers
     - ``layout-pair-*`` of ``tests/layout.test``, as above

11. Characterisation and the sizer's accuracy
=============================================

``make characterise`` ran every bench at the 30 conditions on the schematic
and the offset bench with 30 samples at each of them. Its report,
``design/folded_cascode/characterisation.md``, names the commit and the
netlist that it ran. Every binding row meets the design goal of 10% inside
its limit at every condition, with the least room on GBW (55.68 MHz against
the goal of 55 MHz at ff, 125 C and 1.62 V) and on the phase margin
(67.20 deg against 66 deg at ss, -40 C and 1.98 V). No sizing target was
changed to reach them.

The sizer's figures were held against the benches at every condition. Two of
them lay more than 10% away and were corrected, and a third lay there only
through the sampling of its Monte Carlo. The table below gives the worst
ratio of predicted to simulated figure before and after.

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
       models is 50 to 90% of an nfet_01v8 finger's noise power at 1 MHz
       even in strong inversion. ``make tables`` now writes a noise table of
       each device's gate noise at 1 MHz, and the sizing sums the pair's, the
       sinks' and the load mirror's from it. ``noise-bench-tt`` holds the
       prediction at tt, 27 C and 1.8 V against the noise bench (9.349
       against 9.218 nV/rtHz).
   * - Slew rate
     - 0.866 (sf, -40 C, 1.98 V)
     - 1.085 (rising edge at ss, 27 C, 1.62 V)
     - Probes of the step bench found three effects that the model left
       out. A folding node swinging up lifts the sinks' gate through their
       gate-drain capacitance, the load cascodes' gate follows the mirror's
       drain nodes and leaves the top devices in triode on the rising edge,
       and the rising folding node reaches the tail, so that pair device
       hands the rest of the tail to the other side. The model now follows
       the tail, both folding nodes, the mirror's gate and the two bias nodes
       in time over the shift's 1 ns edge (``shift_edge`` of the levels file),
       with each bias node relaxing through the diode that sets it.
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
       budget's 1.59 mV, so the budget was kept. ``characterise-offset-budget``
       holds it at tt, 27 C and 1.8 V against 100 samples (1.60 mV against
       1.599 mV).

The other figures lay within 10% before and were left alone: gain 0.999,
GBW 0.990, phase margin 0.975, supply current 1.000 and output swing 1.073.
The remaining limits of the slew model are that the tables hold only the
total gate and gate-drain capacitances, so the sinks' gate lift comes out
smaller than on the bench, and the NMOS cascodes' gate, which the bench also
lifts, is not followed. Every rising edge is predicted 2 to 9% high.

The crossings of slow and cold and of fast and hot at low supply lie on the
grid of the 30 conditions, and section 6 of the characterisation gives the
loop bench there. The crossing of passives against transistors waits for the
extracted wiring of the whole OTA, because the block holds no kit passive
(``munvik:crossings:passives``).

12. Review of the characterisation, the noise table and the slew model
======================================================================

A draw of 18 mutants (seed 20261228, one mutation on each of 18 lines drawn
from the 620 lines of munvik/characterise.tcl, munvik/noise.tcl and
munvik/size.tcl that hold a comparison, an operator or a constant) was run
against ``tests/size.test``, ``tests/noise.test`` and
``tests/characterise.test`` in copies of the checkout that held the tables
but no netlist, so the tests that run a bench failed in every copy and are
not counted. The other tests killed 16. The survivors are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Survivor
     - Effect
     - Cover now
   * - The slew model's node curves stop one point short of 1.8 V
     - None, because the curve holds its end value beyond its last point
       and no folding node of the step comes near 1.8 V
     - None needed
   * - The failure list of the characterisation says "and 0 more" after
       exactly ten failed runs
     - A wrong word in a failure message
     - None needed
