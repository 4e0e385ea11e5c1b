# ==============================================================================
#  predict_symmetrical.test   Symmetrical OTA sizing and its prediction
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set work [file join $root build tests predict_symmetrical]
file delete -force $work
file mkdir $work

set target [file join $root tests cases topologies symmetrical.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc target_copy {name changes} {
    set channel [open $::target r]
    set text [read $channel]
    close $channel
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "target text holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc sized {} {
    ::munvik::topologies::size [::munvik::topologies::load_target $::target]
}

proc device_of {sized name} {
    set found [lsearch -inline -index 1 [dict get $sized devices] $name]
    if {$found eq ""} {
        error "no device $name in the sized symmetrical OTA"
    }
    return $found
}

proc fingers_of {sized args} {
    lmap name $args {
        dict get [device_of $sized $name] fingers
    }
}

# The symmetrical OTA's prediction, run once
proc prediction {} {
    global prediction
    if {![info exists prediction]} {
        set prediction [::munvik::topologies::predict $::target \
                            [file join $::work symmetrical]]
        puts [dict get $prediction report]
    }
    return $prediction
}

# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

test predict-symmetrical-devices {the sized OTA has its thirteen devices} -body {
    lsort -dictionary [lmap device [dict get [sized] devices] {
        dict get $device name
    }]
} -result {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13}

test predict-symmetrical-ratio {output sinks carry B times the diode fingers} -body {
    set sized [sized]
    lassign [fingers_of $sized M3 M4 M6 M7] diode_p diode_n sink_p sink_n
    list [expr {$diode_p == $diode_n}] [expr {$sink_p == $sink_n}] \
        [expr {$sink_p == 2 * $diode_p}] \
        [dict get [device_of $sized M6] gate] [dict get [device_of $sized M3] gate]
} -result {1 1 1 load_p load_p}

test predict-symmetrical-matched {matched devices share their fingers} -body {
    set sized [sized]
    lmap {first second} {M1 M2 M8 M9 M10 M11 M12 M13} {
        expr {[fingers_of $sized $first] == [fingers_of $sized $second]}
    }
} -result {1 1 1 1}

test predict-symmetrical-mirror-gates {the mirror's top gates sit on its diode node} -body {
    set sized [sized]
    lmap name {M9 M10 M11 M12} {
        list [dict get [device_of $sized $name] drain] \
            [dict get [device_of $sized $name] gate]
    }
} -result {{diode vcn} {mirror_in diode} {mirror_out diode} {diode vcp}}

test predict-symmetrical-feedback {the follower's feedback reaches the inn gate} -body {
    set sized [sized]
    list [dict get $sized loop input] [dict get [device_of $sized M2] gate] \
        [dict get [device_of $sized M1] gate] \
        [format %.3f [dict get $sized loop shift]]
} -result {inn inn inp 0.600}

test predict-symmetrical-no-ratio {a target without its current ratio fails} -body {
    ::munvik::topologies::size [::munvik::topologies::load_target \
        [target_copy no_ratio {"    current_ratio  2\n" ""}]]
} -returnCodes error -result {target symmetrical has no current_ratio}

test predict-symmetrical-garbled-ratio {a current ratio that is no number fails} -body {
    ::munvik::topologies::size [::munvik::topologies::load_target \
        [target_copy garbled_ratio {"current_ratio  2" "current_ratio  two"}]]
} -returnCodes error -result {target symmetrical current_ratio 'two' is not a positive number}

test predict-symmetrical-no-role {a target without its NMOS cascode role fails} -body {
    ::munvik::topologies::size [::munvik::topologies::load_target \
        [target_copy no_ncas {"ncas     \{device nfet_01v8  length 0.5   gm_id 12\}" ""}]]
} -returnCodes error -result {target symmetrical has no role ncas}

# ------------------------------------------------------------------------------
#  Polarity
# ------------------------------------------------------------------------------
# The loop is closed at DC and opened at AC by a large inductor in the
# feedback and a large capacitor at inn. A DC solution also exists with the
# feedback on the wrong input, so only the open-loop sign shows which input
# is inverting.

test predict-symmetrical-polarity {inp is the non-inverting input} -body {
    set text [::munvik::topologies::netlist [sized]]
    set shift [regexp -inline -line {^Vshift out inn \S+$} $text]
    set input [regexp -inline -line {^Vinp inp 0 \S+$} $text]
    if {[llength $shift] != 1 || [llength $input] != 1} {
        error "deck holds no level-shift or input source line"
    }
    set shift [lindex $shift 0]
    set input [lindex $input 0]
    set broken [string map [list \
        $shift "[lreplace $shift 2 2 broken]\nLbreak broken inn 1e9\nCbreak inn 0 1e3" \
        $input "$input ac 1"] $text]
    set control [string first .control $broken]
    set broken [join [list [string range $broken 0 [expr {$control - 1}]] \
        .control "set num_threads=1" "ac lin 1 10 10" "let gain_real = vr(out)" \
        "print gain_real" .endc .end ""] \n]
    set values [::munvik::ngspice::run [dict create name polarity \
        folder [file join $::work polarity] text $broken values gain_real]]
    set gain [dict get $values gain_real]
    puts "open-loop gain from inp at 10 Hz: $gain"
    expr {$gain > 100}
} -result 1

# ------------------------------------------------------------------------------
#  Prediction
# ------------------------------------------------------------------------------

foreach device {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13} {
    test predict-symmetrical-$device \
        "symmetrical $device gm, ID and gds lie within the tolerance" -body {
        set result [prediction]
        set entry [lsearch -inline -index 1 [dict get $result entries] $device]
        if {$entry eq ""} {
            error "no device $device in the prediction"
        }
        ::munvik::topologies::misses [list $entry] [dict get $result tolerance]
    } -result {}
}

cleanupTests
