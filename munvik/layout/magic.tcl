# ==============================================================================
#  magic.tcl   Magic script text and the layout run
# ==============================================================================

namespace eval ::munvik::layout {}

# ------------------------------------------------------------------------------
#  Magic script and run
# ------------------------------------------------------------------------------

proc ::munvik::layout::script_text {cell} {
    variable script
    set lines [list \
        "# [string repeat = 78]" \
        "#  $cell.tcl   Magic layout script written by munvik/layout" \
        "# [string repeat = 78]" \
        "" \
        "drc off" \
        "snap internal" \
        "cellname rename (UNNAMED) $cell" \
        ""]
    lappend lines {*}$script
    lappend lines "" "select top cell" "save $cell" "gds write $cell" \
        "puts \"munvik: layout $cell written\"" "quit -noprompt"
    return "[join $lines \n]\n"
}

proc ::munvik::layout::groups_text {record} {
    lassign [dict get $record devices_box] x1 y1 x2 y2
    set box [lmap value [list $x1 $y1 $x2 $y2] {um $value}]
    set cell [dict get $record cell]
    set group [dict create kind [dict get $record kind] box $box]
    if {[dict get $record kind] eq "pmos_pair"} {
        dict set group source [dict get $record source]
    }
    return "cell $cell units 0.001 groups {$cell {$group}}\n"
}

# One line a via box: layer, net, current in A and the box in um.
proc ::munvik::layout::vias_text {record} {
    set lines [list "# [dict get $record cell] via boxes: layer net current_A box_um"]
    foreach via [dict get $record vias] {
        lassign $via layer net current box
        lappend lines [format "%-5s %-10s %.4e {%s}" $layer $net $current $box]
    }
    return "[join $lines \n]\n"
}

proc ::munvik::layout::build {description outdir} {
    global env
    set cell [dict get $description name]
    file mkdir $outdir
    set record [draw $description]
    ::munvik::write_file [file join $outdir $cell.tcl] [script_text $cell]

    set views  [lmap view [list $cell.mag $cell.gds] {file join $outdir $view}]
    set groups [file join $outdir $cell.groups]
    set vias   [file join $outdir $cell.vias]
    file delete -force {*}$views $groups $vias
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's magicrc cannot be found"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        error "the kit's magicrc $rcfile cannot be read"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }

    # magic run
    set here [pwd]
    cd $outdir
    try {
        set failed [catch {
            exec magic -dnull -noconsole -rcfile $rcfile $cell.tcl \
                < /dev/null 2>@1
        } output options]
    } finally {
        cd $here
    }

    # exit status
    # With stderr joined to stdout, exec fails only when magic exits non-zero,
    # is killed or cannot start, so the error code is read to tell which.
    set problem ""
    if {$failed} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set problem "magic exited with status [lindex $code 2] on $cell"
                regsub {\n?child process exited abnormally$} $output {} output
            }
            CHILDKILLED {
                set problem "magic was killed by [lindex $code 2] on $cell"
                regsub {\n?child killed: [^\n]*$} $output {} output
            }
            default {
                set problem "magic could not run on $cell: $output"
            }
        }
    }
    set log [file join $outdir $cell.magic.log]
    ::munvik::write_file $log $output

    # completion line and views
    # Magic exits 0 when its script stops on an error, so the script's last
    # line is the sign that the views were saved.
    set lines   [lmap line [split $output \n] {string trim $line}]
    set missing [lmap view $views {
        if {[file isfile $view] && [file size $view] > 0} {
            continue
        }
        file tail $view
    }]
    if {$problem eq "" && "munvik: layout $cell written" ni $lines} {
        set problem "magic printed no completion line for $cell"
    }
    if {$problem eq "" && [llength $missing]} {
        set problem "magic did not write [join $missing { and }] of $cell"
    }

    # Views of a failed run are removed so that make does not take them as
    # built.
    if {$problem ne ""} {
        file delete -force {*}$views
        error "$problem; see $log"
    }
    ::munvik::write_file $groups [groups_text $record]
    ::munvik::write_file $vias [vias_text $record]
    return $record
}
