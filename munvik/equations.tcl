# ==============================================================================
#  equations.tcl   Design equations of the four OTA topologies
# ==============================================================================

namespace eval ::munvik::equations {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable pi [expr {acos(-1)}]
}

# ------------------------------------------------------------------------------
#  Argument checks
# ------------------------------------------------------------------------------
# Each check reads the named arguments from the calling proc, so that the
# message names the proc and the argument as written in its signature.

proc ::munvik::equations::positive {args} {
    set caller [namespace tail [lindex [info level -1] 0]]
    foreach name $args {
        upvar 1 $name value
        if {![::munvik::lookup::is_number $value] || $value <= 0} {
            error "$caller: $name must be a positive number, not '$value'"
        }
    }
}

proc ::munvik::equations::not_negative {args} {
    set caller [namespace tail [lindex [info level -1] 0]]
    foreach name $args {
        upvar 1 $name value
        if {![::munvik::lookup::is_number $value] || $value < 0} {
            error "$caller: $name must be a number of zero or more, not '$value'"
        }
    }
}

# ------------------------------------------------------------------------------
#  Gain-bandwidth
# ------------------------------------------------------------------------------
# Each inverse divides the wanted GBW by the GBW of one siemens, so that it
# runs through the forward equation and any change to it.

proc ::munvik::equations::gbw_one_stage_hz {gm_s cload_f} {
    variable pi
    positive gm_s cload_f
    expr {$gm_s / (2 * $pi * $cload_f)}
}

proc ::munvik::equations::gm_one_stage_s {gbw_hz cload_f} {
    positive gbw_hz cload_f
    expr {$gbw_hz / [gbw_one_stage_hz 1.0 $cload_f]}
}

proc ::munvik::equations::gbw_miller_hz {gm1_s ccomp_f} {
    variable pi
    positive gm1_s ccomp_f
    expr {$gm1_s / (2 * $pi * $ccomp_f)}
}

proc ::munvik::equations::gm_miller_s {gbw_hz ccomp_f} {
    positive gbw_hz ccomp_f
    expr {$gbw_hz / [gbw_miller_hz 1.0 $ccomp_f]}
}

# The symmetrical OTA is a single-pole stage whose output current is B times
# that of its input pair.
proc ::munvik::equations::gbw_symmetrical_hz {gm1_s cload_f current_ratio} {
    positive gm1_s cload_f current_ratio
    expr {$current_ratio * [gbw_one_stage_hz $gm1_s $cload_f]}
}

proc ::munvik::equations::gm_symmetrical_s {gbw_hz cload_f current_ratio} {
    positive gbw_hz cload_f current_ratio
    expr {$gbw_hz / [gbw_symmetrical_hz 1.0 $cload_f $current_ratio]}
}

# ------------------------------------------------------------------------------
#  Slew rate
# ------------------------------------------------------------------------------

proc ::munvik::equations::slew_cascode_v_per_s {itail_a cload_f} {
    positive itail_a cload_f
    expr {$itail_a / $cload_f}
}

proc ::munvik::equations::slew_symmetrical_v_per_s {itail_a cload_f current_ratio} {
    positive itail_a cload_f current_ratio
    expr {$current_ratio * $itail_a / $cload_f}
}

# A tie is reported as first_stage.
proc ::munvik::equations::slew_miller {itail_a ccomp_f ioutput_a cload_f} {
    positive itail_a ccomp_f ioutput_a cload_f
    set first_stage  [expr {$itail_a / $ccomp_f}]
    set output_stage [expr {$ioutput_a / $cload_f}]
    if {$first_stage <= $output_stage} {
        return [dict create slew_v_per_s $first_stage limit first_stage]
    }
    dict create slew_v_per_s $output_stage limit output_stage
}

# ------------------------------------------------------------------------------
#  Supply current
# ------------------------------------------------------------------------------
# Each cascode branch of the folded cascode carries branch_ratio times the
# input device's current, and each sink carries both, so the supply current
# is that of the two sinks.

proc ::munvik::equations::telescopic_supply_a {id1_a} {
    positive id1_a
    expr {2 * $id1_a}
}

proc ::munvik::equations::folded_cascode_currents {id1_a branch_ratio} {
    positive id1_a branch_ratio
    set branch_a [expr {$branch_ratio * $id1_a}]
    set sink_a   [expr {$id1_a + $branch_a}]
    dict create tail_a [expr {2 * $id1_a}] branch_a $branch_a sink_a $sink_a \
        supply_a [expr {2 * $sink_a}]
}

# ------------------------------------------------------------------------------
#  Output resistance and gain
# ------------------------------------------------------------------------------

# gmb is zero for a device whose source is tied to its body.
proc ::munvik::equations::cascode_rout_ohm {gm_s gmb_s rds_ohm rds_below_ohm} {
    positive gm_s rds_ohm rds_below_ohm
    not_negative gmb_s
    expr {(1 + ($gm_s + $gmb_s) * $rds_ohm) * $rds_below_ohm + $rds_ohm}
}

proc ::munvik::equations::dc_gain_v_per_v {gm_s conductances_s} {
    positive gm_s
    if {![llength $conductances_s]} {
        error "dc_gain_v_per_v: conductances_s is empty"
    }
    set total 0.0
    set index 0
    foreach conductance $conductances_s {
        if {![::munvik::lookup::is_number $conductance] || $conductance <= 0} {
            error "dc_gain_v_per_v: conductances_s element $index must be\
                   a positive number, not '$conductance'"
        }
        set total [expr {$total + $conductance}]
        incr index
    }
    expr {$gm_s / $total}
}

proc ::munvik::equations::miller_gain_v_per_v {gm2_s gds2_s gds4_s gm6_s gds6_s gds7_s} {
    positive gm2_s gds2_s gds4_s gm6_s gds6_s gds7_s
    expr {[dc_gain_v_per_v $gm2_s [list $gds2_s $gds4_s]]
          * [dc_gain_v_per_v $gm6_s [list $gds6_s $gds7_s]]}
}

# ------------------------------------------------------------------------------
#  Miller compensation
# ------------------------------------------------------------------------------
# The report's equation (11) carries a factor of 1/3 that its equation (15)
# and its example leave out. gm6,min follows (15), which gives the example's
# 18.8 mS. The report writes the zero with gm2, its name for the other input
# device, but the right-half-plane zero is set by the second stage, so gm6
# is used.

proc ::munvik::equations::miller_pole_hz {gm6_s cload_f} {
    variable pi
    positive gm6_s cload_f
    expr {$gm6_s / (2 * $pi * $cload_f)}
}

proc ::munvik::equations::miller_gm6_min_s {cload_f gbw_hz pole_ratio} {
    positive cload_f gbw_hz pole_ratio
    expr {$pole_ratio * $gbw_hz / [miller_pole_hz 1.0 $cload_f]}
}

proc ::munvik::equations::miller_zero_hz {gm6_s ccomp_f} {
    variable pi
    positive gm6_s ccomp_f
    expr {$gm6_s / (2 * $pi * $ccomp_f)}
}

proc ::munvik::equations::miller_gm6_rule_s {gm1_s cload_f ccomp_f} {
    positive gm1_s cload_f ccomp_f
    expr {$gm1_s * 4 * $cload_f / $ccomp_f}
}

# ------------------------------------------------------------------------------
#  Figure of merit
# ------------------------------------------------------------------------------

proc ::munvik::equations::fom_mhz_pf_per_ma {gbw_hz cload_f ibias_a} {
    positive gbw_hz cload_f ibias_a
    expr {($gbw_hz / 1e6) * ($cload_f / 1e-12) / ($ibias_a / 1e-3)}
}

# ------------------------------------------------------------------------------
#  Worked examples
# ------------------------------------------------------------------------------

proc ::munvik::equations::example_value {document path table key} {
    if {$table eq ""} {
        set where "top-level key $key"
        set keys  [list $key]
    } else {
        if {![dict exists $document $table]} {
            error "worked examples $path has no table \[$table\]"
        }
        set where "\[$table\] $key"
        set keys  [list $table $key]
    }
    if {![dict exists $document {*}$keys]} {
        error "worked examples $path has no $where"
    }
    set value [dict get $document {*}$keys]
    if {![::munvik::lookup::is_number $value]} {
        error "worked examples $path $where is '$value', not a number"
    }
    if {$value <= 0} {
        error "worked examples $path $where is $value, not a positive number"
    }
    return $value
}

# Returns one dict per figure with its name, recomputed and printed values,
# difference in percent of the printed value and verdict (pass, FAIL or
# compared).
proc ::munvik::equations::figures {path} {
    if {![file exists $path]} {
        error "worked examples file $path does not exist"
    }
    set document [::munvik::toml::read $path]
    set tolerance_pct [example_value $document $path {} tolerance_pct]
    foreach {table key} {
        telescopic       gbw_hz
        telescopic       cload_f
        telescopic       gm_id
        telescopic       gm_s
        telescopic       id_a
        telescopic       fom_mhz_pf_ma
        folded_cascode   current_ratio
        two_stage_miller gbw_hz
        two_stage_miller cload_f
        two_stage_miller pole_ratio
        two_stage_miller gm6_min_s
        two_stage_miller fom_stated_mhz_pf_ma
        symmetrical      gbw_hz
        symmetrical      cload_f
        symmetrical      current_ratio
        symmetrical      gm_s
    } {
        dict set example $table $key [example_value $document $path $table $key]
    }

    # Telescopic cascode
    set rows {}
    dict with example telescopic {
        set gm_s_recomputed [gm_one_stage_s $gbw_hz $cload_f]
        set id_a_recomputed [expr {$gm_s_recomputed / $gm_id}]
        lappend rows \
            [list telescopic.gm_s $gm_s_recomputed $gm_s] \
            [list telescopic.id_a $id_a_recomputed $id_a] \
            [list telescopic.fom_mhz_pf_ma \
                 [fom_mhz_pf_per_ma $gbw_hz $cload_f \
                      [telescopic_supply_a $id_a_recomputed]] \
                 $fom_mhz_pf_ma]
        set example_id1_a $id_a_recomputed
    }

    # Folded cascode
    # The example keeps the telescopic input stage and runs each cascode
    # branch at the input device's current, so both totals are formed from
    # the recomputed input current. From "Low-Power Analog IC Design Course,
    # Final Report", section "Telescopic and folded cascode OTAs", design
    # examples, which prints 480 uA.
    set folded_branch_ratio    1.0
    set folded_total_printed_a 480e-6
    set folded_total_a [dict get [folded_cascode_currents $example_id1_a \
                                      $folded_branch_ratio] supply_a]
    lappend rows \
        [list folded_cascode.total_a $folded_total_a $folded_total_printed_a] \
        [list folded_cascode.current_ratio \
             [expr {$folded_total_a / [telescopic_supply_a $example_id1_a]}] \
             [dict get $example folded_cascode current_ratio]]

    # Two-stage Miller
    dict with example two_stage_miller {
        lappend rows [list two_stage_miller.gm6_min_s \
            [miller_gm6_min_s $cload_f $gbw_hz $pole_ratio] $gm6_min_s]
    }

    # Symmetrical OTA
    dict with example symmetrical {
        lappend rows [list symmetrical.gm_s \
            [gm_symmetrical_s $gbw_hz $cload_f $current_ratio] $gm_s]
    }

    set result {}
    foreach row $rows {
        lassign $row name recomputed printed
        set difference_pct [expr {100.0 * ($recomputed - $printed) / $printed}]
        set verdict [expr {abs($difference_pct) <= $tolerance_pct ? "pass" : "FAIL"}]
        lappend result [dict create name $name recomputed $recomputed \
            printed $printed difference_pct $difference_pct verdict $verdict]
    }

    # Two-stage FOM
    # The stated 330 MHz pF/mA does not follow from the example's own final
    # currents, 250 uA in the input pair and 2.5 mA in the output branch, so
    # it is shown beside the recomputed figure and never judged. From
    # "Low-Power Analog IC Design Course, Final Report", section "Two-stage
    # Miller compensated OTA", design example.
    set miller_input_a  250e-6
    set miller_output_a 2.5e-3
    dict with example two_stage_miller {
        set recomputed [fom_mhz_pf_per_ma $gbw_hz $cload_f \
                            [expr {$miller_input_a + $miller_output_a}]]
        set printed $fom_stated_mhz_pf_ma
    }
    lappend result [dict create name two_stage_miller.fom_mhz_pf_ma \
        recomputed $recomputed printed $printed \
        difference_pct [expr {100.0 * ($recomputed - $printed) / $printed}] \
        verdict compared]
    return [dict create tolerance_pct $tolerance_pct figures $result]
}

proc ::munvik::equations::default_examples {} {
    file join $::munvik::root spec worked_examples.toml
}

proc ::munvik::equations::examples {{path {}}} {
    if {$path eq ""} {
        set path [default_examples]
    }
    set run [figures $path]
    set format "%-30s %13s %13s %9s  %s"

    puts "worked examples $path, tolerance [dict get $run tolerance_pct]%"
    puts [format $format figure recomputed printed "diff %" verdict]
    set failures 0
    set judged   0
    foreach figure [dict get $run figures] {
        dict with figure {
            puts [format $format $name [format %.5g $recomputed] \
                      [format %.5g $printed] [format %+.2f $difference_pct] \
                      $verdict]
            switch -- $verdict {
                pass { incr judged }
                FAIL { incr judged; incr failures }
            }
        }
    }
    puts "$failures of $judged figures failed"
    return $failures
}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

proc ::munvik::equations::usage {message} {
    puts stderr "munvik examples: $message"
    puts stderr "usage: munvik examples ?--file PATH?"
    return 2
}

proc ::munvik::equations::command {arguments} {
    set values [dict create]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word ne "--file"} {
            return [usage "unknown option '$word'"]
        }
        if {[dict exists $values file]} {
            return [usage "option --file is given twice"]
        }
        if {![llength $arguments]} {
            return [usage "option --file has no value"]
        }
        set arguments [lassign $arguments path]
        dict set values file $path
    }
    if {[dict exists $values file]} {
        set failures [examples [dict get $values file]]
    } else {
        set failures [examples]
    }
    expr {$failures > 0}
}
