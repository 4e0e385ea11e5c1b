# ==============================================================================
#  ngspice.test   Deck runner, worker pool and the kit's init file
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik

set cases [file join $root tests cases ngspice]
set work  [file join $root build tests ngspice]
set bin   [file join $work bin]
file delete -force $work
file mkdir $bin

# The stand-in ngspice is copied so that its mode bits do not depend on the
# checkout.
file copy [file join $cases ngspice] $bin
file attributes [file join $bin ngspice] -permissions 0755
set events [file join $bin events.txt]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc case_text {name} {
    set channel [open [file join $::cases $name.cir] r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc folder {name} {
    file join $::work runs $name
}

# A run of a case deck in a folder named after the run
proc case_run {name deck args} {
    dict create name $name folder [folder $name] text [case_text $deck] {*}$args
}

# A run of the stand-in, whose deck holds the given stub lines
proc stub_run {name lines args} {
    set text "* stand-in deck $name\n"
    foreach line $lines {
        append text "* stub $line\n"
    }
    append text ".control\nset num_threads=1\n.endc\n.end\n"
    dict create name $name folder [folder $name] text $text {*}$args
}

proc failure_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

# The reasons of a failure message, after its log path or its first colon
proc reasons {message} {
    if {![regexp {deck\.log: (.*)$} $message -> list]} {
        regexp {^[^:]*: (.*)$} $message -> list
    }
    split [string map {"; " \x1f} $list] \x1f
}

proc fail_finish {name result} {
    error "progress failed for $name"
}

proc save_env {} {
    set ::saved_env [array get ::env]
    set ::saved_guard $::munvik::ngspice::guard
    set ::saved_program $::munvik::ngspice::program
}

proc restore_env {} {
    foreach name [array names ::env] {
        if {![dict exists $::saved_env $name]} {
            unset ::env($name)
        }
    }
    array set ::env $::saved_env
    set ::munvik::ngspice::guard $::saved_guard
    set ::munvik::ngspice::program $::saved_program
}

proc use_stub {} {
    save_env
    set ::env(PATH) $::bin:$::env(PATH)
    file delete $::events
}

# Most runs that were seen at once in the stand-in's event list
proc most_at_once {} {
    set running 0
    set most    0
    foreach line [split [string trim [read_text $::events]] \n] {
        switch -- [lindex $line 0] {
            start { incr running }
            stop  { incr running -1 }
        }
        set most [expr {max($most, $running)}]
    }
    return $most
}

proc record_finish {name result} {
    lappend ::finishes [list $name [dict get $result state]]
}

# ------------------------------------------------------------------------------
#  Single decks
# ------------------------------------------------------------------------------

test ngspice-divider {a divider deck prints its values with the kit's init} -body {
    set run [case_run divider divider values {v(mid) i(vin)}]
    file mkdir [folder divider]
    close [open [file join [folder divider] stale.txt] w]
    set values [::munvik::ngspice::run $run]
    set folder [folder divider]
    list [format %.4f [dict get $values v(mid)]] \
        [format %.4g [dict get $values i(vin)]] \
        [lsort [glob -tails -directory $folder -types f * .*]] \
        [expr {[read_text [file join $folder deck.cir]] eq [case_text divider]}] \
        [expr {[read_text [file join $folder .spiceinit]] eq [read_text \
            [::munvik::ngspice::init_file]]}] \
        [regexp {Compatibility modes selected: hs a} \
            [read_text [file join $folder deck.log]]]
} -result {0.7500 -0.00025 {.spiceinit deck.cir deck.log} 1 1 1}

test ngspice-init-none {a run without init gets a .spiceinit of one comment\
        and runs plain} -body {
    set run [case_run plain divider values {v(mid)} init none]
    set values [::munvik::ngspice::run $run]
    set lines [split [string trim [read_text \
        [file join [folder plain] .spiceinit]]] \n]
    list $values [llength $lines] [string match {\**} [lindex $lines 0]] \
        [regexp {No compatibility mode selected} \
            [read_text [file join [folder plain] deck.log]]]
} -result {{v(mid) 7.500000e-01} 1 1 1}

test ngspice-failure-more {a failure of seven problems names five and counts two more} -body {
    ::munvik::ngspice::failure run folder deck.log {a b c d e f g}
} -result {ngspice run run in folder failed, log deck.log: a; b; c; d; e (and 2 more)}

test ngspice-error-line {an error line in the log fails the run with its log path} -body {
    failure_of {
        ::munvik::ngspice::run [case_run error_line error_line values {v(mid)}]
    }
} -match glob -result "ngspice run error_line in [folder error_line] failed,\
    log [folder error_line]/deck.log: log line 'Error: argument out of range*"

test ngspice-measure-failed {a failed measure fails the run} -body {
    failure_of {
        ::munvik::ngspice::run [case_run measure measure_failed]
    }
} -match glob -result "*log line 'meas tran rise_time when v(out)=3 failed!'*"

test ngspice-missing-value {a value that the deck never prints fails} -body {
    failure_of {
        ::munvik::ngspice::run [case_run missing divider \
                                    values {v(mid) v(nowhere)}]
    }
} -match glob -result "*deck.log: v(nowhere) is printed 0 times, not once"

test ngspice-doubled-value {a value printed twice fails} -body {
    failure_of {
        ::munvik::ngspice::run [case_run doubled doubled values {v(mid)}]
    }
} -match glob -result "*deck.log: v(mid) is printed 2 times, not once"

test ngspice-not-number {values that are not plain numbers fail, one each} -body {
    set message [failure_of {
        ::munvik::ngspice::run [case_run not_number not_number \
                                    values {gain ratio pair small}]
    }]
    reasons $message
} -result {{gain = abc is not a number} {ratio = nan is not a number}\
    {pair = 1.000000e+00,2.000000e+00 is not a number}}

test ngspice-number {a signed value with an exponent is a number} -body {
    ::munvik::ngspice::run [case_run number not_number values {small}]
} -result {small -2.5e-3}

test ngspice-file-written {a file written by wrdata is found} -body {
    ::munvik::ngspice::run [case_run wrdata wrdata values {last} files {out.txt}]
} -result {last 7.500000e-01}

test ngspice-file-missing {a listed file the deck does not write fails} -body {
    failure_of {
        ::munvik::ngspice::run [case_run unwritten wrdata values {last} \
                                    files {out.txt never.txt}]
    }
} -match glob -result "*deck.log: file never.txt was not written"

test ngspice-no-thread {decks without one thread in .control are refused} -body {
    set messages {}
    foreach deck {no_thread thread_outside two_threads} {
        set message [failure_of {
            ::munvik::ngspice::run [case_run $deck $deck values {v(mid)}]
        }]
        lappend messages [string match "*set num_threads=1*one thread" $message] \
            [file exists [folder $deck]]
    }
    return $messages
} -result {1 0 1 0 1 0}

test ngspice-hung {a run past the guard is killed and fails as hung} -setup {
    save_env
    set ::munvik::ngspice::guard 2
} -body {
    set start [clock milliseconds]
    set message [failure_of {
        ::munvik::ngspice::run [case_run hung long_transient]
    }]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    list [string match "*deck.log: ngspice ran past the guard of 2 s and was\
        killed as hung; ngspice was killed by SIGKILL*" $message] \
        [expr {$seconds >= 2 && $seconds < 15}]
} -cleanup {
    restore_env
} -result {1 1}

test ngspice-guard-garbled {a guard that is not a positive number fails} -setup {
    save_env
} -body {
    set messages {}
    foreach guard {0 -1 soon} {
        set ::munvik::ngspice::guard $guard
        lappend messages [failure_of {
            ::munvik::ngspice::run [case_run guard divider init none]
        }]
    }
    return $messages
} -cleanup {
    restore_env
} -result [list \
    "the ngspice guard '0' is not a positive number of seconds" \
    "the ngspice guard '-1' is not a positive number of seconds" \
    "the ngspice guard 'soon' is not a positive number of seconds"]

# ------------------------------------------------------------------------------
#  Kit init file
# ------------------------------------------------------------------------------

test ngspice-pdk-root-unset {without PDK_ROOT a kit run refuses to start} -setup {
    save_env
} -body {
    unset -nocomplain ::env(PDK_ROOT)
    list [failure_of {
        ::munvik::ngspice::run [case_run unset divider values {v(mid)}]
    }] [::munvik::ngspice::run [case_run unset_plain divider values {v(mid)} \
                                    init none]]
} -cleanup {
    restore_env
} -result [list "ngspice runs refused to start: PDK_ROOT is not set, so the\
    kit's ngspice init file \$PDK_ROOT/sky130A/libs.tech/ngspice/spinit cannot\
    be found" {v(mid) 7.500000e-01}]

test ngspice-spinit-missing {a kit without spinit refuses to start} -setup {
    save_env
} -body {
    set ::env(PDK_ROOT) [file join $work missing_kit]
    file mkdir [file join $::env(PDK_ROOT) sky130A libs.tech ngspice]
    failure_of {
        ::munvik::ngspice::run [case_run no_spinit divider values {v(mid)}]
    }
} -cleanup {
    restore_env
} -result "ngspice runs refused to start: the kit's ngspice init file\
    [file join $work missing_kit sky130A libs.tech ngspice spinit] cannot be read"

# CI may run as root, to whom a file without read bits is readable, so
# a spinit that is a folder stands for one that cannot be read.
test ngspice-spinit-unreadable {a spinit that cannot be read refuses to start} -setup {
    save_env
} -body {
    set ::env(PDK_ROOT) [file join $work folder_kit]
    file mkdir [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    failure_of {
        ::munvik::ngspice::run [case_run folder_spinit divider values {v(mid)}]
    }
} -cleanup {
    restore_env
} -result "ngspice runs refused to start: the kit's ngspice init file\
    [file join $work folder_kit sky130A libs.tech ngspice spinit] cannot be read"

# ngspice reads .spiceinit from HOME when the run folder has none. The one
# placed there echoes a marker and selects the ps mode, which fails the note
# check of both inits. The bare run shows that ngspice does read it.
test ngspice-home-init {a .spiceinit in HOME changes neither a plain nor a\
        kit run} -setup {
    save_env
    set ::env(MUNVIK_JOBS) 2
    set home [file join $work home]
    file mkdir $home [folder bare_home]
    file copy -force [file join $cases home.spiceinit] \
        [file join $home .spiceinit]
    set ::env(HOME) $home
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
} -body {
    set bare [exec sh -c {cd "$1" && ngspice -b "$2" < /dev/null 2>&1} \
                  sh [folder bare_home] [file join $cases divider.cir]]
    set runs [list \
        [case_run home_none divider values {v(mid)} init none] \
        [case_run home_kit  divider values {v(mid)} init kit]]
    set values [::munvik::ngspice::run_all $runs]
    list [regexp {home init was read} $bare] $values \
        [regexp {home init was read} [read_text \
            [file join [folder home_none] deck.log]]] \
        [regexp {home init was read} [read_text \
            [file join [folder home_kit] deck.log]]]
} -cleanup {
    restore_env
} -result {1 {home_none {v(mid) 7.500000e-01} home_kit {v(mid) 7.500000e-01}}\
    0 0}

# One device of 80 fingers of 5 um against 80 devices of one finger each, at
# L = 0.15 um, VGS = 0.6 V and VDS = 0.9 V. Each finger has the diffusion of a
# finger between two shared diffusions (ad=as=1.25, pd=ps=5.5), and the
# single device is given the totals, so both describe the same silicon.
# Without the kit's init ngspice bins the single device by its whole width.
proc transistor_deck {title devices} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined \
                     sky130.lib.spice]
    set lines [list "* $title" ".lib \"$library\" tt" ".temp 27" \
                   "Vd d 0 0.9" "Vg g 0 0.6" {*}$devices \
                   .control "set num_threads=1" op "let id = -i(vd)" \
                   "print id" .endc .end]
    return "[join $lines \n]\n"
}

test ngspice-kit-init-fingers {the kit's init makes one device of nf fingers\
        match nf devices} -setup {
    save_env
    set ::env(MUNVIK_JOBS) 4
} -body {
    set model sky130_fd_pr__nfet_01v8
    set single [transistor_deck "one device of 80 fingers" [list \
        "XM1 d g 0 0 $model L=0.15 W=400 nf=80 ad=100 as=100 pd=440 ps=440"]]
    set devices {}
    for {set k 1} {$k <= 80} {incr k} {
        lappend devices \
            "XM$k d g 0 0 $model L=0.15 W=5 nf=1 ad=1.25 as=1.25 pd=5.5 ps=5.5"
    }
    set repeated [transistor_deck "80 devices of one finger" $devices]

    set runs {}
    foreach init {none kit} {
        foreach {form text} [list single $single repeated $repeated] {
            lappend runs [dict create name ${form}_$init \
                folder [folder fingers_${form}_$init] text $text \
                values {id} init $init]
        }
    }
    set currents [::munvik::ngspice::run_all $runs]
    foreach init {none kit} {
        set single   [dict get $currents single_$init id]
        set repeated [dict get $currents repeated_$init id]
        set apart($init) [expr {abs($single - $repeated) / $repeated}]
        puts [format "    init %-4s  one device %8.3f uA  80 devices %8.3f uA \
                      apart %.5f %%" $init [expr {$single * 1e6}] \
                  [expr {$repeated * 1e6}] [expr {$apart($init) * 100}]]
    }
    list [expr {$apart(none) > 0.05}] [expr {$apart(kit) < 0.001}]
} -cleanup {
    restore_env
} -result {1 1}

# ------------------------------------------------------------------------------
#  Seeds
# ------------------------------------------------------------------------------
# The seeded deck draws one value in the netlist (agauss) and one in its
# control section (sgauss). Without a seed ngspice seeds from its process
# id, so two plain runs draw apart.

proc seeded_text {{option {}}} {
    set lines [list "* random draws of the netlist and the control section"]
    if {$option ne ""} {
        lappend lines $option
    }
    lappend lines {.param draw = {agauss(0, 1, 1)}} {Vin in 0 {draw}} \
        "R1 in 0 1k" .control "set num_threads=1" op \
        "let netlist_draw = v(in)" "print netlist_draw" \
        "let control_draw = sgauss(0)" "print control_draw" .endc .end
    return "[join $lines \n]\n"
}

proc seeded_run {name args} {
    dict create name $name folder [folder $name] text [seeded_text] {*}$args
}

proc seeded_values {name args} {
    ::munvik::ngspice::run [seeded_run $name \
        values {netlist_draw control_draw} {*}$args]
}

test ngspice-seed-same {runs of one seed draw the same values} -body {
    set first  [seeded_values seed_first seed 41]
    set second [seeded_values seed_second seed 41]
    set folder [folder seed_first]
    set init [read_text [file join $folder .spiceinit]]
    set kit  [read_text [::munvik::ngspice::init_file]]
    list [expr {$first eq $second}] \
        [lindex [split [read_text [file join $folder deck.cir]] \n] 1] \
        [expr {[string first $kit $init] == 0}] \
        [string range $init [string length $kit] end]
} -result [list 1 {.option seed=41} 1 "set rndseed=41\n"]

test ngspice-seed-other {another seed draws other values} -body {
    set first [seeded_values seed_41 seed 41]
    set other [seeded_values seed_42 seed 42]
    lmap name {netlist_draw control_draw} {
        expr {[dict get $first $name] != [dict get $other $name]}
    }
} -result {1 1}

test ngspice-seed-none {runs without a seed draw apart} -body {
    set first  [seeded_values unseeded_first]
    set second [seeded_values unseeded_second]
    list [expr {[dict get $first netlist_draw] != [dict get $second netlist_draw]}] \
        [regexp {seed} [read_text [file join [folder unseeded_first] .spiceinit]]]
} -result {1 0}

test ngspice-seed-plain {a run without the kit's init gets its seed too} -body {
    set first  [seeded_values seed_plain_first seed 7 init none]
    set second [seeded_values seed_plain_second seed 7 init none]
    list [expr {$first eq $second}] [split [string trim [read_text \
        [file join [folder seed_plain_first] .spiceinit]]] \n]
} -result {1 {{* plain run without the kit's init} {set rndseed=7}}}

test ngspice-seed-garbled {a seed that is not a whole number from 1 to 2147483647\
        is refused} -body {
    set runs {}
    foreach seed {0 -3 2.5 seven {} { 7} 07 2147483648 1e3} {
        lappend runs [seeded_run "garbled '$seed'" seed $seed]
    }
    lappend runs [dict create name both folder [folder both] \
        text [seeded_text ".options seed=3"] seed 5]
    set reasons [reasons [failure_of {::munvik::ngspice::run_pool $runs}]]
    list $reasons [file exists [folder both]]
} -result [list [list \
    "run garbled '0' asks for seed '0', not a whole number from 1 to 2147483647" \
    "run garbled '-3' asks for seed '-3', not a whole number from 1 to 2147483647" \
    "run garbled '2.5' asks for seed '2.5', not a whole number from 1 to 2147483647" \
    "run garbled 'seven' asks for seed 'seven', not a whole number from 1 to\
     2147483647" \
    "run garbled '' asks for seed '', not a whole number from 1 to 2147483647" \
    "run garbled ' 7' asks for seed ' 7', not a whole number from 1 to 2147483647" \
    "run garbled '07' asks for seed '07', not a whole number from 1 to 2147483647" \
    "run garbled '2147483648' asks for seed '2147483648', not a whole number\
     from 1 to 2147483647" \
    "run garbled '1e3' asks for seed '1e3', not a whole number from 1 to 2147483647" \
    "run both sets option seed in its deck as well as the seed key"] 0]

# ------------------------------------------------------------------------------
#  Stand-in runs
# ------------------------------------------------------------------------------

test ngspice-exit-status {a non-zero exit fails the run} -setup {
    use_stub
} -body {
    failure_of {
        ::munvik::ngspice::run [stub_run exit_status {note {say x = 1} {exit 3}} \
                                    values {x}]
    }
} -cleanup {
    restore_env
} -match glob -result "*deck.log: ngspice exited with status 3"

test ngspice-killed {a run killed by a signal fails} -setup {
    use_stub
} -body {
    failure_of {
        ::munvik::ngspice::run [stub_run killed {note {say x = 1} kill} \
                                    values {x}]
    }
} -cleanup {
    restore_env
} -match glob -result "*deck.log: ngspice was killed by SIGKILL"

test ngspice-empty-log {a run that prints nothing fails} -setup {
    use_stub
} -body {
    failure_of {
        ::munvik::ngspice::run [stub_run silent {}]
    }
} -cleanup {
    restore_env
} -match glob -result "*deck.log: ngspice wrote nothing to its log"

test ngspice-no-note {a log without the note of its init fails} -setup {
    use_stub
} -body {
    failure_of {
        ::munvik::ngspice::run [stub_run no_note {{say x = 1}} values {x}]
    }
} -cleanup {
    restore_env
} -match glob -result "*deck.log: the log lacks the note of init kit,*"

test ngspice-file-empty {a listed file left empty fails} -setup {
    use_stub
} -body {
    failure_of {
        ::munvik::ngspice::run [stub_run empty_file {note {touch out.txt}} \
                                    files {out.txt}]
    }
} -cleanup {
    restore_env
} -match glob -result "*deck.log: file out.txt is empty"

test ngspice-stub-guard {a run well inside the guard passes} -setup {
    use_stub
    set ::munvik::ngspice::guard 2
} -body {
    ::munvik::ngspice::run [stub_run inside_guard {note {sleep 500} {say x = 2}} \
                                values {x}]
} -cleanup {
    restore_env
} -result {x 2}

test ngspice-not-started {a program that cannot start fails the run} -setup {
    save_env
    set ::munvik::ngspice::program [file join $work absent ngspice]
} -body {
    failure_of {
        ::munvik::ngspice::run [case_run not_started divider init none]
    }
} -cleanup {
    restore_env
} -match glob -result "ngspice run not_started in [folder not_started] failed,\
    log [folder not_started]/deck.log: it did not start:*"

# ------------------------------------------------------------------------------
#  Worker count
# ------------------------------------------------------------------------------

test ngspice-jobs-set {MUNVIK_JOBS gives the worker count} -setup {
    save_env
} -body {
    set counts {}
    foreach count {3 1} {
        set ::env(MUNVIK_JOBS) $count
        lappend counts [::munvik::ngspice::jobs]
    }
    return $counts
} -cleanup {
    restore_env
} -result {3 1}

test ngspice-jobs-garbled {a MUNVIK_JOBS that is not a positive whole number fails} -setup {
    save_env
} -body {
    set messages {}
    foreach count {0 -2 2.5 three {} { 3} 03} {
        set ::env(MUNVIK_JOBS) $count
        lappend messages [failure_of {::munvik::ngspice::jobs}]
    }
    return $messages
} -cleanup {
    restore_env
} -result [list \
    "MUNVIK_JOBS is '0', not a positive whole number" \
    "MUNVIK_JOBS is '-2', not a positive whole number" \
    "MUNVIK_JOBS is '2.5', not a positive whole number" \
    "MUNVIK_JOBS is 'three', not a positive whole number" \
    "MUNVIK_JOBS is '', not a positive whole number" \
    "MUNVIK_JOBS is ' 3', not a positive whole number" \
    "MUNVIK_JOBS is '03', not a positive whole number"]

test ngspice-jobs-nproc {without MUNVIK_JOBS the count is nproc's} -setup {
    save_env
    unset -nocomplain ::env(MUNVIK_JOBS)
} -body {
    expr {[::munvik::ngspice::jobs] == [exec nproc]}
} -cleanup {
    restore_env
} -result 1

test ngspice-jobs-no-nproc {without MUNVIK_JOBS and nproc the count fails} -setup {
    save_env
    unset -nocomplain ::env(MUNVIK_JOBS)
} -body {
    set ::env(PATH) [file join $work empty_path]
    failure_of {::munvik::ngspice::jobs}
} -cleanup {
    restore_env
} -match glob -result "MUNVIK_JOBS is not set and nproc gives no worker count:*"

# ------------------------------------------------------------------------------
#  Pool
# ------------------------------------------------------------------------------

foreach jobs {1 2 3} {
    test ngspice-pool-limit-$jobs "a pool of $jobs runs $jobs decks at once and\
            never more" -setup {
        use_stub
        set ::env(MUNVIK_JOBS) $jobs
    } -body {
        set runs {}
        for {set k 1} {$k <= 7} {incr k} {
            lappend runs [stub_run limit_${jobs}_$k {note {sleep 300} {say x = 1}} \
                              values {x}]
        }
        ::munvik::ngspice::run_all $runs
        most_at_once
    } -cleanup {
        restore_env
    } -result $jobs
}

test ngspice-pool-sequential {one worker runs and finishes in the given order} -setup {
    use_stub
    set ::env(MUNVIK_JOBS) 1
    set ::finishes {}
} -body {
    set runs {}
    foreach name {c a d b} {
        lappend runs [stub_run order_$name {note {sleep 50} {say x = 1}} \
                          values {x}]
    }
    ::munvik::ngspice::run_pool $runs record_finish
    list $::finishes [string map {\n " "} [string trim [read_text $::events]]]
} -cleanup {
    restore_env
} -result {{{order_c ok} {order_a ok} {order_d ok} {order_b ok}}\
    {start order_c stop order_c start order_a stop order_a start order_d stop\
    order_d start order_b stop order_b}}

test ngspice-on-finish-once {ON_FINISH is called once for each run} -setup {
    use_stub
    set ::env(MUNVIK_JOBS) 3
    set ::finishes {}
} -body {
    set runs [list \
        [stub_run once_1 {note {sleep 200} {say x = 1}} values {x}] \
        [stub_run once_2 {note {exit 2}}] \
        [stub_run once_3 {note} values {x}] \
        [stub_run once_4 {note {sleep 100} {say x = 4}} values {x}] \
        [stub_run once_5 {note {say x = 5}} values {x}]]
    set results [::munvik::ngspice::run_pool $runs record_finish]
    set states [dict create]
    dict for {name result} $results {
        dict set states $name [dict get $result state]
    }
    list [llength $::finishes] [lsort $::finishes] $states \
        [dict get $results once_4 values] \
        [dict get $results once_4 log]
} -cleanup {
    restore_env
} -result [list 5 {{once_1 ok} {once_2 error} {once_3 error} {once_4 ok}\
    {once_5 ok}} {once_1 ok once_2 error once_3 error once_4 ok once_5 ok} \
    {x 4} [file join [folder once_4] deck.log]]

test ngspice-on-finish-error {an error in ON_FINISH stops the pool and its runs} -setup {
    use_stub
    set ::env(MUNVIK_JOBS) 2
} -body {
    set runs [list \
        [stub_run stop_1 {note {say x = 1}} values {x}] \
        [stub_run stop_2 {note hang}] \
        [stub_run stop_3 {note hang}]]
    set start [clock milliseconds]
    set message [failure_of {
        ::munvik::ngspice::run_pool $runs fail_finish
    }]
    list $message [array size ::munvik::ngspice::active] \
        [expr {[clock milliseconds] - $start < 5000}] \
        [file exists [folder stop_3]]
} -cleanup {
    restore_env
} -result {{progress failed for stop_1} 0 1 0}

test ngspice-run-all-failed {run_all lists every failed run with its log} -setup {
    use_stub
} -body {
    set runs [list \
        [stub_run all_1 {note {say x = 1}} values {x}] \
        [stub_run all_2 {note {exit 1}}] \
        [stub_run all_3 {note} values {x}]]
    failure_of {::munvik::ngspice::run_all $runs}
} -cleanup {
    restore_env
} -result "2 of 3 ngspice runs failed:\n\
    \ ngspice run all_2 in [folder all_2] failed, log [folder all_2]/deck.log:\
    ngspice exited with status 1\n\
    \ ngspice run all_3 in [folder all_3] failed, log [folder all_3]/deck.log:\
    x is printed 0 times, not once"

test ngspice-run-all-ok {run_all returns the values of each run} -setup {
    use_stub
} -body {
    set runs [list \
        [stub_run ok_1 {note {say x = 1} {say y = 2.5e-6}} values {x y}] \
        [stub_run ok_2 {note} ] \
        [stub_run ok_3 {note {say z = -3}} values {z}]]
    ::munvik::ngspice::run_all $runs
} -cleanup {
    restore_env
} -result {ok_1 {x 1 y 2.5e-6} ok_2 {} ok_3 {z -3}}

test ngspice-runs-refused {runs that cannot be told apart or read are refused} -body {
    set text [case_text divider]
    set runs [list \
        [dict create name twice folder [folder twice_1] text $text] \
        [dict create name twice folder [folder twice_2] text $text] \
        [dict create name shared folder [folder twice_1] text $text] \
        [dict create name odd folder [folder odd] text $text init nokit] \
        [dict create name typo folder [folder typo] text $text value x] \
        [dict create name bare] \
        [dict create name up folder $work text $text] \
        [dict create name outside folder [folder outside] text $text \
             files {/tmp/out.txt}] \
        [dict create folder [folder nameless] text $text]]
    file mkdir [folder {}]
    set message [failure_of {
        cd [folder {}]
        ::munvik::ngspice::run_pool $runs
    }]
    cd $root
    list [reasons $message] [file exists [folder twice_1]]
} -result [list [list \
    "run twice is named twice" \
    "run shared shares its folder [folder twice_1] with run twice" \
    "run odd asks for init 'nokit', not kit or none" \
    "run typo has the unknown key value" \
    "run bare has no folder" \
    "run bare has no text" \
    "run up folder $work holds the working folder" \
    "run outside lists the file '/tmp/out.txt', which is not relative to its\
     folder" \
    "run number 9 has no name"] 0]

test ngspice-log-lines {each kind of error line fails, convergence notes do not} -body {
    set lines {
        {Error: argument out of range for divide}
        { meas tran t2 when v(b)=3 failed!}
        {.meas tran vx find v(b) at=50n failed!}
        {Error: no such vector time, frequency or dc.}
        {Warning: no such vector v(q).}
        {Warning: 'r1 a' is not a valid resistor instance line, ignored!}
        {Warning from checkvalid: vector q is not available or has zero length.}
        {doAnalyses: iteration limit reached}
        {run simulation(s) aborted}
        {Warning: Dynamic gmin stepping failed}
        {Note: Starting true gmin stepping}
        {Note: Simulation executed from .control section}
        {option SCALE: Scale is set to 1e-06 for instance and model parameters}
    }
    lmap line $lines {
        llength [::munvik::ngspice::log_problems $line]
    }
} -result {1 1 1 1 1 1 1 1 1 0 0 0 0}

file delete $events
cleanupTests
