<!--
 ==============================================================================
  README.md   Inputs of the sizing tests
 ==============================================================================
-->

# Sizing test inputs

The tests of `tests/size.test` read the base inputs here and write copies of
them with one change each under `build/tests/size/cases/`. The folder holds
the following files.

| file | contents |
|---|---|
| `limits.toml` | two corners, two temperatures and two supplies, giving eight conditions, with every row that the sizing predicts |
| `levels.inc` | the bench levels of `benches/levels.inc` |
| `targets.tcl` | a fixed copy of the folded cascode's targets |
| `mismatch/` | small mismatch tables of both devices, three densities at every grid length |
| `noise/` | small noise tables of both devices, at tt_27 and ff_125 for the lengths of the worked figures |

The mismatch tables follow the format of the built tables. Their rows at
1 uA/um carry round sigmas, so that the offset budget and the reference
finger counts can be worked out by hand: the pfet_01v8 holds a sigma_vgs of
8 mV at 0.15 um and 4 mV at 0.25 um, and the nfet_01v8 a sigma_id of 6 % and
a sigma_vgs of 6 mV at 1 um.

The noise tables follow the format of the built noise tables. At tt_27 the
pfet_01v8 holds a gate noise of 40 nV/rtHz at 0.15 um and 0.1 uA/um and of
32 nV/rtHz at 0.25 um and 0.3 uA/um, and the nfet_01v8 one of 30 nV/rtHz at
1 um and 1 uA/um, so that the noise of the worked figures can be formed by
hand.
