# ==============================================================================
#  size.test   Folded-cascode sizing from the specification
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require munvik
cd $root

set cases [file join $root tests cases size]
set work  [file join $root build tests size]
set built $::munvik::tables::folder
file delete -force $work
file mkdir [file join $work cases]

set locked    signoff/folded_cascode.limits.toml
set committed design/folded_cascode

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc failure_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc occurrences {text part} {
    set count 0
    set start 0
    while {[set found [string first $part $text $start]] >= 0} {
        incr count
        set start [expr {$found + [string length $part]}]
    }
    return $count
}

# A copy of a case file with each old text, found exactly once, replaced
proc variant {base name changes} {
    set text [read_text [file join $::cases $base]]
    foreach {old new} $changes {
        set count [occurrences $text $old]
        if {$count != 1} {
            error "case $base holds '$old' $count times, not once"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::work cases $name[file extension $base]]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A figure within its tolerance reads "ok", else the figure is given
proc within {name value expected tolerance} {
    set apart [expr {abs($value - $expected) / abs($expected)}]
    if {$apart <= $tolerance} {
        return ok
    }
    format "%s %.6g is %.2f %% from %.6g" $name $value [expr {100 * $apart}] \
        $expected
}

proc use {folder} {
    set ::munvik::tables::folder $folder
    ::munvik::mismatch::forget
    ::munvik::noise::forget
}

# Swaps a proc of the sizing for a stand-in until restored
proc stand_in {name arguments body} {
    rename ::munvik::size::$name ::munvik::size::$name.saved
    namespace eval ::munvik::size [list proc $name $arguments $body]
}

proc restore {args} {
    foreach name $args {
        if {[llength [info commands ::munvik::size::$name.saved]]} {
            rename ::munvik::size::$name {}
            rename ::munvik::size::$name.saved ::munvik::size::$name
        }
    }
}

# A prediction entry whose figures all clear the small limits, with the
# given figures changed
proc entry {name {changes {}}} {
    set figures [dict create dc_gain 60 gbw 60 phase_margin 70 \
        supply_current 700 slew 40 offset_sigma 2 output_swing 1.2 \
        input_noise 10 window 0.2 diode_margin 0.2]
    dict create condition [dict create name $name] \
        figures [dict merge $figures $changes]
}

proc small_limits {} {
    ::munvik::size::load_limits [file join $::cases limits.toml]
}

proc small_targets {} {
    ::munvik::size::load_targets [file join $::cases targets.tcl]
}

proc small_levels {} {
    ::munvik::size::load_levels [file join $::cases levels.inc]
}

proc candidate {ratio supply shortfall} {
    dict create ratio $ratio supply $supply shortfall $shortfall
}

# The committed sizing and its operating point at the design point
proc design_inputs {} {
    global design_inputs
    if {![info exists design_inputs]} {
        set targets [::munvik::size::load_targets $::munvik::size::targets_file]
        set levels  [::munvik::size::load_levels $::munvik::size::levels_file]
        set sizing  [::munvik::cells::load_sizing \
                         [file join $::committed sizing.tcl]]
        set op [::munvik::size::operating $sizing $levels \
                    [::munvik::size::design_condition $targets]]
        set design_inputs [dict create targets $targets levels $levels \
                               sizing $sizing op $op]
    }
    return $design_inputs
}

# Figures of a sizing at one condition of the locked limits file
proc predicted {sizing name} {
    set limits [::munvik::size::load_limits $::locked]
    foreach condition [dict get $limits conditions] {
        if {[dict get $condition name] eq $name} {
            set inputs [design_inputs]
            set levels [dict get $inputs levels]
            set op [::munvik::size::operating $sizing $levels $condition]
            return [::munvik::size::figures $op $sizing $levels \
                        [dict get $inputs targets]]
        }
    }
    error "the locked limits file holds no condition $name"
}

# Sum of the output node's capacitances, as the test works it out
proc output_load {op targets levels} {
    set devices [dict get $op devices]
    expr {[dict get $levels cload]
          + [dict get $devices ncas_n cdb] + [dict get $devices ncas_n cgd]
          + [dict get $devices pcas_n cdb] + [dict get $devices pcas_n cgd]
          + [dict get $devices pair_n cgg] + [dict get $targets wiring_f out]}
}

proc command_run {args} {
    set errors [file join $::work stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin munvik] \
                    {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
    }
    list $status [read_text $errors]
}

# The one run of the size command
proc rebuilt {} {
    global rebuilt
    if {![info exists rebuilt]} {
        set folder [file join $::work out]
        set rebuilt [concat [command_run size --out $folder] [list $folder]]
    }
    return $rebuilt
}

# Lines of one numbered section of a sizing report
proc section {text number} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^## (\d+)\. } $line -> found]} {
            set inside [expr {$found == $number}]
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    return $lines
}

# Table rows of a section, each a list of its cells
proc table_rows {lines} {
    set rows {}
    foreach line [lrange [lsearch -all -inline -glob $lines |*] 2 end] {
        lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    }
    return $rows
}

set usage "usage: munvik size --out DIR ?--limits FILE? ?--targets FILE?\
           ?--levels FILE?"

# ------------------------------------------------------------------------------
#  Limits file
# ------------------------------------------------------------------------------

test size-limits-locked {the locked limits file gives 5 processes by 3\
        temperatures by 2 supplies} -body {
    set conditions [dict get [::munvik::size::load_limits $locked] conditions]
    set names [lmap condition $conditions {dict get $condition name}]
    set counts [lmap key {process temperature vdd} {
        llength [lsort -unique [lmap condition $conditions {dict get $condition $key}]]
    }]
    set cold [lindex $conditions [lsearch -exact $names ss_m40_1v62]]
    set hot  [lindex $conditions [lsearch -exact $names ff_125_1v98]]
    list [llength $conditions] [llength [lsort -unique $names]] $counts \
        [dict get $cold process] [dict get $cold temperature] [dict get $cold vdd] \
        [dict get $hot process] [dict get $hot temperature] [dict get $hot vdd]
} -result {30 30 {5 3 2} ss -40 1.62 ff 125 1.98}

test size-limits-small {two corners by two temperatures by two supplies, in\
        order} -body {
    lmap condition [dict get [small_limits] conditions] {
        list [dict get $condition name] [dict get $condition corner] \
            [dict get $condition vdd]
    }
} -result {{tt_27_1v62 tt_27 1.62} {tt_27_1v98 tt_27 1.98}\
    {tt_125_1v62 tt_125 1.62} {tt_125_1v98 tt_125 1.98}\
    {ss_27_1v62 ss_27 1.62} {ss_27_1v98 ss_27 1.98}\
    {ss_125_1v62 ss_125 1.62} {ss_125_1v98 ss_125 1.98}}

test size-limits-missing {a missing limits file fails naming it} -body {
    failure_of {::munvik::size::load_limits [file join $work absent.toml]}
} -result "limits file [file join $work absent.toml] cannot be read"

test size-limits-garbled {a limits file that is not TOML fails naming it} -body {
    set path [variant limits.toml garbled {{name    = "gbw"} {name    = "gbw}}]
    failure_of {::munvik::size::load_limits $path}
} -match glob -result "limits file [file join $work cases garbled.toml] does\
    not parse: *"

test size-limits-no-row {a limits file without the gbw row fails} -body {
    set path [variant limits.toml no_gbw {{name    = "gbw"} {name    = "gbw_typical"}}]
    failure_of {::munvik::size::load_limits $path}
} -result "limits file [file join $work cases no_gbw.toml] has no \[\[spec\]\]\
    row gbw"

test size-limits-both-bounds {a row with both min and max fails} -body {
    set path [variant limits.toml both_bounds [list \
        "min     = 50\nunit    = \"MHz\"" "min     = 50\nmax     = 90\nunit    = \"MHz\""]]
    failure_of {::munvik::size::load_limits $path}
} -result "limits file [file join $work cases both_bounds.toml]: spec gbw\
    needs exactly one of min and max"

test size-limits-no-bound {a row with neither min nor max fails} -body {
    set path [variant limits.toml no_bound [list \
        "min     = 50\nunit    = \"MHz\"" "unit    = \"MHz\""]]
    failure_of {::munvik::size::load_limits $path}
} -result "limits file [file join $work cases no_bound.toml]: spec gbw\
    needs exactly one of min and max"

test size-limits-temperature-grid {a binding row on its own temperatures\
        fails} -body {
    set path [variant limits.toml temperature_grid [list \
        "unit    = \"MHz\"\nat      = \{temp = \[27, 125\]" \
        "unit    = \"MHz\"\nat      = \{temp = \[-40, 27\]"]]
    failure_of {::munvik::size::load_limits $path}
} -result "limits file [file join $work cases temperature_grid.toml]: spec gbw\
    is held at {-40 27} {1.62 1.98} where the other binding rows are held at\
    {27 125} {1.62 1.98}"

test size-limits-supply-grid {a binding row on its own supplies fails} -body {
    set path [variant limits.toml supply_grid [list \
        "unit    = \"V/us\"\nat      = {temp = \[27, 125\], vdd = \[1.62, 1.98\]}" \
        "unit    = \"V/us\"\nat      = {temp = \[27, 125\], vdd = \[1.8\]}"]]
    failure_of {::munvik::size::load_limits $path}
} -result "limits file [file join $work cases supply_grid.toml]: spec slew\
    is held at {27 125} 1.8 where the other binding rows are held at\
    {27 125} {1.62 1.98}"

test size-limits-grid-numbers {grids agree as numbers, not as text} -body {
    set path [variant limits.toml grid_numbers [list \
        "unit    = \"V/us\"\nat      = {temp = \[27, 125\], vdd = \[1.62, 1.98\]}" \
        "unit    = \"V/us\"\nat      = {temp = \[27.0, 125\], vdd = \[1.62, 1.980\]}"]]
    llength [dict get [::munvik::size::load_limits $path] conditions]
} -result 8

test size-limits-no-process {a corner without a process fails} -body {
    set path [variant limits.toml no_process [list "process = \"ss\"\n" ""]]
    failure_of {::munvik::size::load_limits $path}
} -result "limits file [file join $work cases no_process.toml] holds a\
    \[\[corner\]\] without a process"

# ------------------------------------------------------------------------------
#  Levels file
# ------------------------------------------------------------------------------

test size-levels-read {the levels and their step read with SPICE suffixes} -body {
    set levels [small_levels]
    list [dict get $levels vin_cm] [dict get $levels vout] \
        [within iref [dict get $levels iref] 10e-6 1e-12] \
        [within cload [dict get $levels cload] 5e-12 1e-12] \
        [within step [dict get $levels step] 0.4 1e-12]
} -result {0.42 0.9 ok ok ok}

test size-levels-suffixes {meg, m and f scale as in SPICE, in either case} -body {
    set added [join {
        ".param cload      = 5p"
        ".param mega       = 2MEG"
        ".param milli      = 3M"
        ".param femto      = 2.5f"
        ".param nano       = 4n"
        ".param kilo       = 1.5k"
    } \n]
    set path [variant levels.inc suffixes [list ".param cload      = 5p" $added]]
    set levels [::munvik::size::load_levels $path]
    lmap {name expected} {mega 2e6 milli 3e-3 femto 2.5e-15 nano 4e-9 kilo 1500} {
        within $name [dict get $levels $name] $expected 1e-12
    }
} -result {ok ok ok ok ok}

test size-levels-missing {a missing levels file fails naming it} -body {
    failure_of {::munvik::size::load_levels [file join $work absent.inc]}
} -result "levels file [file join $work absent.inc] cannot be read"

test size-levels-not-param {a line that is not a .param line fails} -body {
    set path [variant levels.inc not_param {".param vshift" "vshift"}]
    failure_of {::munvik::size::load_levels $path}
} -result "levels file [file join $work cases not_param.inc] line 6 is not a\
    '.param NAME = VALUE' line"

test size-levels-not-number {a value that is not a number fails} -body {
    set path [variant levels.inc not_number {"= 0.42" "= 0.4.2"}]
    failure_of {::munvik::size::load_levels $path}
} -result "levels file [file join $work cases not_number.inc] line 5: vin_cm\
    '0.4.2' is not a number"

test size-levels-twice {a name set twice fails} -body {
    set path [variant levels.inc twice [list ".param cload      = 5p" \
        ".param cload      = 5p\n.param iref       = 20u"]]
    failure_of {::munvik::size::load_levels $path}
} -result "levels file [file join $work cases twice.inc] line 12 sets iref a\
    second time"

test size-levels-name-missing {a level that is not set fails} -body {
    set path [variant levels.inc no_cload {".param cload      = 5p" ""}]
    failure_of {::munvik::size::load_levels $path}
} -result "levels file [file join $work cases no_cload.inc] sets no cload"

test size-levels-vout {an output level off vin_cm + vshift fails} -body {
    set path [variant levels.inc vout {"= 0.90" "= 0.95"}]
    failure_of {::munvik::size::load_levels $path}
} -result "levels file [file join $work cases vout.inc]: vout is 0.95 V where\
    the input and shift levels give 0.9 V"

test size-levels-shift-low {a low shift end not 0.2 V under the shift fails} -body {
    set path [variant levels.inc shift_low {"= 0.28" "= 0.30"}]
    failure_of {::munvik::size::load_levels $path}
} -result "levels file [file join $work cases shift_low.inc]: shift_low is 0.3 V\
    where the input and shift levels give 0.28 V"

test size-levels-shift-high {a high shift end not 0.2 V over the shift fails} -body {
    set path [variant levels.inc shift_high {"= 0.68" "= 0.66"}]
    failure_of {::munvik::size::load_levels $path}
} -result "levels file [file join $work cases shift_high.inc]: shift_high is\
    0.66 V where the input and shift levels give 0.68 V"

test size-levels-edge-missing {a levels file without the shift's edge time\
        fails} -body {
    set path [variant levels.inc no_edge {".param shift_edge = 1n" ""}]
    failure_of {::munvik::size::load_levels $path}
} -result "levels file [file join $work cases no_edge.inc] sets no shift_edge"

test size-levels-edge-garbled {an edge time that is not a number fails} -body {
    set path [variant levels.inc edge_garbled {"= 1n" "= 1ns"}]
    failure_of {::munvik::size::load_levels $path}
} -result "levels file [file join $work cases edge_garbled.inc] line 12:\
    shift_edge '1ns' is not a number"

test size-levels-edge-zero {an edge time of zero fails} -body {
    set path [variant levels.inc edge_zero {"= 1n" "= 0"}]
    failure_of {::munvik::size::load_levels $path}
} -result "levels file [file join $work cases edge_zero.inc]: shift_edge '0' is\
    not positive"

# ------------------------------------------------------------------------------
#  Targets file
# ------------------------------------------------------------------------------

test size-targets-read {the targets read with each role's device} -body {
    set targets [small_targets]
    list [dict get $targets roles pair device] [dict get $targets roles sink device] \
        [dict get $targets roles sink length] [dict get $targets headroom_v]
} -result {pfet_01v8 nfet_01v8 1 0.05}

test size-targets-missing {a missing targets file fails naming it} -body {
    failure_of {::munvik::size::load_targets [file join $work absent.tcl]}
} -result "targets file [file join $work absent.tcl] cannot be read"

test size-targets-no-key {a targets file without headroom_v fails} -body {
    set path [variant targets.tcl no_headroom {"dict set targets headroom_v      0.05\n" ""}]
    failure_of {::munvik::size::load_targets $path}
} -result "targets file [file join $work cases no_headroom.tcl] has no headroom_v"

test size-targets-not-number {a margin that is not a number fails} -body {
    set path [variant targets.tcl not_number {"gbw_margin      1.10" "gbw_margin      1.1x"}]
    failure_of {::munvik::size::load_targets $path}
} -result "[file join $work cases not_number.tcl]: gbw_margin '1.1x' is not a\
    number"

test size-targets-length-off-grid {a length that the tables lack fails} -body {
    set path [variant targets.tcl length_off_grid [list "\{length 0.15 " "\{length 0.3 "]]
    failure_of {::munvik::size::load_targets $path}
} -result "targets file [file join $work cases length_off_grid.tcl]: role pair\
    length 0.3 um is not a table length (0.15, 0.18, 0.25, 0.35, 0.5, 0.75,\
    1.0, 1.5, 2.0)"

test size-targets-length-forms {a table length reads as 1 and as 1.0} -body {
    set path [variant targets.tcl length_decimal \
        [list "sink        \{length 1 " "sink        \{length 1.0 "]]
    list [dict get [::munvik::size::load_targets $path] roles sink length] \
        [dict get [small_targets] roles sink length]
} -result {1.0 1}

test size-targets-no-gm-id {a role without its gm/ID fails} -body {
    set path [variant targets.tcl no_gm_id {"{length 0.5   gm_id 11}" "{length 0.5}"}]
    failure_of {::munvik::size::load_targets $path}
} -result "targets file [file join $work cases no_gm_id.tcl]: role tail needs\
    one of gm_id and peak_fraction"

test size-targets-bias-gm-id {a role set by its voltage takes no gm/ID} -body {
    list \
        [failure_of {::munvik::size::load_targets [variant targets.tcl pcas_gm_id \
            {"pcas_bias   {length 2}" "pcas_bias   {length 2  gm_id 10}"}]}] \
        [failure_of {::munvik::size::load_targets [variant targets.tcl ncas_gm_id \
            {"ncas_bias   {length 2}" "ncas_bias   {length 2  gm_id 10}"}]}]
} -result [list \
    "targets file [file join $work cases pcas_gm_id.tcl]: role pcas_bias is set\
     by its bias voltage and takes no gm_id or peak_fraction" \
    "targets file [file join $work cases ncas_gm_id.tcl]: role ncas_bias is set\
     by its bias voltage and takes no gm_id or peak_fraction"]

test size-targets-peak-fraction {a peak fraction above 1 fails} -body {
    set path [variant targets.tcl peak_fraction {"peak_fraction 0.95" "peak_fraction 1.05"}]
    failure_of {::munvik::size::load_targets $path}
} -result "targets file [file join $work cases peak_fraction.tcl]: role pair\
    peak_fraction 1.05 is above 1"

test size-targets-odd-rows {an odd row count fails} -body {
    set path [variant targets.tcl odd_rows {"input_pair   2" "input_pair   3"}]
    failure_of {::munvik::size::load_targets $path}
} -result "targets file [file join $work cases odd_rows.tcl]: rows input_pair\
    '3' is not an even count of at least 2"

# ------------------------------------------------------------------------------
#  Mismatch table
# ------------------------------------------------------------------------------
# The operating point holds only what the offset budget reads. Each device is
# at 1 uA/um, a row of the small tables under tests/cases/size/mismatch:
#   pair_n  pfet 0.15 um  sigma_vgs 8 mV  16 fingers  8/4 = 2 mV   x 2/2 = 2 mV
#   sink_n  nfet 1 um     sigma_vgs 6 mV  36 fingers  6/6 = 1 mV   x 4/2 = 2 mV
#   top_n   pfet 0.25 um  sigma_vgs 4 mV   4 fingers  4/2 = 2 mV   x 1/2 = 1 mV
#   total   sqrt(2^2 + 2^2 + 1^2) = 3 mV

proc offset_op {{pair_length 0.15}} {
    dict create devices [dict create \
        pair_n [dict create model pfet_01v8 length $pair_length id_w 1e-6 \
                    fingers 16 gm 2e-3] \
        sink_n [dict create model nfet_01v8 length 1 id_w 1e-6 fingers 36 gm 4e-3] \
        top_n  [dict create model pfet_01v8 length 0.25 id_w 1e-6 fingers 4 gm 1e-3]]
}

test size-offset-no-table {a missing mismatch table fails naming it} -setup {
    use [file join $work empty]
} -body {
    failure_of {::munvik::size::offset_budget [offset_op]}
} -cleanup {
    use $built
} -result "no mismatch table [file join $work empty pfet_01v8 mismatch.tsv];\
    build it with make tables"

test size-offset-no-length {a device length without table rows fails naming\
        the table} -setup {
    use [file join $cases mismatch]
} -body {
    failure_of {::munvik::size::offset_budget [offset_op 0.3]}
} -cleanup {
    use $built
} -result "[file join $cases mismatch pfet_01v8 mismatch.tsv] has no rows for\
    length 0.3 um; lengths are the grid's 0.15 to 2.0 um (0.15, 0.18, 0.25,\
    0.35, 0.5, 0.75, 1.0, 1.5, 2.0)"

test size-offset-hand {the offset budget adds the groups as worked out} -setup {
    use [file join $cases mismatch]
} -body {
    set budget [::munvik::size::offset_budget [offset_op]]
    lmap {group expected} {pair 2e-3 sinks 2e-3 load 1e-3 total 3e-3} {
        within $group [dict get $budget $group] $expected 1e-9
    }
} -cleanup {
    use $built
} -result {ok ok ok ok}

# ------------------------------------------------------------------------------
#  Margins and misses
# ------------------------------------------------------------------------------
# A margin is (figure - min) / min on a min row and (max - figure) / max on a
# max row:
#   gbw min 50             49.9 gives -0.1 / 50 = -0.002, 50.1 gives +0.002
#   supply_current max 800 800.8 gives -0.8 / 800 = -0.001, 799.2 gives +0.001

test size-margin-min {a figure just under a min row misses by its share} -body {
    set row [dict get [small_limits] rows gbw]
    lmap value {49.9 50.1} {format %.6f [::munvik::size::margin $row $value]}
} -result {-0.002000 0.002000}

test size-margin-max {a figure just over a max row misses by its share} -body {
    set row [dict get [small_limits] rows supply_current]
    lmap value {800.8 799.2} {format %.6f [::munvik::size::margin $row $value]}
} -result {-0.001000 0.001000}

test size-misses-rows {a row just past its limit is listed, just inside not} -body {
    ::munvik::size::misses [list \
        [entry past_min {gbw 49.99}] [entry inside_min {gbw 50.01}] \
        [entry past_max {supply_current 800.5}] \
        [entry inside_max {supply_current 799.5}]] [small_limits] [small_targets]
} -result {{gbw 49.99 against min 50 at past_min}\
    {supply_current 800.5 against max 800 at past_max}}

test size-misses-window {an input window just under the headroom is listed,\
        just over not} -body {
    ::munvik::size::misses [list [entry under {window 0.049}] \
        [entry over {window 0.051}]] [small_limits] [small_targets]
} -result {{input window margin 0.049 V under the headroom of 0.050 V at under}}

# Finding 29 of the design review, the load mirror's diode node
test size-misses-diode {a diode node just under the headroom is listed, just\
        over not} -body {
    ::munvik::size::misses [list [entry under {diode_margin 0.049}] \
        [entry over {diode_margin 0.051}]] [small_limits] [small_targets]
} -result {{diode-node margin 0.049 V under the headroom of 0.050 V at under}}

# ------------------------------------------------------------------------------
#  Picks
# ------------------------------------------------------------------------------

test size-worst-min {the least figure wins a min row in both orders} -body {
    set first  [entry a {gbw 61}]
    set second [entry b {gbw 57}]
    list [::munvik::size::worst [list $first $second] gbw min] \
        [::munvik::size::worst [list $second $first] gbw min]
} -result {{57 b} {57 b}}

test size-worst-max {the greatest figure wins a max row in both orders} -body {
    set first  [entry a {supply_current 710}]
    set second [entry b {supply_current 730}]
    list [::munvik::size::worst [list $first $second] supply_current max] \
        [::munvik::size::worst [list $second $first] supply_current max]
} -result {{730 b} {730 b}}

test size-choose-meets {the least supply among those meeting every goal wins}\
        -body {
    set candidates [list [candidate 0.45 700 0.98] [candidate 0.55 650 0.99] \
                        [candidate 0.65 600 1.02]]
    list [dict get [::munvik::size::choose $candidates] ratio] \
        [dict get [::munvik::size::choose [lreverse $candidates]] ratio]
} -result {0.55 0.55}

test size-choose-shortfall {with no candidate meeting its goals the least\
        shortfall wins} -body {
    set candidates [list [candidate 0.45 700 1.2] [candidate 0.55 750 1.1]]
    list [dict get [::munvik::size::choose $candidates] ratio] \
        [dict get [::munvik::size::choose [lreverse $candidates]] ratio]
} -result {0.55 0.55}

test size-choose-tie {of equal candidates the first in the list wins}\
        -body {
    set missing [list [candidate 0.45 700 1.1] [candidate 0.55 750 1.1]]
    set meeting [list [candidate 0.45 700 0.9] [candidate 0.55 700 0.95]]
    lmap candidates [list $missing [lreverse $missing] $meeting \
                         [lreverse $meeting]] {
        dict get [::munvik::size::choose $candidates] ratio
    }
} -result {0.45 0.55 0.45 0.55}

# The stand-in predicts, on its first call, GBWs of 110 and 27.5 MHz at two
# conditions and 55 MHz at both after that, with slew far above its goal. The
# goal is 50 x 1.1 = 55 MHz, so the least GBW asks for twice the pair current
# of the first pass and the greatest for half of it.
proc ratio_run {order} {
    global calls
    set calls {}
    stand_in predict {sizing limits levels targets} [string map [list ORDER $order] {
        global calls
        lappend calls [list [dict get $sizing input_pair pair current] \
                           [llength [dict get $limits conditions]]]
        set gbw {55 55}
        if {[llength $calls] == 1} {
            set gbw {110 27.5}
        }
        if {"ORDER" eq "reversed"} {
            set gbw [lreverse $gbw]
        }
        lmap name {fast slow} value $gbw {
            dict create condition [dict create name $name] \
                figures [dict create gbw $value slew 1000 supply_current 500]
        }
    }]
    try {
        set targets [small_targets]
        set levels [small_levels]
        ::munvik::size::size_ratio [small_limits] $targets $levels \
            [::munvik::size::densities $targets $levels] 0.45
    } finally {
        restore predict
    }
    list [within "second pass over first" \
              [expr {[lindex $calls 1 0] / [lindex $calls 0 0]}] 2.0 0.1] \
        [lsort -unique [lmap call $calls {lindex $call 1}]]
}

test size-ratio-least-gbw {the pair current scales on the least GBW over the\
        conditions, in both orders} -body {
    list [ratio_run given] [ratio_run reversed]
} -cleanup {
    restore predict
} -result {{ok 8} {ok 8}}

# ------------------------------------------------------------------------------
#  Reference fingers
# ------------------------------------------------------------------------------
# The nfet at 1 um and 1 uA/um has a one-finger sigma_id of 6 %. Against 36
# output fingers the reference of n fingers gives 6 % x sqrt(1/n + 1/36):
#   n = 8    2.3452 %
#   n = 9    2.2361 %
#   n = 10   2.1448 %
#   n = 12   2.0000 %
# The output alone gives 6 % / 6 = 1 %.

proc reference {budget quantum} {
    ::munvik::size::reference_fingers sink nfet_01v8 1 1e-6 36 $budget $quantum
}

test size-reference-fewest {the fewest fingers inside the budget} -setup {
    use [file join $cases mismatch]
} -body {
    list [reference 0.0224 1] [reference 0.0235 1] [reference 0.0224 4]
} -cleanup {
    use $built
} -result {9 8 12}

test size-reference-budget-edge {a budget just under a count's sigma takes the\
        next count} -setup {
    use [file join $cases mismatch]
} -body {
    list [reference 0.02237 1] [reference 0.02235 1]
} -cleanup {
    use $built
} -result {9 10}

# The search for a count has no end when the floor check lets a budget under
# the floor through, so this test runs it in a child interpreter under a
# command limit.
proc bounded_reference {budget} {
    set child [interp create]
    try {
        $child eval [list lappend auto_path $::root]
        $child eval {package require munvik}
        $child eval [list set ::munvik::tables::folder [file join $::cases mismatch]]
        interp limit $child commands -value [expr {[$child eval info cmdcount] + 1000000}]
        $child eval [list ::munvik::size::reference_fingers sink nfet_01v8 1 1e-6 36 \
                         $budget 1]
    } finally {
        interp delete $child
    }
}

test size-reference-output-over {the output alone over the budget fails}\
        -body {
    list [failure_of {bounded_reference 0.0099}] [bounded_reference 0.0101]
} -result {{the sink mirror's ratio sigma is 1.00 % with its 36 output fingers\
    alone, over the budget of 0.99 %} 1792}

test size-reference-limit {a reference past the finger limit fails}\
        -body {
    set saved $::munvik::size::fingers_limit
    set ::munvik::size::fingers_limit 40
    use [file join $cases mismatch]
    try {
        failure_of {::munvik::size::reference_fingers sink nfet_01v8 1 1e-6 36 \
                        0.0101 1}
    } finally {
        set ::munvik::size::fingers_limit $saved
        use $built
    }
} -result {the sink mirror's reference needs more than 40 fingers to meet its\
    budget of 1.01 %}

# ------------------------------------------------------------------------------
#  Figures by hand
# ------------------------------------------------------------------------------
# A written operating point at tt, 27 C and 1.8 V, into 5 pF, with 50 fF of
# wiring at each node and the gate noise of the case tables in noise/:
#   share k   (1.0 + 0.19 + 0.01) mS / (1.2 + 0.28 + 0.02) mS = 0.8
#   Cout      100 + 50 + 100 + 50 + 150 + 50 fF = 500 fF
#   GBW       0.8 x 2 mS / (2 pi x 5.5 pF) = 46.2996 MHz
#   down      (1 + 1.19 mS x 100 k) x 1 / 0.3 mS + 100 k = 500 k
#   up        (1 + 0.99 mS x 100 k) x 1 / 0.25 mS + 100 k = 500 k
#   gain      0.8 x 2 mS x 250 k = 400, 52.0412 dB
#   fold      1.19 mS / (2 pi x (60 + 20 + 100 + 30 + 140 + 50) fF) = 473.486 MHz
#   gate      1 mS / (2 pi x (100 + 100 + 100 + 25 + 100 + 25 + 50) fF) = 318.310 MHz
#   PM        90 - atan(GBW/fold) - atan(GBW/gate) + atan(GBW/(2 gate))
#             = 90 - 5.5846 - 8.2761 + 4.1596 = 80.2989 deg
#   noise     pair 40 nV / sqrt(4) = 20 nV, sinks 30 nV / sqrt(9) x 3/2 = 15 nV,
#             top 32 nV / sqrt(4) x 1/2 = 8 nV,
#             sqrt(2 x (20^2 + 15^2 + 8^2)) = sqrt(1378) = 37.1214 nV/rtHz
#   window    high 1.8 - 0.2 - 0.7 = 0.9 V, low 0.3 + 0.15 - 0.7 = -0.25 V,
#             min(0.42 + 0.25, 0.9 - 0.42) = 0.48 V
#   diode     0.55 - 0.1 = 0.45 V
#   swing     1.55 - 0.15 - 0.3 - 0.1 = 1.0 V
# The slew and the offset are stand-ins here and are tested apart.

proc hand_op {{fold_p 0.3}} {
    set devices [dict create \
        pair_n {gm 2e-3 gds 20e-6 cgg 150e-15 cdb 60e-15 cgd 20e-15
                model pfet_01v8 length 0.15 id_w 1e-7 fingers 4} \
        pair_p {vgs 0.7 vdsat 0.15} \
        tail   {vdsat 0.2} \
        sink_n {gm 3e-3 gds 280e-6 cdb 100e-15 cgd 30e-15
                model nfet_01v8 length 1 id_w 1e-6 fingers 9} \
        ncas_n {gm 1e-3 gmb 0.19e-3 gds 10e-6 cdb 100e-15 cgd 50e-15
                cgg 140e-15 vdsat 0.1} \
        pcas_n {gm 0.9e-3 gmb 0.09e-3 gds 10e-6 cdb 100e-15 cgd 50e-15
                vdsat 0.15} \
        top_n  {gm 1e-3 gds 250e-6 cgg 100e-15
                model pfet_01v8 length 0.25 id_w 3e-7 fingers 4} \
        top_p  {gm 1e-3 cgg 100e-15} \
        ncas_p {cdb 100e-15 cgd 25e-15 vds 0.55 vdsat 0.1} \
        pcas_p {cdb 100e-15 cgd 25e-15}]
    dict create condition {name tt_27_1v8 corner tt_27 vdd 1.8} \
        devices $devices supply 700e-6 \
        nodes [dict create vdd 1.8 fold_p $fold_p fold_n 0.3 mirror_n 1.55]
}

set hand_levels  {cload 5e-12 vin_cm 0.42 step 0.4}
set hand_targets {wiring_f {out 50e-15 fold 50e-15 gate 50e-15}}

proc hand_figures {op} {
    global slew_arguments
    stand_in slew {op sizing levels cout cgate wiring} {
        set ::slew_arguments [list $cout $cgate $wiring]
        return {41 37}
    }
    stand_in offset_budget {op} {
        return {total 1.7e-3}
    }
    use [file join $::cases noise]
    try {
        ::munvik::size::figures $op {} $::hand_levels $::hand_targets
    } finally {
        restore slew offset_budget
        use $::built
    }
}

test size-figures-hand {gain, GBW, phase margin, noise and headroom as worked\
        out} -body {
    set figures [hand_figures [hand_op]]
    set checks {}
    foreach {name expected tolerance} {
        share          0.8        1e-9
        cout           500e-15    1e-9
        gbw            46.2996    1e-5
        dc_gain        52.0412    1e-5
        fold_hz        473.486e6  1e-5
        gate_hz        318.310e6  1e-5
        phase_margin   80.2989    1e-5
        input_noise    37.1214    1e-5
        window         0.48       1e-9
        window_low     -0.25      1e-9
        window_high    0.9        1e-9
        diode_margin   0.45       1e-9
        output_swing   1.0        1e-9
        supply_current 700        1e-9
    } {
        lappend checks [within $name [dict get $figures $name] $expected $tolerance]
    }
    lsort -unique $checks
} -cleanup {
    restore slew offset_budget
} -result ok

test size-figures-window-low {the input window takes the pair's side when it is\
        the nearer} -body {
    # low 0.6 + 0.15 - 0.7 = 0.05 V, min(0.42 - 0.05, 0.9 - 0.42) = 0.37 V
    set figures [hand_figures [hand_op 0.6]]
    list [within window [dict get $figures window] 0.37 1e-9] \
        [within window_low [dict get $figures window_low] 0.05 1e-9]
} -cleanup {
    restore slew offset_budget
} -result {ok ok}

test size-figures-slew-edges {the slew model gets the output and gate loads and\
        the folding node's wiring, and its edges keep their names} -body {
    # output 5 pF + 500 fF, gate 500 fF, folding-node wiring 50 fF
    set figures [hand_figures [hand_op]]
    list [within cout [lindex $slew_arguments 0] 5.5e-12 1e-9] \
        [within cgate [lindex $slew_arguments 1] 500e-15 1e-9] \
        [within wiring [lindex $slew_arguments 2] 50e-15 1e-9] \
        [dict get $figures slew_rise] [dict get $figures slew_fall] \
        [dict get $figures slew] [within offset [dict get $figures offset_sigma] 1.7 1e-9]
} -cleanup {
    restore slew offset_budget
} -result {ok ok ok 41 37 37 ok}

# ------------------------------------------------------------------------------
#  Slew model
# ------------------------------------------------------------------------------
# At the design point the 0.4 V step steers the tail into one side, and the
# tail (453 uA) is larger than a sink (299 uA), so each edge runs at about
# the sink current into the output load (5.374 pF), 55.6 V/us. The lift of
# the sinks' gate and the inverting input's displacement current make both
# edges faster, by no more than 15 %:
#   55.6 <= rise, fall <= 64.0 V/us

test size-slew-design {both edges run at least at min(Isink, Itail) over the\
        output load and within 15 % of it} -body {
    set inputs  [design_inputs]
    set op      [dict get $inputs op]
    set levels  [dict get $inputs levels]
    set targets [dict get $inputs targets]
    set devices [dict get $op devices]
    set figures [::munvik::size::figures $op [dict get $inputs sizing] $levels $targets]
    set current [expr {min([dict get $devices sink_n current], [dict get $devices tail current])}]
    set lowest  [expr {$current / [output_load $op $targets $levels] / 1e6}]
    lmap edge {slew_rise slew_fall} {
        set value [dict get $figures $edge]
        expr {$value >= $lowest && $value <= 1.15 * $lowest
              ? "ok" : [format "%s %.2f against %.2f" $edge $value $lowest]}
    }
} -result {ok ok}

# With the mirror's gate held by 10 nF the load stays at its quiescent
# current. The rising edge then gets only that current, the falling edge
# the sink's less it, each with at most the displacement current that the
# shift's edge drives through the inverting input's gate (230 fF at
# 0.4 V/ns, 92.1 uA) added:
#   rise  Itop / (CL + Cout)             = 72.6 uA / 5.374 pF  = 13.5 V/us
#         (Itop + 92.1 uA) / (CL + Cout)                       = 30.6 V/us
#   fall  (Isink - Itop) / (CL + Cout)  = 226.4 uA / 5.374 pF = 42.1 V/us
#         (Isink - Itop + 92.1 uA) / (CL + Cout)               = 59.3 V/us
test size-slew-order {a held mirror gives each edge its own current in order}\
        -body {
    set inputs  [design_inputs]
    set op      [dict get $inputs op]
    set levels  [dict get $inputs levels]
    set devices [dict get $op devices]
    set targets [dict get $inputs targets]
    set load    [output_load $op $targets $levels]
    lassign [::munvik::size::slew $op [dict get $inputs sizing] $levels $load 10e-9 \
                 [dict get $targets wiring_f fold]] rise fall
    set top  [dict get $devices top_n current]
    set sink [dict get $devices sink_n current]
    set displacement [expr {[dict get $devices pair_n cgg] * [dict get $levels step]
                            / [dict get $levels shift_edge]}]
    set checks {}
    foreach {name value low high} [list \
        rise $rise $top [expr {$top + $displacement}] \
        fall $fall [expr {$sink - $top}] [expr {$sink - $top + $displacement}]] {
        set low  [expr {$low / $load / 1e6}]
        set high [expr {$high / $load / 1e6}]
        lappend checks [expr {$value >= $low && $value <= $high
            ? "ok" : [format "%s %.2f outside %.2f to %.2f" $name $value $low $high]}]
    }
    lappend checks [expr {$rise < $fall}]
} -result {ok ok 1}

# ------------------------------------------------------------------------------
#  Committed sizing
# ------------------------------------------------------------------------------

# Finding 27 of the design review, the least gm1 k over every condition
test size-finding-27-report {the committed report puts the least GBW at ff,\
        125 C and 1.62 V} -body {
    set text [read_text [file join $committed sizing.md]]
    set rows [table_rows [section $text 4]]
    set least [lindex [lsort -real -index 1 [lmap row $rows {
        list [lindex $row 0] [lindex [lindex $row 2] 0]
    }]] 0]
    set worst [lsearch -inline -index 0 -exact [table_rows [section $text 3]] gbw]
    list [llength $rows] [lindex $least 0] [lindex $worst 4]
} -result {30 ff_125_1v62 ff_125_1v62}

test size-finding-27-conditions {the committed pair meets the GBW goal at its\
        worst condition, not only at the design corner} -body {
    set sizing [dict get [design_inputs] sizing]
    set goal [expr {[dict get [::munvik::size::load_limits $locked] rows gbw min]
                    * [dict get [design_inputs] targets gbw_margin]}]
    set worst [dict get [predicted $sizing ff_125_1v62] gbw]
    set typical [dict get [predicted $sizing tt_27_1v62] gbw]
    list [within "ff_125_1v62 gbw" $worst $goal 0.03] \
        [expr {$typical > 1.2 * $worst}]
} -result {ok 1}

# Finding 29 of the design review, the load mirror's diode node
test size-finding-29-diode-node {the committed diode node clears the headroom\
        at sf and ss, -40 C and 1.62 V} -body {
    set sizing [dict get [design_inputs] sizing]
    set headroom [dict get [design_inputs] targets headroom_v]
    lmap name {sf_m40_1v62 ss_m40_1v62} {
        set margin [dict get [predicted $sizing $name] diode_margin]
        expr {$margin >= $headroom ? "ok" : "$name [format %.3f $margin] V"}
    }
} -result {ok ok}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

test size-command-unknown {an unknown option exits 2 with the usage} -body {
    command_run size --bogus x
} -result [list 2 "munvik size: unknown option '--bogus'\n$usage\n"]

test size-command-no-out {a missing --out exits 2 with the usage} -body {
    command_run size --limits [file join $work absent.toml]
} -result [list 2 "munvik size: option --out is required\n$usage\n"]

test size-command-twice {an option given twice exits 2 with the usage} -body {
    command_run size --out [file join $work twice] --out [file join $work twice] \
        --limits [file join $work absent.toml]
} -result [list 2 "munvik size: option --out is given twice\n$usage\n"]

test size-command-rebuilt {one run rebuilds the committed sizing byte for byte}\
        -body {
    lassign [rebuilt] status errors folder
    list $status $errors \
        [expr {[read_text [file join $folder sizing.tcl]]
               eq [read_text [file join $committed sizing.tcl]]}] \
        [expr {[read_text [file join $folder sizing.md]]
               eq [read_text [file join $committed sizing.md]]}]
} -result {0 {} 1 1}

test size-command-report {the rebuilt report has its numbered sections and a\
        row for every condition} -body {
    lassign [rebuilt] status errors folder
    set text [read_text [file join $folder sizing.md]]
    set numbers [regexp -all -inline -line {^## (\d+)\. } $text]
    set names [lmap condition [dict get [::munvik::size::load_limits $locked] conditions] {
        dict get $condition name
    }]
    list $status [lmap {line number} $numbers {set number}] \
        [expr {[lmap row [table_rows [section $text 4]] {lindex $row 0}] eq $names}] \
        [expr {[lmap row [table_rows [section $text 5]] {lindex $row 0}] eq $names}]
} -result {0 {1 2 3 4 5 6 7 8 9} 1 1}

# ------------------------------------------------------------------------------
#  Slew against the step bench
# ------------------------------------------------------------------------------
# A written operating point of the two bias nodes that the slew model
# follows:
#   sinks' gate          1400 + 1400 + 200 fF = 3 pF
#   sink_rise            4 mS / 3 pF = 1.333e9 /s, so 40 fC on the gate, a
#                        folding node's 0.5 V through 80 fF of gate-drain
#                        capacitance, lifts each sink by 53.33 uA
#   sink_time            3 pF / 0.4 mS = 7.5 ns
#   load cascodes' gate  150 + 150 + 100 fF = 400 fF
#   load_follow          (140 + 140) fF / 400 fF = 0.7
#   load_time            400 fF / 50 uS = 8 ns

test size-slew-bias-coupling {the bias nodes move by their gate charge as\
        worked out} -body {
    set op {devices {
        sink_p    {cgg 1400e-15 cgd 80e-15 gm 4e-3}
        sink_n    {cgg 1400e-15 cgd 80e-15 gm 4e-3}
        sink_ref  {cgg 200e-15  cgd 10e-15 gm 0.4e-3}
        pcas_p    {cgg 150e-15  cgd 10e-15 gm 1e-3}
        pcas_n    {cgg 150e-15  cgd 10e-15 gm 1e-3}
        pcas_bias {cgg 100e-15  cgd 5e-15  gm 50e-6}
    }}
    set coupling [::munvik::size::bias_coupling $op]
    list [within lift [expr {[dict get $coupling sink_rise] * 40e-15}] 53.3333e-6 1e-5] \
        [within sink_time [dict get $coupling sink_time] 7.5e-9 1e-9] \
        [within load_follow [dict get $coupling load_follow] 0.7 1e-9] \
        [within load_time [dict get $coupling load_time] 8e-9 1e-9]
} -result {ok ok ok ok}

# The step bench as sign-off runs it: the kit's models at the condition,
# the OTA's schematic netlist after the title line, and relative includes
# taken from the checkout
proc step_bench_deck {process temperature vdd} {
    set netlist [file join $::root build netlist folded_cascode.spice]
    if {![file isfile $netlist]} {
        error "the OTA's netlist $netlist is missing"
    }
    set lines {}
    foreach line [split [read_text [file join $::root benches step.sp]] \n] {
        if {[regexp -nocase {^(\s*\.include\s+)"?([^"\s]+)"?\s*$} $line -> head path]
            && [file pathtype $path] eq "relative"} {
            set line "$head\"[file join $::root $path]\""
        }
        lappend lines $line
    }
    join [concat [list [lindex $lines 0] \
        ".lib \"[::munvik::tables::library]\" $process" \
        ".temp $temperature" \
        ".param vdd=$vdd" \
        ".include \"$netlist\""] [lrange $lines 1 end]] \n
}

# At sf, -40 C and 1.62 V the bench gives about 50 V/us on the rising edge
# and 59 V/us on the falling edge.
test size-slew-bench {each predicted edge lies within 10 % of its own on the\
        step bench on the schematic at sf, -40 C and 1.62 V} -body {
    set figures [predicted [dict get [design_inputs] sizing] sf_m40_1v62]
    set run [dict create name step_sf_m40_1v62 \
        folder [file join $work step_sf_m40_1v62] \
        text [step_bench_deck sf -40 1.62] init kit]
    ::munvik::ngspice::run $run
    set log [read_text [file join [dict get $run folder] $::munvik::ngspice::log]]
    set simulated [::munvik::ngspice::printed $log slew_vus]
    if {[llength $simulated] != 2} {
        error "the step bench prints slew_vus [llength $simulated] times, not\
               once for each edge"
    }
    lmap edge {slew_rise slew_fall} value $simulated {
        if {![regexp $::munvik::ngspice::number $value]} {
            error "the step bench prints slew_vus = $value"
        }
        within $edge [dict get $figures $edge] $value 0.1
    }
} -result {ok ok}

cleanupTests
