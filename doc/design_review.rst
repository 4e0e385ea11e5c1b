..
   =============================================================================
    design_review.rst   Findings of the design review and their cover
   =============================================================================

=====================
Munvik design review
=====================

1. Review
=========

The plan of the Munvik flow was searched for faults before design work by
reviewers who were given only the requirements and the plan (in later rounds
also the built tables and the sized design), and who worked concrete cases at
the worst corners by reading, hand calculation and ngspice runs of their own.
Findings 1 to 29, 13a and 42 to 48 are those of "Design review of the Munvik
plan" and keep its numbers. Findings 30 to 41 are the project's own, from a
mutation draw on its code ("Munvik verification", section 10). Finding 49 is
the project's own too, from loop-bench runs outside CI on the schematic of
commit ade23ce.

2. Findings
===========

Each finding is given below with its failing case, its severity, the fix taken
into the plan or the reason for none, and the test or run that covers it.
Where a row of the pending list still holds the cover open, its key is given.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 29 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At L = 0.15 um the pfet_01v8 pair peaks near a gm/ID of 12 at 125 C
       instead of the 15.3 first assumed. A 300 uA tail then gives only 47 to
       50 MHz before wiring, and buying the lost gm with current takes the
       supply past 800 uA.
     - High
     - gm1 is sized from the table's gm/ID, and Cout counts the inverting
       input's gate and the signal current lost in the pair's rds. The branch
       current is a sizing variable held to the supply row with slew.
     - The sizing report's GBW and supply current at every condition, and the
       gbw and supply_current rows (``folded_cascode:spec:gbw``,
       ``folded_cascode:spec:supply_current``)
   * - 2
     - A plain follower holds the output at 0.42 V, where the sink and the
       cascode get about 0.2 V each and the pair's low rds loads the folding
       node. The first-guess core gives 44.5 to 51.7 dB.
     - High
     - The follower benches carry a 0.48 V DC source in the feedback path, so
       the inputs sit at 0.42 V and the output at 0.90 V. The folding-node
       resistance counts the pair's rds, and the sinks and cascodes are long.
     - ``size-figures-hand`` and the dc_gain row at all 30 conditions
       (``folded_cascode:spec:dc_gain``)
   * - 3
     - The group cells are signed off as cells of their own, but the plan drew
       one flat schematic, so LVS of each would find no subcircuit.
     - High
     - Every group cell gets its own schematic, symbol and netlist under the
       top schematic. Dummies have drain, gate and source on one net so that
       LVS drops them.
     - Sign-off LVS of input_pair and sink_mirror. The other cells wait for
       their layouts (``munvik:layout:*``)
   * - 4
     - The stages wrote into the design folder, so the committed and the
       rebuilt view were one file. Figures tied to a commit cannot match a
       later rebuild, and the grid has no 1.8 V point for a typical column.
     - High
     - Stages write to a build folder, and the rebuilt entries compare the
       committed copies with it. Runs are named by command and input digest, and
       the typical column comes from a sign-off simulation at tt, 27 C, 1.8 V.
     - Sign-off's rebuilt entries on the sizing, schematics and symbols. The
       datasheet's independent-run test is not built yet
       (``munvik:datasheet:*``)
   * - 5
     - At ss, -40 C and 1.62 V the pair accepts inputs up to about 0.52 to
       0.57 V, which leaves 20 mV or less above the 0.50 V step level where
       50 mV is required.
     - Medium
     - The bench levels are given once and the sizing reads them, reporting a
       miss unless they lie 50 mV inside the predicted window at all 30
       conditions. The pair stays at the shortest lengths.
     - ``size-misses-window``, ``size-figures-window-low``, and the step and
       loop rows at that condition (``folded_cascode:spec:slew``,
       ``folded_cascode:spec:gbw``)
   * - 6
     - About 500 ngspice starts at 4 s of model loading each take 17 minutes
       on two cores, and the fault builds repeat DRC and LVS. The plan did not
       show CI ending within 60 minutes.
     - Medium
     - The budget was recounted to about 50 minutes on two cores. A fault's
       build remakes only the stages after the one it touches, never the
       tables, and the step deck's window is bounded.
     - The CI time on two pinned cores in "Munvik", section 10. The run on an
       extracted layout waits for it (``munvik:layout:*``)
   * - 7
     - At 1.62 V and 125 C the four stacked output devices get about 0.16 V
       each, and the NMOS cascode and sink give a lower-side gain near 38 dB.
     - Medium (stretch row)
     - None within this stack. The row stays, the sizing predicts it, and
       where it is out of reach it is printed as unmet with its best figure.
     - The output_swing stretch row at all 30 conditions, missed on the
       schematic ("Munvik verification", section 9)
   * - 8
     - With 2 pi dropped the sizing lowered the pair's gm/ID to about 4 to
       meet slew. The pair's source-gate voltage rose to 1.2 V at -40 C and
       the follower lost its operating point, a crash and not a catch.
     - Medium
     - Where slew is short the sizing raises the tail current and keeps the
       pair's gm/ID, so the faulted OTA still works and misses GBW at about
       27 MHz.
     - Sign-off's ``gbw_two_pi`` fault entry, which fails the gbw row on the
       schematic
   * - 9
     - The pair's n-tap well ring sits inside a p-tap ring. A check that asks
       only for one closed ring around each group passes when either is
       deleted.
     - Medium
     - The check holds each group to its own list of rings, with tap type,
       nesting and continuity.
     - ``rings-2.1``, ``rings-2.2``, ``real-1.3`` and sign-off's
       ``deleted_pair_ring`` fault. The rings of the other cells wait for
       their layouts (``munvik:layout:*``)
   * - 10
     - A gm/ID of 15 for pfet_01v8 at L = 0.15 um and 125 C lies above the
       curve's peak. Bisection returned the peak's VGS, so the current came
       out 21% short while the report predicted a pass.
     - Medium
     - A wanted value above the peak is an error naming device, length,
       corner, VDS and VSB with both values. Bisection runs only above the
       peak, and the sizing asks for at most a set fraction of it.
     - ``lookup-real-pfet-*``, ``lookup-inverse-*``
   * - 11
     - A bare OTA's output sits where its currents balance on several hundred
       kilohm, so a current mismatch of 0.5% moves it by 0.3 V and throws the
       output devices' gds off by 15%.
     - Medium
     - The operating point runs in closed loop at the sized levels, as a
       follower or with a DC servo for the telescopic OTA. Predicted VDS is
       printed beside the simulated value.
     - ``topologies-folded_cascode-*``, ``predict-*``, and
       ``topologies-folded_cascode-doubled-tail``, which must miss
   * - 12
     - The 0.1% band is 150 uV wide, while default tolerances leave millivolts
       of truncation error. A band centred on the input is never entered
       because of the static gain error.
     - Medium
     - The step deck sets ``reltol=1e-5`` and a 20 ps largest step, and the
       band is centred on the output's mean over the last 10 ns of each half
       period.
     - ``step-bench-tolerance``, against reltol 1e-6 and a 10 ps step
   * - 13
     - For nfet_01v8 at L = 0.15 um and VGS = 0.6 V one ``w=400 nf=80``
       device draws 395 uA where 80 fingers of ``w=5`` draw 254 uA. A
       schematic written as total width would sit 55% away from the extracted
       netlist.
     - High
     - Tables, schematic and layout all describe one finger of ``w=5 nf=1``
       with the diffusion areas of a finger between shared diffusions. The
       schematic repeats it with ``m`` and ``mult`` together.
     - ``tables-*-fingers``, and the schematic against the extracted netlist
       in ``extracted-*`` ("Munvik verification", section 4)
   * - 13a
     - With the kit's init file (``ngbehavior=hsa``) both forms of finding 13
       draw 254 uA. The 395 uA appears only without that file.
     - Correction
     - The finger form stays, because it matches the extracted netlist one
       for one. Every deck carries the kit's init file.
     - ``ngspice-kit-init-fingers`` and ``extracted-*-multi-finger``, which
       run both forms with and without the init file
   * - 14
     - A sizing change raises the supply current from 600 to 700 uA and
       leaves GBW and slew alone. Sign-off passes, and the committed
       datasheet and model still say 600 uA.
     - High
     - After the sign-off run the datasheet and model are generated again
       from its values, and CI fails where a committed copy differs beyond a
       stated rounding.
     - Not built yet (``munvik:datasheet:*``, ``munvik:veriloga:*``)
   * - 15
     - A p-tap ring not strapped to vss passes the tap type, nesting,
       continuity and contact checks, and LVS still matches because the
       substrate carries it to vss.
     - High
     - The ring check traces each ring to its net through li, contacts and
       metal only.
     - ``rings-6.1``, ``rings-6.2``, ``rings-6.3`` and sign-off's
       ``unstrapped_rings`` fault
   * - 16
     - With Itail = 200 uA, Cc = 5 pF and CL = 20 pF a Miller OTA slews at
       40 V/us where Itail/CL gives 10. The zero written with gm2 lies at GBW,
       where gm6/(2 pi Cc) puts it at 16 GBW.
     - Medium
     - Miller slew is the lesser of Itail/Cc and the output stage's current
       over CL, and the zero is gm6/(2 pi Cc).
     - ``equations-slew-miller-*`` and ``equations-miller-zero`` against
       hand calculations,
       ``predict-miller-slew-*`` and ``predict-miller-zero`` on a simulated
       Miller OTA
   * - 17
     - With ``parasitics = "rc"`` the first sink mirror's sinks lost 4% of
       their current and the reference 5% through a metal2 source rail 1.1 um
       high, and no bench saw it.
     - High
     - The locked limits extract RC. Each row's source rail runs under a
       metal3 bus to a 2 um metal3 spine at each side, and via cuts are
       counted against a third of the kit's rating.
     - ``extracted-*`` on the RC netlists and ``layout-cuts-*``. The rows on
       the whole OTA wait for its layout (``munvik:layout:*``)
   * - 18
     - ngspice's cgg of these models leaves out the overlaps, so gm/(2 pi cgg)
       of nfet_01v8 at L = 0.15 um and VGS = VDS = 0.9 V is 73 GHz where the
       current gain reaches one at 48 GHz.
     - Medium
     - The tables store Cgg = cgg + cgso + cgdo and Cgd = abs(cgd) + cgdo.
     - ``tables-*-ft`` against an AC run of the current gain, and
       ``tables-overlap-fault``
   * - 19
     - pfet_01v8 at L = 0.15 um, tt, 27 C and VSD = 0.9 V meets a gm/ID of 15
       three times, and the largest gm/ID of the sweep lies at VSG = 0.
     - Medium
     - The peak that counts is the first local maximum met as VGS falls, and
       the crossing is sought above it only.
     - ``lookup-real-pfet-*``, ``lookup-inverse-three-crossings``
   * - 20
     - The first offset Monte Carlo ran on binned models that sign-off does
       not use. A lower gm/ID for the sinks raises their term, because the
       mismatch is a threshold shift alone.
     - Medium
     - The tables hold a mismatch table from a fixed-seed Monte Carlo on the
       combined models, the sizing picks the sinks' and load mirror's sizes
       from it, and the budget is compared once with the whole OTA.
     - ``mismatch-kit-coefficient``, ``size-offset-hand``,
       ``characterise-offset-budget`` and the offset_sigma row
       (``folded_cascode:spec:offset_sigma``). The test of the sink term
       against length is not built yet
   * - 21
     - The first reference was one unit in the top row, 3.9 um off the sinks'
       centroid in y and on a narrower rail, so the RC-extracted ratio was
       30.38 instead of 30.
     - Medium
     - The reference takes two units in the two inner rows, mirrored through
       the array's centre with two dummy units, and its fingers come from a
       ratio-error budget.
     - ``layout-sink-centroid`` and ``extracted-sink_mirror-ratio-*``
   * - 22
     - An RC netlist of the OTA's size took 343 s for one step run against
       49 s without resistors, so the rows would take about 67 minutes where
       the plan allowed 20.
     - High
     - The step bench is timed on the first RC netlist of the whole OTA. Where
       the rows still do not fit, sign-off runs on the project's reduced RC
       extraction, compared once with Magic's full netlist at tt.
     - Not built yet (``munvik:layout:*``)
   * - 23
     - A reference runs at its mirror's current density, so a 4-finger
       reference at a gm/ID of 7 and L = 1 um draws 172 uA.
     - High
     - Each reference is sized from a ratio-error budget, and every bias
       branch is counted in the supply prediction.
     - ``size-reference-fewest``, ``size-reference-budget-edge``, the sizing
       report's branch currents and the supply_current row
       (``folded_cascode:spec:supply_current``)
   * - 24
     - pfet_01v8 at L = 0.18 um, ss, 125 C and VSD = 0.9 V rises as VSG falls,
       so its first local maximum lies near the bottom of the sweep, where
       200 uA would need about 200,000 um of width.
     - Medium
     - Only rows with ID/W at or above 0.1 uA/um count, and the peak is the
       largest gm/ID from the top of the sweep down to the first local
       maximum or the floor.
     - ``lookup-real-floor-*``. A curve rising all the way to VSG = 0 is a
       listed miss (``munvik:miss:lookup-real-floor-rising``)
   * - 25
     - ngspice's cdb of a finger is negative at some biases, so a Cdb/W from
       it alone understates the folding node.
     - Low
     - Cdb/W holds cdd less its gate share plus the junction of a finger
       between shared diffusions, so that Cdb + Cgd is what the drain sees.
     - ``tables-*-drain`` against an AC run at 1 MHz
   * - 26
     - An input step of 0.15 V never steers the pair at 125 C, so the largest
       slope was 24 V/us where the current allows 55 V/us.
     - High
     - The step moves the feedback shift source by 0.4 V (``shift_low`` and
       ``shift_high``), and the slew model follows the pair's steering curve
       and the load mirror's gate node.
     - ``size-slew-design``, ``size-slew-order``, ``size-slew-bench`` and the
       slew row (``folded_cascode:spec:slew``)
   * - 27
     - The pair's gm/gds at L = 0.15 um is 5.7 at ff, 125 C against 11.5 at
       ss, 125 C, so gm1 k is 13% lower at fast PMOS and hot than at the
       corner sized.
     - High
     - The pair current is scaled until the least GBW over the 30 conditions
       meets its goal, with the pair's gm/ID and gm/gds read at each.
     - ``size-ratio-least-gbw``, ``size-finding-27-report``,
       ``size-finding-27-conditions``, and the gbw and dc_gain rows
       (``folded_cascode:spec:gbw``, ``folded_cascode:spec:dc_gain``)
   * - 28
     - 30 step runs of 343 s each take 86 minutes of two cores, not 43, which
       alone passes the 60-minute CI limit.
     - High
     - A step run on the RC netlist may take at most 80 s of one core, and
       fault entries count in the budget.
     - Not built yet. The timed step run waits for the RC netlist of the
       whole OTA (``munvik:layout:*``)
   * - 29
     - With the load mirror at L = 1 um its diode-side node falls below the
       folding level at sf, -40 C and 1.62 V, and the systematic offset
       reaches -10.3 mV.
     - Medium
     - The mirror's top devices are 0.25 um long, and the sizing holds the
       diode-side cascode's drain 50 mV above its saturation voltage at every
       condition.
     - ``size-misses-diode``, ``size-finding-29-diode-node``, and the offset
       bench at every condition of the characterisation
   * - 30
     - The folded-cascode worked example multiplied a ratio by the printed
       telescopic current, so no folded-cascode equation stood behind it, and
       a halved branch current passed.
     - High
     - ``folded_cascode_currents`` gives tail, branch, sink and supply current
       to both the sizer and the example.
     - ``examples-folded-*``, ``examples-fault-folded-branch``,
       ``topologies-folded_cascode-supply*``
   * - 31
     - The prediction's misses were tested above one only, so
       ``($ratio - 1)`` in place of ``abs($ratio - 1)`` passed.
     - Medium
     - None needed.
     - ``topologies-misses-low*`` at 0.80, 0.849 and 0.851
   * - 32
     - A negative predicted value was not tested, so ``$predicted == 0`` in
       place of ``<= 0`` passed.
     - Low
     - None needed.
     - ``topologies-ratio-negative``, ``topologies-ratio-zero``
   * - 33
     - The report's tolerance line was not tested, so a tolerance printed as a
       fraction passed.
     - Low
     - None needed.
     - ``topologies-report-tolerance``
   * - 34
     - Two predict runs of one topology shared a folder that the runner
       empties first, and two runs at once failed in 4 of 4 tries.
     - Medium
     - Each process runs in ``build/predict/TOPOLOGY.PID``, removed after a
       run within the tolerance.
     - ``topologies-predict-together``, ``topologies-predict-folder``
   * - 35
     - Via cuts were tested only where one cut suffices, so a rating
       multiplied, halved, rounded or floored, or via1's rating used for via2,
       passed.
     - Medium
     - None needed.
     - ``layout-cuts-needed*``, just past 96.7 uA and 160 uA a cut
   * - 36
     - A groups record box with a word in it was not tested, so dropping the
       box's number test passed.
     - Low
     - None needed.
     - ``input-2.14``, ``input-2.15``
   * - 37
     - A TEXT element with a PRESENTATION record was never read, so a wrong
       data type or a dropped record passed.
     - Low
     - None needed. KLayout 0.30.8 writes PRESENTATION with data type 1, as
       the reader expects.
     - ``gds-3.3``, ``gds-3.4`` on raw bytes
   * - 38
     - The symbol's pin boxes and leads were not tested, so a box of zero
       height or a lead dropped, mirrored or moved passed.
     - Medium
     - None needed.
     - ``xschem-9.*``
   * - 39
     - A plain ngspice run read ``.spiceinit`` from HOME, because the runner
       wrote no init file of its own for ``init none``.
     - Medium
     - Every run folder gets an init file, the kit's or one holding a
       comment.
     - ``ngspice-home-init``, ``ngspice-init-none``
   * - 40
     - The overlap fault (``table_overlaps.patch`` on a copy) was told apart
       by a narrow margin on pfet_01v8.
     - Medium
     - Cgg of both devices is compared with an AC run within 3%.
     - ``tables-*-gate``, ``tables-overlap-fault-gate``
   * - 41
     - ``munvik lookup ... | head -1`` printed a broken-pipe error.
     - Low
     - A closed pipe ends the command with status 141 and no message. Other
       write errors are still reported.
     - ``lookup-command-head``, ``lookup-command-full``
   * - 42
     - Rounding the sinks to 4 or 6 fingers gives 240 or 360 uA in place of
       299 uA. With every odd count rounded up the supply at ff, 125 C,
       1.98 V reaches 828.6 uA, and rounded down GBW falls to 31.1 MHz.
     - High
     - No finger count is rounded. A device of an odd count gets one
       single-finger unit, placed by the centroid rule of its other units.
     - Not built yet. The RC-extracted currents of every group cell within 1%
       wait for the layouts (``munvik:layout:*``)
   * - 43
     - 60 step runs at the 80 s cap and 330 other runs bring CI to about
       70 minutes on two cores before the layout faults are counted.
     - High
     - The budget is written from run counts, which caps a step run on the RC
       netlist at 40 s of one core, with the project's reduced RC extraction
       as the planned path.
     - Not built yet. The timed step run and CI time on an RC netlist wait for
       the layout (``munvik:layout:*``)
   * - 44
     - The built input_pair has its p-tap ring flush with its box, so cells
       placed box to box break the 0.13 um p-tap to n-well spacing
       (diff/tap.11). The same boundary lies inside bias.
     - High
     - Every group cell's box clears its outer diffusion, tap and well by the
       largest spacing a neighbour needs.
     - Not built yet. DRC of folded_cascode with the full deck waits for its
       layout (``munvik:layout:*``)
   * - 45
     - The 53 fF folding-node wiring estimate counts two of the three cells.
       With 110, 60 and 80 fF the worst phase margin falls to 65.1 deg and
       the least GBW to 54.6 MHz, under their goals of 66 deg and 55 MHz.
     - Medium
     - The estimates count every cell on the node and the route, the sizing
       is run again with them, and extracted figures replace them once they
       exist.
     - Not built yet (``munvik:layout:*``,
       ``folded_cascode:spec:phase_margin``)
   * - 46
     - ``tail_width`` and ``gbw_two_pi`` rebuild only the sizing and the
       schematic, so on the extracted layout sign-off would judge an unchanged
       OTA and the faults would pass.
     - High
     - A fault that patches the sizing or the equations rebuilds the layout
       too, and its runs count in the budget.
     - Not built yet. The faults are judged on the schematic until the whole
       OTA is laid out (``munvik:layout:*``)
   * - 47
     - At ff, 125 C and 1.62 V the falling edge's largest slope is 53.9 V/us
       but its 20% to 80% slope 38.3 V/us, which cuts the margin on the
       30 V/us row from 61% to 28%.
     - Medium
     - The slew row is judged as the average slope from 20% to 80% of each
       edge, and the slew model predicts the same figure.
     - ``step-two_rate_rising_first``, ``step-two_rate_falling_first``,
       ``size-slew-design``, ``size-slew-order`` and the slew row
       (``folded_cascode:spec:slew``)
   * - 48
     - Over 24 mismatch samples at ff, 125 C and 1.62 V GBW moved with a sigma
       of 2.1% and the supply current with 2.0%, while sign-off judges these
       rows on the nominal corner alone.
     - Medium
     - The characterisation runs the loop and step benches on 30 mismatch
       samples at each row's binding conditions, and every binding row must
       hold its limit at three sigma.
     - Not built yet. The binding rows it concerns stay on the pending list
       until the whole OTA is laid out (``folded_cascode:spec:*``)
   * - 49
     - Unstated drive, load and input level: 2 kohm at ``inp`` or 2.5 pF on
       ``out`` miss the phase margin, a cold follower at 0.90 V and 1.62 V
       the gain.
     - Medium
     - Stated in "Munvik", sections 6 and 7.
     - None (``munvik:datasheet:*``)
