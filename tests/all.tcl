#!/usr/bin/env tclsh
# ==============================================================================
#  all.tcl   Runs every tcltest file and judges the results
# ==============================================================================

namespace eval ::driver {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Each file runs in a child tclsh with these tcltest options. The start
    # lines name the test that was running when a file stops early.
    variable verbose {pass skip start error}

    variable defaults [dict create \
        folder  [file join $root tests] \
        pattern *.test \
        pending [file join $root signoff pending]]

    # Files that run longest start first, so that the last to finish is a
    # short one
    variable first {
        characterise.test size.test extracted.test tables.test mismatch.test
        noise.test
    }

    # Files running, by channel, and the file that ended last
    variable running [dict create]
    variable ended   {}

    variable miss_prefix munvik:miss:

    variable summary_pattern [join {
        {^(.*):} {\tTotal\t(\d+)} {\tPassed\t(\d+)} {\tSkipped\t(\d+)}
        {\tFailed\t(\d+)$}
    } ""]
}

# ------------------------------------------------------------------------------
#  Options
# ------------------------------------------------------------------------------

proc ::driver::usage {message} {
    puts stderr "all.tcl: $message"
    puts stderr "usage: tclsh tests/all.tcl ?--folder DIR? ?--pattern GLOB?\
                 ?--pending FILE?"
    exit 2
}

proc ::driver::options {arguments} {
    variable defaults
    set values $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set key [string range $word 2 end]
        if {![string match --* $word] || ![dict exists $defaults $key]} {
            usage "unknown option '$word'"
        }
        if {![llength $arguments]} {
            usage "option $word has no value"
        }
        set arguments [lassign $arguments value]
        dict set values $key $value
    }
    foreach key {folder pending} {
        dict set values $key [file normalize [dict get $values $key]]
    }
    return $values
}

proc ::driver::shown {path} {
    variable root
    set prefix $root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# ------------------------------------------------------------------------------
#  Pending list
# ------------------------------------------------------------------------------
# Returns a dict of misses (test name to reason and line), wildcards (miss
# rows that name no single test) and problems (messages that fail the run).

proc ::driver::read_pending {path} {
    variable miss_prefix
    set pending [dict create misses {} wildcards {} problems {}]

    if {[catch {open $path r} channel]} {
        dict lappend pending problems "[shown $path] cannot be read"
        return $pending
    }
    set lines [split [read $channel] \n]
    close $channel

    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "[shown $path] line $number"

        regexp {^(\S+)\s*(.*)$} $line -> key reason
        if {$key eq $miss_prefix} {
            dict lappend pending problems "$where: $key names no test"
            continue
        }
        if {![regexp {^[A-Za-z0-9_*-]+:[A-Za-z0-9_*-]+(:\S+)?$} $key]} {
            dict lappend pending problems "$where: '$key' is not a key"
            continue
        }
        if {$reason eq ""} {
            dict lappend pending problems "$where: $key has no reason"
            continue
        }
        if {$key eq [string trimright $miss_prefix :]} {
            dict lappend pending wildcards $key
            continue
        }
        if {[string first $miss_prefix $key] != 0} {
            continue
        }

        set name [string range $key [string length $miss_prefix] end]
        if {[string match {*[*?[]*} $name]} {
            dict lappend pending wildcards $key
        } elseif {[dict exists $pending misses $name]} {
            set first [dict get $pending misses $name line]
            dict lappend pending problems \
                "$where: $key is listed again (first on line $first)"
        } else {
            dict set pending misses $name \
                [dict create reason $reason line $number]
        }
    }
    return $pending
}

# ------------------------------------------------------------------------------
#  Running one file
# ------------------------------------------------------------------------------

# Files run side by side, as many as there are workers (MUNVIK_JOBS, or
# nproc). Each file's test runs of ngspice share the same cores.

proc ::driver::jobs {} {
    global env
    if {[info exists env(MUNVIK_JOBS)]} {
        set count $env(MUNVIK_JOBS)
    } elseif {[catch {exec nproc < /dev/null} count]} {
        usage "MUNVIK_JOBS is not set and nproc fails: $count"
    }
    if {![regexp {^[1-9][0-9]*$} $count]} {
        usage "the worker count '$count' is not a positive whole number"
    }
    return $count
}

# The longest files first, then the others in name order
proc ::driver::schedule {paths} {
    variable first
    set early {}
    foreach name $first {
        foreach path $paths {
            if {[file tail $path] eq $name} {
                lappend early $path
            }
        }
    }
    concat $early [lmap path $paths {
        if {$path in $early} continue
        set path
    }]
}

# tcltest makes its temporary files in the working folder unless told, so
# each file gets a folder of its own under build/.

proc ::driver::start_file {path} {
    variable root
    variable verbose
    variable running
    set scratch [file join $root build tests [file rootname [file tail $path]]]
    file mkdir $scratch
    set command [list [info nameofexecutable] $path \
                     -verbose $verbose -tmpdir $scratch]
    set channel [open |[list {*}$command < /dev/null 2>@1] r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create path $path output ""]
    fileevent $channel readable [list [namespace current]::heard $channel]
}

proc ::driver::heard {channel} {
    variable running
    variable ended
    dict with running $channel {
        append output [read $channel]
    }
    if {[eof $channel]} {
        fileevent $channel readable {}
        set entry [dict get $running $channel]
        dict unset running $channel
        set ended [list $channel [dict get $entry path] [dict get $entry output]]
    }
}

proc ::driver::finish_file {channel path output} {
    fconfigure $channel -blocking 1
    set status 0
    set killed ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set killed [lindex $code 2] }
            default     { set killed $message }
        }
    }

    set run [parse $output]
    dict set run path   $path
    dict set run output $output
    dict set run status $status
    dict set run killed $killed
    dict set run problems [file_problems $run]
    return $run
}

# A failure block opens with "==== NAME DESCRIPTION FAILED" and closes with
# "==== NAME FAILED". Test names may hold spaces, so the closing line is the
# first one whose name starts the opening line.

proc ::driver::parse {output} {
    variable summary_pattern
    set results   {}
    set summaries {}
    set current   ""
    set opening   ""
    set block     {}

    foreach line [split $output \n] {
        if {$opening ne ""} {
            lappend block $line
            if {[regexp {^==== (.+) FAILED$} $line -> name]
                && [string first "==== $name " $opening] == 0} {
                lappend results [list $name failed [join $block \n]]
                set opening ""
                set current ""
            }
            continue
        }

        if {[regexp {^---- (.+) start$} $line -> name]} {
            set current $name
        } elseif {[regexp {^\+\+\+\+ (.+) PASSED$} $line -> name]} {
            lappend results [list $name passed ""]
            set current ""
        } elseif {[regexp {^\+\+\+\+ (.+?) SKIPPED: (.*)$} $line -> name why]} {
            lappend results [list $name skipped $why]
            set current ""
        } elseif {[regexp {^==== (.+) FAILED$} $line]} {
            set opening $line
            set block [list $line]
        } elseif {[regexp $summary_pattern $line -> file total passed \
                       skipped failed]} {
            lappend summaries [dict create total $total passed $passed \
                                   skipped $skipped failed $failed]
        }
    }

    if {$opening ne ""} {
        regexp {^==== (\S+)} $opening -> current
    }
    dict create results $results summaries $summaries unfinished $current
}

proc ::driver::tally {results} {
    set counts [dict create passed 0 failed 0 skipped 0]
    foreach result $results {
        dict incr counts [lindex $result 1]
    }
    return $counts
}

proc ::driver::file_problems {run} {
    set problems  {}
    set counts    [tally [dict get $run results]]
    set summaries [dict get $run summaries]
    set status    [dict get $run status]

    if {[dict get $run killed] ne ""} {
        lappend problems "was killed ([dict get $run killed])"
    }
    if {[dict get $run unfinished] ne ""} {
        lappend problems "stopped during test [dict get $run unfinished]"
    }

    # Summary line
    switch -- [llength $summaries] {
        0 {
            lappend problems "printed no tcltest summary line"
        }
        1 {
            set summary [lindex $summaries 0]
            set parsed [expr {[dict get $counts passed]
                              + [dict get $counts failed]
                              + [dict get $counts skipped]}]
            set agrees [expr {[dict get $summary total] == $parsed}]
            foreach key {passed failed skipped} {
                if {[dict get $summary $key] != [dict get $counts $key]} {
                    set agrees 0
                }
            }
            if {!$agrees} {
                lappend problems [format \
                    "summary gives %d total, %d passed, %d failed, %d skipped\
                     but the output shows %d, %d, %d, %d" \
                    [dict get $summary total] [dict get $summary passed] \
                    [dict get $summary failed] [dict get $summary skipped] \
                    $parsed [dict get $counts passed] \
                    [dict get $counts failed] [dict get $counts skipped]]
            } elseif {$parsed == 0} {
                lappend problems "ran no test"
            }
        }
        default {
            lappend problems "printed [llength $summaries] summary lines"
        }
    }

    # A file may exit non-zero to say that some of its tests failed. Any
    # other non-zero exit is a failure of the file.
    if {$status != 0} {
        if {[llength $problems] || [dict get $counts failed] == 0} {
            lappend problems "exited with status $status"
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
#  Judging
# ------------------------------------------------------------------------------

proc ::driver::indented {text {limit 0}} {
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines "        $line"
        }
    }
    if {$limit > 0 && [llength $lines] > $limit} {
        set lines [lrange $lines end-[expr {$limit - 1}] end]
    }
    return [join $lines \n]
}

proc ::driver::judge {runs pending options} {
    variable miss_prefix
    set passed   0
    set misses   {}
    set failures {}
    set notes    {}

    # Pending rows
    foreach problem [dict get $pending problems] {
        lappend failures "pending       $problem"
    }
    foreach key [dict get $pending wildcards] {
        lappend notes \
            "note          $key names no single test and lists no miss"
    }

    # Files
    set seen [dict create]
    foreach run $runs {
        set file [shown [dict get $run path]]
        if {[llength [dict get $run problems]]} {
            set text "file failed   $file [join [dict get $run problems] {, }]"
            set tail [indented [dict get $run output] 12]
            if {$tail ne ""} {
                append text \n $tail \n
            }
            lappend failures $text
        }

        foreach result [dict get $run results] {
            lassign $result name outcome detail
            dict lappend seen $name $file
            set listed [dict exists $pending misses $name]
            switch -- $outcome {
                passed {
                    if {$listed} {
                        lappend failures "miss passed   $name in $file,\
                                          remove row $miss_prefix$name"
                    } else {
                        incr passed
                    }
                }
                failed {
                    if {$listed} {
                        set reason [dict get $pending misses $name reason]
                        lappend misses "listed miss   $name in $file ($reason)"
                    } else {
                        lappend failures \
                            "failed        $name in $file\n[indented $detail]\n"
                    }
                }
                skipped {
                    lappend failures "skipped       $name in $file ($detail)"
                }
            }
        }
    }

    # Names and rows
    dict for {name files} $seen {
        if {[llength $files] > 1} {
            lappend failures "duplicate     $name ran [llength $files] times,\
                              in [join [lsort -unique $files] {, }]"
        }
    }
    dict for {name row} [dict get $pending misses] {
        if {![dict exists $seen $name]} {
            lappend failures "stale row     $miss_prefix$name on line\
                              [dict get $row line] names no test that ran"
        }
    }
    set folder [dict get $options folder]
    if {![file isdirectory $folder]} {
        lappend failures "no folder     [shown $folder]"
    }
    if {![dict size $seen]} {
        lappend failures "no test ran   in [shown $folder] matching\
                          [dict get $options pattern]"
    }

    dict create passed $passed misses $misses failures $failures notes $notes
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

proc ::driver::main {arguments} {
    variable root
    set options [options $arguments]
    set pending [read_pending [dict get $options pending]]
    cd $root

    set paths [lsort [glob -nocomplain -types f \
                          -directory [dict get $options folder] \
                          [dict get $options pattern]]]
    set width 0
    foreach path $paths {
        set width [expr {max($width, [string length [shown $path]])}]
    }

    # Each file's line is printed in name order once it and every file
    # before it have ended
    variable running
    variable ended
    set jobs     [jobs]
    set waiting  [schedule $paths]
    set finished [dict create]
    set printed  0
    while {[llength $waiting] || [dict size $running]} {
        while {[dict size $running] < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting path]
            start_file $path
        }
        vwait [namespace current]::ended
        dict set finished [lindex $ended 1] [finish_file {*}$ended]
        while {$printed < [llength $paths]
               && [dict exists $finished [lindex $paths $printed]]} {
            set path [lindex $paths $printed]
            set counts [tally [dict get $finished $path results]]
            puts [format "%-*s %4d passed %4d failed %4d skipped" $width \
                      [shown $path] [dict get $counts passed] \
                      [dict get $counts failed] [dict get $counts skipped]]
            flush stdout
            incr printed
        }
    }
    set runs [lmap path $paths {dict get $finished $path}]

    set verdict [judge $runs $pending $options]
    foreach group {misses notes failures} {
        set lines [dict get $verdict $group]
        if {[llength $lines]} {
            puts ""
            puts [string trimright [join $lines \n]]
        }
    }

    set failed [llength [dict get $verdict failures]]
    puts ""
    puts "[llength [dict get $verdict misses]] listed misses"
    puts "[dict get $verdict passed] passed, $failed failed"
    return [expr {$failed > 0}]
}

exit [::driver::main $argv]
