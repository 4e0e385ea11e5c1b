# ==============================================================================
#  step.test   Step bench and its slew and settling measurement
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set work [file join $root build tests step]
file delete -force $work
file mkdir $work

set cases   [file join $root tests cases step]
set bench   [file join $root benches step.sp]
set netlist [file join $root build netlist folded_cascode.spice]
set printed_figures {slew_vus settle_ns}

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A deck as ngspice reads it from a run folder. Relative include paths are
# taken from the checkout, as sign-off takes them.
proc rooted {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.include\s+)"?([^"\s]+)"?\s*$} $line \
                 -> head path] && [file pathtype $path] eq "relative"} {
            set line "$head\"[file join $::root $path]\""
        }
        lappend lines $line
    }
    join $lines \n
}

# The bench with the models, the condition and the OTA's netlist after its
# title line, as sign-off runs it
proc bench_deck {text process temperature vdd} {
    if {![file isfile $::netlist]} {
        error "the OTA's netlist $::netlist is missing"
    }
    set lines [split [rooted $text] \n]
    set head [list [lindex $lines 0] \
        ".lib \"[::munvik::tables::library]\" $process" \
        ".temp $temperature" \
        ".param vdd=$vdd" \
        ".include \"$::netlist\""]
    join [concat $head [lrange $lines 1 end]] \n
}

proc run_of {name text init} {
    dict create name $name folder [file join $::work $name] text $text \
        init $init
}

# Each figure is printed once for each edge, so the runner is asked for no
# value and the log is read here. Returns each figure's two values, rising
# edge first.
proc edge_figures {name folder} {
    set text [read_text [file join $folder $::munvik::ngspice::log]]
    set figures [dict create]
    foreach figure $::printed_figures {
        set values [::munvik::ngspice::printed $text $figure]
        if {[llength $values] != 2} {
            error "run $name prints $figure [llength $values] times, not\
                   once for each edge"
        }
        foreach value $values {
            if {![regexp $::munvik::ngspice::number $value]} {
                error "run $name prints $figure = $value"
            }
        }
        dict set figures $figure $values
    }
    return $figures
}

proc case_figures {name} {
    set run [run_of $name [rooted [read_text [file join $::cases $name.sp]]] \
                 none]
    ::munvik::ngspice::run $run
    edge_figures $name [dict get $run folder]
}

# Runs side by side and returns the figures of each by name
proc run_steps {runs} {
    set results [::munvik::ngspice::pool $runs {} [llength $runs]]
    set figures [dict create]
    dict for {name result} $results {
        if {[dict get $result state] ne "ok"} {
            error [dict get $result message]
        }
        dict set figures $name [edge_figures $name [dict get $result folder]]
    }
    return $figures
}

proc failure_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

# Values that lie farther than tolerance from their expected values
proc misses {name values expected tolerance} {
    set found {}
    foreach value $values hand $expected {
        if {abs($value - $hand) > $tolerance} {
            lappend found "$name $value against $hand"
        }
    }
    return $found
}

# The step bench with reltol 1e-6 and a 10 ps largest step in place of its
# own transient settings
proc tight_deck {text} {
    set pattern {^tran\s+(\S+)\s+(\S+)(\s.*)?$}
    if {[regexp -all -line $pattern $text] != 1} {
        error "the step bench holds no single tran line"
    }
    regsub -line $pattern $text "option reltol=1e-6\ntran \\1 \\2 0 10p"
}

# ------------------------------------------------------------------------------
#  Known waveforms
# ------------------------------------------------------------------------------
# Both cases step the shift by 0.4 V, so the band is 400 uV wide.
# Rising edge, shift starting at 1 ns (51 ns in the falling-first case):
#   the output ramps 0.6 -> 1.0 V in 8 ns, so 50 V/us, overshoots to 1.001 V
#   and falls back to 1.0 V over 20 ns. It passes 1.0002 V 16 ns into that
#   fall, 28 ns, so it settles 27 ns after the edge.
# Falling edge, shift starting at 51 ns (1 ns in the falling-first case):
#   the output ramps 1.0 -> 0.6 V in 10 ns, so 40 V/us, undershoots to
#   0.599 V, rises to 0.6004 V at 70 ns and falls back to 0.6 V at 80 ns. It
#   passes 0.6002 V at 75 ns, so it settles 24 ns after the edge.

foreach name {rising_first falling_first} {
    test step-$name "the $name waveforms give 50 and 40 V/us, 27 and 24 ns, rising edge first" -body {
        set figures [case_figures $name]
        concat [misses slew_vus [dict get $figures slew_vus] {50 40} 0.05] \
            [misses settle_ns [dict get $figures settle_ns] {27 24} 0.01]
    } -result {}
}

# Edges that are fast and then slow, both with a largest slope of 100 V/us:
#   rising, 0.6 -> 0.8 V in 2 ns and 0.8 -> 1.0 V in 18 ns. 20% (0.68 V) is
#   passed 0.8 ns into the edge and 80% (0.92 V) 12.8 ns into it, so 0.24 V
#   in 12 ns, 20 V/us. It passes 0.9998 V 0.018 ns before its end, so it
#   settles 21.982 ns after the shift's edge.
#   falling, 1.0 -> 0.8 V in 2 ns and 0.8 -> 0.6 V in 6 ns. 20% is passed at
#   0.8 ns and 80% at 5.6 ns, so 0.24 V in 4.8 ns, 50 V/us. It passes
#   0.6002 V 0.006 ns before its end, so it settles 9.994 ns after the edge.

foreach name {two_rate_rising_first two_rate_falling_first} {
    test step-$name "the $name waveforms give 20 and 50 V/us from 20% to 80%, 21.982 and 9.994 ns, rising edge first" -body {
        set figures [case_figures $name]
        concat [misses slew_vus [dict get $figures slew_vus] {20 50} 0.05] \
            [misses settle_ns [dict get $figures settle_ns] {21.982 9.994} 0.01]
    } -result {}
}

# ------------------------------------------------------------------------------
#  Failed measurements
# ------------------------------------------------------------------------------

test step-late {an edge that leaves the band in the last 10 ns of its half period gives its slew rate and no settling time} -body {
    set run [run_of late [rooted [read_text [file join $::cases late.sp]]] none]
    ::munvik::ngspice::run $run
    set log [read_text [file join [dict get $run folder] $::munvik::ngspice::log]]
    list [failure_of {edge_figures late [dict get $run folder]}] \
        [regexp {rising edge leaves the band inside its last 10 ns} $log] \
        [llength [::munvik::ngspice::printed $log slew_vus]] \
        [llength [::munvik::ngspice::printed $log settle_ns]]
} -result {{run late prints settle_ns 1 times, not once for each edge} 1 2 1}

test step-one-edge {a shift without a falling edge is a failed run naming the edge} -body {
    set message [failure_of {case_figures one_edge}]
    list [regexp {^ngspice run one_edge .* failed} $message] \
        [regexp {measure\s+fall_at\s+when\(WHEN\) : out of interval} $message]
} -result {1 1}

test step-no-value {a deck that prints no figure fails} -body {
    failure_of {case_figures no_measure}
} -result {run no_measure prints slew_vus 0 times, not once for each edge}

test step-bench-netlist-missing {the bench fails when the OTA's netlist is missing} -body {
    set saved $netlist
    set netlist [file join $work no_such_netlist.spice]
    try {
        failure_of {bench_deck [read_text $bench] tt 27 1.8}
    } finally {
        set netlist $saved
    }
} -result "the OTA's netlist [file join $work no_such_netlist.spice] is missing"

# ------------------------------------------------------------------------------
#  Bench on the OTA
# ------------------------------------------------------------------------------

test step-bench-tolerance {the OTA's settling times agree within 1 ns at the bench's tolerances and at reltol 1e-6 with 10 ps} -body {
    set text [read_text $bench]
    set figures [run_steps [list \
        [run_of bench [bench_deck $text tt 27 1.8] kit] \
        [run_of tight [bench_deck [tight_deck $text] tt 27 1.8] kit]]]
    misses settle_ns [dict get $figures bench settle_ns] \
        [dict get $figures tight settle_ns] 1.0
} -result {}

cleanupTests
