<!--
 ==============================================================================
  README.md   Small and garbled mismatch tables of the tests
 ==============================================================================
-->

# Mismatch test tables

The table under `small/` follows the format of the built mismatch tables with
three densities at every grid length, and its values are chosen so that
interpolated results can be worked out by hand. Each table under `garbled/`
is a copy of it with one flaw, named by its file: a missing column, an extra
column, a short row, a non-number, a negative sigma, a zero sigma or a grid
length without rows. `generate.tcl` writes all of them, and running it again
rewrites them unchanged.
