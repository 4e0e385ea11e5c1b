# ==============================================================================
#  characterise.test   Benches of the whole OTA and their datasheet
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set work [file join $root build tests characterise]
file delete -force $work
file mkdir $work

set cases   [file join $root tests cases characterise]
set netlist [file join $root build netlist folded_cascode.spice]
set limits  [::munvik::size::load_limits \
                 [file join $root signoff folded_cascode.limits.toml]]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc failure_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

proc condition {name} {
    foreach condition [dict get $::limits conditions] {
        if {[dict get $condition name] eq $name} {
            return $condition
        }
    }
    error "the limits hold no condition $name"
}

proc case_figures {bench name} {
    ::munvik::characterise::read_figures $bench \
        [read_text [file join $::cases $name.txt]]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

# The written results with the locked limits and the case's goal margin
proc written_results {} {
    set data [::munvik::script_dict [file join $::cases results.tcl] \
                  "results file" results]
    dict set data limits $::limits
    dict set data goal_margin [::munvik::characterise::goal_margin \
                                   [file join $::cases goal.tcl]]
    return $data
}

proc written_report {} {
    split [::munvik::characterise::report_text [written_results]] \n
}

# Lines of one numbered section of the report
proc section {lines number} {
    set first [lsearch -glob $lines "## $number. *"]
    if {$first < 0} {
        error "the report has no section $number"
    }
    set last [lsearch -glob [lrange $lines $first+1 end] "## *"]
    if {$last < 0} {
        return [lrange $lines $first end]
    }
    lrange $lines $first [expr {$first + $last}]
}

# Lines of the report's table rows that start with a cell
proc table_rows {lines first} {
    set found {}
    foreach line $lines {
        if {[string first "| $first |" $line] == 0} {
            lappend found $line
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
#  Deck assembly
# ------------------------------------------------------------------------------

test characterise-deck-head {the title comes first, then the kit's section, the temperature, the supply and the netlist} -body {
    set text [::munvik::characterise::deck [file join $cases bench.sp] \
                  $netlist [condition ff_125_1v62] ff]
    lrange [split $text \n] 0 4
} -result [list \
    "* offset of a stand-in OTA for the deck assembly" \
    ".lib \"[::munvik::tables::library]\" ff" \
    ".temp 125" \
    ".param vdd=1.62" \
    ".include \"$netlist\""]

test characterise-deck-includes {every include is made absolute, beside the bench or from the root} -body {
    set text [::munvik::characterise::deck [file join $cases bench.sp] \
                  $netlist [condition tt_27_1v98] tt]
    regexp -all -inline -line {^\.include\s+\S+$} $text
} -result [list \
    ".include \"$netlist\"" \
    ".include \"[file join $root benches levels.inc]\"" \
    ".include \"[file join $cases beside.inc]\"" \
    ".include \"[file join $root benches measure offset.ctl]\""]

test characterise-deck-missing-include {an include found neither beside the bench nor at the root fails} -body {
    failure_of {
        ::munvik::characterise::deck [file join $cases missing_include.sp] \
            $netlist [condition tt_27_1v98] tt
    }
} -result "bench [file join $cases missing_include.sp] includes\
           [file join $root benches no_such_levels.inc], which does not exist"

test characterise-deck-netlist-missing {a missing netlist fails the deck} -body {
    failure_of {
        ::munvik::characterise::deck [file join $cases bench.sp] \
            [file join $work no_such.spice] [condition tt_27_1v98] tt
    }
} -result "the OTA's netlist [file join $work no_such.spice] does not exist"

test characterise-plan-offset {offset samples run on the mismatch section with seeds 1 to N, every other bench on the plain section without a seed} -body {
    set plan [::munvik::characterise::plan $netlist \
                  [list [condition sf_m40_1v98]] 3 [file join $work plan]]
    lmap entry $plan {
        set run [dict get $entry run]
        regexp -line {^\.lib "[^"]+" (\S+)$} [dict get $run text] -> section
        list [dict get $run name] $section \
            [expr {[dict exists $run seed] ? [dict get $run seed] : "none"}] \
            [file tail [dict get $run folder]]
    }
} -result {{step/sf_m40_1v98 sf none sf_m40_1v98}\
           {swing/sf_m40_1v98 sf none sf_m40_1v98}\
           {loop/sf_m40_1v98 sf none sf_m40_1v98}\
           {noise/sf_m40_1v98 sf none sf_m40_1v98}\
           {psrr/sf_m40_1v98 sf none sf_m40_1v98}\
           {cmrr/sf_m40_1v98 sf none sf_m40_1v98}\
           {offset/sf_m40_1v98/1 sf_mm 1 seed_1}\
           {offset/sf_m40_1v98/2 sf_mm 2 seed_2}\
           {offset/sf_m40_1v98/3 sf_mm 3 seed_3}}

test characterise-plan-runner {the runner accepts every planned run and writes each sample's seed after the title} -body {
    set plan [::munvik::characterise::plan $netlist \
                  [list [condition tt_27_1v62]] 2 [file join $work plan]]
    set runs [::munvik::ngspice::check_runs \
                  [lmap entry $plan {dict get $entry run}]]
    set offset [lindex $runs end]
    lrange [split [::munvik::ngspice::seeded_deck [dict get $offset text] \
                       [dict get $offset seed]] \n] 0 2
} -result [list "* input offset of the folded-cascode OTA as a shifted follower" \
               ".option seed=2" ".lib \"[::munvik::tables::library]\" tt_mm"]

# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

test characterise-step-settled {a step log gives slew and settling of the rising edge first} -body {
    case_figures step step_settled
} -result {slew_vus {5.345895e+01 5.912941e+01} settle_ns {1.884083e+01 1.916483e+01}}

test characterise-step-unsettled {an edge with its note and no settle_ns is unsettled, and the other edge keeps its own time} -body {
    case_figures step step_unsettled
} -result {slew_vus {3.145895e+01 3.912941e+01} settle_ns {unsettled 1.916483e+01}}

test characterise-step-silent {an edge without settle_ns and without its note fails} -body {
    failure_of {case_figures step step_silent}
} -result {the falling edge prints no settle_ns and no note that it has not settled}

test characterise-step-three-edges {slew_vus printed three times fails} -body {
    failure_of {case_figures step step_three_edges}
} -result {slew_vus is printed 3 times, not once for each edge}

test characterise-step-settle-twice {settle_ns printed twice for one edge fails} -body {
    failure_of {case_figures step step_settle_twice}
} -result {settle_ns is printed twice for one edge}

test characterise-loop-figures {a loop log gives its four figures} -body {
    case_figures loop loop
} -result {gain_db 6.156977e+01 gbw_mhz 9.158349e+01 pm_deg 7.010790e+01 idd_ua 6.464601e+02}

test characterise-figure-twice {a figure printed twice where once is wanted fails} -body {
    failure_of {case_figures loop loop_twice}
} -result {gain_db is printed 2 times, not once}

test characterise-figure-not-number {a figure that is not a number fails} -body {
    failure_of {case_figures loop loop_not_number}
} -result {gbw_mhz = nan is not a number}

test characterise-figure-missing {a missing figure fails} -body {
    failure_of {case_figures loop loop_missing}
} -result {pm_deg is printed 0 times, not once}

# ------------------------------------------------------------------------------
#  Statistics
# ------------------------------------------------------------------------------
# Samples 1, 2, 3, 4 and 6 have a mean of 3.2 and squared deviations of
# 4.84, 1.44, 0.04, 0.64 and 7.84, 14.8 in all, so the sample sigma is
# sqrt(14.8 / 4) = 1.923538 and the population sigma sqrt(14.8 / 5) = 1.720465.

test characterise-sigma-hand {the sigma of 1, 2, 3, 4 and 6 is the sample one, 1.923538} -body {
    list [near [::munvik::characterise::sigma {1 2 3 4 6}] 1.923538 1e-6] \
        [near [::munvik::characterise::mean {1 2 3 4 6}] 3.2 1e-12]
} -result {ok ok}

test characterise-sigma-one {a sigma of one sample fails} -body {
    failure_of {::munvik::characterise::sigma {1.5}}
} -result {a sigma needs at least 2 samples, not 1}

test characterise-worst-min {a min row's worst is the least value, in both orders} -body {
    list [::munvik::characterise::worst {{55.2 a} {54.9 b}} min] \
        [::munvik::characterise::worst {{54.9 b} {55.2 a}} min]
} -result {{54.9 b} {54.9 b}}

test characterise-worst-max {a max row's worst is the greatest value, in both orders} -body {
    list [::munvik::characterise::worst {{700.1 a} {699.9 b}} max] \
        [::munvik::characterise::worst {{699.9 b} {700.1 a}} max]
} -result {{700.1 a} {700.1 a}}

test characterise-worst-unsettled {an unsettled edge is the worst of a max row, in both orders} -body {
    list [::munvik::characterise::worst {{unsettled a} {39.0 b}} max] \
        [::munvik::characterise::worst {{39.0 b} {unsettled a}} max]
} -result {{unsettled a} {unsettled a}}

# ------------------------------------------------------------------------------
#  Margins and goals
# ------------------------------------------------------------------------------

test characterise-goal-read {the goal margin is read from the targets file} -body {
    ::munvik::characterise::goal_margin [file join $cases goal.tcl]
} -result 0.10

test characterise-goal-missing {targets without a goal margin fail} -body {
    failure_of {::munvik::characterise::goal_margin [file join $cases no_goal.tcl]}
} -result "targets file [file join $cases no_goal.tcl] has no goal_margin"

test characterise-goal-rows {the goals of a min and a max row lie 10 % inside their limits} -body {
    list [near [::munvik::characterise::goal min 50 0.10] 55 1e-9] \
        [near [::munvik::characterise::goal max 800 0.10] 720 1e-9]
} -result {ok ok}

test characterise-margin-min {a min row just past and just inside its limit and its goal} -body {
    set goal [::munvik::characterise::goal min 50 0.10]
    lmap value {49.99 50.01 54.99 55.01} {
        list [format %+.5f [::munvik::characterise::margin min 50 $value]] \
            [format %+.5f [::munvik::characterise::margin min $goal $value]]
    }
} -result {{-0.00020 -0.09109} {+0.00020 -0.09073} {+0.09980 -0.00018} {+0.10020 +0.00018}}

test characterise-margin-max {a max row just past and just inside its limit and its goal} -body {
    set goal [::munvik::characterise::goal max 800 0.10]
    lmap value {800.1 799.9 720.1 719.9} {
        list [format %+.6f [::munvik::characterise::margin max 800 $value]] \
            [format %+.6f [::munvik::characterise::margin max $goal $value]]
    }
} -result {{-0.000125 -0.111250} {+0.000125 -0.110972} {+0.099875 -0.000139} {+0.100125 +0.000139}}

# ------------------------------------------------------------------------------
#  Prediction against simulation
# ------------------------------------------------------------------------------

test characterise-ratio {the ratio is predicted over simulated} -body {
    list [near [::munvik::characterise::ratio 55 50] 1.1 1e-12] \
        [near [::munvik::characterise::ratio 45 50] 0.9 1e-12]
} -result {ok ok}

test characterise-ratio-worst {the worst ratio is the one farthest from one, in both orders} -body {
    list [::munvik::characterise::worst_ratio {{1.05 a} {0.92 b} {1.07 c}}] \
        [::munvik::characterise::worst_ratio {{1.07 c} {0.92 b} {1.05 a}}]
} -result {{0.92 b} {0.92 b}}

test characterise-ratio-zero {a simulated figure of zero fails the ratio} -body {
    failure_of {::munvik::characterise::ratio 1.2 0.0}
} -result {the simulated figure is zero, so it takes no ratio}

# ------------------------------------------------------------------------------
#  Report on written results
# ------------------------------------------------------------------------------

test characterise-report-sections {the report holds its six numbered sections in order} -body {
    lmap line [written_report] {
        if {![string match "## *" $line]} continue
        set line
    }
} -result {{## 1. Binding rows} {## 2. Stretch rows} {## 3. Every condition}\
           {## 4. Prediction against simulation} {## 5. Offset} {## 6. Crossings}}

test characterise-report-head {the report names its command, commit, netlist digest and ngspice} -body {
    lrange [written_report] 0 5
} -result [list "# Folded-cascode OTA characterisation" "" \
    "Generated by munvik/characterise.tcl with make characterise. Do not edit." \
    "Command: `munvik characterise --samples 30`." \
    "Commit 1a2b3c4 with uncommitted changes to 2 paths (benches/step.sp, munvik/size.tcl), so its figures cannot be made again from that commit." \
    "Netlist build/netlist/folded_cascode.spice, sha256 0123456789ab, simulated with ngspice-45."]

test characterise-report-clean {a tree without changes is named so on the commit line} -body {
    set data [written_results]
    dict set data provenance changed {}
    lindex [split [::munvik::characterise::report_text $data] \n] 4
} -result {Commit 1a2b3c4, made from a clean checkout.}

test characterise-report-changes {one changed path, and seven of which five are named} -body {
    list [::munvik::characterise::commit_line 1a2b3c4 {munvik/size.tcl}] \
        [::munvik::characterise::commit_line 1a2b3c4 {a b c d e f g}]
} -result [list \
    "Commit 1a2b3c4 with uncommitted changes to 1 path (munvik/size.tcl), so its figures cannot be made again from that commit." \
    "Commit 1a2b3c4 with uncommitted changes to 7 paths (a, b, c, d, e, 2 more), so its figures cannot be made again from that commit."]

test characterise-report-conditions {every condition has a row in each table of every condition, of the prediction and of the offset} -body {
    set lines [written_report]
    lmap name {tt_27_1v98 ss_m40_1v62 ss_m40_1v98 ff_125_1v62} {
        llength [table_rows $lines $name]
    }
} -result {5 6 6 6}

test characterise-report-binding {each binding row gives its worst figure, condition and both margins} -body {
    set lines [section [written_report] 1]
    lmap row {dc_gain gbw phase_margin supply_current slew offset_sigma} {
        table_rows $lines $row
    }
} -result [list \
    {{| dc_gain | min 50 dB | 55 dB | 57.40 | ff_125_1v62 | +14.8 % | +4.4 % | met |}} \
    {{| gbw | min 50 MHz | 55 MHz | 54.50 | ff_125_1v62 | +9.0 % | -0.9 % | met, short of goal |}} \
    {{| phase_margin | min 60 deg | 66 deg | 66.10 | ss_m40_1v98 | +10.2 % | +0.2 % | met |}} \
    {{| supply_current | max 800 uA | 720 uA | 700.0 | tt_27_1v98 | +12.5 % | +2.8 % | met |}} \
    {{| slew | min 30 V/us | 33 V/us | 32.00 | ss_m40_1v62 fall | +6.7 % | -3.0 % | met, short of goal |}} \
    {{| offset_sigma | max 3 mV | 2.7 mV | 1.900 | ff_125_1v62 | +36.7 % | +29.6 % | met |}}]

test characterise-report-stretch {each stretch row gives its worst figure and range, an unsettled edge counted} -body {
    set lines [section [written_report] 2]
    lmap row {output_swing psrr cmrr input_noise settling} {
        table_rows $lines $row
    }
} -result [list \
    {{| output_swing | min 1.0 Vpp | 0.700 Vpp | ff_125_1v62 | 0.700 to 1.300 | -30.0 % |}} \
    {{| psrr | none | 52.3 dB | ff_125_1v62 | 52.3 to 60.1 | none |}} \
    {{| cmrr | none | 75.4 dB | ff_125_1v62 | 75.4 to 83.2 | none |}} \
    {{| input_noise | max 20 nV/rtHz | 9.10 nV/rtHz | ff_125_1v62 | 6.00 to 9.10 | +54.5 % |}} \
    {{| settling | max 40 ns | unsettled | ss_m40_1v62 rise | 19.00 to 24.50, 1 unsettled | none |}}]

test characterise-report-ratios {each predicted figure gives its worst ratio and condition} -body {
    set lines [section [written_report] 4]
    lmap figure {dc_gain gbw phase_margin supply_current slew_rise slew_fall
                 offset_sigma output_swing input_noise} {
        lrange [split [lindex [table_rows $lines $figure] 0] |] 2 3
    }
} -result {{{ 1.100 } { ff_125_1v62 }} {{ 1.100 } { ff_125_1v62 }}\
           {{ 1.100 } { ff_125_1v62 }} {{ 0.900 } { tt_27_1v98 }}\
           {{ 1.100 } { ff_125_1v62 }} {{ 1.100 } { ff_125_1v62 }}\
           {{ 0.800 } { ff_125_1v62 }} {{ 0.800 } { ff_125_1v62 }}\
           {{ 1.100 } { ff_125_1v62 }}}

test characterise-report-crossings {the crossings give the loop figures at ss -40 C on both supplies and ff 125 C at 1.62 V, then the note on passives} -body {
    set lines [section [written_report] 6]
    set found {}
    foreach line $lines {
        if {[regexp {^\| (\w+) \|} $line -> name] && $name ne "condition"} {
            lappend found $name
        }
    }
    list $found [llength [lsearch -all -glob $lines "The third crossing,*"]]
} -result {{ss_m40_1v62 ss_m40_1v98 ff_125_1v62} 1}

test characterise-report-introduced {every table is introduced by a sentence} -body {
    set lines [written_report]
    set bare {}
    foreach line $lines index [lsearch -all $lines *] {
        if {[string index $line 0] ne "|" || [string index [lindex $lines $index-1] 0] eq "|"} {
            continue
        }
        if {[lindex $lines $index-1] ne "" || ![string match *. [lindex $lines $index-2]]} {
            lappend bare $line
        }
    }
    return $bare
} -result {}

test characterise-report-no-crossing {results without a crossing condition fail} -body {
    set data [written_results]
    dict unset data measured ss_m40_1v98
    failure_of {::munvik::characterise::report_text $data}
} -result {the characterisation holds no condition ss_m40_1v98 for the crossings}

# ------------------------------------------------------------------------------
#  Provenance
# ------------------------------------------------------------------------------

test characterise-provenance {the commit is git's short hash, the netlist is named from the root and the digest is the first 12 hex of its sha256} -body {
    set path [file join $cases unknown_subckt.spice]
    set source [::munvik::characterise::provenance "munvik characterise" $path]
    list [expr {[dict get $source hash] eq [exec git -C $root rev-parse --short HEAD]}] \
        [dict get $source netlist] \
        [expr {[dict get $source digest] eq \
               [string range [lindex [exec sha256sum $path] 0] 0 11]}] \
        [string length [dict get $source digest]] \
        [expr {[dict get $source changed] eq [lmap line [split [exec git -C $root status --porcelain] \n] {
            if {[string trim $line] eq ""} continue
            string range $line 3 end
        }]}]
} -result {1 tests/cases/characterise/unknown_subckt.spice 1 12 1}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

test characterise-command-samples {a sample count below 2 is refused with the usage} -body {
    ::munvik::characterise::command {--samples 1}
} -result 2 -errorOutput "munvik characterise: --samples '1' is not a whole number\
    of at least 2\nusage: munvik characterise ?--netlist FILE? ?--out FILE?\
    ?--samples N?\n"

test characterise-command-option {an unknown option is refused with the usage} -body {
    ::munvik::characterise::command {--conditions tt_27_1v62}
} -result 2 -match glob -errorOutput "munvik characterise: unknown option '--conditions'\n*"

# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

test characterise-failed-runs {runs on a netlist without the OTA fail, naming each run's folder, and write no report} -body {
    set out [file join $work failed characterisation.md]
    file mkdir [file dirname $out]
    set message [failure_of {
        ::munvik::characterise::characterise [dict create \
            netlist [file join $cases unknown_subckt.spice] out $out \
            samples 2 folder [file join $work failed runs] \
            command "munvik characterise" conditions {tt_27_1v98}]
    }]
    list [regexp {^8 of 8 characterisation runs failed:\n} $message] \
        [regexp "ngspice run loop/tt_27_1v98 in [file join $work failed runs loop tt_27_1v98] failed" $message] \
        [regexp "ngspice run offset/tt_27_1v98/2 in [file join $work failed runs offset tt_27_1v98 seed_2] failed" $message] \
        [glob -nocomplain -directory [file dirname $out] *.md *.part]
} -result {1 1 1 {}}

test characterise-real-loop {the loop bench runs on the OTA's netlist at tt 27 C 1.62 V through the runner and gives its four figures} -body {
    set plan [::munvik::characterise::plan $netlist \
                  [list [condition tt_27_1v62]] 2 [file join $work real]]
    set run [lindex [lmap entry $plan {
        if {[dict get $entry bench] ne "loop"} continue
        dict get $entry run
    }] 0]
    ::munvik::ngspice::run $run
    set figures [::munvik::characterise::read_figures loop \
                     [read_text [file join [dict get $run folder] deck.log]]]
    list [lsort [dict keys $figures]] \
        [expr {[dict get $figures gain_db] > 40 && [dict get $figures gain_db] < 90}] \
        [expr {[dict get $figures idd_ua] > 100 && [dict get $figures idd_ua] < 2000}]
} -result {{gain_db gbw_mhz idd_ua pm_deg} 1 1}

test characterise-real-seeds {two offset samples differ, and a seed run again gives its offset again} -body {
    set plan [::munvik::characterise::plan $netlist \
                  [list [condition tt_27_1v62]] 2 [file join $work seeds]]
    set runs [lmap entry $plan {
        if {[dict get $entry bench] ne "offset"} continue
        dict get $entry run
    }]
    set again [lindex $runs 0]
    dict set again name again
    dict set again folder [file join $work seeds again]
    lappend runs $again
    set results [::munvik::ngspice::pool $runs {} 3]
    set offsets [dict create]
    dict for {name result} $results {
        if {[dict get $result state] ne "ok"} {
            error [dict get $result message]
        }
        dict set offsets $name [dict get [::munvik::characterise::read_figures \
            offset [read_text [dict get $result log]]] vos_mv]
    }
    lassign [dict values $offsets] first second repeated
    list [expr {$first != $second}] [expr {$first == $repeated}]
} -result {1 1}

# ------------------------------------------------------------------------------
#  Offset budget against a Monte Carlo
# ------------------------------------------------------------------------------
# The sign-off row draws 30 samples, whose sigma carries about 13 % of
# sampling error, and the characterisation of this change found the budget
# 12 % under such a sigma at sf, -40 C and 1.98 V. At 200 samples there the
# sigma was 1.643 mV against a budget of 1.59 mV, so the gap was the samples'.
# The budget at the design point is held here against 100 samples.

# The 100 samples are 100 instances of the shifted follower in one deck,
# each with its own reference and shift source. The kit draws a threshold
# shift for every device instance, so the instances are independent
# samples, and the models load once rather than 100 times.
proc sample_deck {netlist condition count} {
    set lines [list "* input offset of $count followers, one mismatch sample each" \
        ".lib \"[::munvik::tables::library]\" [dict get $condition process]_mm" \
        ".temp [dict get $condition temperature]" \
        ".param vdd=[dict get $condition vdd]" \
        ".include \"[file normalize $netlist]\"" \
        ".include \"[file join $::root benches levels.inc]\"" "" \
        "Vsupply vdd 0 {vdd}" "Vinp inp 0 {vin_cm}"]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines \
            "Xdut$index vdd 0 inp inn$index out$index ibias$index folded_cascode" \
            "Iref$index vdd ibias$index {iref}" \
            "Vshift$index out$index inn$index {vshift}"
    }
    lappend lines "" .control "set num_threads=1" op
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "let vos_mv = (v(out$index) - v(inp) - v(out$index, inn$index)) * 1e3" \
            "print vos_mv"
    }
    lappend lines .endc .end
    join $lines \n
}

test characterise-offset-budget {the sizing's offset budget at tt, 27 C and 1.8 V lies within 10 % of a 100-sample Monte Carlo} -body {
    set targets [::munvik::size::load_targets [file join $root design folded_cascode targets.tcl]]
    set levels  [::munvik::size::load_levels [file join $root benches levels.inc]]
    set sizing  [::munvik::cells::load_sizing [file join $root design folded_cascode sizing.tcl]]
    set design  [::munvik::size::design_condition $targets]
    set budget  [dict get [::munvik::size::offset_budget \
        [::munvik::size::operating $sizing $levels $design]] total]

    set run [dict create name budget folder [file join $work budget] \
                 text [sample_deck $netlist $design 100] seed 1]
    ::munvik::ngspice::run $run
    set log [read_text [file join [dict get $run folder] $::munvik::ngspice::log]]
    set offsets [::munvik::ngspice::printed $log vos_mv]
    set sigma [expr {[::munvik::characterise::sigma $offsets] / 1e3}]
    list [llength $offsets] [expr {abs($budget / $sigma - 1) <= 0.10 ? "within" :
                                   "budget $budget V against sigma $sigma V"}]
} -result {100 within}

cleanupTests
