# ==============================================================================
#  extracted.test   Schematic netlists held against their extracted layouts
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
source [file join $root tests support spice.tcl]
cd $root

set cases       [file join $root tests cases extracted]
set work        [file join $root build tests extracted]
set schematics  [file join $root build netlist]
set config      [file join signoff folded_cascode.toml]
set sizing      [file join $root tests cases provisional_sizing.tcl]
set tolerance   0.02
file mkdir $work

# Limits of the extracted layout against its schematic
set limits [dict create \
    sides       0.001 \
    ratio       0.005 \
    wiring      40e-15 \
    folds       0.02 \
    inputs      0.005]

# Port voltages and probed sources of each cell. The pair draws about 100 uA
# a side at 0.63 V from gate to source, near its design current. The sinks
# draw about 260 uA each, with the reference drain held at their drain voltage.
set benches [dict create \
    input_pair   {biases {inp 0.42  inn 0.42  fold_p 0.3  fold_n 0.3
                          tail 1.05  vss 0}
                  probes {fold_p fold_n tail}
                  loads  {inp inn fold_p fold_n}} \
    sink_mirror  {biases {fold_p 0.5  fold_n 0.5  vbn 0.65  reference 0.5
                          vss 0}
                  probes {fold_p fold_n reference}
                  loads  {fold_p fold_n}}]

# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------

proc case_path {name} {
    file join $::cases $name
}

proc table_of {name} {
    ::spice::finger_table [::spice::parse [case_path $name.spice]]
}

proc schematic_netlist {cell} {
    file join $::schematics $cell.spice
}

# Extracts every cell once into the test's own folder, so that the shared
# build/extracted is left to the sign-off run.
proc extraction {} {
    global extraction
    if {![info exists extraction]} {
        set folder [file join $::work layout]
        file delete -force $folder
        set command [list signoff extract $::config {*}[dict keys $::benches] \
                         --out [file join $::work signoff] --to $folder]
        if {[auto_execok signoff] eq ""} {
            set extraction [list error "signoff is not on PATH"]
        } elseif {[catch {exec {*}$command < /dev/null 2>@1} output]} {
            set extraction [list error "signoff extract failed: $output"]
        } else {
            set extraction [list ok $folder]
        }
    }
    lassign $extraction state value
    if {$state ne "ok"} {
        error $value
    }
    return $value
}

proc extracted_netlist {cell} {
    file join [extraction] $cell.spice
}

proc ports_of {cell} {
    global sizing_dict
    if {![info exists sizing_dict]} {
        set sizing_dict [::munvik::cells::load_sizing $::sizing]
    }
    dict get [::munvik::cells::describe $sizing_dict $cell] ports
}

# ------------------------------------------------------------------------------
#  Operating points
# ------------------------------------------------------------------------------

# Decks of one cell: the schematic, the extracted layout and the schematic
# rewritten in the multi-finger form, each in both ngspice modes.
proc cell_runs {cell schematic extracted} {
    set bench [dict get $::benches $cell]
    set ports [ports_of $cell]
    foreach path [list $schematic $extracted] {
        set found [dict get [::spice::parse $path] ports]
        if {$found ne $ports} {
            error "netlist $path has ports {$found}, the cell {$ports}"
        }
    }
    set bodies [dict create \
        schematic     [::spice::subckt_text $schematic] \
        extracted     [::spice::subckt_text $extracted] \
        multi_finger  [::spice::multi_finger $schematic]]

    set runs {}
    foreach form {schematic extracted} {
        foreach port [dict get $bench loads] {
            set text [::spice::capacitance_deck "$cell $form load on $port" \
                          [dict get $bodies $form] $cell $ports \
                          [dict get $bench biases] $port]
            lappend runs [dict create \
                key     [list $cell $form load $port] \
                folder  [file join $::work ac $cell $form.$port] \
                mode    kit \
                printed [dict create $port c_$port] \
                text    $text]
        }
    }
    dict for {form body} $bodies {
        foreach mode {kit plain} {
            set text [::spice::deck "$cell $form in the $mode mode" $body \
                          $cell $ports [dict get $bench biases] \
                          [dict get $bench probes]]
            lappend runs [dict create \
                key     [list $cell $form $mode] \
                folder  [file join $::work op $cell $form.$mode] \
                mode    $mode \
                probes  [dict get $bench probes] \
                text    $text]
        }
    }
    return $runs
}

# Runs every deck of every cell side by side, once. A cell whose decks
# cannot be written keeps the reason for each of its figures.
proc operating_points {} {
    global points
    set points [dict create]
    set runs {}
    dict for {cell bench} $::benches {
        if {[catch {cell_runs $cell [schematic_netlist $cell] \
                        [extracted_netlist $cell]} outcome]} {
            foreach form {schematic extracted multi_finger} {
                foreach mode {kit plain} {
                    dict set points [list $cell $form $mode] \
                        [list error "$cell: $outcome"]
                }
                foreach port [dict get $bench loads] {
                    dict set points [list $cell $form load $port] \
                        [list error "$cell: $outcome"]
                }
            }
        } else {
            lappend runs {*}$outcome
        }
    }
    set results [::spice::run_all $runs]
    foreach run $runs {
        dict set points [dict get $run key] \
            [dict get $results [dict get $run folder]]
    }
}

proc currents {cell form mode} {
    global points
    if {![info exists points]} {
        operating_points
    }
    lassign [dict get $points [list $cell $form $mode]] state value
    if {$state ne "ok"} {
        error $value
    }
    return $value
}

# Capacitance of one port at 1 MHz, every other port held
proc load {cell form port} {
    global points
    if {![info exists points]} {
        operating_points
    }
    lassign [dict get $points [list $cell $form load $port]] state value
    if {$state ne "ok"} {
        error $value
    }
    return [dict get $value $port]
}

proc microamps {value} {
    format %.4f [expr {$value * 1e6}]
}

# Relative difference of one probe between the schematic and another form
proc apart {cell form mode probe} {
    set drawn [dict get [currents $cell schematic $mode] $probe]
    set other [dict get [currents $cell $form $mode] $probe]
    set difference [::spice::difference $drawn $other]
    puts [format "%-11s %-5s %-12s i(v%s)%*s schematic %12s uA  %s %12s uA \
                  %7.3f %%" $cell $mode $form $probe \
              [expr {8 - [string length $probe]}] "" [microamps $drawn] \
              $form [microamps $other] [expr {100 * $difference}]]
    return $difference
}

proc worst_of {differences} {
    if {![llength $differences]} {
        error "no differences to judge"
    }
    set worst [lindex $differences 0]
    foreach difference $differences {
        if {$difference > $worst} {
            set worst $difference
        }
    }
    return $worst
}

proc worst {cell form mode} {
    worst_of [lmap probe [dict get $::benches $cell probes] {
        apart $cell $form $mode $probe
    }]
}

proc verdict {difference} {
    if {$difference <= $::tolerance} {
        return agree
    }
    format "%.3f %% apart" [expr {100 * $difference}]
}

# Relative gap of two like figures, against the smaller one
proc spread {first second} {
    set least [expr {min(abs($first), abs($second))}]
    if {$least <= 0} {
        error "figures $first and $second cannot be compared"
    }
    expr {abs($first - $second) / $least}
}

# Judges a figure against the named limit: 'within' or the figure past it.
proc judge {name figure} {
    set limit [dict get $::limits $name]
    if {$figure <= $limit} {
        return within
    }
    format "%.4g past %.4g" $figure $limit
}

proc femtofarads {value} {
    format %.2f [expr {$value * 1e15}]
}

# Runs one deck of tests/cases/extracted and returns its currents.
proc run_case {name mode probes} {
    set folder [file join $::work cases [file rootname $name].$mode]
    set channel [open [case_path $name] r]
    set text [read $channel]
    close $channel
    set results [::spice::run_all [list [dict create folder $folder \
        mode $mode probes $probes text $text]]]
    lassign [dict get $results $folder] state value
    if {$state ne "ok"} {
        error $value
    }
    return $value
}

# ------------------------------------------------------------------------------
#  Reader
# ------------------------------------------------------------------------------

test extracted-read-kit-form {the kit symbol's form counts m times nf fingers} -body {
    table_of kit_form
} -result [dict create \
    {pfet_01v8 5 0.15 {fold_p tail} inp tail}   4 \
    {pfet_01v8 5 0.15 {fold_n tail} inn tail}   4 \
    {pfet_01v8 5 0.15 {tail tail} tail tail}    2]

test extracted-read-magic-form {Magic's fingers count alike in both orientations} -body {
    ::spice::compare_tables [table_of kit_form] [table_of magic_form]
} -result {}

test extracted-read-parasitics {Magic's wiring capacitors are read and not counted} -body {
    set netlist [::spice::parse [case_path magic_form.spice]]
    list [dict get $netlist name] [dict get $netlist ports] \
        [llength [dict get $netlist devices]] [dict get $netlist parasitics]
} -result {pair {inp inn fold_p fold_n tail vss} 10 2}

test extracted-read-rc-form {pieces of a net count as the net, resistors kept} -body {
    set netlist [::spice::parse [case_path rc_form.spice]]
    list [::spice::compare_tables [table_of kit_form] \
              [::spice::finger_table $netlist]] \
        [dict get $netlist parasitics]
} -result {{} 6}

test extracted-read-rc-text {the RC deck keeps every resistor} -body {
    llength [regexp -all -inline -line {^Rw\d+ } \
                 [::spice::subckt_text [case_path rc_form.spice]]]
} -result 4

test extracted-net-of {a piece maps to its net and a plain net to itself} -body {
    lmap node {fold_p__label2xt3 fold_p tail__label4xn1 __lonely} {
        ::spice::net_of $node
    }
} -result {fold_p fold_p tail __lonely}

test extracted-read-short {one finger short in the layout is found} -body {
    ::spice::compare_tables [table_of kit_form] [table_of short_finger]
} -result [list "pfet_01v8 w=5 l=0.15 drain/source fold_n/tail gate inn body\
                 tail: schematic 4, extracted 3"]

test extracted-read-short-reversed {one finger short in the schematic is found} -body {
    ::spice::compare_tables [table_of short_finger] [table_of kit_form]
} -result [list "pfet_01v8 w=5 l=0.15 drain/source fold_n/tail gate inn body\
                 tail: schematic 3, extracted 4"]

test extracted-read-over {one finger over in the layout is found} -body {
    ::spice::compare_tables [table_of kit_form] [table_of extra_finger]
} -result [list "pfet_01v8 w=5 l=0.15 drain/source fold_p/tail gate inp body\
                 tail: schematic 4, extracted 5"]

test extracted-read-moved {a finger on the wrong gate is found on both nets} -body {
    ::spice::compare_tables [table_of kit_form] [table_of moved_finger]
} -result [list \
    "pfet_01v8 w=5 l=0.15 drain/source fold_n/tail gate inn body tail:\
     schematic 4, extracted 3" \
    "pfet_01v8 w=5 l=0.15 drain/source fold_n/tail gate inp body tail:\
     schematic 0, extracted 1"]

test extracted-read-three-terminals {a device line with three terminals fails} -body {
    ::spice::parse [case_path three_terminals.spice]
} -returnCodes error -match glob \
  -result {*line 11 is not parsed as a kit transistor with four terminals: X5 *}

test extracted-read-nokit {a device of an unknown model fails} -body {
    ::spice::parse [case_path nokit_model.spice]
} -returnCodes error -match glob \
  -result {*line 11 is not parsed as a kit transistor*nokit__pfet_01v8*}

test extracted-read-bare-mosfet {a MOSFET card fails} -body {
    ::spice::parse [case_path bare_mosfet.spice]
} -returnCodes error -match glob -result {*line 11 is not parsed: M5 *}

test extracted-read-no-ends {a netlist cut off before .ends fails} -body {
    ::spice::parse [case_path no_ends.spice]
} -returnCodes error -match glob -result {*no_ends.spice has no .ends}

test extracted-read-missing {a missing netlist fails} -body {
    ::spice::parse [case_path absent.spice]
} -returnCodes error -match glob -result {netlist *absent.spice cannot be read}

test extracted-read-mult {mult apart from m fails} -body {
    table_of mult_apart
} -returnCodes error -result {device XMpair_p on line 6 has mult=4 but m=1}

test extracted-read-expression {a width given as an expression fails} -body {
    table_of width_expression
} -returnCodes error -match glob -result {device XMpair_p on line 6 w '*' is not a number}

test extracted-read-multi-finger {the multi-finger form keeps the total width} -body {
    set path [file join $::work multi_finger.spice]
    set channel [open $path w]
    puts $channel [::spice::multi_finger [case_path kit_form.spice]]
    close $channel
    set netlist [::spice::parse $path]
    set rows {}
    foreach device [dict get $netlist devices] {
        set parameters [dict get $device parameters]
        lappend rows [list [dict get $parameters w] [dict get $parameters nf] \
                          [dict get $parameters m] [dict get $parameters mult]]
    }
    list $rows [::spice::compare_tables [table_of kit_form] \
                    [::spice::finger_table $netlist]]
} -result {{{20 4 1 1} {20 4 1 1} {10 2 1 1}} {}}

# ------------------------------------------------------------------------------
#  Comparison limit
# ------------------------------------------------------------------------------

test extracted-limit-under {1.99 % over the schematic agrees} -body {
    verdict [::spice::difference 100e-6 101.99e-6]
} -result agree

test extracted-limit-over {2.01 % over the schematic fails} -body {
    verdict [::spice::difference 100e-6 102.01e-6]
} -result {2.010 % apart}

test extracted-limit-under-below {1.99 % under the schematic agrees} -body {
    verdict [::spice::difference 100e-6 98.01e-6]
} -result agree

test extracted-limit-over-below {2.01 % under the schematic fails} -body {
    verdict [::spice::difference 100e-6 97.99e-6]
} -result {2.010 % apart}

test extracted-limit-negative {a sunk current 2.01 % larger fails} -body {
    verdict [::spice::difference -100e-6 -102.01e-6]
} -result {2.010 % apart}

test extracted-limit-zero {a schematic current of zero cannot be compared} -body {
    ::spice::difference 0 1e-6
} -returnCodes error -result {reference current 0 A is below 1e-9 A}

test extracted-worst-rising {the larger of two differences is the worst} -body {
    worst_of {0.011 0.019}
} -result 0.019

test extracted-worst-falling {the larger comes first as well} -body {
    worst_of {0.019 0.011}
} -result 0.019

test extracted-worst-none {no differences cannot be judged} -body {
    worst_of {}
} -returnCodes error -result {no differences to judge}

test extracted-spread-order {a spread is the same in both orders} -body {
    list [spread 100.0 101.0] [spread 101.0 100.0]
} -result {0.01 0.01}

test extracted-spread-zero {a spread against zero cannot be judged} -body {
    spread 0 1e-15
} -returnCodes error -result {figures 0 and 1e-15 cannot be compared}

test extracted-limit-sides {pair sides 0.1 % apart pass and 0.11 % fail} -body {
    list [judge sides [spread 100.0 100.1]] [judge sides [spread 100.0 100.11]]
} -result {within {0.0011 past 0.001}}

test extracted-limit-ratio {a ratio 0.5 % off passes and 0.51 % fails} -body {
    list [judge ratio [spread 15.0 15.075]] [judge ratio [spread 15.0 15.0765]]
} -result {within {0.0051 past 0.005}}

test extracted-limit-wiring {40 fF of wiring passes and 40.1 fF fails} -body {
    list [judge wiring 40e-15] [judge wiring 40.1e-15]
} -result {within {4.01e-14 past 4e-14}}

test extracted-limit-folds {folding nodes 2 % apart pass and 2.01 % fail} -body {
    list [judge folds [spread 100.0 102.0]] [judge folds [spread 100.0 102.01]]
} -result {within {0.0201 past 0.02}}

test extracted-limit-inputs {inputs 0.5 % apart pass and 0.51 % fail} -body {
    list [judge inputs [spread 200.0 201.0]] [judge inputs [spread 201.02 200.0]]
} -result {within {0.0051 past 0.005}}

# ------------------------------------------------------------------------------
#  ngspice runs
# ------------------------------------------------------------------------------

test extracted-run-value {a divider's current is read in the plain mode} -body {
    expr {[dict get [run_case divider.cir plain {in}] in] == -5e-4}
} -result 1

test extracted-run-kit-mode {a divider's current is read in the kit mode} -body {
    expr {[dict get [run_case divider.cir kit {in}] in] == -5e-4}
} -result 1

# 1 pF to the held port b and 0.5 pF to ground give 1.5 pF on port a. A
# swapped sign or a lost 2 pi would be far off.
test extracted-run-capacitance {the AC deck reads 1.5 pF on a known load} -body {
    set text [::spice::capacitance_deck "known load" \
                  [::spice::subckt_text [case_path capacitors.spice]] pads \
                  {a b} {a 0.3 b 0.6} a]
    set folder [file join $::work cases capacitors]
    set results [::spice::run_all [list [dict create folder $folder \
        mode kit printed {a c_a} text $text]]]
    lassign [dict get $results $folder] state value
    if {$state ne "ok"} {
        error $value
    }
    format %.4f [expr {[dict get $value a] * 1e12}]
} -result 1.5000

test extracted-run-capacitance-port {a driven port that is not a port fails} -body {
    ::spice::capacitance_deck "known load" \
        [::spice::subckt_text [case_path capacitors.spice]] pads {a b} \
        {a 0.3 b 0.6} c
} -returnCodes error -result {deck known load drives c, which is not a port}

test extracted-run-error {a deck that ngspice rejects fails} -body {
    run_case nokit_deck.cir plain {in}
} -returnCodes error -match glob -result {*failed, log */deck.log: *could not find a valid modelname*}

test extracted-run-silent {a deck that prints no value fails} -body {
    run_case silent.cir plain {in}
} -returnCodes error -match glob -result {*i(vin) is printed 0 times, not once*}

test extracted-run-no-program {a missing ngspice fails} -setup {
    set saved $::munvik::ngspice::program
    set ::munvik::ngspice::program nokit_ngspice
} -body {
    run_case divider.cir plain {in}
} -cleanup {
    set ::munvik::ngspice::program $saved
} -returnCodes error -match glob -result {*nokit_ngspice*}

test extracted-run-missing-netlist {a cell without a schematic netlist fails} -body {
    cell_runs input_pair [file join $::work absent input_pair.spice] \
        [case_path magic_form.spice]
} -returnCodes error -match glob -result {netlist *absent/input_pair.spice cannot be read}

# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------
# Each extracted finger is its own w=5 device, so the schematic must draw the
# same fingers on the same nets and draw the same currents from each port.

foreach cell [dict keys $benches] {
    test extracted-$cell-ports "the $cell netlists carry the cell's ports" -body {
        list [dict get [::spice::parse [schematic_netlist $cell]] ports] \
            [dict get [::spice::parse [extracted_netlist $cell]] ports]
    } -result [list [ports_of $cell] [ports_of $cell]]

    test extracted-$cell-fingers "the $cell layout holds the schematic's fingers" -body {
        set drawn [::spice::finger_table [::spice::parse [schematic_netlist $cell]]]
        set found [::spice::finger_table [::spice::parse [extracted_netlist $cell]]]
        dict for {key count} $drawn {
            puts [format "%-11s %-60s schematic %3d" $cell \
                      [::spice::describe_key $key] $count]
        }
        ::spice::compare_tables $drawn $found
    } -result {}

    foreach mode {kit plain} {
        foreach probe [dict get $benches $cell probes] {
            test extracted-$cell-$mode-$probe \
                "the $cell layout draws the schematic's $probe current\
                 in the $mode mode" -body {
                verdict [apart $cell extracted $mode $probe]
            } -result agree
        }
    }

    # Wiring on the folding nodes and inputs, from an AC run at 1 MHz
    foreach port [dict get $benches $cell loads] {
        if {$port ni {fold_p fold_n}} {
            continue
        }
        test extracted-$cell-wiring-$port \
            "the $cell wiring adds at most 40 fF to $port" -body {
            set drawn [load $cell schematic $port]
            set found [load $cell extracted $port]
            puts [format "%-11s C(%s) schematic %8s fF  extracted %8s fF \
                          wiring %7s fF" $cell $port [femtofarads $drawn] \
                      [femtofarads $found] [femtofarads [expr {$found - $drawn}]]]
            judge wiring [expr {$found - $drawn}]
        } -result within
    }

    test extracted-$cell-folds "the $cell folding nodes carry like loads" -body {
        set figure [spread [load $cell extracted fold_p] \
                        [load $cell extracted fold_n]]
        puts [format "%-11s C(fold_p) and C(fold_n) %.3f %% apart" $cell \
                  [expr {100 * $figure}]]
        judge folds $figure
    } -result within

    # The same comparison must tell the multi-finger form apart where the
    # models treat it differently. The kit-mode figure is printed beside it.
    test extracted-$cell-multi-finger \
        "the $cell multi-finger form is told apart in the plain mode" -body {
        if {[catch {worst $cell multi_finger kit} kit]} {
            puts "$cell kit   multi_finger has no figure: $kit"
        } else {
            puts [format "%-11s kit   multi_finger worst %.3f %%" $cell \
                      [expr {100 * $kit}]]
        }
        set plain [worst $cell multi_finger plain]
        puts [format "%-11s plain multi_finger worst %.3f %%" $cell \
                  [expr {100 * $plain}]]
        if {$plain > $::tolerance} {
            return "told apart"
        }
        format "only %.3f %% apart" [expr {100 * $plain}]
    } -result {told apart}
}

# ------------------------------------------------------------------------------
#  Matching after extraction
# ------------------------------------------------------------------------------

test extracted-input_pair-inputs {the pair inputs carry like loads} -body {
    foreach port {inp inn} {
        puts [format "input_pair  C(%s) schematic %8s fF  extracted %8s fF" \
                  $port [femtofarads [load input_pair schematic $port]] \
                  [femtofarads [load input_pair extracted $port]]]
    }
    set figure [spread [load input_pair extracted inp] \
                    [load input_pair extracted inn]]
    puts [format "input_pair  C(inp) and C(inn) %.4f %% apart" \
              [expr {100 * $figure}]]
    judge inputs $figure
} -result within

test extracted-input_pair-sides {the pair sides draw like currents} -body {
    set currents [currents input_pair extracted kit]
    set figure [spread [dict get $currents fold_p] [dict get $currents fold_n]]
    puts [format "input_pair  sides %.4f %% apart" [expr {100 * $figure}]]
    judge sides $figure
} -result within

test extracted-sink_mirror-sides {the two sinks draw like currents} -body {
    set currents [currents sink_mirror extracted kit]
    set figure [spread [dict get $currents fold_p] [dict get $currents fold_n]]
    puts [format "sink_mirror sinks %.4f %% apart" [expr {100 * $figure}]]
    judge sides $figure
} -result within

foreach sink {fold_p fold_n} {
    test extracted-sink_mirror-ratio-$sink \
        "the $sink sink keeps its ratio to the reference" -body {
        set ratios {}
        foreach form {schematic extracted} {
            set currents [currents sink_mirror $form kit]
            lappend ratios [expr {[dict get $currents $sink]
                                  / [dict get $currents reference]}]
        }
        puts [format "sink_mirror %s to reference schematic %.4f \
                      extracted %.4f" $sink {*}$ratios]
        judge ratio [spread {*}$ratios]
    } -result within
}

cleanupTests
