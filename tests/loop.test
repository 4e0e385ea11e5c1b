# ==============================================================================
#  loop.test   Loop bench and its Middlebrook measurement
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set work [file join $root build tests loop]
file delete -force $work
file mkdir $work

set cases   [file join $root tests cases loop]
set bench   [file join $root benches loop.sp]
set netlist [file join $root build netlist folded_cascode.spice]
set printed_figures {gain_db gbw_mhz pm_deg}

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
proc bench_deck {path process temperature vdd} {
    if {![file isfile $::netlist]} {
        error "the OTA's netlist $::netlist is missing"
    }
    set lines [split [rooted [read_text $path]] \n]
    set head [list [lindex $lines 0] \
        ".lib \"[::munvik::tables::library]\" $process" \
        ".temp $temperature" \
        ".param vdd=$vdd" \
        ".include \"$::netlist\""]
    join [concat $head [lrange $lines 1 end]] \n
}

proc run_deck {name text values {init kit}} {
    ::munvik::ngspice::run [dict create name $name \
        folder [file join $::work $name] text $text values $values init $init]
}

proc case_figures {name text} {
    run_deck $name [rooted $text] $::printed_figures none
}

proc failure_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

# Figures that lie more than percent away from their expected values
proc misses {values expected percent} {
    set found {}
    dict for {name value} $expected {
        set measured [dict get $values $name]
        if {abs($measured - $value) > abs($value) * $percent / 100.0} {
            lappend found "$name $measured against $value"
        }
    }
    return $found
}

# Loop gain of the three-pole case at omega
proc three_pole_gain {omega} {
    expr {1000.0 / sqrt((1 + pow($omega * 100e-6, 2))
                        * pow(1 + pow($omega * 500e-9, 2), 2))}
}

# ------------------------------------------------------------------------------
#  Known loops
# ------------------------------------------------------------------------------
# Two-pole case: Egain 2000, Rin = Rout = 1 k, so
#   G    = 2000 * Rin / (Rout + Rin) = 1000 (60 dB)
#   tau1 = Rfirst Cfirst = 1 k * 100 nF = 100 us
#   tau2 = Cout (Rout || Rin) = 100 pF * 500 = 50 ns
# |T| = 1 where (1 + u tau1^2)(1 + u tau2^2) = G^2, u = omega^2:
#   tau1^2 tau2^2 u^2 + (tau1^2 + tau2^2) u + 1 - G^2 = 0
#   2.5e-23 u^2 + 1.00000025e-8 u - 999999 = 0
#   u = 8.28426e13, omega = 9.10179e6 rad/s, f = 1.448595 MHz
# PM = 180 - atan(omega tau1) - atan(omega tau2)
#    = 180 - 89.9371 - 24.4698 = 65.593 deg
# At 10 Hz, 20 log10(1000 / sqrt(1 + (2 pi 10 * 100e-6)^2)) = 59.9998 dB.

set two_pole {gain_db 59.9998 gbw_mhz 1.448595 pm_deg 65.593}

test loop-two-pole {the two-pole loop gives the hand-calculated gain, crossing and margin within 1 %} -body {
    set values [case_figures two_pole [read_text [file join $cases two_pole.sp]]]
    misses $values $two_pole 1
} -result {}

# A sense turned round must miss the hand values, by a run that fails or by
# figures outside 1 %.
foreach {name from to} {
    current "Iprobe  0 inn"  "Iprobe  inn 0"
    voltage "Vprobe  inn fb" "Vprobe  fb inn"
} {
    test loop-two-pole-swapped-$name "the two-pole loop with its $name injection turned round misses the hand values" -body {
        set text [read_text [file join $cases two_pole.sp]]
        set swapped [string map [list $from $to] $text]
        if {$swapped eq $text} {
            error "the two-pole case holds no '$from'"
        }
        if {[catch {case_figures swapped_$name $swapped} values]} {
            return missed
        }
        expr {[llength [misses $values $two_pole 1]] ? "missed" : "matched"}
    } -result missed
}

# Three-pole case: G = 1000, tau1 = 100 us, tau2 = Rsecond Csecond = 500 ns,
# tau3 = Cout (Rout || Rin) = 1 nF * 500 = 500 ns. |T| = 1 is found by
# bisection below, at omega = 3.0320e6 rad/s (482.55 kHz), where the phase
# -atan(omega tau1) - 2 atan(omega tau2) = -89.811 - 2 * 56.590 = -202.99 deg,
# so the margin is -22.99 deg. A phase taken on its principal branch would
# give +337.01 deg.

test loop-three-pole-unwrapped {a phase past -180 deg at the crossing gives the negative hand margin within 1 %} -body {
    set low  1e5
    set high 1e8
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[three_pole_gain $middle] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set pi [expr {acos(-1)}]
    set phase [expr {-atan($low * 100e-6) - 2 * atan($low * 500e-9)}]
    set expected [dict create \
        gbw_mhz [expr {$low / (2 * $pi) / 1e6}] \
        pm_deg  [expr {180 + $phase * 180 / $pi}]]
    set values [case_figures three_pole \
                    [read_text [file join $cases three_pole.sp]]]
    list [expr {[dict get $expected pm_deg] < 0}] \
        [misses $values $expected 1]
} -result {1 {}}

# ------------------------------------------------------------------------------
#  Failed measurements
# ------------------------------------------------------------------------------

test loop-below-one {a loop gain below one everywhere is a failed run naming the crossing} -body {
    set message [failure_of {
        case_figures below_one [read_text [file join $cases below_one.sp]]
    }]
    list [regexp {^ngspice run below_one .* failed} $message] \
        [regexp {measure\s+crossing_hz\s+when\(WHEN\) : out of interval} $message]
} -result {1 1}

test loop-no-value {a deck that prints no figure is a failed run naming each figure} -body {
    set message [failure_of {
        case_figures no_measure [read_text [file join $cases no_measure.sp]]
    }]
    list [regexp {^ngspice run no_measure .* failed} $message] \
        [regexp {gain_db is printed 0 times, not once; gbw_mhz is printed 0\
                 times, not once; pm_deg is printed 0 times, not once$} \
             $message]
} -result {1 1}

test loop-bench-netlist-missing {the bench fails when the OTA's netlist is missing} -body {
    set saved $netlist
    set netlist [file join $work no_such_netlist.spice]
    try {
        failure_of {bench_deck $bench tt 27 1.8}
    } finally {
        set netlist $saved
    }
} -result "the OTA's netlist [file join $work no_such_netlist.spice] is missing"

# ------------------------------------------------------------------------------
#  Bench on the OTA
# ------------------------------------------------------------------------------

test loop-bench {the loop bench on the OTA's netlist prints each of its four figures once} -body {
    set values [run_deck bench [bench_deck $bench tt 27 1.8] \
                    [concat $printed_figures idd_ua]]
    lsort [dict keys $values]
} -result {gain_db gbw_mhz idd_ua pm_deg}

cleanupTests
