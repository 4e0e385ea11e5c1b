# ==============================================================================
#  generate.tcl   Writes the small and garbled noise tables
# ==============================================================================

set here [file dirname [file normalize [info script]]]

set columns {corner length id_w gm_id svg}
set header  "# device pfet_01v8 width 5 vds 0.9 vsb 0 frequency 1e6 ngspice\
             ngspice-45"

# Rows of each corner and length: id_w, gm_id and svg. The density falls
# with ID/W at 0.15 um and rises at 0.5 um.
set rows {
    tt_27  0.15 {{1e-7 24 4e-8}  {1e-6 16 1e-8}  {1e-5 8 6e-9}}
    tt_27  0.5  {{1e-7 24 1e-8}  {1e-6 18 4e-8}  {1e-5 9 5e-8}}
    ff_125 0.15 {{1e-7 22 5e-8}  {1e-6 15 1.2e-8}}
}

# Table lines, each a list of fields
proc table_lines {} {
    global columns header rows
    set lines [list $columns [list $header]]
    foreach {corner length values} $rows {
        foreach row $values {
            lappend lines [list $corner $length {*}$row]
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
write_table [file join $here small pfet_01v8 noise.tsv] $lines

# Garbled copies, one flaw each
set garbled [file join $here garbled]
write_table [file join $garbled missing_column.tsv] \
    [lmap fields $lines {lreplace $fields 3 3}]
write_table [file join $garbled extra_column.tsv] [lmap fields $lines {
    if {[lindex $fields 0] eq "corner"} {
        linsert $fields end svg_flicker
    } elseif {[string match #* [lindex $fields 0]]} {
        set fields
    } else {
        linsert $fields end 1e-8
    }
}]
write_table [file join $garbled short_row.tsv] \
    [lreplace $lines 5 5 [lrange [lindex $lines 5] 0 end-1]]
write_table [file join $garbled non_number.tsv] \
    [replaced $lines 6 svg n/a]
write_table [file join $garbled negative_svg.tsv] \
    [replaced $lines 7 svg -4e-8]
write_table [file join $garbled zero_gm_id.tsv] \
    [replaced $lines 8 gm_id 0]
write_table [file join $garbled unknown_corner.tsv] \
    [replaced $lines 9 corner xx_125]
write_table [file join $garbled off_grid_length.tsv] \
    [replaced $lines 4 length 0.3]
write_table [file join $garbled other_device.tsv] \
    [lreplace $lines 1 1 [list [string map {pfet nfet} $header]]]
