<!--
 ==============================================================================
  README.md   Munvik datasheet: tool, commands and state
 ==============================================================================
-->

# Munvik

Munvik is a gm/ID sizing tool for SKY130 operational transconductance
amplifiers, written in Tcl. It characterises the kit's nfet_01v8 and pfet_01v8
with ngspice, sizes a topology from its tables and design equations, writes the
xschem schematics and ngspice benches, emits the Magic layout scripts and
writes the hand-over views. A block is finished only when the machine's
`signoff` command ends its report with SIGNOFF PASS. The first block is a
PMOS-input folded-cascode OTA for 1.62 to 1.98 V, a 5 pF load and a 10 uA
reference.

## 1. Commands

Two commands build and test the project on a fresh machine, from the root of a
clone.

| command     | what it does |
|-------------|--------------|
| `make`      | writes the characterisation tables and the schematics, netlists and layouts of every cell into `build/` |
| `make test` | runs the test suite (`tests/all.tcl`), the guard-ring check on every built cell (`make check`), then `signoff run signoff/folded_cascode.toml` whole |

`bash .ci/run` is the CI job. It installs what is missing, runs both commands
with an empty HOME and prints the open items of `signoff/pending`. `make
bench-tables` builds the whole table set from nothing in `build/bench/` and
prints its wall and CPU time, point count and size.

The command line behind the Makefile is `bin/munvik`.

| subcommand | output |
|------------|--------|
| `munvik schematic --sizing FILE --out DIR` | xschem `CELL.sch` and `CELL.sym` |
| `munvik netlist --views DIR --out DIR` | `CELL.spice`, netlisted by xschem in batch |
| `munvik layout --sizing FILE --out DIR` | Magic script `CELL.tcl`, then `CELL.mag`, `CELL.gds`, the group record `CELL.groups` and the via record `CELL.vias` |
| `munvik check guard_rings --gds FILE --groups FILE` | one line per guard ring and a last line PASS or FAIL |
| `munvik tables ?--folder DIR? ?--bench?` | the tables of section 4 under `build/tables/` |
| `munvik lookup --device D --length L --corner C --vds V --vsb V (--vgs V \| --gm_id G)` | one table row, interpolated |
| `munvik examples ?--file FILE?` | the worked examples against their printed figures |
| `munvik predict TOPOLOGY ?--target FILE?` | predicted against simulated operating point of every device |

## 2. Tools

The tools below must be on PATH, with the sky130A kit under `$PDK_ROOT`.

| tool | use |
|------|-----|
| ngspice | characterisation tables, operating points of the schematic and extracted netlists |
| xschem | schematics, symbols and their netlists |
| Magic | layout from the emitted scripts, extraction in tests |
| netgen | LVS, run by `signoff` |
| KLayout | DRC with the kit's deck, run by `signoff` |
| Tcl 8.6 with tcllib and tcltest | the tool and its tests |
| `signoff` | the project's sign-off, installed on the machine |

`signoff` runs the kit's DRC and LVS, extracts parasitics, simulates the benches
on the extracted netlists over the corners of the specification and holds each
figure against its row. Its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list, and such a block is not signed off.

## 3. Cells

The group cells below are laid out and signed off on their own. Their ports
are listed in subcircuit order.

| cell | port | function |
|------|------|----------|
| `input_pair` | `inp`, `inn` | gates of the two pfet_01v8 sides |
| | `fold_p`, `fold_n` | drains of the `inp` and `inn` sides, to the folding nodes |
| | `tail` | common source, n-well and n-tap ring |
| | `vss` | p-tap ring |
| `sink_mirror` | `fold_p`, `fold_n` | drains of the two nfet_01v8 folding sinks |
| | `vbn` | common gate of the sinks and the reference |
| | `reference` | drain of the reference, held at the sinks' drain voltage by the bias cell's low-voltage cascode |
| | `vss` | sources, substrate and p-tap ring |

## 4. Tables

`make tables` characterises nfet_01v8 and pfet_01v8 with the kit's models
(`libs.tech/combined/sky130.lib.spice`, the ones sign-off simulates) and the
kit's ngspice init file beside every deck. One deck a device and corner holds
all nine lengths as parallel fingers of `w=5 nf=1`, with the diffusion areas
and perimeters of a finger between two shared diffusions (`ad=as=1.25`,
`pd=ps=5.5`), so that the tables describe the drawn finger. Decks run on as
many workers as there are cores (`MUNVIK_JOBS` sets another count), and a
deck whose tables are complete is not run again. Every ngspice run of Munvik
gets an init file in its own folder (the kit's, or one holding a comment for
a plain run), so a `.spiceinit` in HOME never reaches it.

The grid is given in the table below.

| axis | values |
|------|--------|
| device | nfet_01v8, pfet_01v8 |
| length | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0 um |
| corner | tt, ss, ff, sf, fs at -40, 27 and 125 C (named `tt_27`, `ss_m40`, ...) |
| VGS | 0 to 1.8 V in 25 mV steps |
| VDS | 0.05 to 1.8 V in 50 mV steps |
| VSB | 0, 0.2, 0.4 and 0.6 V |

One file is written a device, corner and length, for example
`build/tables/pfet_01v8/ss_m40/L0.18.tsv`. Its first line names the columns
and its second gives device, length, width, corner, temperature and the
ngspice version. The columns are listed below. PMOS voltages and currents are
given as positive VSG, VSD, VBS and source current.

| column | quantity | unit |
|--------|----------|------|
| `vgs`, `vds`, `vsb` | terminal voltages | V |
| `id_w` | drain current over width | A/um |
| `gm_id` | gm over drain current | 1/V |
| `gm_gds` | intrinsic gain | |
| `ft` | gm / (2 pi Cgg) | Hz |
| `gmb_gm` | body over gate transconductance | |
| `cgg_w` | gate capacitance with both overlaps, over width | F/um |
| `cgd_w` | gate-drain capacitance with its overlap, over width | F/um |
| `cdb_w` | drain capacitance with the junction, less its gate share, over width | F/um |

`munvik lookup` interpolates a table and finds the gate voltage of a wanted
gm/ID on the branch above its peak, for example:

    tclsh bin/munvik lookup --device pfet_01v8 --length 0.15 --corner tt_27 \
        --vds 0.9 --vsb 0 --gm_id 14

## 5. Equations and prediction

The design equations of four topologies (telescopic cascode, folded cascode,
two-stage Miller and symmetrical OTA with cascodes) are those of
"Low-Power Analog IC Design Course, Final Report", in SI units. Two of them
differ from the report's text. The Miller slew rate is the lesser of Itail/Cc
and the output stage's current over CL, and the right-half-plane zero is
gm6/(2 pi Cc). `munvik examples` recomputes the report's worked examples
against the locked `spec/worked_examples.toml`, each within its tolerance. The
folded-cascode example is recomputed from the same current equation that the
sizer uses (each cascode branch at the input device's current, as the report
chooses), so its total and its ratio to the telescopic total follow the
equation. The two-stage FOM that the report states is printed as compared
beside the value from the example's own currents and is never a pass mark.

`munvik predict TOPOLOGY` sizes a topology from the tables at tt and 27 C for a
fixed test target in `tests/cases/topologies/`, writes it as repeated fingers
of `w=5` and runs its operating point in closed loop, as a follower with a
level-shift source or, for the telescopic OTA, with a DC servo. It prints the
predicted and simulated current, gm, gds and VDS of every device, and each of
gm, ID and gds must lie within the locked `prediction.tolerance_pct` (15%).
Each run works in `build/predict/TOPOLOGY.PID`, so runs of one topology can go
at once. The folder is removed after a run within the tolerance and kept
after a miss.

Every subcommand ends quietly with status 141 when its reader closes the pipe
early (`munvik lookup ... | head -1`). Any other write error is reported.

## 6. Layout

Every device is drawn as fingers of 5 um, and the schematic repeats that
finger (`W=5 nf=1` with `mult`) so that it simulates like the extracted
layout. A unit is two fingers around a shared drain, and neighbouring units
share their source. Each row ends in a dummy finger at both sides, and the
dummies sit on the cell's source net.

The input pair is a common centroid of ABBA and BAAB rows in turn, two rows
for the provisional sizes, on its own n-well tied to the common source through
an n-tap ring, inside a p-tap ring. The sink mirror fills a checkerboard of
sink units, four rows for the provisional sizes, so that every row and every
column holds as many units of one sink as of the other. The reference (two
units, 4 fingers) and two dummy units take the middle of the two inner rows,
in pairs mirrored through the centre of the array, so that both sinks and the
reference share one centroid in x and in y. The size file may set a cell's
row count (`rows`), which must be even.

Each row carries its drain nets on metal2 tracks along one edge of the
diffusion and its source on a metal2 rail under a metal3 bus along the other,
0.8 um apart. Every other row is flipped, so that two rows face each other
with their source buses. Drain strips carry metal1 only where they meet their
own track, and a track ends at the last strip of its net. The source bus joins
a metal3 spine at each side of the array, the drain and gate nets end on
spines of their own, and every port is labelled at the top of its spine.

Via boxes are sized from the drain currents that the size file gives for each
device. No cut may carry more than a third of the average current that the
kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`, `DCCURRENTDENSITY
AVERAGE` at 90 C) allows it. The limits that result are given below.

| cut | rating at 90 C | largest current a cut |
|-----|----------------|-----------------------|
| via1 | 0.29 mA | 96.7 uA |
| via2 | 0.48 mA | 160 uA |

`CELL.vias` lists each via box with its net and current, and a test counts
the cuts of every box in the written GDS.

With the provisional sizes the input pair measures 73.65 by 21.25 um and the
sink mirror 67.95 by 33.45 um (run `tclsh tests/layout.test`). Their
RC-extracted currents, loads and ratios stand beside the schematic's in
"Munvik design review", section 4.

## 7. State

The table below gives what is built. Everything else of the specification is
open and stands as a row of `signoff/pending`.

| part | state |
|------|-------|
| cells `input_pair` and `sink_mirror` | schematic, symbol and layout, DRC, LVS and RC extraction clean in sign-off |
| sizes | the first-guess core of a provisional size file, `tests/cases/provisional_sizing.tcl` |
| guard-ring check | `munvik check guard_rings`, with its tests |
| planted faults | layout spacing cut, deleted guard ring around the pair, and guard rings left unstrapped |
| tables, equations, worked examples, prediction check | built, with their tests |
| sizing of the folded cascode, benches, whole OTA, hand-over views | not built yet |

## 8. CI time

The table below gives the time of `HOME=$(mktemp -d) bash .ci/run` on a clean
clone of commit 681ca61, which builds the tables from nothing and runs the
prediction check of four topologies. These runs hold no bench yet, so they
are a point of the budget and not its measure.

| cores | how | time |
|-------|-----|------|
| 8 | the whole machine | 302 s |
| 2 | pinned with `taskset -c 0,1` | 466 s |

`make bench-tables` on a clean clone of commit 83c0d6b, whose table code is
that of 681ca61, built the 30 decks on 8 workers in 170 s of wall time and
507 s of CPU time. The set holds 2,838,240 table points, 5,600 points per CPU
second, and takes 277 MB on disk.
