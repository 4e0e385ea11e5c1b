# ==============================================================================
#  generate.tcl   Writes the small and garbled mismatch tables
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. support small_tables.tcl]

set columns {length id_w gm_id sigma_id sigma_vgs pairs}
set header  "# device pfet_01v8 width 5 corner tt_mm temperature 27 seed 7411\
             ngspice ngspice-45"

# Rows of each grid length: id_w, gm_id, sigma_id and sigma_vgs. Every
# sigma falls with density except sigma_vgs at 0.5 um, which rises.
set rows {
    0.15 {{1e-7 22 0.20 0.010}  {1e-6 16 0.12 0.008}  {1e-5 8 0.05 0.007}}
    0.18 {{1e-7 22 0.18 0.009}  {1e-6 16 0.11 0.0075} {1e-5 8 0.045 0.0065}}
    0.25 {{1e-7 23 0.15 0.007}  {1e-6 17 0.10 0.0065} {1e-5 8 0.04 0.006}}
    0.35 {{1e-7 23 0.12 0.006}  {1e-6 17 0.095 0.0058} {1e-5 9 0.05 0.0055}}
    0.5  {{1e-7 24 0.10 0.004}  {1e-6 18 0.09 0.005}  {1e-5 9 0.05 0.006}}
    0.75 {{1e-7 24 0.08 0.0035} {1e-6 18 0.07 0.0034} {1e-5 9 0.03 0.0033}}
    1    {{1e-7 24 0.07 0.003}  {1e-6 18 0.055 0.0029} {1e-5 9 0.026 0.0028}}
    1.5  {{1e-7 24 0.06 0.0025} {1e-6 18 0.045 0.0024} {1e-5 9 0.021 0.0023}}
    2    {{1e-7 24 0.05 0.002}  {1e-6 18 0.036 0.0019} {1e-5 9 0.017 0.0018}}
}

set lines [::small_tables::lines $columns $header $rows 400]
::small_tables::write [file join $here small pfet_01v8 mismatch.tsv] $lines

# Garbled copies, one flaw each
set garbled [file join $here garbled]
foreach {name flawed} [list \
    missing_column   [::small_tables::missing_column $lines 3] \
    extra_column     [::small_tables::extra_column $lines $columns sigma_offset 0.001] \
    short_row        [::small_tables::short_row $lines 6] \
    non_number       [::small_tables::replaced $lines $columns 8 sigma_vgs n/a] \
    negative_sigma   [::small_tables::replaced $lines $columns 10 sigma_vgs -0.0065] \
    zero_sigma       [::small_tables::replaced $lines $columns 11 sigma_id 0] \
    missing_length   [lmap fields $lines {
        if {[lindex $fields 0] eq "0.35"} continue
        set fields
    }]] {
    ::small_tables::write [file join $garbled $name.tsv] $flawed
}
