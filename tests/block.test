# ==============================================================================
#  block.test   Whole-block operating point against the sizing
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set work [file join $root build tests block]
file delete -force $work
file mkdir $work

set cases  [file join $root tests cases block]
set sizing [file join $root design folded_cascode sizing.tcl]
set levels [file join $root benches levels.inc]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc failure_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

# A device entry predicted at one, simulated at the ratios given
proc device_entry {name id gm gds} {
    dict create name $name role test \
        predicted [dict create id 1 gm 1 gds 1 vds 0.5] \
        simulated [dict create id $id gm $gm gds $gds vds 0.5]
}

proc current_entry {name ratio} {
    dict create name $name role branch \
        predicted [dict create current 1] simulated [dict create current $ratio]
}

proc written {devices branches supply} {
    dict create devices $devices branches $branches supply $supply
}

proc in_tolerance {} {
    written [list [device_entry inside 1 1 1]] [list [current_entry tail 1]] \
        [list [current_entry supply 1]]
}

proc tt_condition {} {
    lindex [::munvik::check::block::condition_list] 0
}

proc deck_lines {} {
    set sizing [::munvik::check::block::load_sizing $::sizing]
    split [::munvik::check::block::deck $sizing $::levels [tt_condition]] \n
}

# The real check at the three conditions, run once
proc real_check {} {
    global real_check
    if {![info exists real_check]} {
        set real_check [::munvik::check::block::check $::sizing $::levels \
                            [file join $::work real]]
        dict for {name entry} [dict get $real_check conditions] {
            puts [dict get $entry report]
            puts ""
        }
    }
    return $real_check
}

# ------------------------------------------------------------------------------
#  Conditions
# ------------------------------------------------------------------------------

test block-conditions {the check runs at tt 27 C 1.8 V, ff 125 C 1.62 V and ss -40 C 1.62 V} -body {
    lmap condition [::munvik::check::block::condition_list] {
        dict with condition {
            list $name $process $temperature $vdd $corner
        }
    }
} -result {{tt_27_1v8 tt 27 1.8 tt_27} {ff_125_1v62 ff 125 1.62 ff_125}\
           {ss_m40_1v62 ss -40 1.62 ss_m40}}

# ------------------------------------------------------------------------------
#  Device tolerance
# ------------------------------------------------------------------------------

test block-device-past {device ratios of 1.151 and 0.849 miss in each quantity} -body {
    set entries [written [list \
        [device_entry id_high  1.151 1     1] \
        [device_entry id_low   0.849 1     1] \
        [device_entry gm_high  1     1.151 1] \
        [device_entry gm_low   1     0.849 1] \
        [device_entry gds_high 1     1     1.151] \
        [device_entry gds_low  1     1     0.849]] \
        [list [current_entry tail 1]] [list [current_entry supply 1]]]
    ::munvik::check::block::judge written $entries 0.15
} -result {{written id_high id ratio 1.151} {written id_low id ratio 0.849}\
           {written gm_high gm ratio 1.151} {written gm_low gm ratio 0.849}\
           {written gds_high gds ratio 1.151} {written gds_low gds ratio 0.849}}

test block-device-inside {device ratios of 1.149 and 0.851 pass in each quantity} -body {
    set entries [written [list \
        [device_entry high 1.149 1.149 1.149] \
        [device_entry low  0.851 0.851 0.851]] \
        [list [current_entry tail 1]] [list [current_entry supply 1]]]
    ::munvik::check::block::judge written $entries 0.15
} -result {}

# ------------------------------------------------------------------------------
#  Branch and supply tolerance
# ------------------------------------------------------------------------------

test block-branch-past {branch ratios of 1.051 and 0.949 miss} -body {
    set entries [written [list [device_entry inside 1 1 1]] \
        [list [current_entry tail 1.051] [current_entry load 0.949] \
             [current_entry tail_diode 1.049] [current_entry sink_ref 0.951]] \
        [list [current_entry supply 1]]]
    ::munvik::check::block::judge written $entries 0.15
} -result {{written tail current ratio 1.051} {written load current ratio 0.949}}

test block-supply-high {a supply ratio of 1.051 misses and 1.049 passes} -body {
    set past [written [list [device_entry inside 1 1 1]] \
        [list [current_entry tail 1]] [list [current_entry supply 1.051]]]
    set inside [written [list [device_entry inside 1 1 1]] \
        [list [current_entry tail 1]] [list [current_entry supply 1.049]]]
    list [::munvik::check::block::judge past $past 0.15] \
        [::munvik::check::block::judge inside $inside 0.15]
} -result {{{past supply current ratio 1.051}} {}}

test block-supply-low {a supply ratio of 0.949 misses and 0.951 passes} -body {
    set past [written [list [device_entry inside 1 1 1]] \
        [list [current_entry tail 1]] [list [current_entry supply 0.949]]]
    set inside [written [list [device_entry inside 1 1 1]] \
        [list [current_entry tail 1]] [list [current_entry supply 0.951]]]
    list [::munvik::check::block::judge past $past 0.15] \
        [::munvik::check::block::judge inside $inside 0.15]
} -result {{{past supply current ratio 0.949}} {}}

test block-supply-sign {a supply current of the wrong sign misses} -body {
    set entries [written [list [device_entry inside 1 1 1]] \
        [list [current_entry tail 1]] [list [current_entry supply -1]]]
    ::munvik::check::block::judge written $entries 0.15
} -result {{written supply current ratio -1.000}}

# ------------------------------------------------------------------------------
#  Worst ratio
# ------------------------------------------------------------------------------

test block-worst-below {a ratio below one farther out wins in both orders} -body {
    set low  [current_entry low  0.90]
    set high [current_entry high 1.05]
    list [::munvik::check::block::worst [list $low $high] current] \
        [::munvik::check::block::worst [list $high $low] current]
} -result {{low 0.9} {low 0.9}}

test block-worst-above {a ratio above one farther out wins in both orders} -body {
    set low  [device_entry low  0.97 1 1]
    set high [device_entry high 1.05 1 1]
    list [::munvik::check::block::worst [list $low $high] id] \
        [::munvik::check::block::worst [list $high $low] id]
} -result {{high 1.05} {high 1.05}}

test block-report-worst {the report closes with the worst ratio of each kind} -body {
    set entries [written \
        [list [device_entry first 1.02 0.95 1.10] [device_entry second 0.97 1.01 0.99]] \
        [list [current_entry tail 0.99] [current_entry load 1.03]] \
        [list [current_entry supply 1.01]]]
    lrange [split [::munvik::check::block::report tt_27_1v8 $entries 0.15] \n] end-4 end
} -result [list \
    "tt_27_1v8     worst id     ratio 0.970 (second), tolerance 15 %" \
    "tt_27_1v8     worst gm     ratio 0.950 (first), tolerance 15 %" \
    "tt_27_1v8     worst gds    ratio 1.100 (first), tolerance 15 %" \
    "tt_27_1v8     worst branch ratio 1.030 (load), tolerance 5 %" \
    "tt_27_1v8     worst supply ratio 1.010 (supply), tolerance 5 %"]

# Rows worked out from the entries:
#   ID   452.7 uA predicted, 430.0 uA simulated, ratio 0.950
#   gm   5.1 mS, 4.9 mS, ratio 0.961
#   gds  12.5 uS, 14.0 uS, ratio 1.120
#   load 145.2 uA, 150.3 uA, ratio 1.035
#   supply 620.0 uA, 601.4 uA, ratio 0.970
test block-report-rows {a device row and the branch rows give each value in its\
        unit, predicted then simulated, and their ratio} -body {
    set device [dict create name tail role tail \
        predicted [dict create id 452.7e-6 gm 5.1e-3 gds 12.5e-6 vds 0.412] \
        simulated [dict create id 430.0e-6 gm 4.9e-3 gds 14.0e-6 vds 0.398]]
    set load [dict create name load role branch \
        predicted [dict create current 145.2e-6] \
        simulated [dict create current 150.3e-6]]
    set supply [dict create name supply role supply \
        predicted [dict create current 620.0e-6] \
        simulated [dict create current 601.4e-6]]
    set lines [split [::munvik::check::block::report tt_27_1v8 \
        [written [list $device] [list $load] [list $supply]] 0.15] \n]
    concat [lrange $lines 1 1] [lrange $lines 4 5]
} -result [list \
    "tt_27_1v8     tail         tail            452.70uA   430.00uA  0.950   5.1000mS  4.9000mS  0.961   12.500uS  14.000uS  1.120   0.412  0.398" \
    "tt_27_1v8     load           145.20uA   150.30uA  1.035" \
    "tt_27_1v8     supply         620.00uA   601.40uA  0.970"]

# ------------------------------------------------------------------------------
#  Inputs that cannot be checked
# ------------------------------------------------------------------------------

test block-sizing-missing {a missing sizing file fails before any run} -body {
    set folder [file join $work sizing_missing]
    list [failure_of {::munvik::check::block::check \
                          [file join $cases absent.tcl] $levels $folder}] \
        [file exists $folder]
} -match glob -result {{size file */tests/cases/block/absent.tcl cannot be read} 0}

test block-sizing-role {a sizing without a role of the block fails before any run} -body {
    set folder [file join $work sizing_role]
    list [failure_of {::munvik::check::block::check \
                          [file join $cases no_ncas_foot.tcl] $levels $folder}] \
        [file exists $folder]
} -match glob -result {{size file */tests/cases/block/no_ncas_foot.tcl: cell bias has no role ncas_foot, which the block's ncas_foot needs} 0}

test block-levels-garbled {a garbled levels file fails before any run} -body {
    set folder [file join $work levels_garbled]
    list [failure_of {::munvik::check::block::check $sizing \
                          [file join $cases garbled_levels.inc] $folder}] \
        [file exists $folder]
} -match glob -result {{levels file */tests/cases/block/garbled_levels.inc line 5 is not a '.param NAME = VALUE' line} 0}

test block-run-nokit {a run whose library section nokit is absent fails} -body {
    set condition [dict replace [tt_condition] process nokit name nokit_27_1v8]
    failure_of {::munvik::check::block::check $sizing $levels \
                    [file join $work nokit] [list $condition]}
} -match glob -result {*ngspice run nokit_27_1v8 in */build/tests/block/nokit/nokit_27_1v8 failed, log *deck.log:*section definition nokit not found*}

test block-run-unwritable {a run folder that cannot be made fails} -body {
    set blocker [file join $work blocker]
    set channel [open $blocker w]
    close $channel
    failure_of {::munvik::check::block::check $sizing $levels \
                    [file join $blocker runs] [list [tt_condition]]}
} -match glob -result {*ngspice run tt_27_1v8 in */build/tests/block/blocker/runs/tt_27_1v8 failed*it did not start*}

test block-value-missing {a value the run did not print fails} -body {
    set condition [tt_condition]
    set op [::munvik::size::operating \
                [::munvik::check::block::load_sizing $sizing] \
                [::munvik::size::load_levels $levels] $condition]
    set values {}
    foreach name [::munvik::check::block::printed \
                      [::munvik::topologies::block_devices \
                           [::munvik::check::block::load_sizing $sizing]]] {
        dict set values $name 1e-6
    }
    dict unset values supply_current
    failure_of {::munvik::check::block::entries tt_27_1v8 $op $values}
} -result {ngspice run tt_27_1v8 printed no supply_current}

test block-command-missing {the command fails on a missing sizing file} -body {
    set command [list [info nameofexecutable] [file join $root bin munvik] \
                     check block --sizing [file join $cases absent.tcl] \
                     --folder [file join $work command_missing]]
    set channel [open |[list {*}$command < /dev/null 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string map [list $cases CASES] [string trim $output]]
} -result {1 {munvik: size file CASES/absent.tcl cannot be read}}

# The tail bug of the case file raises the predicted tail by a fifth, so the
# simulated tail reads 1/1.2 of it and the supply about 0.89.
test block-command-misses {the command lists every miss and exits 1} -body {
    set script [file join $work tail_bug_run.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path $root]
    puts $channel "package require munvik"
    puts $channel [list source [file join $cases tail_bug.tcl]]
    puts $channel "exit \[[list ::munvik::check::block::command \
        [list --sizing $sizing --folder [file join $work tail_bug]]]\]"
    close $channel
    set command [list [info nameofexecutable] $script]
    set channel [open |[list {*}$command < /dev/null 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }

    # The supply misses by the fifth of the tail that the bug adds
    set op [::munvik::size::operating [::munvik::cells::load_sizing $sizing] \
                [::munvik::size::load_levels [file join $root benches levels.inc]] \
                [lindex [::munvik::check::block::condition_list] 0]]
    set supply [dict get $op supply]
    set expected [expr {$supply / ($supply + 0.2 * [dict get $op devices tail current])}]
    set misses [lmap line [split $output \n] {
        if {![regexp {^check block: miss: (\S+ \S+ \S+) ratio (\S+)$} $line -> miss ratio]} {
            continue
        }
        if {$miss eq "tt_27_1v8 supply current"} {
            list $miss [expr {abs($ratio - $expected) < 0.002 ? "as the bug adds" : $ratio}]
        } else {
            list $miss [expr {abs($ratio - 1 / 1.2) < 0.01 ? "near 0.833" : $ratio}]
        }
    }]
    list $status $misses [lindex [split [string trim $output] \n] end]
} -match glob -result {1 {{{tt_27_1v8 tail id} {near 0.833}} {{tt_27_1v8 tail gm} {near 0.833}}\
                          {{tt_27_1v8 tail gds} {near 0.833}}\
                          {{tt_27_1v8 tail current} {near 0.833}}\
                          {{tt_27_1v8 supply current} {as the bug adds}}}\
                       {check block: decks and logs kept in */build/tests/block/tail_bug}}

# ------------------------------------------------------------------------------
#  Deck text
# ------------------------------------------------------------------------------

test block-deck-fingers {every finger of every device is named once with l= and w=5 and no m=} -body {
    set devices [::munvik::topologies::block_devices \
                     [::munvik::check::block::load_sizing $sizing]]
    set wanted {}
    foreach device $devices {
        for {set k 1} {$k <= [dict get $device fingers]} {incr k} {
            dict set wanted "[dict get $device name]_$k" [dict get $device length]
        }
    }
    set problems {}
    set seen [dict create]
    foreach line [deck_lines] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> instance rest]} {
            continue
        }
        dict incr seen $instance
        if {![dict exists $wanted $instance]} {
            lappend problems "$instance is no finger of the block"
            continue
        }
        set words [lrange $rest 5 end]
        if {"l=[dict get $wanted $instance]" ni $words} {
            lappend problems "$instance has no l=[dict get $wanted $instance]"
        }
        if {"w=5" ni $words} {
            lappend problems "$instance has no w=5"
        }
        if {[lsearch -glob $words m=*] >= 0} {
            lappend problems "$instance has an m="
        }
    }
    dict for {instance length} $wanted {
        if {![dict exists $seen $instance]} {
            lappend problems "$instance is not in the deck"
        } elseif {[dict get $seen $instance] != 1} {
            lappend problems "$instance is named [dict get $seen $instance] times"
        }
    }
    list [expr {[dict size $seen] == [dict size $wanted] && [dict size $wanted] > 0}] \
        $problems
} -result {1 {}}

test block-deck-levels {the deck includes the levels file and retypes no level} -body {
    set lines [deck_lines]
    list [lsearch -all -inline -glob $lines .include*] \
        [lsearch -all -inline -glob $lines .param*]
} -result [list [list ".include \"$levels\""] {{.param vdd=1.8}}]

test block-deck-supply {the supply reaches vdd through the sense source and Iref bypasses it} -body {
    set sources {}
    set sense {}
    foreach line [deck_lines] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^[VIvi]} $line]
            && ("supply" in [lrange $words 1 2] || "vdd" in [lrange $words 1 2])} {
            lappend sources [join $words " "]
        }
        if {[regexp {^let supply_current\M} $line]} {
            lappend sense $line
        }
    }
    list $sources $sense
} -result {{{Vsupply supply 0 {vdd}} {Vsense supply vdd 0} {Iref supply ibias {iref}}}\
           {{let supply_current = i(vsense)}}}

test block-deck-thread {the deck runs on one thread} -body {
    ::munvik::ngspice::single_thread [join [deck_lines] \n]
} -result 1

# ------------------------------------------------------------------------------
#  Sized block
# ------------------------------------------------------------------------------

foreach name {tt_27_1v8 ff_125_1v62 ss_m40_1v62} {
    test block-real-$name "the sized block at $name lies within every tolerance" -body {
        set result [real_check]
        if {![dict exists $result conditions $name]} {
            error "the check ran no condition $name"
        }
        set entry [dict get $result conditions $name]
        list [llength [dict get $entry entries devices]] \
            [llength [dict get $entry entries branches]] \
            [dict get $entry misses]
    } -result {22 6 {}}
}

test block-real-tolerance {the sized block's devices are held to the locked 15 %} -body {
    dict get [real_check] tolerance
} -result 0.15

cleanupTests
