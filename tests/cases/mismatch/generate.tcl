# ==============================================================================
#  generate.tcl   Writes the small and garbled mismatch tables
# ==============================================================================

set here [file dirname [file normalize [info script]]]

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

# Table lines, each a list of fields
proc table_lines {} {
    global columns header rows
    set lines [list $columns [list $header]]
    foreach {length values} $rows {
        foreach row $values {
            lappend lines [list $length {*}$row 400]
        }
    }
    return $lines
}

proc write_table {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    foreach fields $lines {
        puts $channel [join $fields \t]
    }
    close $channel
}

# Lines with one field replaced, by line number from 1 and column name
proc replaced {lines number column value} {
    set position [lsearch -exact $::columns $column]
    lset lines [expr {$number - 1}] $position $value
    return $lines
}

set lines [table_lines]
write_table [file join $here small pfet_01v8 mismatch.tsv] $lines

# Garbled copies, one flaw each
set garbled [file join $here garbled]
write_table [file join $garbled missing_column.tsv] \
    [lmap fields $lines {lreplace $fields 3 3}]
write_table [file join $garbled extra_column.tsv] [lmap fields $lines {
    if {[lindex $fields 0] eq "length"} {
        linsert $fields end sigma_offset
    } elseif {[string match #* [lindex $fields 0]]} {
        set fields
    } else {
        linsert $fields end 0.001
    }
}]
write_table [file join $garbled short_row.tsv] \
    [lreplace $lines 6 6 [lrange [lindex $lines 6] 0 end-1]]
write_table [file join $garbled non_number.tsv] \
    [replaced $lines 8 sigma_vgs n/a]
write_table [file join $garbled negative_sigma.tsv] \
    [replaced $lines 10 sigma_vgs -0.0065]
write_table [file join $garbled zero_sigma.tsv] \
    [replaced $lines 11 sigma_id 0]
write_table [file join $garbled missing_length.tsv] [lmap fields $lines {
    if {[lindex $fields 0] eq "0.35"} continue
    set fields
}]
