# ==============================================================================
#  driver.test   Tests of the test driver on dummy folders
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases driver]
set driver [file join $here all.tcl]

# Runs the driver on one case folder and returns its exit status, its last
# two lines and every line it printed.
proc drive {case args} {
    global cases driver
    set folder [file join $cases $case]
    set command [list [info nameofexecutable] $driver --folder $folder \
                     --pattern *.case --pending [file join $folder pending] \
                     {*}$args]
    set channel [open |[list {*}$command < /dev/null 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "driver did not finish: $message"
        }
        set status [lindex $code 2]
    }
    set lines [split [string trimright $output \n] \n]
    dict create status $status tail [lrange $lines end-1 end] lines $lines
}

proc printed {run pattern} {
    expr {[lsearch -glob [dict get $run lines] $pattern] >= 0}
}

proc verdict {run} {
    list [dict get $run status] {*}[dict get $run tail]
}

# ------------------------------------------------------------------------------
#  Normal runs
# ------------------------------------------------------------------------------

test driver-1.1 {a folder of passing tests passes} -body {
    verdict [drive clean]
} -result {0 {0 listed misses} {2 passed, 0 failed}}

test driver-1.2 {failing listed misses are printed and pass the run} -body {
    set run [drive listed_miss]
    list {*}[verdict $run] \
        [printed $run "listed miss   listed-1.2 in *mixed.case (*)"] \
        [printed $run "listed miss   listed-1.3 in *mixed.case (*)"] \
        [printed $run "listed miss   listed-1.4 in *mixed.case (*)"]
} -result {0 {3 listed misses} {1 passed, 0 failed} 1 1 1}

test driver-1.3 {a non-zero exit explained by a listed failure passes} -body {
    verdict [drive broken --pattern failing_exit.case \
                 --pending [file join $cases broken failing_exit_pending]]
} -result {0 {1 listed misses} {0 passed, 0 failed}}

# ------------------------------------------------------------------------------
#  Failing tests and rows
# ------------------------------------------------------------------------------

test driver-2.1 {an unlisted failure fails the run} -body {
    set run [drive unlisted]
    list {*}[verdict $run] \
        [printed $run "failed        unlisted-1.2 in *failing.case"]
} -result {1 {0 listed misses} {1 passed, 1 failed} 1}

test driver-2.2 {a listed miss that passes fails the run} -body {
    set run [drive miss_passes]
    list {*}[verdict $run] \
        [printed $run "miss passed   recovered-1.2 in *passing.case, remove row\
                       munvik:miss:recovered-1.2"]
} -result {1 {0 listed misses} {1 passed, 1 failed} 1}

test driver-2.3 {a listed miss naming no test that ran fails the run} -body {
    set run [drive stale]
    list {*}[verdict $run] \
        [printed $run "stale row     munvik:miss:stale-9.1 *"]
} -result {1 {0 listed misses} {1 passed, 1 failed} 1}

test driver-2.4 {a skipped test fails the run} -body {
    set run [drive skipped]
    list {*}[verdict $run] \
        [printed $run "skipped       skipped-1.2 in *skipped.case\
                       (unsetConstraint)"]
} -result {1 {0 listed misses} {1 passed, 1 failed} 1}

test driver-2.5 {the wildcard miss row excuses no failure} -body {
    set run [drive wildcard]
    list {*}[verdict $run] [printed $run "note          munvik:miss:\\* *"] \
        [printed $run "failed        wildcard-1.1 in *"]
} -result {1 {0 listed misses} {0 passed, 1 failed} 1 1}

test driver-2.6 {a test name run by two files fails the run} -body {
    set run [drive duplicate]
    list {*}[verdict $run] \
        [printed $run "duplicate     duplicate-1.1 ran 2 times*"]
} -result {1 {0 listed misses} {2 passed, 1 failed} 1}

test driver-2.7 {a folder without test files fails the run} -body {
    set run [drive empty]
    list {*}[verdict $run] [printed $run "no test ran   *"]
} -result {1 {0 listed misses} {0 passed, 1 failed} 1}

test driver-2.8 {a test folder that does not exist fails the run} -body {
    set run [drive empty --folder [file join $cases nowhere]]
    list {*}[verdict $run] [printed $run "no folder     *nowhere"]
} -result {1 {0 listed misses} {0 passed, 2 failed} 1}

# ------------------------------------------------------------------------------
#  Pending file
# ------------------------------------------------------------------------------

foreach {number row message} {
    1 no_reason  "*no_reason line 5: munvik:miss:garbled-1.1 has no reason"
    2 empty_name "*empty_name line 4: munvik:miss: names no test"
    3 bad_key    "*bad_key line 4: 'munvik' is not a key"
    4 twice      "*twice line 5: munvik:miss:garbled-2.1 is listed again *"
} {
    test driver-3.$number "a garbled pending row ($row) fails the run" -body {
        set run [drive garbled --pending [file join $cases garbled $row]]
        list [dict get $run status] [lindex [dict get $run tail] end] \
            [printed $run "pending       $message"]
    } -match glob -result {1 {1 passed, [12] failed} 1}
}

test driver-3.5 {a pending file that cannot be read fails the run} -body {
    set run [drive clean --pending [file join $cases clean missing]]
    list {*}[verdict $run] \
        [printed $run "pending       *missing cannot be read"]
} -result {1 {0 listed misses} {2 passed, 1 failed} 1}

# ------------------------------------------------------------------------------
#  Broken files
# ------------------------------------------------------------------------------

foreach {number file passed message} {
    1 midway        1 "printed no tcltest summary line, exited with status 1"
    2 inside        1 "stopped during test inside-1.2, printed no tcltest\
                       summary line"
    3 no_summary    1 "printed no tcltest summary line"
    4 false_summary 2 "summary gives 3 total, 3 passed, 0 failed, 0 skipped\
                       but the output shows 2, 2, 0, 0"
    5 bad_exit      1 "exited with status 3"
    6 killed        1 "was killed (SIGKILL), printed no tcltest summary line"
} {
    test driver-4.$number "a broken file ($file) fails the run" -body {
        set run [drive broken --pattern $file.case]
        list {*}[verdict $run] \
            [printed $run "file failed   *broken/$file.case $message"]
    } -result [list 1 {0 listed misses} "$passed passed, 1 failed" 1]
}

test driver-4.7 {a file holding no test fails the run} -body {
    set run [drive broken --pattern no_tests.case]
    list {*}[verdict $run] \
        [printed $run "file failed   *no_tests.case ran no test"]
} -result {1 {0 listed misses} {0 passed, 2 failed} 1}

test driver-4.8 {every broken file is reported in one run} -body {
    set run [drive broken]
    list {*}[verdict $run] \
        [llength [lsearch -all -glob [dict get $run lines] "file failed   *"]]
} -result {1 {0 listed misses} {9 passed, 11 failed} 9}

test driver-4.9 {a summary counting a failure as passed fails the run} -body {
    set run [drive broken --pattern split_summary.case]
    list {*}[verdict $run] \
        [printed $run "file failed   *broken/split_summary.case summary gives\
                       2 total, 2 passed, 0 failed, 0 skipped but the output\
                       shows 2, 1, 1, 0"] \
        [printed $run "failed        splitsummary-1.2 in *split_summary.case"]
} -result {1 {0 listed misses} {1 passed, 2 failed} 1 1}

test driver-4.10 {a file that prints two summary lines fails the run} -body {
    set run [drive broken --pattern two_summaries.case]
    list {*}[verdict $run] \
        [printed $run "file failed   *broken/two_summaries.case printed 2\
                       summary lines"]
} -result {1 {0 listed misses} {1 passed, 1 failed} 1}

# ------------------------------------------------------------------------------
#  Options
# ------------------------------------------------------------------------------

test driver-5.1 {an unknown option stops the driver} -body {
    set run [drive clean --folders x]
    list [dict get $run status] \
        [printed $run "all.tcl: unknown option '--folders'"]
} -result {2 1}

test driver-5.2 {an option without a value stops the driver} -body {
    set run [drive clean --pattern]
    list [dict get $run status] \
        [printed $run "all.tcl: option --pattern has no value"]
} -result {2 1}

# ------------------------------------------------------------------------------
#  Files side by side
# ------------------------------------------------------------------------------
# The two side_*.case files pass only while both run at once, and the driver
# keeps their scratch folders under its root's build/tests.

proc drive_with {jobs case args} {
    global env
    set saved [expr {[info exists env(MUNVIK_JOBS)] ? $env(MUNVIK_JOBS) : ""}]
    set env(MUNVIK_JOBS) $jobs
    try {
        drive $case {*}$args
    } finally {
        if {$saved eq ""} {
            unset env(MUNVIK_JOBS)
        } else {
            set env(MUNVIK_JOBS) $saved
        }
    }
}

proc clear_marks {} {
    set root [file dirname $::here]
    foreach side {alpha beta} {
        file delete [file join $root build tests side_$side started] \
            [file join $root build tests side_$side ended]
    }
}

test driver-6.1 {two workers run two files at once and print them in name order, though the later name ends first} -setup {
    clear_marks
} -body {
    set run [drive_with 2 side_by_side]
    list {*}[verdict $run] \
        [lsearch -all -inline -glob [dict get $run lines] "*side_*.case*"]
} -result [list 0 {0 listed misses} {3 passed, 0 failed} [list \
    "tests/cases/driver/side_by_side/side_alpha.case    2 passed    0 failed    0 skipped" \
    "tests/cases/driver/side_by_side/side_beta.case     1 passed    0 failed    0 skipped"]]

test driver-6.2 {one worker runs one file at a time, so the first never sees the second} -setup {
    clear_marks
} -body {
    set run [drive_with 1 side_by_side]
    list {*}[verdict $run] \
        [printed $run "failed        side-alpha in *side_alpha.case"]
} -result {1 {0 listed misses} {1 passed, 2 failed} 1}

test driver-6.3 {a worker count that is not a positive whole number stops the driver} -body {
    lmap jobs {0 two} {
        set run [drive_with $jobs clean]
        list [dict get $run status] \
            [printed $run "all.tcl: the worker count '$jobs' is not a positive whole number"]
    }
} -result {{2 1} {2 1}}

# refill_first.case waits for refill_third.case, which can start only on the
# worker that refill_second.case frees while refill_first.case still runs.
test driver-6.4 {a worker freed by a short file takes the next file while a long one still runs} -setup {
    file delete [file join [file dirname $here] build tests refill_third started]
} -body {
    verdict [drive_with 2 refill]
} -result {0 {0 listed misses} {3 passed, 0 failed}}

cleanupTests
