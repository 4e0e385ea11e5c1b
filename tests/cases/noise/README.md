<!--
 ==============================================================================
  README.md   Small and garbled noise tables of the tests
 ==============================================================================
-->

# Noise test tables

The table under `small/` follows the format of the built noise tables, with
three densities at 0.15 um and 0.5 um at tt_27 and two at 0.15 um at ff_125.
Its gate noise falls with density at 0.15 um and rises at 0.5 um, so that
log-log interpolation can be checked by hand in both directions. Each table
under `garbled/` is a copy of it with one flaw, named by its file: a missing
column, an extra column, a short row, a non-number, a negative density, a
zero gm/ID, an unknown corner, a length off the grid or another device.
`generate.tcl` writes all of them, and running it again rewrites them
unchanged.
