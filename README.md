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
| `make`      | writes the characterisation and mismatch tables, the sizing and its report, and the schematics, netlists and layouts of every cell into `build/` |
| `make test` | runs the test suite (`tests/all.tcl`), the guard-ring check on every built cell (`make check`), then `signoff run signoff/folded_cascode.toml` whole |

`bash .ci/run` is the CI job. It installs what is missing, runs both commands
with an empty HOME and prints the open items of `signoff/pending`. `make
bench-tables` builds the whole table set from nothing in `build/bench/` and
prints its wall and CPU time, point count and size. `make design` writes the
sizing alone (section 6), and only when a source, the limits, the targets or
the bench levels are newer than the sizing it wrote last. `tests/all.tcl`
runs the test files side by side on as many workers as there are cores
(`MUNVIK_JOBS` sets another count), the longest files first, and prints
their lines in name order.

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
| `munvik size --out DIR ?--limits F? ?--targets F? ?--levels F?` | `sizing.tcl` and `sizing.md` of the folded cascode |
| `munvik check block --sizing FILE ?--levels F? ?--folder DIR?` | the sized block's operating point against the sizing's at three conditions |
| `munvik characterise ?--netlist F? ?--out F? ?--samples N?` | `characterisation.md`, every bench at the 30 conditions |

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

The whole OTA `folded_cascode` places six group cells. Its pins, in
subcircuit order, are `vdd`, `vss`, `inp`, `inn`, `out` and `ibias` (the
10 uA reference, flowing into the pin and out through `vss`), and its symbol
is the hand-over symbol, which simulates in xschem with the kit's symbols.
The group cells below are signed off on their own, and their ports are listed
in subcircuit order. Only `input_pair` and `sink_mirror` are laid out yet.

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
| `cascodes` | `fold_p`, `fold_n` | sources of the two NMOS cascodes |
| | `mirror_gate`, `out` | their drains, the load mirror's diode side and the output |
| | `vcn`, `vss` | common gate and substrate |
| `load_mirror` | `mirror_gate` | gate of the top devices and drain of the diode-side cascode |
| | `out` | drain of the output-side cascode |
| | `vcp`, `vdd` | cascode gate, and sources and n-well |
| `tail_mirror` | `tail`, `vbp`, `vdd` | tail drain, the diode's gate and drain, sources and n-well |
| `bias` | `ibias` | the reference's diode |
| | `vbp`, `vcp`, `vcn`, `vbn` | tail, PMOS cascode, NMOS cascode and sink gate voltages |
| | `reference` | source of the sinks' low-voltage cascode, to the sink reference's drain |
| | `vdd`, `vss` | supplies |

## 4. Tables

`make tables` characterises nfet_01v8 and pfet_01v8 with the kit's models
(`libs.tech/combined/sky130.lib.spice`, the ones sign-off simulates) and the
kit's ngspice init file beside every deck. One deck a device and process
holds all nine lengths as parallel fingers of `w=5 nf=1`, with the diffusion
areas and perimeters of a finger between two shared diffusions (`ad=as=1.25`,
`pd=ps=5.5`), so that the tables describe the drawn finger. The deck sets the
three temperatures in turn (`option temp`) and writes each one's sweeps,
because every ngspice start spends about 4 s loading the kit's models. Decks
run on as many workers as there are cores (`MUNVIK_JOBS` sets another count),
and a deck whose tables are complete is not run again. Every ngspice run of Munvik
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

## 6. Sizing

`make design` runs `munvik size`, which sizes the PMOS-input folded cascode
from the tables, the locked limits file (its rows and its 30 conditions, five
processes at -40, 27 and 125 C and 1.62 and 1.98 V) and
`design/folded_cascode/targets.tcl` (margins, lengths, gm/ID, headroom and
ratio-error budgets). It writes `build/views/sizing.tcl`, the size file from
which every cell is built, and `build/views/sizing.md`, the prediction of every
row at every condition. Both are committed in `design/folded_cascode/` and
sign-off holds them equal to the ones just built. The bench levels are read
from `benches/levels.inc`, which every bench includes.

| level | value |
|-------|-------|
| `vin_cm` | 0.42 V, both inputs |
| `vshift` | 0.48 V, feedback shift source from `out` to `inn` |
| `vout` | 0.90 V, output level |
| `shift_low`, `shift_high` | 0.28 V and 0.68 V, the ends of the 0.4 V step |
| `iref` | 10 uA into `ibias` |
| `cload` | 5 pF |

Every row is measured with both inputs at `vin_cm`. The input common-mode
range is not characterised: at 1.62 V and -40 C it tops out below the 0.90 V
output level in most processes, so a follower with its output tied to `inn`
at that level lies outside it and misses the gain row.

The block holds the core and a bias network fed only from the 10 uA
reference. Every branch of the network is forced by the reference, so the
block has no state without current, and it holds no resistor and no ideal
source.

| cell | device | function |
|------|--------|----------|
| `input_pair` | `pair_p`, `pair_n` | pfet_01v8 pair in its own n-well, tied to `tail` |
| `tail_mirror` | `tail`, `tail_diode` | PMOS tail and its diode at `vbp` |
| `sink_mirror` | `sink_p`, `sink_n`, `sink_ref` | NMOS folding sinks and their reference |
| `cascodes` | `ncas_p`, `ncas_n` | NMOS cascodes, gate `vcn` |
| `load_mirror` | `top_p`, `top_n`, `pcas_p`, `pcas_n` | PMOS wide-swing cascode mirror, gates `mirror_gate` and `vcp` |
| `bias` | `bias_input` | the reference's diode at `ibias` |
| | `tail_feed`, `pcas_feed` | NMOS mirrors of the reference into the tail diode and the PMOS cascode bias |
| | `pcas_bias` | PMOS diode at `vcp` |
| | `ncas_source`, `sink_source` | PMOS mirrors of the tail diode into the NMOS cascode bias and the sink reference |
| | `ncas_bias`, `ncas_foot` | NMOS diode on a foot of the same gate, which sets `vcn` |
| | `sink_cascode` | the sink reference's low-voltage cascode, so that its drain sits at the folding level |

The sizing reads the pair's gm/ID and gm/gds at every condition and scales the
pair current until the least GBW over the 30 conditions reaches the row times
its margin, with the pair held at its fraction of the lowest gm/ID peak. Each
branch ratio of the targets is sized this way, and the one of least worst
supply current that meets the GBW, slew and supply goals is kept. Each
mirror's reference gets the fewest fingers that its ratio-error budget allows,
from the mismatch table at the mirror's length and density. The operating
point at each condition comes from the tables, with every bias branch counted
in the supply current. Slew follows the pair's steering curve and the load
mirror's gate node through the 0.4 V step, and the offset sums the pair's,
the sinks' and the load mirror's gate-voltage sigma referred to the input.
A predicted miss is printed and the design is still written. The slew rate
is predicted as the step bench measures it, the average slope from 20% to 80%
of each edge. Every pass of the sizing predicts the 30 conditions, and
`munvik size` spreads them over worker processes (`munvik/worker.tcl`), as
many as there are cores and at most eight, each of which reads its tables
once. A worker's figures are those of the same procedures run in one process,
so the written sizing does not depend on the worker count.

The sizing of this change predicts the worst figures below (`make design`,
inputs digest e61f1fec8abc, see `design/folded_cascode/sizing.md`).

| row | limit | worst predicted | condition | margin |
|-----|-------|-----------------|-----------|--------|
| dc_gain | min 50 dB | 57.45 dB | ff_125_1v62 | +14.9 % |
| gbw | min 50 MHz | 55.21 MHz | ff_125_1v62 | +10.4 % |
| phase_margin | min 60 deg | 67.14 deg | ss_m40_1v98 | +11.9 % |
| supply_current | max 800 uA | 695.6 uA | ff_125_1v98 | +13.0 % |
| slew | min 30 V/us | 36.06 V/us | ff_125_1v62 | +20.2 % |
| offset_sigma | max 3 mV | 1.633 mV | ff_125_1v62 | +45.6 % |
| output_swing (stretch) | min 1.0 Vpp | 0.683 Vpp | fs_125_1v62 | -31.7 % |
| input_noise (stretch) | max 20 nV/rtHz | 7.10 nV/rtHz | ff_125_1v62 | +64.5 % |

`munvik check block` runs the sized block with its bias network as the
shifted follower at tt, 27 C, 1.8 V, at ff, 125 C, 1.62 V and at ss, -40 C,
1.62 V. Every device's ID, gm and gds must lie within the locked
`prediction.tolerance_pct` (15%) of the sizing's operating point, and every
supply branch and the supply current within 5%.

`make tables` also writes `build/tables/DEVICE/mismatch.tsv`, one deck a
device and length of 400 one-finger pairs on the combined models' `tt_mm`
section at 27 C with a fixed seed. The deck sweeps the gate in 5 mV steps
over the range that the tables give for the row densities at tt and 27 C,
widened by 50 mV, and a crossing outside it fails the deck's rows. Each row gives a length, a current density
from 0.03 to 3 uA/um, the gm/ID there, and the sigma of the drain-current
difference over the mean current at equal VGS and of the gate-voltage
difference at equal current. ngspice 45 takes the seed of a netlist's random
draws from `.option seed` in the deck, not from `set rndseed` in its init
file, so a seeded run gets both.

`make tables` also writes `build/tables/DEVICE/noise.tsv`: at each of the 15
table corners, every length and the same five densities, the gate-referred
noise density at 1 MHz of one finger at |VDS| = 0.9 V, thermal and flicker
together, from a `.noise` run of each finger at the gate voltage that the
tables give for its density, one deck a device and process. The sizing's input noise sums the pair's, the
sinks' and the load mirror's gate noise from it, referred to the input by
each group's gm over the pair's. In these models flicker noise is still 50 to
90% of an nfet_01v8 finger's noise power at 1 MHz, even in strong inversion.

## 7. Benches

Every bench is a plain ngspice deck under `benches/` that includes
`benches/levels.inc`, places `folded_cascode` as `Xdut`, feeds it from
`{vdd}` through a zero-volt sense source, and takes the 10 uA reference from
the supply node, so the supply current excludes it. Each deck pulls its
measurement lines from `benches/measure/` with an `.include` inside its
`.control` section, and the tests run the very same lines on decks of known
answer. Each figure is printed as `name = number` in the unit of its row.

| bench | configuration | figures |
|-------|---------------|---------|
| `loop` | shifted follower, loop broken beside the shift source by a voltage and a current injection, combined by Middlebrook's formula | `gain_db` at 10 Hz, `gbw_mhz`, `pm_deg`, `idd_ua` |
| `step` | shifted follower, the shift source stepped from 0.28 V to 0.68 V and back with 1 ns edges | `slew_vus` and `settle_ns`, rising edge first |
| `psrr` | shifted follower, AC on the supply | `psrr_db` at 1 MHz |
| `cmrr` | shifted follower with one AC source in series with both inputs, beside a reference follower driven at `inp` alone | `cmrr_db` at 1 MHz, the closed loop divided out |
| `noise` | shifted follower, `.noise` | `vn_nv` input-referred at 1 MHz |
| `offset` | shifted follower, one mismatch sample a run | `vos_mv`, output less input less the shift |
| `swing` | inverting gain of one, the drive ramped at 5 mV/us in a transient | `swing_vpp`, the output range where the open-loop gain holds 50 dB |

In every bench `inp` is driven from an ideal source and `inn` from `out`
through ideal sources, so neither input sees a source resistance. The phase
margin holds only with `inp` driven from a low impedance up to the unity-gain
frequency, because the tail follows `inn` and drives `inp` through the pair's
gate capacitance. It holds only with at least the 5 pF load on `out`, and the
GBW only with no more than it.

The slew rate is the average slope of each edge from 20% to 80% of the way
from the output's level at the shift's edge to its mean over the last 10 ns of
that half period. The largest slope reads higher, because the edges never slew
at a steady rate. The step deck sets `reltol=1e-5` and a 20 ps largest step.
The settling time runs from the input edge to the last time the output leaves a band of 0.1% of
the step, centred on the output's mean over the last 10 ns of its half period.
The swing bench ramps in a transient because a `.dc` sweep of this OTA under
the kit's `ngbehavior=hsa` solved every point from the start with gmin
stepping and took 174 s a run, where the ramp takes about 2 s.

Sign-off runs every bench at the five process corners, at -40, 27 and 125 C
and at 1.62 and 1.98 V, and the offset bench with 30 mismatch samples. Until
the whole OTA is laid out, it holds each row on the schematic netlist
`build/netlist/folded_cascode.spice`.

`make characterise` runs the same benches outside CI with Munvik's own
ngspice runner, every bench at the 30 conditions and the offset bench with 30
mismatch samples at each of them, all five process corners included, on as
many workers as there are cores. It writes
`design/folded_cascode/characterisation.md`, which gives every figure at every
condition, each binding row's worst condition with its margin on the limit and
on the design goal (10% inside the limit), the stretch rows as measured, the
sizing's predicted figure beside the simulated one with the worst ratio of
each row, and the loop bench at the crossings of slow and cold and of fast and
hot at low supply. The report names the command, the commit and the digest of
the netlist that made it, and it is committed while its runs are not. Where
the tree held uncommitted changes, its commit line names up to five of the
changed paths and says that the figures cannot be made again from that
commit, so the committed report is made from a clean checkout.

## 8. Layout

Every device is drawn as fingers of 5 um, and the schematic repeats that
finger (`W=5 nf=1` with `mult`) so that it simulates like the extracted
layout. A unit is two fingers around a shared drain, and neighbouring units
share their source. Each row ends in a dummy finger at both sides, and the
dummies sit on the cell's source net.

The input pair is a common centroid of ABBA and BAAB rows in turn, two rows
in the sizing, on its own n-well tied to the common source through
an n-tap ring, inside a p-tap ring. The sink mirror fills a checkerboard of
sink units, four rows in the sizing, so that every row and every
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
"Munvik verification", section 5.

## 9. State

The table below gives what is built. Everything else of the specification is
open and stands as a row of `signoff/pending`.

| part | state |
|------|-------|
| cells `input_pair` and `sink_mirror` | schematic, symbol and layout, DRC, LVS and RC extraction clean in sign-off |
| cells `cascodes`, `load_mirror`, `tail_mirror`, `bias` and `folded_cascode` | schematic and symbol, not laid out yet |
| sizing | `munvik size` from the tables, the limits and the targets, with the whole bias network, its prediction at the 30 conditions and the block check at three; `tests/cases/provisional_sizing.tcl` stays a test input only |
| benches | all seven, every row measured by sign-off on the schematic at the 30 conditions and the offset row with 30 samples |
| characterisation | `make characterise` outside CI, every binding row 10% inside its limit on the schematic at every condition, and the sizer's figures within 10% of the benches but for the offset sigma, 11.7% under its 30 samples at sf, -40 C, 1.98 V (`design/folded_cascode/characterisation.md`, commit 67910aa) |
| guard-ring check | `munvik check guard_rings`, with its tests |
| planted faults | GBW equation without 2 pi, tail width cut to a quarter (failing slew and GBW), layout spacing cut, deleted guard ring around the pair, and guard rings left unstrapped |
| tables, equations, worked examples, prediction check | built, with their tests |
| layout of the other cells and of the whole OTA, hand-over LEF, Verilog-A model and datasheet | not built yet |

Every binding row is met on the schematic at all 30 conditions, at the bench
levels of section 6 and with the drive and load of section 7, in the run
`signoff run signoff/folded_cascode.toml` of this change, and each stays
pending until the whole OTA is laid out. The worst figures are given below.

| row | limit | worst on the schematic | condition |
|-----|-------|------------------------|-----------|
| dc_gain | min 50 dB | 57.51 dB | ff, 125 C, 1.62 V |
| gbw | min 50 MHz | 55.68 MHz | ff, 125 C, 1.62 V |
| phase_margin | min 60 deg | 67.20 deg | ss, -40 C, 1.98 V |
| supply_current | max 800 uA | 695.5 uA | ff, 125 C, 1.98 V |
| slew | min 30 V/us | 38.29 V/us, falling edge | ff, 125 C, 1.62 V |
| offset_sigma | max 3 mV | 1.778 mV (30 samples) | tt, -40 C, 1.62 V |
| output_swing (stretch) | min 1.0 Vpp | 0.643 Vpp, missed | ff, 125 C, 1.62 V |
| input_noise (stretch) | max 20 nV/rtHz | 12.08 nV/rtHz | ff, 125 C, 1.62 V |
| settling (stretch) | max 40 ns | 26.24 ns | ff, 125 C, 1.62 V |
| psrr (stretch) | none | 56.37 to 63.94 dB | |
| cmrr (stretch) | none | 77.18 to 85.65 dB | |

## 10. CI time

The table below gives the time of `HOME=$(mktemp -d) bash .ci/run` on a clean
clone, pinned to two cores with `taskset -c 0,1`, phase by phase. The run of
commit 624d971 builds the tables from nothing, sizes the folded cascode on two
sizing workers, draws and netlists every cell, runs the test files two at a
time and then sign-off whole, with every bench at the 30 conditions on the
schematic, the offset row with 30 samples and six faults, on an otherwise idle
machine. The run of commit 67910aa had a `make characterise` on six other
cores beside it. The run of commit aec91a3 is the same job before the tables
were built one deck a process, before the sizing workers and before the test
files ran side by side. Its tables and sizing were timed apart, as `make
tables` and `make design` on a clean clone pinned to two cores, and its other
phases and whole job come from a clean-clone CI run on two pinned cores. The
rows still run on the schematic, so the time on an extracted layout is still
to be taken.

| phase | aec91a3 | 67910aa | 624d971 |
|-------|---------|---------|---------|
| tables (10 process decks, 18 mismatch and 10 noise decks) | 341 s, with 30 corner decks | 223 s | 252 s |
| sizing | 149 s, and again in `make test` | 77 s, once | 86 s, once |
| views and layouts | about 2 s | about 2 s | about 2 s |
| table check and sizing again at the start of `make test` | part of the test phase | 32 s, the check alone | none |
| test files | about 14 min | 414 s | 428 s |
| sign-off | about 7.5 min | about 350 s, 272 s of it the six faults | about 424 s, 321 s of it the six faults |
| whole job | 1907 s | 1102 s | 1192 s |

The same job varies from run to run on this host. Runs of commits 14d0618 and
158f76c, on an otherwise idle machine as well, took 405 and 402 s to build
and 512 and 433 s for the test files, and a timing of each test file during
the first of them gave 1.6 to 1.8 times the CPU time of the same files an hour
before. Commit 158f76c cut the size command's test to the eight conditions of
the small limits.

The table check at the start of `make test` forms the noise decks from every
table to find them complete. A stamp, `build/tables/complete`, now keeps it to
the first run after a change of the sources.

The earlier runs below were taken on the whole machine of 8 cores, or pinned
to two where the table says so.

| commit | cores | how | time |
|--------|-------|-----|------|
| ee47f9f | 8 | the whole machine, with a mutation draw on three of its cores for the first half | 1073 s |
| 2b7c8a3 | 8 | the whole machine | 532 s |
| 2b7c8a3 | 2 | pinned with `taskset -c 0,1` | 857 s |
| d2102f6 | 8 | the whole machine, before the benches | 463 s |

`make bench-tables` on a clean clone of commit 83c0d6b, whose table code is
that of 681ca61, built the 30 decks of one device and corner each on 8
workers in 170 s of wall time and 507 s of CPU time. The set holds 2,838,240
table points, 5,600 points per CPU second, and takes 277 MB on disk. With one
deck a device and process and the mismatch sweeps cut to the gate range they
use, the whole table set (tables, mismatch and noise decks) took 357 s of
CPU on 3 workers where it had taken 630 s, with 38 ngspice starts in place of
78 and every table equal byte for byte.
