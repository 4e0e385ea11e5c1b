# ==============================================================================
#  benches.test   Bench measurements on known decks and on the OTA
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set cases   [file join $root tests cases benches]
set benches [file join $root benches]
set netlist [file join $root build netlist folded_cascode.spice]
set work    [file join $root build tests benches]
file delete -force $work
file mkdir $work

# Condition of the runs on the OTA
set condition [dict create process tt temperature 27 vdd 1.8]

# Bands of each figure on the OTA at that condition. The sizing predicts no
# supply or common-mode rejection and no systematic offset. Noise lies
# between its thermal prediction, 5.3 nV/rtHz, and twice that, for the
# flicker noise left at 1 MHz. Swing lies within 10 % of 1.03 Vpp, midway
# between its predictions at 1.62 V and 1.98 V.
set bands [dict create \
    psrr   {psrr_db   40    90} \
    cmrr   {cmrr_db   50   120} \
    noise  {vn_nv      5.3  10.6} \
    offset {vos_mv    -2     2} \
    swing  {swing_vpp  0.93  1.13}]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The deck with every relative .include made absolute. As in signoff, a path
# is looked up beside the deck first and then from the project's root,
# because the runner moves the deck into a folder of its own.
proc deck_text {path} {
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^(\s*\.inc\w*\s+)["']?([^"'\s]+)["']?\s*$} \
                 $line -> head name] && [file pathtype $name] eq "relative"} {
            set beside [file join $folder $name]
            if {[file isfile $beside]} {
                set name $beside
            } else {
                set name [file join $::root $name]
            }
            if {![file isfile $name]} {
                error "$path includes $name, which does not exist"
            }
            set line "$head\"$name\""
        }
        lappend lines $line
    }
    join $lines \n
}

# A deck run without the kit's init file
proc run_text {name text values} {
    ::munvik::ngspice::run [dict create name $name \
        folder [file join $::work $name] text $text values $values init none]
}

proc run_case {name values} {
    run_text $name [deck_text [file join $::cases $name.sp]] $values
}

proc failure_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

proc value_of {values name} {
    if {![dict exists $values $name]} {
        error "no value $name among {$values}"
    }
    dict get $values $name
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

# A bench on the OTA netlist: the kit's models, the condition and the
# netlist ahead of the bench's own lines after its title line
proc bench_deck {bench} {
    global condition netlist
    if {![file isfile $netlist]} {
        error "the OTA netlist $netlist does not exist"
    }
    set lines [split [deck_text [file join $::benches $bench.sp]] \n]
    dict with condition {
        set head [list [lindex $lines 0] \
            ".lib \"[::munvik::tables::library]\" $process" \
            ".temp $temperature" ".param vdd=$vdd" \
            ".include \"$netlist\""]
    }
    join [concat $head [lrange $lines 1 end]] \n
}

# Every bench on the OTA, run once side by side. Returns the result of one.
proc bench_result {bench} {
    global bench_results bands
    if {![info exists bench_results]} {
        set runs {}
        set bench_results [dict create]
        dict for {name band} $bands {
            if {[catch {bench_deck $name} text]} {
                dict set bench_results $name \
                    [dict create state error message $text]
                continue
            }
            lappend runs [dict create name $name \
                folder [file join $::work ota $name] text $text \
                values [list [lindex $band 0]] init kit]
        }
        if {[llength $runs]} {
            set started [clock milliseconds]
            set bench_results [dict merge $bench_results \
                [::munvik::ngspice::run_pool $runs]]
            puts "benches on the OTA netlist: [llength $runs] runs in\
                  [expr {([clock milliseconds] - $started) / 1000.0}] s"
        }
    }
    dict get $bench_results $bench
}

proc bench_figure {bench} {
    set result [bench_result $bench]
    if {[dict get $result state] ne "ok"} {
        error [dict get $result message]
    }
    lassign [dict get $::bands $bench] name low high
    set value [value_of [dict get $result values] $name]
    puts "$bench on the OTA netlist at tt, 27 C, 1.8 V: $name = $value"
    if {$value < $low || $value > $high} {
        return "$name = $value, outside $low to $high"
    }
    return ok
}

# ------------------------------------------------------------------------------
#  Supply rejection
# ------------------------------------------------------------------------------

test benches-psrr-ideal {an ideal OTA of A = 99 and a supply gain of 0.2 / (1 + jf / 1 MHz) rejects 56.990 dB at 1 MHz} -body {
    near [value_of [run_case psrr_ideal psrr_db] psrr_db] 56.990 0.005
} -result ok

test benches-psrr-short-sweep {an AC sweep that ends below 1 MHz fails its measure} -body {
    failure_of {run_case psrr_short_sweep psrr_db}
} -match regexp -result {meas ac psrr_db .*failed}

test benches-psrr-no-value {a psrr deck without its measure prints no value and fails} -body {
    set text [deck_text [file join $cases psrr_ideal.sp]]
    regsub -line {^\.include .*psrr\.ctl"$} $text {} text
    failure_of {run_text psrr_no_value $text psrr_db}
} -match glob -result {*psrr_db is printed 0 times, not once*}

# ------------------------------------------------------------------------------
#  Common-mode rejection
# ------------------------------------------------------------------------------

test benches-cmrr-ideal {an ideal OTA of A = 20 / (1 + jf / 1 MHz) and Acm = 0.1 rejects 43.010 dB at 1 MHz, the follower's loop divided out} -body {
    near [value_of [run_case cmrr_ideal cmrr_db] cmrr_db] 43.010 0.005
} -result ok

test benches-cmrr-short-sweep {an AC sweep that ends below 1 MHz fails its measure} -body {
    failure_of {run_case cmrr_short_sweep cmrr_db}
} -match regexp -result {meas ac cmrr_db .*failed}

# ------------------------------------------------------------------------------
#  Noise
# ------------------------------------------------------------------------------

test benches-noise-network {a resistor network behind a 1 MHz pole refers sqrt(4kT 5000), 9.1039 nV/rtHz, to its input at 1 MHz} -body {
    near [value_of [run_case noise_network vn_nv] vn_nv] 9.10387 0.001
} -result ok

test benches-noise-between {with sweep points at 0.95 and 1.05 MHz the density is read log-log between them, 9.1093 nV/rtHz} -body {
    near [value_of [run_case noise_between vn_nv] vn_nv] 9.10933 0.0005
} -result ok

test benches-noise-short-sweep {a noise sweep that ends below 1 MHz fails and prints no value} -body {
    failure_of {run_case noise_short_sweep vn_nv}
} -match glob -result {*does not reach from below to above 1 MHz*vn_nv is printed 0 times*}

# ------------------------------------------------------------------------------
#  Offset
# ------------------------------------------------------------------------------

test benches-offset-positive {an output 1.2 mV above the input plus the shift is an offset of +1.2 mV} -body {
    near [value_of [run_case offset_positive vos_mv] vos_mv] 1.2 1e-6
} -result ok

test benches-offset-negative {an output 1.2 mV below the input plus the shift is an offset of -1.2 mV} -body {
    near [value_of [run_case offset_negative vos_mv] vos_mv] -1.2 1e-6
} -result ok

test benches-offset-no-shift {a deck that does not give the shift fails and prints no value} -body {
    failure_of {run_case offset_no_shift vos_mv}
} -match glob -result {*feedback_shift*vos_mv is printed 0 times*}

# ------------------------------------------------------------------------------
#  Swing
# ------------------------------------------------------------------------------

test benches-swing-curve {steps of 50.1 dB count and steps of 49.9 dB do not, so the curve holds 50 dB over 0.3 to 1.5 V} -body {
    near [value_of [run_case swing_gain_curve swing_vpp] swing_vpp] 1.2 1e-6
} -result ok

test benches-swing-below-floor {a gain curve that peaks at 49.9 dB fails and prints no value} -body {
    failure_of {run_case swing_below_floor swing_vpp}
} -match glob -result {*no step of the sweep reaches the gain floor*swing_vpp is printed 0 times*}

test benches-swing-open-end {a gain that holds 50 dB up to the last point of the sweep fails} -body {
    failure_of {run_case swing_open_end swing_vpp}
} -match glob -result {*the gain holds the floor up to an end of the sweep*swing_vpp is printed 0 times*}

test benches-swing-open-start {a gain that holds 50 dB from the first point of the sweep fails} -body {
    failure_of {run_case swing_open_start swing_vpp}
} -match glob -result {*the gain holds the floor up to an end of the sweep*swing_vpp is printed 0 times*}

# ------------------------------------------------------------------------------
#  Benches on the OTA netlist
# ------------------------------------------------------------------------------

test benches-ota-netlist {the OTA netlist from the schematic exists} -body {
    file isfile $netlist
} -result 1

test benches-ota-psrr {the psrr bench runs on the OTA netlist at tt and prints a rejection in its band} -body {
    bench_figure psrr
} -result ok

test benches-ota-cmrr {the cmrr bench runs on the OTA netlist at tt and prints a rejection in its band} -body {
    bench_figure cmrr
} -result ok

test benches-ota-noise {the noise bench runs on the OTA netlist at tt and prints a density in its band} -body {
    bench_figure noise
} -result ok

test benches-ota-offset {the offset bench runs on the OTA netlist at tt and prints an offset in its band} -body {
    bench_figure offset
} -result ok

test benches-ota-swing {the swing bench runs on the OTA netlist at tt and prints a swing in its band} -body {
    bench_figure swing
} -result ok

cleanupTests
