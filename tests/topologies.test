# ==============================================================================
#  topologies.test   Targets, sizing and the folded cascode's prediction
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set work [file join $root build tests topologies]
file delete -force $work
file mkdir $work

set cases  [file join $root tests cases topologies]
set target [file join $cases folded_cascode.tcl]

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

proc entry_of {name predicted simulated} {
    dict create name $name role test \
        predicted [dict create id [lindex $predicted 0] gm [lindex $predicted 1] \
                       gds [lindex $predicted 2] vds 0.5] \
        simulated [dict create id [lindex $simulated 0] gm [lindex $simulated 1] \
                       gds [lindex $simulated 2] vds 0.5]
}

# The folded cascode's prediction, run once
proc prediction {} {
    global prediction
    if {![info exists prediction]} {
        set prediction [::munvik::topologies::predict $::target \
                            [file join $::work folded_cascode]]
        puts [dict get $prediction report]
    }
    return $prediction
}

# ------------------------------------------------------------------------------
#  Targets
# ------------------------------------------------------------------------------

test topologies-target-read {the folded cascode target reads whole} -body {
    set loaded [::munvik::topologies::load_target $target]
    list [dict get $loaded topology] [dict get $loaded corner] \
        [lsort [dict keys [dict get $loaded roles]]]
} -result {folded_cascode tt_27 {mirror ncas pair pcas sink tail}}

test topologies-target-missing {a missing target file fails} -body {
    ::munvik::topologies::load_target [file join $work absent.tcl]
} -returnCodes error -match glob -result {target file */absent.tcl cannot be read}

test topologies-target-garbled {a target file that does not evaluate fails} -body {
    ::munvik::topologies::load_target [target_copy garbled {"set target \{" "set target \{\{"}]
} -returnCodes error -match glob -result {target file */garbled.tcl does not evaluate*}

test topologies-target-negative-load {a negative load fails before any deck runs} -body {
    set folder [file join $work negative_load]
    set path [target_copy negative_load {"cload_f       5e-12" "cload_f       -5e-12"}]
    list [catch {::munvik::topologies::predict $path $folder} message] $message \
        [file exists $folder]
} -result {1 {target folded_cascode cload_f '-5e-12' is not a positive number} 0}

test topologies-target-above-peak {a gm/ID above the tables' peak fails before any deck runs} -body {
    set folder [file join $work above_peak]
    set path [target_copy above_peak {"pair    \{device pfet_01v8  length 0.5   gm_id 12" "pair    \{device pfet_01v8  length 0.5   gm_id 40"}]
    list [catch {::munvik::topologies::predict $path $folder} message] \
        [string match "*wanted gm/ID 40*peak*" $message] [file exists $folder]
} -result {1 1 0}

test topologies-target-topology {a target of no known topology fails} -body {
    ::munvik::topologies::load_target [target_copy unknown {"topology      folded_cascode" "topology      nokit_ota"}]
} -returnCodes error -match glob -result {*names topology 'nokit_ota'; topologies are *}

test topologies-target-role-key {a role without its gm/ID fails} -body {
    ::munvik::topologies::load_target [target_copy no_gm_id {"tail    \{device pfet_01v8  length 1.0   gm_id 8" "tail    \{device pfet_01v8  length 1.0"}]
} -returnCodes error -match glob -result {*role tail has no gm_id}

# ------------------------------------------------------------------------------
#  Worst ratio
# ------------------------------------------------------------------------------

test topologies-worst-order {the ratio farthest from one wins in both orders} -body {
    set low  [entry_of low  {1 1 1} {0.90 1 1}]
    set high [entry_of high {1 1 1} {1.05 1 1}]
    list [::munvik::topologies::worst [list $low $high] id] \
        [::munvik::topologies::worst [list $high $low] id]
} -result {{low 0.9} {low 0.9}}

test topologies-worst-above {a ratio above one can be the worst} -body {
    set low  [entry_of low  {1 1 1} {0.97 1 1}]
    set high [entry_of high {1 1 1} {1.05 1 1}]
    list [::munvik::topologies::worst [list $low $high] id] \
        [::munvik::topologies::worst [list $high $low] id]
} -result {{high 1.05} {high 1.05}}

test topologies-misses-limit {a ratio just past the tolerance misses} -body {
    set inside [entry_of inside {1 1 1} {1.15 0.85 1}]
    set past   [entry_of past   {1 1 1} {1 1 1.151}]
    ::munvik::topologies::misses [list $inside $past] 0.15
} -result {{past gds ratio 1.151}}

test topologies-misses-low {a ratio of 0.80 misses low} -body {
    set low [entry_of low {1 1 1} {0.80 1 1}]
    ::munvik::topologies::misses [list $low] 0.15
} -result {{low id ratio 0.800}}

test topologies-misses-low-limit {a ratio just below the tolerance misses} -body {
    set inside [entry_of inside {1 1 1} {0.851 1 1}]
    set past   [entry_of past   {1 1 1} {1 0.849 1}]
    ::munvik::topologies::misses [list $inside $past] 0.15
} -result {{past gm ratio 0.849}}

test topologies-ratio-negative {a negative predicted current fails} -body {
    ::munvik::topologies::ratio [entry_of negative {-1e-6 1 1} {1e-6 1 1}] id
} -returnCodes error -result {negative predicted id is -1e-6}

test topologies-ratio-zero {a predicted gds of zero fails} -body {
    ::munvik::topologies::ratio [entry_of zero {1 1 0} {1 1 1}] gds
} -returnCodes error -result {zero predicted gds is 0}

test topologies-tolerance {the tolerance is the locked 15 %} -body {
    ::munvik::topologies::tolerance
} -result 0.15

test topologies-report-tolerance {the report's last line prints the locked tolerance} -body {
    set entry [entry_of M1 {100e-6 1e-3 5e-6} {101e-6 0.99e-3 5.2e-6}]
    set report [::munvik::topologies::report folded_cascode [list $entry] \
                    [::munvik::topologies::tolerance]]
    lindex [split $report \n] end
} -match regexp -result {^folded_cascode +worst gds +ratio 1\.040 \(M1\), tolerance 15 %$}

# ------------------------------------------------------------------------------
#  Folded cascode
# ------------------------------------------------------------------------------

foreach device {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11} {
    test topologies-folded_cascode-$device \
        "folded cascode $device gm, ID and gds lie within the tolerance" -body {
        set result [prediction]
        set entry [lsearch -inline -index 1 [dict get $result entries] $device]
        if {$entry eq ""} {
            error "no device $device in the prediction"
        }
        ::munvik::topologies::misses [list $entry] [dict get $result tolerance]
    } -result {}
}

# VDS is printed beside the judged figures, so it is held too, at 5%.
test topologies-folded_cascode-vds {every simulated VDS lies within 5% of its prediction} -body {
    lmap entry [dict get [prediction] entries] {
        set ratio [expr {[dict get $entry simulated vds] / [dict get $entry predicted vds]}]
        if {abs($ratio - 1) <= 0.05} continue
        format "%s VDS ratio %.3f" [dict get $entry name] $ratio
    }
} -result {}

# The supply is the tail and both mirror branches. At a branch ratio of 1 it
# is twice the tail, as in the report's folded-cascode example, and at 0.6 it
# is 1.6 times the tail.
proc supply_over_tail {path} {
    set sized [::munvik::topologies::size [::munvik::topologies::load_target $path]]
    set current [dict create]
    foreach device [dict get $sized devices] {
        dict set current [dict get $device name] [dict get $device current]
    }
    dict with current {
        list [format %.6f [expr {($M3 + $M8 + $M9) / $M3}]] \
            [format %.6f [expr {($M4 + $M5) / $M3}]] \
            [format %.6f [expr {$M8 / $M1}]]
    }
}

test topologies-folded_cascode-supply {supply is twice the tail at equal branch current} -body {
    supply_over_tail $target
} -result {2.000000 2.000000 1.000000}

test topologies-folded_cascode-supply-ratio {supply follows the branch ratio} -body {
    supply_over_tail [target_copy branch_ratio {{branch_ratio  1.0} {branch_ratio  0.6}}]
} -result {1.600000 1.600000 0.600000}

# Each process runs in a folder of its own, so two runs of one topology can
# share the build folder.
test topologies-predict-together {two predict runs of one topology at once} -body {
    set command [list [info nameofexecutable] [file join $root bin munvik] \
                     predict folded_cascode]
    set channels [lmap k {1 2} {open |[list {*}$command < /dev/null 2>@1] r}]
    set results {}
    foreach channel $channels {
        set output [read $channel]
        set status 0
        if {[catch {close $channel} message]} {
            set status "failed: $message"
        }
        lappend results [list $status [lindex [split [string trim $output] \n] end]]
    }
    return $results
} -result {{0 {predict: folded_cascode within the tolerance}}\
           {0 {predict: folded_cascode within the tolerance}}}

test topologies-predict-folder {a predict run's folder names its process} -body {
    file tail [::munvik::topologies::run_folder folded_cascode]
} -result folded_cascode.[pid]

# A copy with the tail's fingers doubled draws twice the tail current, and
# held against the original prediction it must miss.
test topologies-folded_cascode-doubled-tail {a doubled tail current misses the prediction} -body {
    set sized [::munvik::topologies::size [::munvik::topologies::load_target $target]]
    set devices [lmap device [dict get $sized devices] {
        if {[dict get $device name] eq "M3"} {
            dict set device fingers [expr {2 * [dict get $device fingers]}]
        }
        set device
    }]
    set doubled [::munvik::topologies::simulate [dict replace $sized devices $devices] \
                     [file join $work doubled_tail]]
    set original [dict get [prediction] entries]
    set held {}
    foreach entry $original copy $doubled {
        lappend held [dict replace $entry simulated [dict get $copy simulated]]
    }
    set misses [::munvik::topologies::misses $held [::munvik::topologies::tolerance]]
    puts "doubled tail misses: [join $misses {; }]"
    expr {[llength $misses] > 0}
} -result 1

cleanupTests
