<!--
 ==============================================================================
  README.md   Synthetic tables of the lookup tests
 ==============================================================================
-->

# Lookup test tables

The tables here follow the format of the characterisation tables on small
grids. Those under `grid/`, `peaks/` and `corners/` are written by
`generate.tcl` from closed-form columns, and running it again rewrites them
unchanged. Each table under `garbled/` is a copy of a `grid/` table with one
flaw, named by its file: a missing column, a wrong column name or order, no
description line, a short row, a non-number, a hole in the grid or a point out
of order.
