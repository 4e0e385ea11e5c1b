# ==============================================================================
#  generate.tcl   Writes the small and garbled noise tables
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. support small_tables.tcl]

set columns {corner length id_w gm_id svg}
set header  "# device pfet_01v8 width 5 vds 0.9 vsb 0 frequency 1e6 ngspice\
             ngspice-45"

# Rows of each corner and length: id_w, gm_id and svg. The density falls
# with ID/W at 0.15 um and rises at 0.5 um.
set rows {
    {tt_27 0.15}  {{1e-7 24 4e-8}  {1e-6 16 1e-8}  {1e-5 8 6e-9}}
    {tt_27 0.5}   {{1e-7 24 1e-8}  {1e-6 18 4e-8}  {1e-5 9 5e-8}}
    {ff_125 0.15} {{1e-7 22 5e-8}  {1e-6 15 1.2e-8}}
}

set lines [::small_tables::lines $columns $header $rows]
::small_tables::write [file join $here small pfet_01v8 noise.tsv] $lines

# Garbled copies, one flaw each
set garbled [file join $here garbled]
foreach {name flawed} [list \
    missing_column   [::small_tables::missing_column $lines 3] \
    extra_column     [::small_tables::extra_column $lines $columns svg_flicker 1e-8] \
    short_row        [::small_tables::short_row $lines 5] \
    non_number       [::small_tables::replaced $lines $columns 6 svg n/a] \
    negative_svg     [::small_tables::replaced $lines $columns 7 svg -4e-8] \
    zero_gm_id       [::small_tables::replaced $lines $columns 8 gm_id 0] \
    unknown_corner   [::small_tables::replaced $lines $columns 9 corner xx_125] \
    off_grid_length  [::small_tables::replaced $lines $columns 4 length 0.3] \
    other_device     [lreplace $lines 1 1 [list [string map {pfet nfet} $header]]]] {
    ::small_tables::write [file join $garbled $name.tsv] $flawed
}
