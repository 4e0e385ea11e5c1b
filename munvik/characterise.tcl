# ==============================================================================
#  characterise.tcl   Benches of the whole OTA at every condition
# ==============================================================================

namespace eval ::munvik::characterise {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Default inputs and output, relative to the project's root
    variable netlist_file build/netlist/folded_cascode.spice
    variable report_file  design/folded_cascode/characterisation.md
    variable sizing_file  design/folded_cascode/sizing.tcl
    variable limits_file  signoff/folded_cascode.limits.toml
    variable targets_file design/folded_cascode/targets.tcl
    variable levels_file  benches/levels.inc
    variable bench_folder benches
    variable run_folder   build/characterise

    # Benches and their printed figures, longest runs first
    variable benches {
        step   {slew_vus settle_ns}
        swing  {swing_vpp}
        loop   {gain_db gbw_mhz pm_deg idd_ua}
        noise  {vn_nv}
        psrr   {psrr_db}
        cmrr   {cmrr_db}
        offset {vos_mv}
    }

    # The step bench prints its figures once for each edge, rising first
    variable edged {step}

    # Measured columns of each bench figure
    variable columns {
        loop.gain_db     gain_db
        loop.gbw_mhz     gbw_mhz
        loop.pm_deg      pm_deg
        loop.idd_ua      idd_ua
        step.slew_vus    {slew_rise slew_fall}
        step.settle_ns   {settle_rise settle_fall}
        psrr.psrr_db     psrr_db
        cmrr.cmrr_db     cmrr_db
        noise.vn_nv      vn_nv
        swing.swing_vpp  swing_vpp
        offset.vos_mv    offset_sigma
    }

    # Heading and format of each column
    variable headings {
        gain_db       {"gain dB"          %.2f}
        gbw_mhz       {"GBW MHz"          %.2f}
        pm_deg        {"PM deg"           %.2f}
        idd_ua        {"supply uA"        %.1f}
        slew_rise     {"slew rise V/us"   %.2f}
        slew_fall     {"slew fall V/us"   %.2f}
        settle_rise   {"settle rise ns"   %.2f}
        settle_fall   {"settle fall ns"   %.2f}
        psrr_db       {"PSRR dB"          %.1f}
        cmrr_db       {"CMRR dB"          %.1f}
        vn_nv         {"noise nV/rtHz"    %.2f}
        swing_vpp     {"swing Vpp"        %.3f}
        offset_mean   {"mean mV"          %.3f}
        offset_sigma  {"offset sigma mV"  %.3f}
    }

    # Tables of every condition, one for each group of benches
    variable groups {
        "loop bench"                {gain_db gbw_mhz pm_deg idd_ua}
        "step bench"                {slew_rise slew_fall settle_rise settle_fall}
        "rejection, noise and swing benches" {psrr_db cmrr_db vn_nv swing_vpp}
    }

    # Predicted figure of the sizing and the measured column beside it
    variable predicted {
        dc_gain         gain_db
        gbw             gbw_mhz
        phase_margin    pm_deg
        supply_current  idd_ua
        slew_rise       slew_rise
        slew_fall       slew_fall
        offset_sigma    offset_sigma
        output_swing    swing_vpp
        input_noise     vn_nv
    }

    # Rows without a bound are judged on their least value
    variable unbounded {psrr min cmrr min}

    # Crossings of the loop bench: process, temperature and supply
    variable crossings {
        ss  -40  1.62
        ss  -40  1.98
        ff  125  1.62
    }

    # An edge that has not settled prints this note and no settling time
    variable unsettled_note {unsettled:[^\n]*\m%s edge\M}

    variable progress_steps 10
}

# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

proc ::munvik::characterise::read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::munvik::characterise::goal_margin {path} {
    set targets [::munvik::script_dict $path "targets file" targets]
    if {![dict exists $targets goal_margin]} {
        error "targets file $path has no goal_margin"
    }
    set margin [dict get $targets goal_margin]
    if {![::munvik::lookup::is_number $margin] || $margin < 0 || $margin >= 1} {
        error "targets file $path: goal_margin '$margin' is not a share from 0\
               up to 1"
    }
    return $margin
}

# The bench of a row's figure, or nothing for a row that no bench measures
proc ::munvik::characterise::row_bench {row} {
    variable benches
    set bench [lindex [split [dict get $row figure] .] 0]
    expr {[dict exists $benches $bench] ? $bench : ""}
}

proc ::munvik::characterise::stretch {row} {
    expr {[dict exists $row stretch] && [string is true -strict [dict get $row stretch]]}
}

# Sense and bound of a row. A row without a bound has no limit, and its
# sense comes from the unbounded list.
proc ::munvik::characterise::sense {name row} {
    variable unbounded
    foreach key {min max} {
        if {[dict exists $row $key]} {
            return $key
        }
    }
    if {![dict exists $unbounded $name]} {
        error "row $name has neither min nor max and no sense of its own"
    }
    dict get $unbounded $name
}

proc ::munvik::characterise::bound {row} {
    foreach key {min max} {
        if {[dict exists $row $key]} {
            return [dict get $row $key]
        }
    }
    return ""
}

# Measured columns of a row. A row held as a statistic must be the sigma
# of the offset samples.
proc ::munvik::characterise::row_columns {name row} {
    variable columns
    set figure [dict get $row figure]
    if {![dict exists $columns $figure]} {
        error "row $name: no bench column measures $figure"
    }
    set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : ""}]
    set sampled [expr {$figure eq "offset.vos_mv"}]
    if {$sampled != ($statistic eq "sigma")} {
        error "row $name: $figure with statistic '$statistic' is not measured"
    }
    dict get $columns $figure
}

# Rows of one kind, binding or stretch, that a bench measures, in the limits
# file's order
proc ::munvik::characterise::row_names {limits kind} {
    set names {}
    dict for {name row} [dict get $limits rows] {
        if {[row_bench $row] eq ""} {
            continue
        }
        if {[stretch $row] == ($kind eq "stretch")} {
            lappend names $name
        }
    }
    return $names
}

# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------
# The bench is run as sign-off runs it: the kit's models, the condition and
# the OTA's netlist after its title line. A relative include is looked up
# beside the bench first and then from the project's root, because the runner
# moves the deck into a folder of its own.

proc ::munvik::characterise::rooted {path text} {
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.inc\w*\s+)["']?([^"'\s]+)["']?\s*$} \
                 $line -> head name] && [file pathtype $name] eq "relative"} {
            set beside [file join $folder $name]
            if {[file isfile $beside]} {
                set name $beside
            } else {
                set name [file join $::munvik::root $name]
            }
            if {![file isfile $name]} {
                error "bench $path includes $name, which does not exist"
            }
            set line "$head\"$name\""
        }
        lappend lines $line
    }
    join $lines \n
}

proc ::munvik::characterise::deck {bench_path netlist condition section} {
    if {![file isfile $bench_path]} {
        error "bench $bench_path does not exist"
    }
    if {![file isfile $netlist]} {
        error "the OTA's netlist $netlist does not exist"
    }
    set lines [split [rooted $bench_path [read_text $bench_path]] \n]
    set head [list [lindex $lines 0] \
        ".lib \"[::munvik::tables::library]\" $section" \
        ".temp [dict get $condition temperature]" \
        ".param vdd=[dict get $condition vdd]" \
        ".include \"[file normalize $netlist]\""]
    join [concat $head [lrange $lines 1 end]] \n
}

# Every run of the characterisation, each as a dict of its run for the pool
# and its bench, condition and seed. Offset samples run on the mismatch
# section of their process with seeds 1 to samples.
proc ::munvik::characterise::plan {netlist conditions samples folder} {
    variable benches
    variable bench_folder
    set plan {}
    dict for {bench figures} $benches {
        set path [file join $::munvik::root $bench_folder $bench.sp]
        foreach condition $conditions {
            set name [dict get $condition name]
            set process [dict get $condition process]
            if {$bench ne "offset"} {
                lappend plan [dict create bench $bench condition $name seed "" \
                    run [dict create name $bench/$name \
                        folder [file join $folder $bench $name] \
                        text [deck $path $netlist $condition $process]]]
                continue
            }
            set text [deck $path $netlist $condition ${process}_mm]
            for {set seed 1} {$seed <= $samples} {incr seed} {
                lappend plan [dict create bench $bench condition $name seed $seed \
                    run [dict create name $bench/$name/$seed \
                        folder [file join $folder $bench $name seed_$seed] \
                        text $text seed $seed]]
            }
        }
    }
    return $plan
}

# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

proc ::munvik::characterise::number {name value} {
    if {![regexp $::munvik::ngspice::number $value]} {
        error "$name = $value is not a number"
    }
    return $value
}

# Figures of one bench's log. Every figure is printed once, except on an
# edged bench, where each is printed once for each edge in turn and an edge
# that has not settled gives its note in place of settle_ns.
proc ::munvik::characterise::read_figures {bench text} {
    variable benches
    variable edged
    variable unsettled_note
    set names [dict get $benches $bench]
    set figures [dict create]
    if {$bench ni $edged} {
        foreach name $names {
            set found [::munvik::ngspice::printed $text $name]
            if {[llength $found] != 1} {
                error "$name is printed [llength $found] times, not once"
            }
            dict set figures $name [number $name [lindex $found 0]]
        }
        return $figures
    }

    # edges in printed order
    lassign $names slew settle
    set pattern "^\\s*($slew|$settle)\\s*=\\s*(.*?)\\s*\$"
    set edges {}
    foreach {line name value} [regexp -all -inline -line -nocase $pattern $text] {
        set name [string tolower $name]
        if {$name eq $slew} {
            lappend edges [dict create $slew [number $name $value]]
            continue
        }
        if {![llength $edges]} {
            error "$settle is printed before any $slew"
        }
        set edge [lindex $edges end]
        if {[dict exists $edge $settle]} {
            error "$settle is printed twice for one edge"
        }
        lset edges end [dict set edge $settle [number $name $value]]
    }
    set count [llength $edges]
    if {$count != 2} {
        error "$slew is printed $count times, not once for each edge"
    }
    foreach edge $edges word {rising falling} {
        dict lappend figures $slew [dict get $edge $slew]
        if {[dict exists $edge $settle]} {
            dict lappend figures $settle [dict get $edge $settle]
        } elseif {[regexp -nocase -line \
                       [format $unsettled_note $word] $text]} {
            dict lappend figures $settle unsettled
        } else {
            error "the $word edge prints no $settle and no note that it has\
                   not settled"
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
#  Statistics
# ------------------------------------------------------------------------------

proc ::munvik::characterise::mean {values} {
    if {![llength $values]} {
        error "no value to average"
    }
    expr {[+ {*}$values] / double([llength $values])}
}

# Sample standard deviation, n - 1 in the denominator
proc ::munvik::characterise::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs at least 2 samples, not $count"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# An edge that has not settled is worse than any settling time
proc ::munvik::characterise::worse {value than sense} {
    set number [string is double -strict $value]
    set other  [string is double -strict $than]
    if {!$number || !$other} {
        return [expr {!$number && $other}]
    }
    expr {$sense eq "min" ? $value < $than : $value > $than}
}

# The worst of entries {value where}, the first of equals
proc ::munvik::characterise::worst {entries sense} {
    set found ""
    foreach entry $entries {
        if {$found eq "" || [worse [lindex $entry 0] [lindex $found 0] $sense]} {
            set found $entry
        }
    }
    if {$found eq ""} {
        error "no value to judge"
    }
    return $found
}

# A margin is the share by which a figure clears its bound, so a negative
# margin is a miss.
proc ::munvik::characterise::margin {sense bound value} {
    if {$sense eq "min"} {
        return [expr {($value - $bound) / abs($bound)}]
    }
    expr {($bound - $value) / abs($bound)}
}

proc ::munvik::characterise::goal {sense bound share} {
    expr {$sense eq "min" ? $bound * (1 + $share) : $bound * (1 - $share)}
}

proc ::munvik::characterise::ratio {predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "the ratio of $predicted to $simulated has no number"
        }
    }
    if {$simulated == 0} {
        error "the simulated figure is zero, so it takes no ratio"
    }
    expr {double($predicted) / $simulated}
}

# The ratio farthest from one of entries {ratio where}, the first of equals
proc ::munvik::characterise::worst_ratio {entries} {
    set found ""
    foreach entry $entries {
        if {$found eq "" || abs([lindex $entry 0] - 1) > abs([lindex $found 0] - 1)} {
            set found $entry
        }
    }
    if {$found eq ""} {
        error "no ratio to judge"
    }
    return $found
}

# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

proc ::munvik::characterise::progress {total name result} {
    variable progress_steps
    variable finished
    variable failed
    incr finished
    if {[dict get $result state] ne "ok"} {
        incr failed
    }
    set step [expr {max(1, $total / $progress_steps)}]
    if {$finished % $step == 0 || $finished == $total} {
        puts "characterise: $finished of $total runs finished, $failed failed"
        flush stdout
    }
}

# Measured columns of one condition from its benches' figures
proc ::munvik::characterise::condition_columns {figures} {
    set loop [dict get $figures loop]
    set step [dict get $figures step]
    set offsets [dict get $figures offset]
    dict create \
        gain_db      [dict get $loop gain_db] \
        gbw_mhz      [dict get $loop gbw_mhz] \
        pm_deg       [dict get $loop pm_deg] \
        idd_ua       [dict get $loop idd_ua] \
        slew_rise    [lindex [dict get $step slew_vus] 0] \
        slew_fall    [lindex [dict get $step slew_vus] 1] \
        settle_rise  [lindex [dict get $step settle_ns] 0] \
        settle_fall  [lindex [dict get $step settle_ns] 1] \
        psrr_db      [dict get $figures psrr psrr_db] \
        cmrr_db      [dict get $figures cmrr cmrr_db] \
        vn_nv        [dict get $figures noise vn_nv] \
        swing_vpp    [dict get $figures swing swing_vpp] \
        offset_mean  [mean $offsets] \
        offset_sigma [sigma $offsets] \
        offset_count [llength $offsets]
}

# Runs every bench at every condition and returns the measured columns of
# each condition by its name. A failed run or a figure that cannot be read
# fails the whole characterisation, naming each run's folder.
proc ::munvik::characterise::simulate {netlist conditions samples folder} {
    variable finished 0
    variable failed   0
    set plan [plan $netlist $conditions $samples $folder]
    set runs [lmap entry $plan {dict get $entry run}]
    set results [::munvik::ngspice::run_pool $runs \
        [list [namespace current]::progress [llength $runs]]]

    set problems {}
    set figures [dict create]
    foreach entry $plan {
        set name [dict get $entry run name]
        set result [dict get $results $name]
        if {[dict get $result state] ne "ok"} {
            lappend problems [dict get $result message]
            continue
        }
        set bench [dict get $entry bench]
        set condition [dict get $entry condition]
        if {[catch {read_figures $bench [read_text [dict get $result log]]} \
                 found]} {
            lappend problems "ngspice run $name in [dict get $result folder]\
                              failed: $found"
            continue
        }
        if {$bench eq "offset"} {
            set samples {}
            if {[dict exists $figures $condition offset]} {
                set samples [dict get $figures $condition offset]
            }
            dict set figures $condition offset \
                [linsert $samples end [dict get $found vos_mv]]
        } else {
            dict set figures $condition $bench $found
        }
    }
    if {[llength $problems]} {
        set shown [lrange $problems 0 9]
        if {[llength $problems] > 10} {
            lappend shown "and [expr {[llength $problems] - 10}] more"
        }
        error "[llength $problems] of [llength $plan] characterisation runs\
               failed:\n  [join $shown "\n  "]"
    }

    set measured [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        dict set measured $name [condition_columns [dict get $figures $name]]
    }
    return $measured
}

# The sizing's predicted figures of each condition by its name
proc ::munvik::characterise::predictions {sizing_path limits levels_path targets_path} {
    set sizing  [::munvik::cells::load_sizing $sizing_path]
    set levels  [::munvik::size::load_levels $levels_path]
    set targets [::munvik::size::load_targets $targets_path]
    set result [dict create]
    foreach entry [::munvik::size::predict $sizing $limits $levels $targets] {
        dict set result [dict get $entry condition name] [dict get $entry figures]
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Provenance
# ------------------------------------------------------------------------------

proc ::munvik::characterise::digest {path} {
    if {[catch {exec sha256sum $path} text]} {
        error "sha256sum cannot read $path: $text"
    }
    string range [lindex $text 0] 0 11
}

proc ::munvik::characterise::commit {} {
    set root $::munvik::root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        error "git names no commit in $root: $hash"
    }
    if {[catch {exec git -C $root status --porcelain} changes]} {
        error "git status fails in $root: $changes"
    }
    set paths {}
    foreach line [split $changes \n] {
        if {[string trim $line] ne ""} {
            lappend paths [string range $line 3 end]
        }
    }
    dict create hash $hash changed $paths
}

# The commit line of the report, which says plainly when the tree was not
# clean, so that no one takes its figures for the commit's own
proc ::munvik::characterise::commit_line {hash changed} {
    set count [llength $changed]
    if {$count == 0} {
        return "Commit $hash, made from a clean checkout."
    }
    set named [lrange $changed 0 4]
    if {$count > 5} {
        lappend named "[expr {$count - 5}] more"
    }
    set noun [expr {$count == 1 ? "path" : "paths"}]
    return "Commit $hash with uncommitted changes to $count $noun\
            ([join $named {, }]), so its figures cannot be made again from\
            that commit."
}

# The netlist is named from the project's root when it lies inside it
proc ::munvik::characterise::provenance {command netlist} {
    set commit [commit]
    set shown  [file normalize $netlist]
    set prefix $::munvik::root/
    if {[string first $prefix $shown] == 0} {
        set shown [string range $shown [string length $prefix] end]
    }
    dict create command $command hash [dict get $commit hash] \
        changed [dict get $commit changed] netlist $shown \
        digest [digest $netlist] ngspice [::munvik::tables::ngspice_version]
}

# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

proc ::munvik::characterise::cell {column value} {
    variable headings
    if {![string is double -strict $value]} {
        return $value
    }
    format [lindex [dict get $headings $column] 1] $value
}

proc ::munvik::characterise::heading {column} {
    variable headings
    lindex [dict get $headings $column] 0
}

# Entries {value where} of one row over every condition. A row measured on
# both edges names the edge after the condition.
proc ::munvik::characterise::row_entries {name row measured} {
    set names [row_columns $name $row]
    set entries {}
    dict for {condition columns} $measured {
        foreach column $names {
            set where $condition
            if {[llength $names] > 1} {
                append where " [lindex [split $column _] end]"
            }
            lappend entries [list [dict get $columns $column] $where]
        }
    }
    return $entries
}

proc ::munvik::characterise::binding_rows {data} {
    set limits [dict get $data limits]
    set share  [dict get $data goal_margin]
    set body {}
    foreach name [row_names $limits binding] {
        set row   [dict get $limits rows $name]
        set sense [sense $name $row]
        set bound [bound $row]
        set unit  [dict get $row unit]
        set goal  [goal $sense $bound $share]
        lassign [worst [row_entries $name $row [dict get $data measured]] $sense] \
            value where
        set column [lindex [row_columns $name $row] 0]
        if {[string is double -strict $value]} {
            set on_limit [margin $sense $bound $value]
            set on_goal  [margin $sense $goal $value]
            set verdict [expr {$on_limit < 0 ? "miss" : ($on_goal < 0 ? "met, short of goal" : "met")}]
            set on_limit [::munvik::report::percent $on_limit]
            set on_goal  [::munvik::report::percent $on_goal]
        } else {
            lassign {none none miss} on_limit on_goal verdict
        }
        lappend body [list $name "$sense $bound $unit" "[format %.4g $goal] $unit" \
            [cell $column $value] $where $on_limit $on_goal $verdict]
    }
    return $body
}

proc ::munvik::characterise::stretch_rows {data} {
    set limits [dict get $data limits]
    set body {}
    foreach name [row_names $limits stretch] {
        set row     [dict get $limits rows $name]
        set sense   [sense $name $row]
        set bound   [bound $row]
        set unit    [dict get $row unit]
        set entries [row_entries $name $row [dict get $data measured]]
        set column  [lindex [row_columns $name $row] 0]
        lassign [worst $entries $sense] value where
        set numbers [lsort -real [lmap entry $entries {
            set number [lindex $entry 0]
            if {![string is double -strict $number]} continue
            set number
        }]]
        set unsettled [expr {[llength $entries] - [llength $numbers]}]
        set range "[cell $column [lindex $numbers 0]] to [cell $column [lindex $numbers end]]"
        if {$unsettled} {
            append range ", $unsettled unsettled"
        }
        if {$bound eq ""} {
            lassign [list "none" "none"] limit on_limit
        } else {
            set limit "$sense $bound $unit"
            set on_limit [expr {[string is double -strict $value]
                                ? [::munvik::report::percent [margin $sense $bound $value]] : "none"}]
        }
        set worst_cell [cell $column $value]
        if {[string is double -strict $value]} {
            append worst_cell " $unit"
        }
        lappend body [list $name $limit $worst_cell $where $range $on_limit]
    }
    return $body
}

proc ::munvik::characterise::ratio_rows {data} {
    variable predicted
    set body {}
    dict for {figure column} $predicted {
        set entries {}
        dict for {condition columns} [dict get $data measured] {
            set simulated [dict get $columns $column]
            set estimate [dict get $data predictions $condition $figure]
            lappend entries [list [ratio $estimate $simulated] $condition \
                                 $estimate $simulated]
        }
        lassign [worst_ratio $entries] value where estimate simulated
        lappend body [list $figure [format %.3f $value] $where \
            [cell $column $estimate] [cell $column $simulated]]
    }
    return $body
}

proc ::munvik::characterise::report_text {data} {
    variable groups
    variable predicted
    variable crossings
    set measured   [dict get $data measured]
    set count      [dict size $measured]
    set samples    [dict get $data samples]
    set source     [dict get $data provenance]
    set share      [dict get $data goal_margin]
    set lines {}

    # Title and provenance
    lappend lines "# Folded-cascode OTA characterisation" "" \
        "Generated by munvik/characterise.tcl with make characterise. Do not edit." \
        "Command: `[dict get $source command]`." \
        [commit_line [dict get $source hash] [dict get $source changed]] \
        "Netlist [dict get $source netlist], sha256\
         [dict get $source digest], simulated with [dict get $source ngspice]." ""
    lappend lines "The schematic netlist of the OTA was run on its seven\
        testbenches at the $count conditions of the specification by\
        Munvik's ngspice runner, with the kit's model library, the\
        condition's temperature and supply and the bench levels of\
        benches/levels.inc. The offset was simulated on $samples mismatch\
        samples at every condition. These are schematic figures without\
        wiring parasitics." ""

    # Binding rows
    lappend lines "## 1. Binding rows" "" \
        "Each binding row is given with its worst simulated figure over the\
         $count conditions, its margin on the specification's limit and its\
         margin on the design goal, which lies [format %.0f [expr {100 * $share}]] %\
         inside the limit. A negative margin is a miss." ""
    lappend lines [::munvik::report::table {row limit goal worst condition \
        "margin on limit" "margin on goal" verdict} [binding_rows $data]] ""

    # Stretch rows
    lappend lines "## 2. Stretch rows" "" \
        "The stretch rows are given as measured, with their worst figure and\
         the range over every condition. The rejection rows carry no limit,\
         and their worst figure is their least." ""
    lappend lines [::munvik::report::table {row limit worst condition range \
        "margin on limit"} [stretch_rows $data]] ""

    # Every condition
    lappend lines "## 3. Every condition"
    foreach {title names} $groups {
        set body {}
        dict for {condition columns} $measured {
            lappend body [concat [list $condition] [lmap column $names {
                cell $column [dict get $columns $column]
            }]]
        }
        lappend lines "" "The figures of the $title at each condition follow." "" \
            [::munvik::report::table [concat condition [lmap column $names {
                heading $column
            }]] $body]
    }
    lappend lines ""

    # Prediction
    lappend lines "## 4. Prediction against simulation" "" \
        "The sizing's predicted figure stands beside the simulated one in each\
         cell below, predicted first." ""
    set header {condition}
    dict for {figure column} $predicted {
        lappend header [heading $column]
    }
    set body {}
    dict for {condition columns} $measured {
        set row [list $condition]
        dict for {figure column} $predicted {
            lappend row "[cell $column [dict get $data predictions $condition $figure]]\
                         / [cell $column [dict get $columns $column]]"
        }
        lappend body $row
    }
    lappend lines [::munvik::report::table $header $body] "" \
        "The worst ratio of predicted to simulated figure over the $count\
         conditions is the one farthest from one, and is given for each\
         predicted figure with its condition." "" \
        [::munvik::report::table {figure "worst ratio" condition predicted \
            simulated} [ratio_rows $data]] ""

    # Offset
    lappend lines "## 5. Offset" "" \
        "The offset bench was run on the mismatch section of each condition's\
         process with the seeds 1 to $samples. The sigma is the sample standard\
         deviation over the samples (n - 1), and their mean estimates the\
         systematic offset." ""
    set body {}
    dict for {condition columns} $measured {
        lappend body [list $condition [dict get $columns offset_count] \
            [cell offset_mean [dict get $columns offset_mean]] \
            [cell offset_sigma [dict get $columns offset_sigma]]]
    }
    lappend lines [::munvik::report::table {condition samples "mean mV" "sigma mV"} \
        $body] ""

    # Crossings
    lappend lines "## 6. Crossings" "" \
        "The loop bench's figures at slow and cold on both supplies and at fast\
         and hot on the low supply follow." ""
    set names {gain_db gbw_mhz pm_deg idd_ua}
    set body {}
    foreach {process temperature vdd} $crossings {
        set condition [::munvik::size::condition_name \
            [::munvik::tables::corner_name $process $temperature] $vdd]
        if {![dict exists $measured $condition]} {
            error "the characterisation holds no condition $condition for the\
                   crossings"
        }
        lappend body [concat [list $condition] [lmap column $names {
            cell $column [dict get $measured $condition $column]
        }]]
    }
    lappend lines [::munvik::report::table [concat condition [lmap column $names {
            heading $column
        }]] $body] "" \
        "The third crossing, of the passives against the transistors, waits for\
         the extracted wiring, because the block holds no passive device of\
         the kit."
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
#  Characterisation
# ------------------------------------------------------------------------------

# Predicts first, so that a missing table fails before the benches run. The
# report is written only once every run has been read. A list of condition
# names under the key conditions narrows the work to those conditions.
proc ::munvik::characterise::characterise {values} {
    variable sizing_file
    variable limits_file
    variable targets_file
    variable levels_file
    set root $::munvik::root
    set netlist [file normalize [dict get $values netlist]]
    set samples [dict get $values samples]
    if {![file isfile $netlist]} {
        error "the OTA's netlist $netlist does not exist"
    }

    set limits  [::munvik::size::load_limits [file join $root $limits_file]]
    set share   [goal_margin [file join $root $targets_file]]
    if {[dict exists $values conditions]} {
        set wanted [dict get $values conditions]
        set chosen [lmap condition [dict get $limits conditions] {
            if {[dict get $condition name] ni $wanted} continue
            set condition
        }]
        if {[llength $chosen] != [llength $wanted]} {
            error "the limits hold no condition among [join $wanted {, }]\
                   for some of them"
        }
        dict set limits conditions $chosen
    }
    set source  [provenance [dict get $values command] $netlist]
    foreach name [concat [row_names $limits binding] [row_names $limits stretch]] {
        set row [dict get $limits rows $name]
        row_columns $name $row
        sense $name $row
    }

    set started [clock seconds]
    set predictions [predictions [file join $root $sizing_file] $limits \
        [file join $root $levels_file] [file join $root $targets_file]]
    set measured [simulate $netlist [dict get $limits conditions] $samples \
        [dict get $values folder]]

    set data [dict create limits $limits goal_margin $share samples $samples \
        provenance $source measured $measured predictions $predictions]
    set text [report_text $data]
    set out [dict get $values out]
    file mkdir [file dirname $out]
    ::munvik::write_file $out $text
    puts "characterise: wrote $out after [expr {[clock seconds] - $started}] s"
}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

proc ::munvik::characterise::usage {message} {
    puts stderr "munvik characterise: $message"
    puts stderr "usage: munvik characterise ?--netlist FILE? ?--out FILE?\
                 ?--samples N?"
    return 2
}

proc ::munvik::characterise::command {arguments} {
    variable netlist_file
    variable report_file
    variable run_folder
    variable limits_file
    if {[catch {::munvik::options $arguments {netlist out samples}} given]} {
        return [usage $given]
    }
    set root $::munvik::root
    set values [dict merge [dict create \
        netlist [file join $root $netlist_file] \
        out     [file join $root $report_file]] $given]

    # The sample count defaults to the offset row's own
    if {![dict exists $values samples]} {
        set limits [::munvik::size::load_limits [file join $root $limits_file]]
        if {![dict exists $limits rows offset_sigma samples]} {
            return [usage "the offset_sigma row gives no samples, so --samples\
                           is required"]
        }
        dict set values samples [dict get $limits rows offset_sigma samples]
    }
    set samples [dict get $values samples]
    if {![::munvik::ngspice::whole_seed $samples] || $samples < 2} {
        return [usage "--samples '$samples' is not a whole number of at least 2"]
    }

    dict set values command [string trim "munvik characterise [join $arguments]"]
    dict set values folder [file join $root $run_folder]
    characterise $values
    return 0
}
