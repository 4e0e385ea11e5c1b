# ==============================================================================
#  report.tcl   Markdown tables and margins of the reports
# ==============================================================================

namespace eval ::munvik::report {}

proc ::munvik::report::table {header rows} {
    set lines [list "| [join $header { | }] |" \
                   "|[join [lmap column $header {string cat ---}] |]|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

proc ::munvik::report::percent {value} {
    format "%+.1f %%" [expr {100 * $value}]
}
