# ==============================================================================
#  small_tables.tcl   Writer of the small test tables and garbled copies
# ==============================================================================

namespace eval ::small_tables {}

# Table lines, each a list of fields. GROUPS holds the leading fields of a
# group and then its rows, and TAIL ends every row.
proc ::small_tables::lines {columns header groups {tail {}}} {
    set lines [list $columns [list $header]]
    foreach {keys rows} $groups {
        foreach row $rows {
            lappend lines [list {*}$keys {*}$row {*}$tail]
        }
    }
    return $lines
}

proc ::small_tables::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    foreach fields $lines {
        puts $channel [join $fields \t]
    }
    close $channel
}

# ------------------------------------------------------------------------------
#  Flaws
# ------------------------------------------------------------------------------

# Lines with one field replaced, by line number from 1 and column name
proc ::small_tables::replaced {lines columns number column value} {
    set position [lsearch -exact $columns $column]
    lset lines [expr {$number - 1}] $position $value
    return $lines
}

proc ::small_tables::missing_column {lines position} {
    lmap fields $lines {lreplace $fields $position $position}
}

proc ::small_tables::extra_column {lines columns name value} {
    lmap fields $lines {
        if {[lindex $fields 0] eq [lindex $columns 0]} {
            linsert $fields end $name
        } elseif {[string match #* [lindex $fields 0]]} {
            set fields
        } else {
            linsert $fields end $value
        }
    }
}

# Lines with the last field of one line dropped, by index from 0
proc ::small_tables::short_row {lines index} {
    lreplace $lines $index $index [lrange [lindex $lines $index] 0 end-1]
}
