# ==============================================================================
#  predict_miller.test   Miller OTA predictions against ngspice
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set work [file join $root build tests predict_miller]
file delete -force $work
file mkdir $work

set target_path [file join $root tests cases topologies miller.tcl]
set target [::munvik::topologies::load_target $target_path]
set sized  [::munvik::topologies::size $target]

# Input step of the slew run, from the input level and back. The step is
# 0.4 V so that the pair stays fully steered while the slope peaks; after a
# 0.3 V step the output closes in while the pair is still partly linear.
set step [dict create \
    height  0.4 \
    start   10e-9 \
    edge    1e-9 \
    hold    300e-9 \
    largest 0.05e-9]

# Agreement of the slew and the zero with their equations
set figure_tolerance 0.20

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc record {name} {
    foreach device [dict get $::sized devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "the sized Miller OTA has no device $name"
}

proc within {reference value tolerance} {
    set difference [expr {abs($value - $reference) / abs($reference)}]
    if {$difference <= $tolerance} {
        return agree
    }
    format "%.3f %% apart" [expr {100 * $difference}]
}

# A deck's text with its .control part replaced by the given lines
proc replace_control {text lines} {
    set starts [regexp -all -inline -indices -line {^\.control$} $text]
    if {[llength $starts] != 1} {
        error "the deck holds [llength $starts] .control lines, not one"
    }
    set head [string range $text 0 [lindex $starts 0 0]-1]
    return "$head[join [list .control {set num_threads=1} {*}$lines .endc .end] \n]\n"
}

proc number {key} {
    ::munvik::topologies::number $::target $key
}

# Operating point once, with the report printed
proc prediction {} {
    global predicted
    if {![info exists predicted]} {
        set predicted [::munvik::topologies::simulate $::sized \
                           [file join $::work operating_point]]
        puts [::munvik::topologies::report miller $predicted \
                  [::munvik::topologies::tolerance]]
    }
    return $predicted
}

proc entry {name} {
    foreach entry [prediction] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "the operating point has no device $name"
}

# ------------------------------------------------------------------------------
#  Slew deck
# ------------------------------------------------------------------------------
# The follower with its CL and Cc, its input stepped up and back. The largest
# slope of each edge is read from the derivative of the output.

proc slew_deck {} {
    set sized  $::sized
    set low    [dict get $sized sources inp]
    set high   [expr {$low + [dict get $::step height]}]
    set start  [dict get $::step start]
    set edge   [dict get $::step edge]
    set hold   [dict get $::step hold]
    set fall   [expr {$start + $hold}]
    set stop   [expr {$start + 2 * $hold}]
    set points [list 0 $low $start $low [expr {$start + $edge}] $high \
                    $fall $high [expr {$fall + $edge}] $low]
    dict unset sized sources inp
    dict lappend sized extra \
        "Vinp inp 0 PWL([join [lmap point $points {format %.6g $point}]])"
    set largest [dict get $::step largest]
    replace_control [::munvik::topologies::netlist $sized] [list \
        "tran $largest $stop 0 $largest" \
        "let slope = deriv(v(out))" \
        "meas tran rise_peak max slope from=$start to=$fall" \
        "meas tran fall_peak min slope from=$fall to=$stop" \
        "let rise_slew = rise_peak" \
        "let fall_slew = -fall_peak" \
        "print rise_slew fall_slew"]
}

proc slew {} {
    global slewed
    if {[info exists slewed]} {
        return $slewed
    }
    set values [::munvik::ngspice::run [dict create name miller_slew \
        folder [file join $::work slew] text [slew_deck] \
        values {rise_slew fall_slew}]]
    set equation [::munvik::equations::slew_miller \
        [dict get [record M5] current] [number ccomp_f] \
        [dict get [record M7] current] [number cload_f]]
    set expected [dict get $equation slew_v_per_s]
    puts [format "miller slew equation %.3f V/us, %s limit (Itail %.2f uA,\
                  Cc %.2f pF, Iout %.2f uA, CL %.2f pF)" \
              [expr {$expected / 1e6}] [dict get $equation limit] \
              [expr {[dict get [record M5] current] * 1e6}] \
              [expr {[number ccomp_f] * 1e12}] \
              [expr {[dict get [record M7] current] * 1e6}] \
              [expr {[number cload_f] * 1e12}]]
    foreach edge {rise fall} {
        set value [dict get $values ${edge}_slew]
        puts [format "miller slew %-4s edge %.3f V/us, %+.1f %% of the equation" \
                  $edge [expr {$value / 1e6}] \
                  [expr {100 * ($value / $expected - 1)}]]
    }
    set slewed [dict merge $values $equation]
    return $slewed
}

# ------------------------------------------------------------------------------
#  Zero deck
# ------------------------------------------------------------------------------
# M6's gate is driven at its predicted VGS with AC, and the output is held at
# its predicted level, so that the output source carries gm6 v and the
# feedthrough of Cc. The zero is where the real and imaginary parts of
# i_out / v_gate have equal magnitude.

proc zero_deck {} {
    set sized $::sized
    set drive [record M6]
    dict lappend sized extra \
        [format "Vhold out 0 %.6f" [dict get $drive vds]] \
        [format "Vdrive first 0 %.6f ac 1" [dict get $drive vgs]]
    set instance "@m.x[dict get $drive name]_1.msky130_fd_pr__[dict get $drive model]"
    replace_control [::munvik::topologies::netlist $sized] [list \
        op \
        "let drive_gm = abs($instance\[gm\]) * [dict get $drive fingers]" \
        "print drive_gm" \
        "ac dec 200 1e6 1e10" \
        "let transfer = i(vhold) / v(first)" \
        "let balance = abs(imag(transfer)) / abs(real(transfer))" \
        "meas ac zero_hz when balance=1"]
}

proc zero {} {
    global zeroed
    if {[info exists zeroed]} {
        return $zeroed
    }
    set values [::munvik::ngspice::run [dict create name miller_zero \
        folder [file join $::work zero] text [zero_deck] \
        values {drive_gm zero_hz}]]
    set measured  [dict get $values zero_hz]
    set simulated [::munvik::equations::miller_zero_hz \
                       [dict get $values drive_gm] [number ccomp_f]]
    set predicted [::munvik::equations::miller_zero_hz \
                       [dict get [record M6] gm] [number ccomp_f]]
    puts [format "miller zero AC %.2f MHz, gm6/(2 pi Cc) %.2f MHz from the\
                  simulated gm6 %.4f mS (%+.1f %%), %.2f MHz from the predicted\
                  gm6 %.4f mS (%+.1f %%)" \
              [expr {$measured / 1e6}] [expr {$simulated / 1e6}] \
              [expr {[dict get $values drive_gm] * 1e3}] \
              [expr {100 * ($measured / $simulated - 1)}] \
              [expr {$predicted / 1e6}] \
              [expr {[dict get [record M6] gm] * 1e3}] \
              [expr {100 * ($measured / $predicted - 1)}]]
    set zeroed [dict merge $values \
                    [dict create simulated_hz $simulated predicted_hz $predicted]]
    return $zeroed
}

# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

test predict-miller-gm6-rule {gm6 takes the rule, or the pole floor past it} -body {
    # With gm1 = 2 pi GBW Cc the rule gives 8 pi GBW CL, and the floor
    # 2 pi pole_ratio GBW CL, so they cross at a pole ratio of 4.
    set picks {}
    foreach ratio {3.99 4.01} {
        set gm [::munvik::topologies::miller_gm [dict replace $target \
                                                     pole_ratio $ratio]]
        set larger [expr {max([dict get $gm rule], [dict get $gm floor])}]
        lappend picks [expr {[dict get $gm gm6] == [dict get $gm rule]
                             ? "rule" : "floor"}] \
            [expr {[dict get $gm gm6] == $larger}]
    }
    return $picks
} -result {rule 1 floor 1}

test predict-miller-gm6-target {the target's gm6 is 4 CL/Cc times gm1} -body {
    set gm [::munvik::topologies::miller_gm $target]
    within [expr {4 * [number cload_f] / [number ccomp_f] * [dict get $gm gm1]}] \
        [dict get $gm gm6] 1e-9
} -result agree

test predict-miller-mirror-split {M4 sits at the diode's VGS with its own VDS} -body {
    list [within [dict get [record M3] vgs] [dict get [record M4] vgs] 1e-6] \
        [within [dict get [record M6] vgs] [dict get [record M4] vds] 1e-9] \
        [within [dict get [record M5] current] \
             [expr {[dict get [record M1] current] + [dict get [record M2] current]}] \
             1e-9]
} -result {agree agree agree}

test predict-miller-no-ccomp {a target without ccomp_f fails by name} -body {
    ::munvik::topologies::size [dict remove $target ccomp_f]
} -returnCodes error -result {target miller has no ccomp_f}

test predict-miller-garbled-ccomp {a ccomp_f with a unit suffix fails} -body {
    ::munvik::topologies::size [dict replace $target ccomp_f 2.5p]
} -returnCodes error -result {target miller ccomp_f '2.5p' is not a positive number}

test predict-miller-no-pole-ratio {a target without pole_ratio fails by name} -body {
    ::munvik::topologies::size [dict remove $target pole_ratio]
} -returnCodes error -result {target miller has no pole_ratio}

test predict-miller-no-control {a deck without one .control line is refused} -body {
    set text [::munvik::topologies::netlist $sized]
    set cut [string first \n.control $text]
    list [catch {replace_control [string range $text 0 $cut] op} message] $message \
        [catch {replace_control "$text.control\n" op} message] $message
} -result {1 {the deck holds 0 .control lines, not one} 1 {the deck holds 2 .control lines, not one}}

test predict-miller-limit {figures 20 % apart agree and 20.1 % apart fail} -body {
    list [within 1.0 1.2 $figure_tolerance] [within 1.0 0.8 $figure_tolerance] \
        [within 1.0 1.201 $figure_tolerance] [within 1.0 0.799 $figure_tolerance]
} -result {agree agree {20.100 % apart} {20.100 % apart}}

# ------------------------------------------------------------------------------
#  Operating point
# ------------------------------------------------------------------------------

foreach device [dict get $sized devices] {
    set name [dict get $device name]
    test predict-miller-$name "$name predicted gm, ID and gds within the tolerance" -body {
        ::munvik::topologies::misses [list [entry $name]] \
            [::munvik::topologies::tolerance]
    } -result {}
}

# ------------------------------------------------------------------------------
#  Slew and zero
# ------------------------------------------------------------------------------

foreach edge {rise fall} {
    test predict-miller-slew-$edge "largest $edge slope against the slew equation" -body {
        set figures [slew]
        within [dict get $figures slew_v_per_s] [dict get $figures ${edge}_slew] \
            $figure_tolerance
    } -result agree
}

test predict-miller-zero {right-half-plane zero against gm6 / (2 pi Cc)} -body {
    set figures [zero]
    within [dict get $figures simulated_hz] [dict get $figures zero_hz] \
        $figure_tolerance
} -result agree

cleanupTests
