# ==============================================================================
#  predict_telescopic.test   Telescopic cascode OTA predictions against ngspice
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set case [file join $root tests cases topologies telescopic.tcl]
set work [file join $root build tests telescopic]
file delete -force $work
file mkdir $work

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# Runs the prediction of the case once and prints its report
proc prediction {} {
    global predicted
    if {![info exists predicted]} {
        set predicted [::munvik::topologies::predict $::case \
                           [file join $::work case]]
        puts [dict get $predicted report]
    }
    return $predicted
}

proc entry {name} {
    foreach entry [dict get [prediction] entries] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "the prediction holds no device $name"
}

# Quantities of one device whose ratio lies past the locked tolerance
proc outside {name} {
    set entry [entry $name]
    set tolerance [::munvik::topologies::tolerance]
    set outside {}
    foreach quantity {id gm gds} {
        set ratio [::munvik::topologies::ratio $entry $quantity]
        if {abs($ratio - 1) > $tolerance} {
            lappend outside [format "%s ratio %.3f" $quantity $ratio]
        }
    }
    return $outside
}

# Writes the case with some keys changed or removed and returns its path
proc variant {name changes {removed {}}} {
    set target [::munvik::topologies::load_target $::case]
    dict unset target path
    foreach {key value} $changes {
        dict set target {*}$key $value
    }
    foreach key $removed {
        dict unset target {*}$key
    }
    set path [file join $::work $name.tcl]
    set channel [open $path w]
    puts $channel [list set target $target]
    close $channel
    return $path
}

proc sized {path} {
    ::munvik::topologies::size [::munvik::topologies::load_target $path]
}

proc record {sized name} {
    foreach device [dict get $sized devices] {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "the sized topology holds no device $name"
}

# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

test predict-telescopic-devices {the case sizes the nine devices of the figure} -body {
    lmap device [dict get [sized $case] devices] {
        list [dict get $device name] [dict get $device role] \
            [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device body]
    }
} -result {{M1 pair pair_p inp tail tail} {M2 pair pair_n inn tail tail}\
{M3 pcas diode vcp pair_p vdd} {M4 pcas out vcp pair_n vdd}\
{M5 ncas diode vcn mirror_p 0} {M6 ncas out vcn mirror_n 0}\
{M7 mirror mirror_p diode 0 0} {M8 mirror mirror_n diode 0 0}\
{M9 tail tail vbp vdd vdd}}

test predict-telescopic-matched {matched devices share their fingers} -body {
    set sized [sized $case]
    lmap {left right} {M1 M2 M3 M4 M5 M6 M7 M8} {
        expr {[dict get [record $sized $left] fingers]
              == [dict get [record $sized $right] fingers]}
    }
} -result {1 1 1 1}

test predict-telescopic-servo {the servo holds the output above the inputs} -body {
    set netlist [::munvik::topologies::netlist [sized $case]]
    list [regexp -line {^Eservo inn servo_ref out 0 1$} $netlist] \
        [regexp -line {^Vservo servo_ref 0 -0\.300000$} $netlist] \
        [regexp -line {^Vinp inp 0 0\.400000$} $netlist]
} -result {1 1 1}

# The cascodes' VBS is vdd less the pair's drain level, which falls as
# pair_vsd rises. M4 sits a little above M3, so 0.285 V leaves it just under
# the tables' 0.6 V and 0.295 V puts it just over.
test predict-telescopic-bulk-within {pair_vsd just under the VBS limit sizes} -body {
    set sized [sized [variant within {pair_vsd 0.285}]]
    set m3 [dict get [record $sized M3] vsb]
    set m4 [dict get [record $sized M4] vsb]
    expr {max($m3, $m4) > 0.59 && max($m3, $m4) <= 0.6}
} -result 1

test predict-telescopic-bulk-past {pair_vsd just past the VBS limit fails} -body {
    sized [variant past {pair_vsd 0.295}]
} -returnCodes error -match glob -result {vsb 0.60* V is outside the table *}

test predict-telescopic-missing-key {a target without mirror_vds fails} -body {
    sized [variant missing {} {mirror_vds}]
} -returnCodes error -result {target telescopic has no mirror_vds}

test predict-telescopic-garbled-key {a garbled pair_vsd fails} -body {
    sized [variant garbled {pair_vsd 0.27V}]
} -returnCodes error -result {target telescopic pair_vsd '0.27V' is not a\
    positive number}

test predict-telescopic-missing-role {a target without the pcas role fails} -body {
    sized [variant no_role {} {{roles pcas}}]
} -returnCodes error -result {target telescopic has no role pcas}

# ------------------------------------------------------------------------------
#  Prediction against ngspice
# ------------------------------------------------------------------------------

test predict-telescopic-output {the simulated output sits at output_v} -body {
    set output [expr {[dict get [entry M6] simulated vds]
                      + [dict get [entry M8] simulated vds]}]
    expr {abs($output - 0.7) < 0.005 ? "held" : "output at $output V"}
} -result held

foreach name {M1 M2 M3 M4 M5 M6 M7 M8 M9} {
    test predict-telescopic-$name "$name gm, ID and gds lie within the tolerance" -body {
        outside $name
    } -result {}
}

test predict-telescopic-verdict {the prediction lists no miss} -body {
    dict get [prediction] misses
} -result {}

cleanupTests
