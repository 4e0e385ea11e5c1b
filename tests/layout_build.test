# ==============================================================================
#  layout_build.test   Layout build against failing Magic stubs
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik

set work [file join $root build tests layout_build]
file delete -force $work
file mkdir $work

set small [::munvik::cells::load_sizing \
               [file join $root tests cases small_sizing.tcl]]

# ------------------------------------------------------------------------------
#  Stub magic
# ------------------------------------------------------------------------------
# Each mode gets its own folder holding an executable named magic, and a test
# puts that folder first on PATH so that build runs the stub.

proc stub {mode} {
    set folder [file join $::work stubs $mode]
    set path   [file join $folder magic]
    if {[file exists $path]} {
        return $folder
    }
    file mkdir $folder
    set channel [open $path w]
    puts $channel "#!/usr/bin/env tclsh"
    puts $channel [list set mode $mode]
    puts $channel {
        fconfigure stdout -buffering line
        set script [lindex $argv end]
        set cell   [file rootname [file tail $script]]
        set rcfile [lindex $argv [lsearch -exact $argv -rcfile]+1]
        if {![file readable $script] || ![file readable $rcfile]} {
            puts "stub called without its script or magicrc: $argv"
            exit 2
        }
        proc view {name {text stub}} {
            set channel [open $name w]
            puts -nonewline $channel $text
            close $channel
        }
        proc done {cell} {
            puts "munvik: layout $cell written"
        }

        puts "magic stub $mode"
        switch -- $mode {
            good {
                view $cell.mag
                view $cell.gds
                done $cell
            }
            stderr {
                puts stderr "stub warning on stderr"
                view $cell.mag
                view $cell.gds
                done $cell
            }
            status {
                view $cell.mag
                view $cell.gds
                done $cell
                puts stderr "stub fails late"
                exit 1
            }
            killed {
                view $cell.mag
                view $cell.gds
                done $cell
                exec kill -KILL [pid]
            }
            silent {
                view $cell.mag
                view $cell.gds
            }
            other_cell {
                view $cell.mag
                view $cell.gds
                done sink_mirror
            }
            echoed {
                view $cell.mag
                view $cell.gds
                puts "while executing \"puts \"munvik: layout $cell written\"\""
            }
            no_gds {
                view $cell.mag
                done $cell
            }
            no_mag {
                view $cell.gds
                done $cell
            }
            no_views {
                done $cell
            }
            empty_gds {
                view $cell.mag
                view $cell.gds ""
                done $cell
            }
        }
        exit 0
    }
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

# Builds the small input pair into work/FOLDER with the stub of MODE first on
# PATH.
proc build_with {mode {folder ""}} {
    global env
    if {$folder eq ""} {
        set folder $mode
    }
    set saved $env(PATH)
    set env(PATH) [stub $mode]:$saved
    try {
        ::munvik::layout::build \
            [::munvik::cells::describe $::small input_pair] \
            [file join $::work $folder]
    } finally {
        set env(PATH) $saved
    }
}

proc log_of {folder} {
    set channel [open [file join $::work $folder input_pair.magic.log] r]
    set text [read $channel]
    close $channel
    return $text
}

proc leftovers {folder} {
    lsort [glob -nocomplain -tails -directory [file join $::work $folder] *]
}

proc refusal {folder text} {
    return "$text; see [file join $::work $folder input_pair.magic.log]"
}

# ------------------------------------------------------------------------------
#  Stub runs that pass
# ------------------------------------------------------------------------------

test layout-build-good {a stub that writes both views and the line builds} -body {
    build_with good
    list [leftovers good] [string trim [log_of good]]
} -result {{input_pair.gds input_pair.groups input_pair.mag input_pair.magic.log input_pair.tcl input_pair.vias} {magic stub good
munvik: layout input_pair written}}

test layout-build-stderr {stderr with exit status 0 builds and is logged} -body {
    build_with stderr
    list [file exists [file join $work stderr input_pair.groups]] \
        [string match "*stub warning on stderr*" [log_of stderr]]
} -result {1 1}

# ------------------------------------------------------------------------------
#  Exit status
# ------------------------------------------------------------------------------

test layout-build-exit {exit status 1 after the views and line fails} -body {
    build_with status
} -returnCodes error -result [refusal status \
    "magic exited with status 1 on input_pair"]

test layout-build-exit-log {the failed run's output is logged as magic gave it} -body {
    string trim [log_of status]
} -result {magic stub status
munvik: layout input_pair written
stub fails late}

test layout-build-exit-leftovers {views of a failed run are removed} -body {
    leftovers status
} -result {input_pair.magic.log input_pair.tcl}

test layout-build-killed {a killed magic fails} -body {
    build_with killed
} -returnCodes error -result [refusal killed \
    "magic was killed by SIGKILL on input_pair"]

test layout-build-killed-leftovers {views of a killed run are removed} -body {
    list [leftovers killed] [string trim [log_of killed]]
} -result {{input_pair.magic.log input_pair.tcl} {magic stub killed
munvik: layout input_pair written}}

# ------------------------------------------------------------------------------
#  Completion line
# ------------------------------------------------------------------------------

test layout-build-no-line {exit status 0 with no completion line fails} -body {
    build_with silent
} -returnCodes error -result [refusal silent \
    "magic printed no completion line for input_pair"]

test layout-build-no-line-leftovers {views without the line are removed} -body {
    leftovers silent
} -result {input_pair.magic.log input_pair.tcl}

test layout-build-other-cell {a completion line naming another cell fails} -body {
    build_with other_cell
} -returnCodes error -result [refusal other_cell \
    "magic printed no completion line for input_pair"]

test layout-build-echoed-line {the line quoted inside an error message fails} -body {
    build_with echoed
} -returnCodes error -result [refusal echoed \
    "magic printed no completion line for input_pair"]

# ------------------------------------------------------------------------------
#  Views
# ------------------------------------------------------------------------------

test layout-build-no-gds {a run that writes no .gds fails} -body {
    build_with no_gds
} -returnCodes error -result [refusal no_gds \
    "magic did not write input_pair.gds of input_pair"]

test layout-build-no-gds-leftovers {the .mag of a run with no .gds is removed} -body {
    leftovers no_gds
} -result {input_pair.magic.log input_pair.tcl}

test layout-build-no-mag {a run that writes no .mag fails} -body {
    build_with no_mag
} -returnCodes error -result [refusal no_mag \
    "magic did not write input_pair.mag of input_pair"]

test layout-build-no-views {a run that writes neither view names both} -body {
    build_with no_views
} -returnCodes error -result [refusal no_views \
    "magic did not write input_pair.mag and input_pair.gds of input_pair"]

test layout-build-empty-gds {an empty .gds counts as not written} -body {
    build_with empty_gds
} -returnCodes error -result [refusal empty_gds \
    "magic did not write input_pair.gds of input_pair"]

# ------------------------------------------------------------------------------
#  Earlier views
# ------------------------------------------------------------------------------

test layout-build-stale {a failed run leaves no views of an earlier good run} -body {
    build_with good stale
    set before [leftovers stale]
    catch {build_with silent stale} message
    list $before [leftovers stale] $message
} -result [list \
    {input_pair.gds input_pair.groups input_pair.mag input_pair.magic.log input_pair.tcl input_pair.vias} \
    {input_pair.magic.log input_pair.tcl} \
    [refusal stale "magic printed no completion line for input_pair"]]

cleanupTests
