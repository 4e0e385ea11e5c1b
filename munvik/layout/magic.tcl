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

proc ::munvik::layout::build {description outdir} {
    global env
    set cell [dict get $description name]
    file mkdir $outdir
    set record [draw $description]
    ::munvik::write_file [file join $outdir $cell.tcl] [script_text $cell]

    foreach stale [list $cell.mag $cell.gds] {
        file delete -force [file join $outdir $stale]
    }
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
    set here [pwd]
    cd $outdir
    try {
        set failed [catch {
            exec magic -dnull -noconsole -rcfile $rcfile $cell.tcl \
                < /dev/null 2>@1
        } output]
    } finally {
        cd $here
    }
    set log [file join $outdir $cell.magic.log]
    ::munvik::write_file $log $output
    if {$failed || ![string match "*munvik: layout $cell written*" $output]} {
        error "magic did not finish $cell; see $log"
    }
    foreach view [list $cell.mag $cell.gds] {
        if {![file exists [file join $outdir $view]]} {
            error "magic wrote no $view; see $log"
        }
    }
    ::munvik::write_file [file join $outdir $cell.groups] [groups_text $record]
    return $record
}
