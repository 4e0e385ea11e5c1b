# ==============================================================================
#  size.tcl   Folded-cascode sizing from the specification
# ==============================================================================

namespace eval ::munvik::size {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable pi        [expr {acos(-1)}]

    # Default inputs, relative to the project's root
    variable limits_file  signoff/folded_cascode.limits.toml
    variable targets_file design/folded_cascode/targets.tcl
    variable levels_file  benches/levels.inc

    # Rows the sizing predicts, by the specification's names
    variable binding {dc_gain gbw phase_margin supply_current slew offset_sigma}
    variable stretch {output_swing input_noise}

    # Bench levels, in the order of the levels file
    variable level_names {vin_cm vshift vout shift_low shift_high iref cload shift_edge}

    # Keys of the targets file
    variable target_keys {
        design_corner design_vdd gbw_margin slew_margin supply_margin
        headroom_v fold_v mirror_vsd pair_vsd branch_ratios wiring_f
        ratio_sigma rows roles
    }
    variable wiring_nodes {out fold gate}
    variable ratio_groups {bias tail sink}

    # Device of every role
    variable role_devices {
        pair          pfet_01v8
        tail          pfet_01v8
        sink          nfet_01v8
        ncas          nfet_01v8
        top           pfet_01v8
        pcas          pfet_01v8
        bias_input    nfet_01v8
        pcas_bias     pfet_01v8
        ncas_bias     nfet_01v8
    }

    # Fixed-point passes of the operating point and the sizing loop
    variable passes        40
    variable settled_v     1e-5
    variable sizing_passes 8

    # Most fingers a mirror's reference may take
    variable fingers_limit 4000

    # Time steps of the slew model
    variable slew_steps 20000

    # Worker processes of the command, and the reply last read
    variable workers {}
    variable most_workers 8
    variable replied {}
}

# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

proc ::munvik::size::number {path key value} {
    if {![::munvik::lookup::is_number $value]} {
        error "$path: $key '$value' is not a number"
    }
    return $value
}

proc ::munvik::size::positive {path key value} {
    number $path $key $value
    if {$value <= 0} {
        error "$path: $key '$value' is not a positive number"
    }
    return $value
}

# Rows and conditions of the locked limits file. Every binding and stretch
# row that the sizing predicts must be there, and the binding rows must share
# one temperature and supply grid, which with the corners gives the
# conditions.
proc ::munvik::size::load_limits {path} {
    variable binding
    variable stretch
    if {![file readable $path]} {
        error "limits file $path cannot be read"
    }
    if {[catch {::munvik::toml::read $path} document]} {
        error "limits file $path does not parse: $document"
    }
    foreach key {corner spec} {
        if {![dict exists $document $key]} {
            error "limits file $path has no \[\[$key\]\] entries"
        }
    }

    set rows [dict create]
    foreach entry [dict get $document spec] {
        if {![dict exists $entry name]} {
            error "limits file $path holds a \[\[spec\]\] row without a name"
        }
        dict set rows [dict get $entry name] $entry
    }
    set grid ""
    foreach name [concat $binding $stretch] {
        if {![dict exists $rows $name]} {
            error "limits file $path has no \[\[spec\]\] row $name"
        }
        set row [dict get $rows $name]
        set bounds 0
        foreach key {min max} {
            if {[dict exists $row $key]} {
                number $path "spec $name $key" [dict get $row $key]
                incr bounds
            }
        }
        if {$bounds != 1} {
            error "limits file $path: spec $name needs exactly one of min and max"
        }
        if {$name in $binding} {
            foreach key {temp vdd} {
                if {![dict exists $row at $key]} {
                    error "limits file $path: spec $name has no at.$key"
                }
                foreach value [dict get $row at $key] {
                    number $path "spec $name at.$key" $value
                }
            }
            set at [list [dict get $row at temp] [dict get $row at vdd]]
            if {$grid eq ""} {
                set grid $at
            } elseif {![same_grid $at $grid]} {
                error "limits file $path: spec $name is held at $at where the\
                       other binding rows are held at $grid"
            }
        }
    }

    set conditions {}
    foreach corner [dict get $document corner] {
        if {![dict exists $corner process]} {
            error "limits file $path holds a \[\[corner\]\] without a process"
        }
        set process [dict get $corner process]
        foreach temperature [lindex $grid 0] {
            set table [::munvik::tables::corner_name $process $temperature]
            ::munvik::tables::corner_parts $table
            foreach vdd [lindex $grid 1] {
                lappend conditions [dict create process $process \
                    temperature $temperature vdd $vdd corner $table \
                    name [condition_name $table $vdd]]
            }
        }
    }
    dict create path $path rows $rows conditions $conditions
}

# Two temperature and supply grids agree value by value, as numbers
proc ::munvik::size::same_grid {first second} {
    foreach one $first other $second {
        if {[llength $one] != [llength $other]} {
            return 0
        }
        foreach a $one b $other {
            if {$a != $b} {
                return 0
            }
        }
    }
    return 1
}

proc ::munvik::size::condition_name {corner vdd} {
    return "${corner}_[string map {. v} $vdd]"
}

# The bench levels, one .param line each with a plain number and an
# optional SPICE scale suffix
proc ::munvik::size::load_levels {path} {
    variable level_names
    if {![file readable $path]} {
        error "levels file $path cannot be read"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    set levels [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^\.param\s+(\w+)\s*=\s*(\S+)$} $line -> name text]} {
            error "levels file $path line $number is not a '.param NAME = VALUE' line"
        }
        if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$} \
                  $text -> mantissa suffix]} {
            error "levels file $path line $number: $name '$text' is not a number"
        }
        if {[dict exists $levels $name]} {
            error "levels file $path line $number sets $name a second time"
        }
        set scale [expr {$suffix eq "" ? 1 : [dict get $scales [string tolower $suffix]]}]
        dict set levels $name [expr {$mantissa * $scale}]
    }
    foreach name $level_names {
        if {![dict exists $levels $name]} {
            error "levels file $path sets no $name"
        }
    }

    # The output level and the step ends follow from the input and the shift
    dict with levels {
        foreach {name value wanted} [list \
            vout       $vout       [expr {$vin_cm + $vshift}] \
            shift_low  $shift_low  [expr {$vshift - 0.2}] \
            shift_high $shift_high [expr {$vshift + 0.2}]] {
            if {abs($value - $wanted) > 1e-9} {
                error "levels file $path: $name is [format %.4g $value] V where\
                       the input and shift levels give [format %.4g $wanted] V"
            }
        }
        foreach name {iref cload vin_cm vshift shift_edge} {
            if {[set $name] <= 0} {
                error "levels file $path: $name '[set $name]' is not positive"
            }
        }
    }
    dict set levels step [expr {[dict get $levels shift_high] - [dict get $levels shift_low]}]
    dict set levels path $path
    return $levels
}

# The sizing's own starting values
proc ::munvik::size::load_targets {path} {
    variable target_keys
    variable wiring_nodes
    variable ratio_groups
    variable role_devices
    set targets [::munvik::script_dict $path "targets file" targets]
    foreach key $target_keys {
        if {![dict exists $targets $key]} {
            error "targets file $path has no $key"
        }
    }
    ::munvik::tables::corner_parts [dict get $targets design_corner]
    foreach key {design_vdd gbw_margin slew_margin supply_margin headroom_v
                 fold_v mirror_vsd pair_vsd} {
        positive $path $key [dict get $targets $key]
    }
    if {![llength [dict get $targets branch_ratios]]} {
        error "targets file $path: branch_ratios is empty"
    }
    foreach ratio [dict get $targets branch_ratios] {
        positive $path branch_ratios $ratio
    }
    foreach node $wiring_nodes {
        if {![dict exists $targets wiring_f $node]} {
            error "targets file $path: wiring_f has no $node"
        }
        number $path "wiring_f $node" [dict get $targets wiring_f $node]
    }
    foreach group $ratio_groups {
        if {![dict exists $targets ratio_sigma $group]} {
            error "targets file $path: ratio_sigma has no $group"
        }
        positive $path "ratio_sigma $group" [dict get $targets ratio_sigma $group]
    }
    foreach cell {input_pair sink_mirror} {
        if {![dict exists $targets rows $cell]} {
            error "targets file $path: rows has no $cell"
        }
        set rows [dict get $targets rows $cell]
        if {![string is integer -strict $rows] || $rows < 2 || $rows % 2} {
            error "targets file $path: rows $cell '$rows' is not an even count\
                   of at least 2"
        }
    }
    dict for {role device} $role_devices {
        if {![dict exists $targets roles $role]} {
            error "targets file $path: roles has no $role"
        }
        set entry [dict get $targets roles $role]
        if {![dict exists $entry length]} {
            error "targets file $path: role $role has no length"
        }
        set length [positive $path "role $role length" [dict get $entry length]]
        if {[::munvik::tables::grid_length $length] eq ""} {
            error "targets file $path: role $role length $length um is not a\
                   table length ([join $::munvik::tables::lengths {, }])"
        }
        foreach key {gm_id peak_fraction quantum} {
            if {[dict exists $entry $key]} {
                positive $path "role $role $key" [dict get $entry $key]
            }
        }
        set density [expr {[dict exists $entry gm_id] + [dict exists $entry peak_fraction]}]
        if {$role in {pcas_bias ncas_bias}} {
            if {$density} {
                error "targets file $path: role $role is set by its bias\
                       voltage and takes no gm_id or peak_fraction"
            }
        } elseif {$density != 1} {
            error "targets file $path: role $role needs one of gm_id and\
                   peak_fraction"
        }
        if {[dict exists $entry peak_fraction] && [dict get $entry peak_fraction] > 1} {
            error "targets file $path: role $role peak_fraction\
                   [dict get $entry peak_fraction] is above 1"
        }
        dict set targets roles $role device $device
    }
    dict set targets path $path
    return $targets
}

# ------------------------------------------------------------------------------
#  Device reads
# ------------------------------------------------------------------------------
# Voltages are the tables' magnitudes: VSG, VSD and VBS for a pfet_01v8. A
# device record holds model, length and fingers of w = 5.

proc ::munvik::size::width {device} {
    expr {[dict get $device fingers] * [::munvik::topologies::finger_width]}
}

proc ::munvik::size::current {device corner vgs vds vsb} {
    set row [::munvik::lookup::row [dict get $device model] \
                 [dict get $device length] $corner $vgs $vds $vsb]
    expr {[dict get $row id_w] * [width $device]}
}

# Gate voltage at a current
proc ::munvik::size::gate {device corner current vds vsb} {
    positive "[dict get $device name] at $corner" current $current
    set row [::munvik::lookup::at_current [dict get $device model] \
                 [dict get $device length] $corner \
                 [expr {$current / [width $device]}] $vds $vsb]
    dict get $row vgs
}

# Gate voltage of a diode at a current, where VDS equals VGS, from a guess
proc ::munvik::size::diode {device corner current vsb {vgs 0.8}} {
    for {set pass 0} {$pass < 20} {incr pass} {
        set next [gate $device $corner $current $vgs $vsb]
        if {abs($next - $vgs) < 1e-7} {
            return $next
        }
        set vgs $next
    }
    error "[dict get $device name] at $corner finds no diode voltage for\
           [format %.3g $current] A in 20 passes"
}

# Drain voltage at a gate voltage and a current, for a device in triode
proc ::munvik::size::drain {device corner vgs current vsb} {
    lassign [::munvik::tables::axis vds] lowest
    set highest [lindex [::munvik::tables::axis vds] end]
    set name "[dict get $device name] at $corner"
    if {[current $device $corner $vgs $highest $vsb] < $current} {
        error "$name cannot carry [format %.3g $current] A at VGS\
               [format %.3f $vgs] V and any VDS of the tables"
    }
    if {[current $device $corner $vgs $lowest $vsb] > $current} {
        error "$name carries [format %.3g $current] A at VGS [format %.3f $vgs] V\
               only below the tables' lowest VDS of $lowest V"
    }
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($lowest + $highest) / 2.0}]
        if {[current $device $corner $vgs $middle $vsb] < $current} {
            set lowest $middle
        } else {
            set highest $middle
        }
    }
    expr {($lowest + $highest) / 2.0}
}

# Terminal voltages of a device from node voltages, as table magnitudes
proc ::munvik::size::terminals {device nodes} {
    foreach terminal {drain gate source body} {
        set $terminal [dict get $nodes [dict get $device $terminal]]
    }
    if {[dict get $device model] eq "pfet_01v8"} {
        return [list [expr {$source - $gate}] [expr {$source - $drain}] \
                    [expr {$body - $source}]]
    }
    list [expr {$gate - $source}] [expr {$drain - $source}] \
        [expr {$source - $body}]
}

# ------------------------------------------------------------------------------
#  Operating point
# ------------------------------------------------------------------------------
# The block's node voltages at one condition, found by passes over its
# branches in the order that the bias flows: the reference diode, its NMOS
# mirrors and the PMOS diodes they feed, then the tail, the sinks, the load
# mirror and the pair. The follower holds the output at its level, and the
# pair splits the tail so that both sides of the load carry their sink's
# current less the pair's.

proc ::munvik::size::operating {sizing levels condition} {
    variable passes
    variable settled_v
    set corner [dict get $condition corner]
    set vdd    [dict get $condition vdd]
    set vin    [dict get $levels vin_cm]
    set out    [dict get $levels vout]
    set iref   [dict get $levels iref]
    foreach device [::munvik::topologies::block_devices $sizing] {
        set dev([dict get $device name]) $device
    }

    # Starting point
    set v [dict create vdd $vdd vss 0.0 inp $vin inn $vin out $out \
        ibias 0.6 vbp [expr {$vdd - 0.9}] vcp [expr {$vdd - 1.1}] \
        vcn 0.9 vbn 0.6 reference 0.3 ncas_foot 0.15 \
        fold_p 0.3 fold_n 0.3 mirror_gate [expr {$vdd - 0.9}] \
        mirror_p [expr {$vdd - 0.3}] mirror_n [expr {$vdd - 0.3}] \
        tail [expr {$vin + 0.7}]]
    set mirror_ratio 1.0
    set where "at [dict get $condition name]"

    for {set pass 0} {$pass < $passes} {incr pass} {
        set before $v
        dict with v {}

        # Reference and its mirrors
        set ibias [diode $dev(bias_input) $corner $iref 0 $ibias]
        set diode_current [current $dev(tail_feed) $corner $ibias $vbp 0]
        set vbp [expr {$vdd - [diode $dev(tail_diode) $corner $diode_current 0 \
                                  [expr {$vdd - $vbp}]]}]
        set pcas_current [current $dev(pcas_feed) $corner $ibias $vcp 0]
        set vcp [expr {$vdd - [diode $dev(pcas_bias) $corner $pcas_current 0 \
                                  [expr {$vdd - $vcp}]]}]
        set vsg [expr {$vdd - $vbp}]

        # Sink reference through its low-voltage cascode
        set sink_reference [current $dev(sink_source) $corner $vsg [expr {$vdd - $vbn}] 0]
        set vbn [gate $dev(sink_ref) $corner $sink_reference $reference 0]
        set reference [expr {$vcn - [gate $dev(sink_cascode) $corner $sink_reference \
                                         [expr {$vbn - $reference}] $reference]}]

        # Cascode bias on its foot
        set ncas_current [current $dev(ncas_source) $corner $vsg [expr {$vdd - $vcn}] 0]
        set ncas_foot [drain $dev(ncas_foot) $corner $vcn $ncas_current 0]
        set vcn [expr {$ncas_foot + [diode $dev(ncas_bias) $corner $ncas_current \
                                      $ncas_foot [expr {$vcn - $ncas_foot}]]}]

        # Tail and sinks
        set tail_current [current $dev(tail) $corner $vsg [expr {$vdd - $tail}] 0]
        set sink_p_current [current $dev(sink_p) $corner $vbn $fold_p 0]
        set sink_n_current [current $dev(sink_n) $corner $vbn $fold_n 0]
        # Load mirror, diode side then output side. Both sides together
        # carry what the sinks draw beyond the tail, split as the mirror's
        # ratio of the last pass gives.
        set shared [expr {$sink_p_current + $sink_n_current - $tail_current}]
        set load_p [expr {$shared / (1.0 + $mirror_ratio)}]
        if {$load_p <= 0} {
            error "the sinks draw [format %.1f [expr {($sink_p_current + $sink_n_current) * 1e6}]] uA,\
                   no more than the tail's [format %.1f [expr {$tail_current * 1e6}]] uA,\
                   so no current is left for the cascodes $where"
        }
        set mirror_gate [expr {$vdd - [gate $dev(top_p) $corner $load_p \
                                           [expr {$vdd - $mirror_p}] 0]}]
        set mirror_p [expr {$vcp + [gate $dev(pcas_p) $corner $load_p \
                                        [expr {$mirror_p - $mirror_gate}] \
                                        [expr {$vdd - $mirror_p}]]}]
        set load_n [current $dev(top_n) $corner [expr {$vdd - $mirror_gate}] \
                        [expr {$vdd - $mirror_n}] 0]
        set mirror_ratio [expr {$load_n / $load_p}]
        set mirror_n [expr {$vcp + [gate $dev(pcas_n) $corner $load_n \
                                        [expr {$mirror_n - $out}] \
                                        [expr {$vdd - $mirror_n}]]}]

        # Pair split and folding nodes
        set pair_n_current [expr {$sink_n_current - $load_n}]
        set pair_p_current [expr {$sink_p_current - $load_p}]
        if {$pair_n_current <= 0 || $pair_p_current <= 0} {
            error "the load mirror's [format %.1f [expr {$load_n * 1e6}]] uA leaves\
                   the pair no current on one side $where"
        }
        set fold_p [expr {$vcn - [gate $dev(ncas_p) $corner $load_p \
                                     [expr {$mirror_gate - $fold_p}] $fold_p]}]
        set fold_n [expr {$vcn - [gate $dev(ncas_n) $corner $load_n \
                                     [expr {$out - $fold_n}] $fold_n]}]
        set tail [expr {$vin + [gate $dev(pair_p) $corner $pair_p_current \
                                   [expr {$tail - $fold_p}] 0]}]
        set inn [expr {$tail - [gate $dev(pair_n) $corner $pair_n_current \
                                   [expr {$tail - $fold_n}] 0]}]

        set v [dict create vdd $vdd vss 0.0 inp $vin inn $inn out $out \
            ibias $ibias vbp $vbp vcp $vcp vcn $vcn vbn $vbn \
            reference $reference ncas_foot $ncas_foot fold_p $fold_p \
            fold_n $fold_n mirror_gate $mirror_gate mirror_p $mirror_p \
            mirror_n $mirror_n tail $tail]
        set moved 0.0
        dict for {node value} $v {
            set moved [max $moved [abs [expr {$value - [dict get $before $node]}]]]
        }
        if {$moved < $settled_v} {
            break
        }
    }
    if {$moved >= $settled_v} {
        error "the operating point $where moves [format %.2g $moved] V on its\
               last pass of $passes"
    }

    # Every device at its terminal voltages
    set currents [dict create \
        pair_p $pair_p_current pair_n $pair_n_current tail $tail_current \
        tail_diode $diode_current sink_p $sink_p_current \
        sink_n $sink_n_current sink_ref $sink_reference ncas_p $load_p \
        ncas_n $load_n top_p $load_p top_n $load_n pcas_p $load_p \
        pcas_n $load_n bias_input $iref tail_feed $diode_current \
        pcas_feed $pcas_current pcas_bias $pcas_current \
        ncas_source $ncas_current ncas_bias $ncas_current \
        ncas_foot $ncas_current sink_source $sink_reference \
        sink_cascode $sink_reference]
    set devices [dict create]
    foreach device [::munvik::topologies::block_devices $sizing] {
        set name [dict get $device name]
        lassign [terminals $device $v] vgs vds vsb
        set row [::munvik::lookup::row [dict get $device model] \
                     [dict get $device length] $corner $vgs $vds $vsb]
        set drawn [width $device]
        set id [dict get $currents $name]
        set gm [expr {[dict get $row gm_id] * $id}]
        dict set devices $name [dict merge $device [dict create \
            current $id vgs $vgs vds $vds vsb $vsb \
            id_w [expr {$id / $drawn}] gm_id [dict get $row gm_id] \
            gm $gm gds [expr {$gm / [dict get $row gm_gds]}] \
            gmb [expr {$gm * [dict get $row gmb_gm]}] \
            cgg [expr {[dict get $row cgg_w] * $drawn}] \
            cgd [expr {[dict get $row cgd_w] * $drawn}] \
            cdb [expr {[dict get $row cdb_w] * $drawn}] \
            vdsat [expr {2.0 / [dict get $row gm_id]}]]]
    }

    # Supply branches, each a current drawn from vdd
    set branches [dict create \
        tail         $tail_current \
        load         [expr {$load_p + $load_n}] \
        tail_diode   $diode_current \
        pcas_bias    $pcas_current \
        ncas_bias    $ncas_current \
        sink_ref     $sink_reference]
    set supply 0.0
    dict for {branch value} $branches {
        set supply [expr {$supply + $value}]
    }
    dict create condition $condition nodes $v devices $devices \
        branches $branches supply $supply passes [expr {$pass + 1}]
}

# ------------------------------------------------------------------------------
#  Figures at one condition
# ------------------------------------------------------------------------------
# Small-signal figures from the operating point. The share k of the pair's
# signal current that reaches the output cascode is set by the cascode's
# input conductance against the sink's and the pair's output conductance at
# the folding node. The output node counts the output devices' drains, the
# inverting input's gate, which the follower puts on the output, and the
# wiring estimate.

proc ::munvik::size::share {op} {
    set devices [dict get $op devices]
    set cascode [dict get $devices ncas_n]
    set input [expr {[dict get $cascode gm] + [dict get $cascode gmb]
                     + [dict get $cascode gds]}]
    expr {$input / ($input + [dict get $devices sink_n gds]
                    + [dict get $devices pair_n gds])}
}

proc ::munvik::size::output_capacitance {op targets} {
    set devices [dict get $op devices]
    expr {[dict get $devices ncas_n cdb] + [dict get $devices ncas_n cgd]
          + [dict get $devices pcas_n cdb] + [dict get $devices pcas_n cgd]
          + [dict get $devices pair_n cgg] + [dict get $targets wiring_f out]}
}

proc ::munvik::size::parallel {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + 1.0 / $value}]
    }
    expr {1.0 / $sum}
}

proc ::munvik::size::figures {op sizing levels targets} {
    variable pi
    set devices [dict get $op devices]
    set nodes   [dict get $op nodes]
    set cload   [dict get $levels cload]
    dict with devices {}

    # Gain-bandwidth and gain
    set gm1   [dict get $pair_n gm]
    set k     [share $op]
    set cout  [output_capacitance $op $targets]
    set gbw   [expr {$k * [::munvik::equations::gbw_one_stage_hz $gm1 \
                               [expr {$cload + $cout}]]}]
    set down  [::munvik::equations::cascode_rout_ohm [dict get $ncas_n gm] \
                   [dict get $ncas_n gmb] [expr {1.0 / [dict get $ncas_n gds]}] \
                   [expr {1.0 / ([dict get $sink_n gds] + [dict get $pair_n gds])}]]
    set up    [::munvik::equations::cascode_rout_ohm [dict get $pcas_n gm] \
                   [dict get $pcas_n gmb] [expr {1.0 / [dict get $pcas_n gds]}] \
                   [expr {1.0 / [dict get $top_n gds]}]]
    set gain  [expr {$k * $gm1 * [parallel $down $up]}]

    # Folding-node pole and the load mirror's doublet
    set fold_c [expr {[dict get $pair_n cdb] + [dict get $pair_n cgd]
                      + [dict get $sink_n cdb] + [dict get $sink_n cgd]
                      + [dict get $ncas_n cgg] + [dict get $targets wiring_f fold]}]
    set fold_hz [expr {([dict get $ncas_n gm] + [dict get $ncas_n gmb])
                       / (2 * $pi * $fold_c)}]
    set gate_c [expr {[dict get $top_p cgg] + [dict get $top_n cgg]
                      + [dict get $ncas_p cdb] + [dict get $ncas_p cgd]
                      + [dict get $pcas_p cdb] + [dict get $pcas_p cgd]
                      + [dict get $targets wiring_f gate]}]
    set gate_hz [expr {[dict get $top_p gm] / (2 * $pi * $gate_c)}]
    set degrees [expr {180.0 / $pi}]
    set margin  [expr {90.0 - $degrees * (atan($gbw / $fold_hz)
                                          + atan($gbw / $gate_hz)
                                          - atan($gbw / (2 * $gate_hz)))}]

    # Slew of each edge
    lassign [slew $op $sizing $levels [expr {$cload + $cout}] $gate_c \
                 [dict get $targets wiring_f fold]] rise fall

    # Input window and output swing, with 2/(gm/ID) as each device's
    # saturation voltage
    set vsg     [dict get $pair_p vgs]
    set highest [expr {[dict get $nodes vdd] - [dict get $tail vdsat] - $vsg}]
    set lowest  [expr {[dict get $nodes fold_p] + [dict get $pair_p vdsat] - $vsg}]
    set vin     [dict get $levels vin_cm]
    set window  [expr {min($vin - $lowest, $highest - $vin)}]
    set cascode [expr {[dict get $ncas_p vds] - [dict get $ncas_p vdsat]}]
    set swing   [expr {[dict get $nodes mirror_n] - [dict get $pcas_n vdsat]
                       - [dict get $nodes fold_n] - [dict get $ncas_n vdsat]}]

    # Noise of the pair, sinks and load mirror, both sides, each group's gate
    # noise from the noise table referred to the input by its gm over gm1
    set power 0.0
    foreach group [list $pair_n $sink_n $top_n] {
        set gate [::munvik::noise::gate_noise [dict get $group model] \
                      [dict get $group length] [dict get $op condition corner] \
                      [dict get $group id_w] [dict get $group fingers]]
        set referred [expr {[dict get $gate svg] * [dict get $group gm] / $gm1}]
        set power [expr {$power + $referred * $referred}]
    }
    set noise [expr {sqrt(2 * $power)}]

    # Offset from the mismatch table
    set offset [offset_budget $op]

    dict create \
        dc_gain         [expr {20 * log10($gain)}] \
        gbw             [expr {$gbw / 1e6}] \
        phase_margin    $margin \
        supply_current  [expr {[dict get $op supply] * 1e6}] \
        slew_rise       $rise \
        slew_fall       $fall \
        slew            [expr {min($rise, $fall)}] \
        offset_sigma    [expr {[dict get $offset total] * 1e3}] \
        output_swing    $swing \
        input_noise     [expr {$noise * 1e9}] \
        window          $window \
        window_low      $lowest \
        window_high     $highest \
        diode_margin    $cascode \
        share           $k \
        cout            $cout \
        fold_hz         $fold_hz \
        gate_hz         $gate_hz \
        gm1             $gm1
}

# Input-referred offset sigma of the pair, the sinks and the load mirror,
# each group's gate-voltage sigma from the mismatch table scaled by its gm
# over the pair's
proc ::munvik::size::offset_budget {op} {
    set devices [dict get $op devices]
    set gm1 [dict get $devices pair_n gm]
    set total 0.0
    set groups [dict create]
    foreach {group name} {pair pair_n sinks sink_n load top_n} {
        set device [dict get $devices $name]
        set sigma [::munvik::mismatch::pair_sigma [dict get $device model] \
                       [dict get $device length] [dict get $device id_w] \
                       [dict get $device fingers]]
        set referred [expr {[dict get $sigma sigma_vgs] * [dict get $device gm] / $gm1}]
        dict set groups $group $referred
        set total [expr {$total + $referred * $referred}]
    }
    dict set groups total [expr {sqrt($total)}]
    return $groups
}

# ------------------------------------------------------------------------------
#  Slew
# ------------------------------------------------------------------------------
# The step is followed in time on the device tables: the shift moves over
# its edge time, and the tail node, both folding nodes, the mirror's gate
# node and two weakly held bias nodes are charged by the currents into them.
# The bias nodes are followed because on the step bench they set the edge's
# pace: a folding node that swings up lifts the sinks' gate vbn through the
# sinks' gate-drain capacitance, which raises both sinks' currents, and the
# load cascodes' gate vcp follows the mirror's drain nodes, which pushes the
# top devices into triode on the rising edge. The slew rate is the average
# slope from 20% to 80% of each edge, as the step bench measures it.

# Linear interpolation in values at even steps, {first step values}, held
# at the end values beyond them. A curve {first step {} logs} holds the
# logarithms of currents, which follow the gate exponentially in weak
# inversion.
proc ::munvik::size::sample {curve x} {
    lassign $curve first step values logs
    if {$logs ne ""} {
        return [expr {exp([sample [list $first $step $logs] $x])}]
    }
    set position [expr {($x - $first) / $step}]
    if {$position <= 0} {
        return [lindex $values 0]
    }
    set index [expr {int($position)}]
    if {$index >= [llength $values] - 1} {
        return [lindex $values end]
    }
    set low [lindex $values $index]
    expr {$low + ([lindex $values $index+1] - $low) * ($position - $index)}
}

proc ::munvik::size::current_curve {first step currents} {
    list $first $step {} [lmap value $currents {expr {log(max($value, 1e-18))}}]
}

# Curves of one device at levels of a second voltage, {levels curves}, read
# at both voltages. Below the first level the current falls linearly to
# zero, so a first level of VDS gives the triode region's lowest part.
proc ::munvik::size::grid_sample {grid x y} {
    lassign $grid levels curves
    set first [lindex $levels 0]
    if {$y < $first} {
        return [expr {max($y, 0.0) / $first * [sample [lindex $curves 0] $x]}]
    }
    set index [lsearch -sorted -real -bisect $levels $y]
    if {$index >= [llength $levels] - 1} {
        return [sample [lindex $curves end] $x]
    }
    set low  [sample [lindex $curves $index] $x]
    set high [sample [lindex $curves $index+1] $x]
    expr {$low + ($high - $low) * ($y - [lindex $levels $index])
          / ([lindex $levels $index+1] - [lindex $levels $index])}
}

# A device's current, gate capacitance and gate-drain capacitance over its
# whole width, with the voltages held inside the tables' axes. Below the
# lowest VDS of the tables the current falls linearly to zero.
proc ::munvik::size::device_point {device corner vgs vds vsb} {
    foreach axis {vgs vds vsb} {
        set values [::munvik::tables::axis $axis]
        set held($axis) [expr {min(max([set $axis], [lindex $values 0]),
                                   [lindex $values end])}]
    }
    set row [::munvik::lookup::row [dict get $device model] [dict get $device length] \
                 $corner $held(vgs) $held(vds) $held(vsb)]
    set drawn [width $device]
    set current [expr {[dict get $row id_w] * $drawn}]
    if {$vds < $held(vds)} {
        set current [expr {max($vds, 0.0) / $held(vds) * $current}]
    }
    list $current [expr {[dict get $row cgg_w] * $drawn}] \
        [expr {[dict get $row cgd_w] * $drawn}]
}

# Current and gate capacitance against VGS from zero, at one VDS and VSB
proc ::munvik::size::gate_sweep {device corner vds vsb} {
    set currents {}
    set gates {}
    set top [lindex [::munvik::tables::axis vgs] end]
    for {set k 0} {$k * 0.05 <= $top + 1e-9} {incr k} {
        lassign [device_point $device $corner [expr {$k * 0.05}] $vds $vsb] current gate
        lappend currents $current
        lappend gates $gate
    }
    list [current_curve 0.0 0.05 $currents] [list 0.0 0.05 $gates]
}

# Current curves against VGS at levels of VDS or of VSB, the other voltage
# held
proc ::munvik::size::gate_grid {device corner axis levels other} {
    set curves {}
    foreach level $levels {
        if {$axis eq "vds"} {
            lappend curves [lindex [gate_sweep $device $corner $level $other] 0]
        } else {
            lappend curves [lindex [gate_sweep $device $corner $other $level] 0]
        }
    }
    list $levels $curves
}

# Table curves of one condition
proc ::munvik::size::slew_curves {op} {
    set devices [dict get $op devices]
    set nodes   [dict get $op nodes]
    set corner  [dict get $op condition corner]
    set vdd     [dict get $nodes vdd]
    set curves  [dict create vdd $vdd]

    # Pair and top devices by VSD, load cascode by VSB
    set pair [dict get $devices pair_n]
    set drops [lmap drop {0.05 0.1 0.15 0.2 0.3 0.4 0.6 0.8 1.0 1.2 1.4} {
        if {$drop >= $vdd} continue
        set drop
    }]
    dict set curves pair [gate_grid $pair $corner vds $drops 0]
    dict set curves pair_cgg [lindex [gate_sweep $pair $corner [dict get $pair vds] 0] 1]
    dict set curves top [gate_grid [dict get $devices top_p] $corner vds \
                             {0.05 0.1 0.15 0.2 0.3 0.4 0.6 0.8} 0]
    dict set curves pcas [gate_grid [dict get $devices pcas_p] $corner vsb \
                              {0.0 0.2 0.4 0.6} [dict get $devices pcas_p vds]]

    # Sink and cascode against the folding node. The diode-side cascode
    # leaves saturation as the gate node falls onto the folding node, so its
    # share of the saturated current is kept against its own VDS.
    set sink    [dict get $devices sink_n]
    set cascode [dict get $devices ncas_p]
    set vcn     [dict get $nodes vcn]
    set full [lindex [device_point $cascode $corner [dict get $cascode vgs] \
                          [dict get $cascode vds] [dict get $cascode vsb]] 0]
    foreach name {sink_current sink_cgd share} {
        set $name {}
    }
    foreach side {p n} {
        set cascode_current($side) {}
        set cascode_cgs($side) {}
    }
    for {set k 0} {$k * 0.05 <= 1.8 + 1e-9} {incr k} {
        set node [expr {$k * 0.05}]
        lassign [device_point $sink $corner [dict get $sink vgs] $node 0] current - cgd
        lappend sink_current $current
        lappend sink_cgd $cgd
        lappend share [expr {min(1.0, [lindex [device_point $cascode $corner \
            [dict get $cascode vgs] $node [dict get $cascode vsb]] 0] / $full)}]
        foreach side {p n} drain [list [dict get $nodes mirror_gate] [dict get $nodes out]] {
            lassign [device_point [dict get $devices ncas_$side] $corner \
                         [expr {$vcn - $node}] [expr {$drain - $node}] $node] current cgg cgd
            lappend cascode_current($side) $current
            lappend cascode_cgs($side) [expr {$cgg - $cgd}]
        }
    }
    dict set curves sink_current [list 0.0 0.05 $sink_current]
    dict set curves sink_cgd     [list 0.0 0.05 $sink_cgd]
    dict set curves share        [list 0.0 0.05 $share]
    foreach side {p n} {
        dict set curves cascode_$side [current_curve 0.0 0.05 $cascode_current($side)]
        dict set curves cascode_cgs_$side [list 0.0 0.05 $cascode_cgs($side)]
    }
    return $curves
}

# The diode-side top device's current less its cascode's at a trial drain
# node, zero where the two carry one current
proc ::munvik::size::mirror_gap {curves gate node vcp} {
    set vdd [dict get $curves vdd]
    expr {[grid_sample [dict get $curves top] [expr {$vdd - $gate}] [expr {$vdd - $node}]]
          - [grid_sample [dict get $curves pcas] [expr {$node - $vcp}] [expr {$vdd - $node}]]}
}

# The mirror's drain node where the top device and its cascode carry one
# current, the cascode's gate at base + follow * node. Secant steps from
# the last node, bisection where they fail.
proc ::munvik::size::mirror_node {curves gate base follow guess} {
    set vdd [dict get $curves vdd]
    set node [expr {min(max($guess, $gate), $vdd)}]
    set gap [mirror_gap $curves $gate $node [expr {$base + $follow * $node}]]
    set next [expr {$node + ($gap > 0 ? 2e-3 : -2e-3)}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set next [expr {min(max($next, $gate), $vdd)}]
        set next_gap [mirror_gap $curves $gate $next [expr {$base + $follow * $next}]]
        if {abs($next - $node) < 2e-5} {
            return $next
        }
        if {$next_gap == $gap} {
            break
        }
        set step [expr {$next_gap * ($next - $node) / ($next_gap - $gap)}]
        set node $next
        set gap $next_gap
        set next [expr {$next - $step}]
    }
    set low $gate
    set high $vdd
    for {set pass 0} {$pass < 24} {incr pass} {
        set node [expr {($low + $high) / 2.0}]
        if {[mirror_gap $curves $gate $node [expr {$base + $follow * $node}]] > 0} {
            set low $node
        } else {
            set high $node
        }
    }
    expr {($low + $high) / 2.0}
}

# How the two bias nodes move. Charge put on the sinks' gate raises both
# sinks' currents by sink_rise per coulomb, and the load cascodes' gate
# follows the mirror's drain nodes by load_follow of their swing. Each
# relaxes with its time constant through the diode that sets it: the sink
# reference and the load cascodes' bias diode.
proc ::munvik::size::bias_coupling {op} {
    set devices [dict get $op devices]
    set sink_gate [expr {[dict get $devices sink_p cgg] + [dict get $devices sink_n cgg]
                         + [dict get $devices sink_ref cgg]}]
    set load_gate [expr {[dict get $devices pcas_p cgg] + [dict get $devices pcas_n cgg]
                         + [dict get $devices pcas_bias cgg]}]
    set coupled   [expr {[dict get $devices pcas_p cgg] - [dict get $devices pcas_p cgd]
                         + [dict get $devices pcas_n cgg] - [dict get $devices pcas_n cgd]}]
    dict create \
        sink_rise   [expr {[dict get $devices sink_n gm] / $sink_gate}] \
        sink_time   [expr {$sink_gate / [dict get $devices sink_ref gm]}] \
        load_follow [expr {$coupled / $load_gate}] \
        load_time   [expr {$load_gate / [dict get $devices pcas_bias gm]}]
}

# Average slope of each edge from 20% to 80% of the step, rising edge
# first, in V/us
proc ::munvik::size::slew {op sizing levels cout cgate wiring} {
    variable slew_steps
    set devices [dict get $op devices]
    set nodes   [dict get $op nodes]
    set vdd     [dict get $nodes vdd]
    set step    [dict get $levels step]
    set edge    [dict get $levels shift_edge]
    set tail    [dict get $devices tail current]
    set ratio   [expr {[dict get $devices top_n current] / [dict get $devices top_p current]}]
    set curves  [slew_curves $op]

    # Fixed capacitances
    set pair      [dict get $devices pair_n]
    set input     [dict get $pair cgg]
    set tail_node [expr {[dict get $devices tail cdb] + [dict get $devices tail cgd]}]
    set fold_node [expr {[dict get $pair cdb] + [dict get $pair cgd]
                         + [dict get $devices sink_n cdb] + [dict get $devices ncas_n cdb]
                         + $wiring}]

    # Bias nodes
    set coupling [bias_coupling $op]
    dict with coupling {}
    set vcp_rest [dict get $nodes vcp]

    # The curves are read as differences from their quiescent values, so
    # that every branch starts at the operating point's current
    foreach side {p n} input_node {inp inn} {
        set rest($side) [dict get $nodes fold_$side]
        set sink_offset($side) [expr {[dict get $devices sink_$side current]
            - [sample [dict get $curves sink_current] $rest($side)]}]
        set cascode_offset($side) [expr {[dict get $devices ncas_$side current]
            - [sample [dict get $curves cascode_$side] $rest($side)]}]
        set pair_offset($side) [expr {[dict get $devices pair_$side current]
            - [grid_sample [dict get $curves pair] \
                   [expr {[dict get $nodes tail] - [dict get $nodes $input_node]}] \
                   [expr {[dict get $nodes tail] - $rest($side)}]]}]
    }
    set inp     [dict get $nodes inp]
    set biggest [expr {max([dict get $devices sink_p current], $tail)}]

    set result {}
    foreach sense {1 -1} {
        set gate   [dict get $nodes mirror_gate]
        set mirror [dict get $nodes mirror_p]
        set base   [expr {$vcp_rest - $load_follow * $mirror}]
        set node_tail [dict get $nodes tail]
        set fold(p) $rest(p)
        set fold(n) $rest(n)
        set lift      0.0
        set moved     0.0
        set time      0.0
        set tail_rate 0.0
        set crossed   {}
        for {set k 0} {$k < $slew_steps && $moved < 0.99 * $step} {incr k} {
            set rate    [expr {$time < $edge ? $step / $edge : 0.0}]
            set shifted [expr {min($step, $step * $time / $edge)}]
            set inn [expr {[dict get $nodes inn] + $sense * ($moved - $shifted)}]
            set out [expr {[dict get $nodes out] + $sense * ($moved - $step / 2.0)}]

            # Branch currents
            foreach side {p n} gate_node [list $inp $inn] drain [list $gate $out] {
                set pair_current($side) [expr {$pair_offset($side)
                    + [grid_sample [dict get $curves pair] [expr {$node_tail - $gate_node}] \
                           [expr {$node_tail - $fold($side)}]]}]
                set sink_current($side) [expr {$sink_offset($side) + $lift
                    + [sample [dict get $curves sink_current] $fold($side)]}]
                set cascode_current($side) [expr {max(0.0, $cascode_offset($side)
                    + [sample [dict get $curves cascode_$side] $fold($side)])
                    * [sample [dict get $curves share] [expr {$drain - $fold($side)}]]}]
            }
            set mirror [mirror_node $curves $gate $base $load_follow $mirror]
            set vcp [expr {$base + $load_follow * $mirror}]
            set load [grid_sample [dict get $curves top] [expr {$vdd - $gate}] \
                          [expr {$vdd - $mirror}]]

            # The inverting input's gate capacitance, charged from the output
            # against the tail node as the shift moves
            set input_n [sample [dict get $curves pair_cgg] [expr {$node_tail - $inn}]]
            set input_p [sample [dict get $curves pair_cgg] [expr {$node_tail - $inp}]]
            set into_gate [expr {$load - $cascode_current(p)}]
            set into_out  [expr {$ratio * $load - $cascode_current(n)
                                 + $input_n * ($sense * $rate + $tail_rate)}]
            set slope [expr {$into_out / ($cout - $input + $input_n)}]

            # Neither the output nor the gate node moves more than 5 mV a step.
            # Steps are held to 40 ps because the tail and folding nodes are
            # stepped explicitly and settle in about 0.1 ns.
            set dt [expr {min(5e-3 * $cout / max(abs($into_out), 1e-3 * $biggest),
                              5e-3 * $cgate / max(abs($into_gate), 1e-3 * $biggest),
                              40e-12)}]
            if {$time < $edge} {
                set dt [expr {min($dt, $edge / 50.0)}]
            }
            set tail_rate [expr {($tail - $pair_current(p) - $pair_current(n)
                                  + $input_n * ($slope - $sense * $rate))
                                 / ($tail_node + $input_n + $input_p)}]
            set node_tail [expr {$node_tail + $dt * $tail_rate}]
            set gate  [expr {$gate + $dt * $into_gate / $cgate}]
            set before $moved
            set moved [expr {$moved + $sense * $dt * $slope}]
            foreach share {0.2 0.8} {
                set level [expr {$share * $step}]
                if {![dict exists $crossed $share] && $before < $level && $moved >= $level} {
                    dict set crossed $share \
                        [expr {$time + $dt * ($level - $before) / ($moved - $before)}]
                }
            }
            set charge 0.0
            foreach side {p n} {
                set cgd [sample [dict get $curves sink_cgd] $fold($side)]
                set change [expr {$dt * ($pair_current($side) + $cascode_current($side)
                                         - $sink_current($side))
                                  / ($fold_node + $cgd
                                     + [sample [dict get $curves cascode_cgs_$side] $fold($side)])}]
                set charge [expr {$charge + $cgd * $change}]
                set fold($side) [expr {$fold($side) + $change}]
            }
            set lift [expr {$lift + $sink_rise * $charge - $lift * $dt / $sink_time}]
            set base [expr {$base - $dt * ($vcp - $vcp_rest) / $load_time}]
            set time [expr {$time + $dt}]
        }
        if {$moved < 0.99 * $step} {
            error "the slew model at [dict get $op condition name] moves the output\
                   [format %.3f $moved] V of the $step V step in $slew_steps steps"
        }
        lappend result [expr {0.6 * $step
                              / ([dict get $crossed 0.8] - [dict get $crossed 0.2]) / 1e6}]
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Densities
# ------------------------------------------------------------------------------
# Every role but the pair runs at the current density where its gm/ID at the
# design corner is the targets'. The pair runs at its fraction of the lowest
# gm/ID peak over the table corners, read at the corner of that peak, so that
# no corner asks it for more than it has.

proc ::munvik::size::role_entry {targets role} {
    dict get $targets roles $role
}

proc ::munvik::size::pair_density {targets} {
    set entry [role_entry $targets pair]
    set vds [dict get $targets pair_vsd]
    set lowest ""
    foreach corner [::munvik::tables::corners] {
        set peak [::munvik::lookup::peak pfet_01v8 [dict get $entry length] \
                      $corner $vds 0]
        if {$lowest eq "" || [dict get $peak gm_id] < [lindex $lowest 1]} {
            set lowest [list $corner [dict get $peak gm_id]]
        }
    }
    lassign $lowest corner peak
    set gm_id [expr {[dict get $entry peak_fraction] * $peak}]
    set row [::munvik::lookup::inverse pfet_01v8 [dict get $entry length] \
                 $corner $gm_id $vds 0]
    dict create corner $corner peak $peak gm_id $gm_id id_w [dict get $row id_w]
}

proc ::munvik::size::density {targets role vds vsb} {
    set entry [role_entry $targets $role]
    set row [::munvik::lookup::inverse [dict get $entry device] \
                 [dict get $entry length] [dict get $targets design_corner] \
                 [dict get $entry gm_id] $vds $vsb]
    dict get $row id_w
}

# ------------------------------------------------------------------------------
#  Finger counts
# ------------------------------------------------------------------------------

proc ::munvik::size::round_up {value quantum} {
    expr {max($quantum, $quantum * int(ceil($value / double($quantum) - 1e-9)))}
}

proc ::munvik::size::round_to {value quantum} {
    expr {max($quantum, $quantum * int(round($value / double($quantum))))}
}

# The fewest reference fingers whose ratio sigma against an output of
# `fingers` stays inside the budget, from the one-finger pair sigma of the
# mismatch table at the mirror's density and length
proc ::munvik::size::reference_fingers {role device length id_w fingers budget quantum} {
    variable fingers_limit
    set single [dict get [::munvik::mismatch::sigma $device $length $id_w] sigma_id]
    set floor [expr {$single * sqrt(1.0 / $fingers)}]
    if {$floor >= $budget} {
        error "the $role mirror's ratio sigma is [format %.2f [expr {100 * $floor}]] %\
               with its $fingers output fingers alone, over the budget of\
               [format %.2f [expr {100 * $budget}]] %"
    }
    set count $quantum
    while {$single * sqrt(1.0 / $count + 1.0 / $fingers) > $budget} {
        incr count $quantum
        if {$count > $fingers_limit} {
            error "the $role mirror's reference needs more than $fingers_limit\
                   fingers to meet its budget of [format %.2f [expr {100 * $budget}]] %"
        }
    }
    return $count
}

proc ::munvik::size::spec {targets role fingers} {
    set entry [role_entry $targets $role]
    dict create model [dict get $entry device] width [::munvik::topologies::finger_width] \
        length [dict get $entry length] fingers $fingers
}

# Current of one finger of the NMOS cascode bias stack at its gate voltage:
# the diode on top and the foot below share the gate, and the foot's drain
# settles where both carry the same current.
proc ::munvik::size::stack_current {targets vcn corner} {
    set entry [role_entry $targets ncas_bias]
    set length [dict get $entry length]
    set finger [::munvik::topologies::finger_width]
    set low  [lindex [::munvik::tables::axis vds] 0]
    set high [expr {$vcn - 0.05}]
    for {set step 0} {$step < 40} {incr step} {
        set foot [expr {($low + $high) / 2.0}]
        set upper [::munvik::lookup::row nfet_01v8 $length $corner \
                       [expr {$vcn - $foot}] [expr {$vcn - $foot}] $foot]
        set lower [::munvik::lookup::row nfet_01v8 $length $corner $vcn $foot 0]
        if {[dict get $upper id_w] > [dict get $lower id_w]} {
            set low $foot
        } else {
            set high $foot
        }
    }
    expr {[dict get $lower id_w] * $finger}
}

# ------------------------------------------------------------------------------
#  Block from the pair current and the branch ratio
# ------------------------------------------------------------------------------
# Each mirror's reference gets the fewest fingers that its ratio-error
# budget allows, and its feed is rounded to whole fingers, so the currents
# of the size file are those that the finger ratios give from the 10 uA
# reference.

proc ::munvik::size::block {targets levels densities pair_current ratio} {
    set finger [::munvik::topologies::finger_width]
    set vdd    [dict get $targets design_vdd]
    set corner [dict get $targets design_corner]
    set iref   [dict get $levels iref]
    set sigma  [dict get $targets ratio_sigma]
    dict with densities {}

    # Pair
    set pair_quantum [expr {4 * [dict get $targets rows input_pair]}]
    set pair_fingers [round_up [expr {$pair_current / ($finger * $pair)}] $pair_quantum]

    # Tail and its diode
    set tail_want    [expr {2.0 * $pair_current}]
    set tail_fingers [round_to [expr {$tail_want / ($finger * $tail)}] 2]
    set diode_fingers [reference_fingers tail pfet_01v8 \
        [dict get [role_entry $targets tail] length] $tail $tail_fingers \
        [dict get $sigma tail] 1]
    set diode_want [expr {$tail_want * $diode_fingers / $tail_fingers}]

    # Reference diode and the NMOS feed of the tail diode
    set input_fingers [round_to [expr {$iref / ($finger * $bias_input)}] 1]
    while 1 {
        set feed_fingers [round_to [expr {$input_fingers * $diode_want / $iref}] 1]
        set single [dict get [::munvik::mismatch::sigma nfet_01v8 \
            [dict get [role_entry $targets bias_input] length] \
            [expr {$iref / ($finger * $input_fingers)}]] sigma_id]
        if {$single * sqrt(1.0 / $input_fingers + 1.0 / $feed_fingers)
            <= [dict get $sigma bias]} {
            break
        }
        incr input_fingers
    }
    set diode_current [expr {$iref * $feed_fingers / $input_fingers}]
    set tail_fingers  [round_to [expr {$tail_want * $diode_fingers / $diode_current}] 2]
    set tail_current  [expr {$diode_current * $tail_fingers / $diode_fingers}]
    set unit          [expr {$diode_current / $diode_fingers}]

    # Sinks, their reference and its source from the tail diode
    set sink_want    [expr {$pair_current * (1.0 + $ratio)}]
    set sink_fingers [round_to [expr {$sink_want / ($finger * $sink)}] 4]
    set reference    [reference_fingers sink nfet_01v8 \
        [dict get [role_entry $targets sink] length] $sink $sink_fingers \
        [dict get $sigma sink] 4]
    set source_fingers [round_to [expr {$sink_want * $reference / $sink_fingers / $unit}] 1]
    set reference_current [expr {$unit * $source_fingers}]
    set sink_fingers [round_to [expr {$sink_want * $reference / $reference_current}] 4]
    set sink_current [expr {$reference_current * $sink_fingers / $reference}]
    set branch [expr {$sink_current - $tail_current / 2.0}]
    if {$branch <= 0} {
        error "branch ratio $ratio leaves the cascodes no current after rounding"
    }

    # Cascodes and load mirror
    set ncas_fingers   [round_to [expr {$branch / ($finger * $ncas)}] 1]
    set guard_fingers  [round_to [expr {$reference_current / ($finger * $ncas)}] 1]
    set top_fingers    [round_to [expr {$branch / ($finger * $top)}] 1]
    set pcas_fingers   [round_to [expr {$branch / ($finger * $pcas)}] 1]

    # PMOS cascode bias: a diode at the cascode's gate voltage plus the top
    # device's drain voltage
    set fold   [dict get $targets fold_v]
    set upper  [expr {$vdd - [dict get $targets mirror_vsd]}]
    set out    [dict get $levels vout]
    set pcas_row [::munvik::lookup::at_current pfet_01v8 \
        [dict get [role_entry $targets pcas] length] $corner $pcas \
        [expr {$upper - $out}] [dict get $targets mirror_vsd]]
    set vsg_bias [expr {[dict get $pcas_row vgs] + [dict get $targets mirror_vsd]}]
    set one_bias [expr {$finger * [dict get [::munvik::lookup::row pfet_01v8 \
        [dict get [role_entry $targets pcas_bias] length] $corner $vsg_bias \
        $vsg_bias 0] id_w]}]
    set pcas_feed [round_to [expr {$input_fingers * $one_bias / $iref}] 1]
    set pcas_current [expr {$iref * $pcas_feed / $input_fingers}]
    set pcas_bias [round_to [expr {$pcas_current / $one_bias}] 1]

    # NMOS cascode bias: the stack at the cascode's gate voltage over the
    # folding level
    set ncas_row [::munvik::lookup::at_current nfet_01v8 \
        [dict get [role_entry $targets ncas] length] $corner $ncas \
        [expr {$out - $fold}] $fold]
    set vcn [expr {$fold + [dict get $ncas_row vgs]}]
    set one_stack [stack_current $targets $vcn $corner]
    set ncas_source [round_to [expr {$one_stack / $unit}] 1]
    set ncas_current [expr {$unit * $ncas_source}]
    set stack [round_to [expr {$ncas_current / $one_stack}] 1]

    dict create \
        input_pair  [dict create pair [spec $targets pair $pair_fingers]] \
        tail_mirror [dict create \
            tail  [spec $targets tail $tail_fingers] \
            diode [spec $targets tail $diode_fingers]] \
        sink_mirror [dict create \
            sink      [spec $targets sink $sink_fingers] \
            reference [spec $targets sink $reference] \
            rows      [dict get $targets rows sink_mirror]] \
        cascodes    [dict create ncas [spec $targets ncas $ncas_fingers]] \
        load_mirror [dict create \
            top  [spec $targets top $top_fingers] \
            pcas [spec $targets pcas $pcas_fingers]] \
        bias [dict create \
            input        [spec $targets bias_input $input_fingers] \
            tail_feed    [spec $targets bias_input $feed_fingers] \
            pcas_feed    [spec $targets bias_input $pcas_feed] \
            pcas_bias    [spec $targets pcas_bias $pcas_bias] \
            ncas_source  [spec $targets tail $ncas_source] \
            ncas_bias    [spec $targets ncas_bias $stack] \
            ncas_foot    [spec $targets ncas_bias $stack] \
            sink_source  [spec $targets tail $source_fingers] \
            sink_cascode [spec $targets ncas $guard_fingers]]
}

# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------
# For each branch ratio of the targets, the pair current is scaled until the
# least GBW over the conditions reaches the row times its margin and the
# least slew reaches its own, with the pair kept at its density. Of the
# ratios that meet both and the supply goal, the one of least worst supply
# current is taken; where none does, the one that comes closest.

proc ::munvik::size::densities {targets levels} {
    set vdd  [dict get $targets design_vdd]
    set fold [dict get $targets fold_v]
    set out  [dict get $levels vout]
    set top  [dict get $targets mirror_vsd]
    dict create \
        pair       [dict get [pair_density $targets] id_w] \
        tail       [density $targets tail 0.5 0] \
        sink       [density $targets sink $fold 0] \
        ncas       [density $targets ncas [expr {$out - $fold}] $fold] \
        top        [density $targets top $top 0] \
        pcas       [density $targets pcas [expr {$vdd - $top - $out}] $top] \
        bias_input [density $targets bias_input 0.7 0]
}

proc ::munvik::size::design_condition {targets} {
    set corner [dict get $targets design_corner]
    set vdd    [dict get $targets design_vdd]
    lassign [::munvik::tables::corner_parts $corner] process temperature
    dict create process $process temperature $temperature vdd $vdd \
        corner $corner name [condition_name $corner $vdd]
}

# ------------------------------------------------------------------------------
#  Workers
# ------------------------------------------------------------------------------
# Every pass of the sizing loop predicts all 30 conditions, and each is
# independent of the others, so the command spreads them over worker
# processes that read their tables once and keep them. A message is its
# length in characters on a line of its own, then the message.

proc ::munvik::size::send {channel message} {
    if {[catch {
        puts $channel [string length $message]
        puts -nonewline $channel $message
        flush $channel
    } problem]} {
        error "a sizing worker could not take a request: $problem"
    }
}

# Returns the next message, or an empty list at the end of the channel
proc ::munvik::size::receive {channel} {
    if {[gets $channel count] < 0} {
        return {}
    }
    if {![string is digit -strict $count]} {
        error "a sizing worker sent '$count' where a message length was due"
    }
    set message [read $channel $count]
    if {[string length $message] != $count} {
        error "a sizing worker sent [string length $message] of $count characters"
    }
    list $message
}

proc ::munvik::size::start_workers {count} {
    variable workers
    variable most_workers
    stop_workers
    set count  [expr {min($count, $most_workers)}]
    set script [file join $::munvik::root munvik worker.tcl]
    for {set index 0} {$index < $count} {incr index} {
        set channel [open |[list [info nameofexecutable] $script 2>@ stderr] r+]
        fconfigure $channel -encoding utf-8 -translation lf -buffering full
        send $channel [list folder $::munvik::tables::folder]
        lappend workers $channel
    }
}

proc ::munvik::size::stop_workers {} {
    variable workers
    foreach channel $workers {
        catch {close $channel}
    }
    set workers {}
}

# A garbled reply is caught here, because an error in a channel handler
# would never end the wait in spread
proc ::munvik::size::heard {channel} {
    variable replied
    fileevent $channel readable {}
    if {[catch {receive $channel} message]} {
        set replied [list $channel fault $message]
    } else {
        set replied [list $channel reply $message]
    }
}

# Runs prediction on every request and returns the results in order. A
# failed request fails the whole, with the first failure's message, once
# every worker has answered.
proc ::munvik::size::spread {names requests} {
    variable workers
    variable replied
    set waiting [lsearch -all $requests *]
    set busy    [dict create]
    set answers [dict create]
    while {[llength $waiting] || [dict size $busy]} {
        foreach channel $workers {
            if {[dict exists $busy $channel] || ![llength $waiting]} {
                continue
            }
            set waiting [lassign $waiting index]
            dict set busy $channel $index
            send $channel [lindex $requests $index]
            fileevent $channel readable [list [namespace current]::heard $channel]
        }
        vwait [namespace current]::replied
        lassign $replied channel kind message
        set index [dict get $busy $channel]
        set name  [dict get [lindex $names $index] name]
        dict unset busy $channel
        if {$kind eq "reply" && [llength $message]} {
            dict set answers $index [lindex $message 0]
            continue
        }

        # Ended or garbled, so the worker is dropped
        set workers [lsearch -all -inline -not -exact $workers $channel]
        catch {close $channel}
        if {$kind eq "fault"} {
            dict set answers $index [list error "$message, while predicting $name"]
        } else {
            dict set answers $index [list error "a sizing worker ended while\
                predicting $name"]
        }
        if {![llength $workers] && [llength $waiting]} {
            error "every sizing worker has ended, the last while predicting $name"
        }
    }
    set results {}
    foreach index [lsearch -all $requests *] {
        set answer [dict get $answers $index]
        if {[catch {llength $answer} length] || $length != 2
            || [lindex $answer 0] ni {ok error}} {
            error "a sizing worker answered neither ok nor error while\
                   predicting [dict get [lindex $names $index] name]"
        }
        lassign $answer state value
        if {$state ne "ok"} {
            error $value
        }
        lappend results $value
    }
    return $results
}

# The loop of a worker process: a first message names the table folder,
# then every request is answered with {ok RESULT} or {error MESSAGE}.
proc ::munvik::size::serve {} {
    fconfigure stdin  -encoding utf-8 -translation lf
    fconfigure stdout -encoding utf-8 -translation lf -buffering full
    set first [receive stdin]
    if {![llength $first] || [lindex $first 0 0] ne "folder"} {
        error "a sizing worker got no table folder"
    }
    set ::munvik::tables::folder [lindex $first 0 1]
    while {[llength [set message [receive stdin]]]} {
        lassign [lindex $message 0] sizing levels condition targets
        if {[catch {prediction $sizing $levels $condition $targets} result]} {
            send stdout [list error $result]
        } else {
            send stdout [list ok $result]
        }
    }
}

# Every condition's operating point and figures
proc ::munvik::size::prediction {sizing levels condition targets} {
    set op [operating $sizing $levels $condition]
    dict create condition $condition op $op \
        figures [figures $op $sizing $levels $targets]
}

proc ::munvik::size::predict {sizing limits levels targets} {
    variable workers
    set conditions [dict get $limits conditions]
    if {[llength $workers] < 2} {
        return [lmap condition $conditions {
            prediction $sizing $levels $condition $targets
        }]
    }
    spread $conditions [lmap condition $conditions {
        list $sizing $levels $condition $targets
    }]
}

# The least or greatest of one figure over the conditions, with its
# condition
proc ::munvik::size::worst {predictions figure sense} {
    set worst ""
    foreach entry $predictions {
        set value [dict get $entry figures $figure]
        if {$worst eq ""
            || ($sense eq "min" ? $value < [lindex $worst 0] : $value > [lindex $worst 0])} {
            set worst [list $value [dict get $entry condition name]]
        }
    }
    if {$worst eq ""} {
        error "no condition to judge $figure over"
    }
    return $worst
}

proc ::munvik::size::goals {limits targets} {
    set rows [dict get $limits rows]
    dict create \
        gbw    [expr {[dict get $rows gbw min] * [dict get $targets gbw_margin]}] \
        slew   [expr {[dict get $rows slew min] * [dict get $targets slew_margin]}] \
        supply [expr {[dict get $rows supply_current max] * [dict get $targets supply_margin]}]
}

proc ::munvik::size::size_ratio {limits targets levels densities ratio} {
    variable sizing_passes
    set goals [goals $limits $targets]
    set cload [dict get $levels cload]
    set pair_gm_id [dict get [pair_density $targets] gm_id]
    set pair_current [expr {[::munvik::equations::gm_one_stage_s \
        [expr {[dict get $goals gbw] * 1e6}] $cload] / $pair_gm_id}]

    # Done once both goals are met with less than 2 % to spare
    for {set pass 0} {$pass < $sizing_passes} {incr pass} {
        set sizing [block $targets $levels $densities $pair_current $ratio]
        set predictions [predict $sizing $limits $levels $targets]
        lassign [worst $predictions gbw min] gbw
        lassign [worst $predictions slew min] slew
        set scale [expr {max([dict get $goals gbw] / $gbw,
                             [dict get $goals slew] / $slew)}]
        if {$scale <= 1.0 && $scale > 0.98} {
            break
        }
        set pair_current [expr {$pair_current * $scale * 1.005}]
    }
    lassign [worst $predictions slew min] slew
    lassign [worst $predictions supply_current max] supply
    set shortfall [expr {max([dict get $goals gbw] / $gbw,
                             [dict get $goals slew] / $slew,
                             $supply / [dict get $goals supply])}]
    dict create ratio $ratio sizing $sizing predictions $predictions \
        gbw $gbw slew $slew supply $supply shortfall $shortfall
}

# The candidate to keep: the least supply among those that meet every goal,
# else the least shortfall, the first of equals
proc ::munvik::size::choose {candidates} {
    set best ""
    foreach candidate $candidates {
        set meets [expr {[dict get $candidate shortfall] <= 1.0}]
        set key [expr {$meets ? [dict get $candidate supply] : Inf}]
        if {$best eq ""} {
            set best $candidate
            set best_key $key
            continue
        }
        if {$key < $best_key
            || ($key == $best_key && $key == Inf
                && [dict get $candidate shortfall] < [dict get $best shortfall])} {
            set best $candidate
            set best_key $key
        }
    }
    if {$best eq ""} {
        error "no branch ratio to choose from"
    }
    return $best
}

proc ::munvik::size::design {limits targets levels} {
    set densities [densities $targets $levels]
    set candidates {}
    foreach ratio [dict get $targets branch_ratios] {
        lappend candidates [size_ratio $limits $targets $levels $densities $ratio]
    }
    set chosen [choose $candidates]
    set sizing [dict get $chosen sizing]
    dict set sizing input_pair rows [dict get $targets rows input_pair]
    dict set chosen sizing $sizing
    dict set chosen candidates [lmap candidate $candidates {
        dict remove $candidate sizing predictions
    }]
    dict set chosen densities $densities
    dict set chosen pair [pair_density $targets]
    dict set chosen goals [goals $limits $targets]
    set design [design_condition $targets]
    dict set chosen design [operating $sizing $levels $design]
    return $chosen
}

# ------------------------------------------------------------------------------
#  Rows and margins
# ------------------------------------------------------------------------------
# A margin is the share by which a predicted figure clears its limit, so a
# negative margin is a predicted miss. The input window and the load
# mirror's diode node are held to the headroom of the targets.

proc ::munvik::size::margin {row value} {
    if {[dict exists $row min]} {
        set limit [dict get $row min]
        return [expr {($value - $limit) / abs($limit)}]
    }
    set limit [dict get $row max]
    expr {($limit - $value) / abs($limit)}
}

proc ::munvik::size::sense {row} {
    expr {[dict exists $row min] ? "min" : "max"}
}

proc ::munvik::size::limit {row} {
    expr {[dict exists $row min] ? [dict get $row min] : [dict get $row max]}
}

# Every predicted miss: rows past their limits and headroom short of the
# targets', each with its condition
proc ::munvik::size::misses {predictions limits targets} {
    variable binding
    variable stretch
    set rows [dict get $limits rows]
    set headroom [dict get $targets headroom_v]
    set misses {}
    foreach entry $predictions {
        set name [dict get $entry condition name]
        set figures [dict get $entry figures]
        foreach row [concat $binding $stretch] {
            set value [dict get $figures $row]
            if {[margin [dict get $rows $row] $value] < 0} {
                lappend misses [format "%s %.4g against %s %s at %s" $row $value \
                    [sense [dict get $rows $row]] [limit [dict get $rows $row]] $name]
            }
        }
        foreach {figure words} {
            window       "input window margin"
            diode_margin "diode-node margin"
        } {
            set value [dict get $figures $figure]
            if {$value < $headroom} {
                lappend misses [format "%s %.3f V under the headroom of %.3f V at %s" \
                                    $words $value $headroom $name]
            }
        }
    }
    return $misses
}

# ------------------------------------------------------------------------------
#  Size file
# ------------------------------------------------------------------------------
# The size file holds every role's fingers and its current at the design
# point, as the operating point there gives it, and every bias branch.

proc ::munvik::size::inputs_digest {paths} {
    set text ""
    foreach path $paths {
        set channel [open $path r]
        fconfigure $channel -translation binary
        append text [read $channel]
        close $channel
    }
    set scratch [file join [file dirname [lindex $paths 0]] .digest.[pid]]
    ::munvik::write_file $scratch $text
    try {
        set digest [lindex [exec sha256sum $scratch] 0]
    } finally {
        file delete $scratch
    }
    string range $digest 0 11
}

# The first device of the block that a cell's role names
proc ::munvik::size::role_device {design cell role} {
    foreach {name device} [dict get $design design devices] {
        if {[dict get $device cell] eq $cell && [dict get $device role] eq $role} {
            return $device
        }
    }
    error "the block holds no device for $cell $role"
}

proc ::munvik::size::provenance {design} {
    set inputs [dict get $design inputs]
    list "Inputs: [join $inputs {, }]," \
        "digest [inputs_digest $inputs], tables of\
         [::munvik::tables::ngspice_version]."
}

proc ::munvik::size::sizing_text {design} {
    set lines [list \
        "# [string repeat = 78]" \
        "#  sizing.tcl   Generated by munvik/size.tcl from the targets" \
        "# [string repeat = 78]" \
        "# Do not edit. Rebuild it with make design." \
        {*}[lmap line [provenance $design] {string cat "# " $line}] \
        "" "set sizing \{"]
    dict for {cell roles} [dict get $design sizing] {
        lappend lines "    $cell \{"
        dict for {role spec} $roles {
            if {$role eq "rows"} {
                lappend lines [format "        %-13s %s" rows $spec]
                continue
            }
            set device [role_device $design $cell $role]
            lappend lines [format "        %-13s \{model %s  width %s  length %-4s  fingers %-3d  current %.4ge-6\}" \
                $role [dict get $spec model] [dict get $spec width] \
                [dict get $spec length] [dict get $spec fingers] \
                [expr {[dict get $device current] * 1e6}]]
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
#  Sizing report
# ------------------------------------------------------------------------------

# Report columns: figure, heading, format
proc ::munvik::size::columns {} {
    return {
        dc_gain         "gain dB"        %.1f
        gbw             "GBW MHz"        %.1f
        phase_margin    "PM deg"         %.1f
        slew_rise       "slew rise V/us" %.1f
        slew_fall       "slew fall V/us" %.1f
        supply_current  "supply uA"      %.0f
        offset_sigma    "offset mV"      %.2f
        output_swing    "swing Vpp"      %.2f
        input_noise     "noise nV/rtHz"  %.1f
    }
}

proc ::munvik::size::report_text {design limits targets levels} {
    variable binding
    variable stretch
    set rows        [dict get $limits rows]
    set predictions [dict get $design predictions]
    set op          [dict get $design design]
    set devices     [dict get $op devices]
    set goals       [dict get $design goals]
    set pair        [dict get $design pair]
    set headroom    [dict get $targets headroom_v]
    set figures     [figures $op [dict get $design sizing] $levels $targets]
    set lines {}

    lappend lines "# Folded-cascode OTA sizing" "" \
        "Generated by munvik/size.tcl with make design. Do not edit." \
        {*}[provenance $design] ""

    # Design
    lappend lines "## 1. Design" "" \
        [format "The pair runs at a gm/ID of %.2f, %.0f %% of its lowest peak of\
                 %.2f at %s, and every other role at its gm/ID of the targets at\
                 %s. The branch current is %.2f times the pair's, the ratio of\
                 least worst supply current among those tried. GBW is sized to\
                 %.1f MHz, slew to %.1f V/us and the supply current to %.0f uA at\
                 every condition. The table gives each device at the design point,\
                 %s and %.2f V." \
            [dict get $pair gm_id] [expr {100 * [dict get $targets roles pair peak_fraction]}] \
            [dict get $pair peak] [dict get $pair corner] [dict get $targets design_corner] \
            [dict get $design ratio] [dict get $goals gbw] [dict get $goals slew] \
            [dict get $goals supply] [dict get $targets design_corner] \
            [dict get $targets design_vdd]] ""
    set body {}
    dict for {name device} $devices {
        lappend body [list $name [dict get $device cell] [dict get $device role] \
            [dict get $device model] [dict get $device length] \
            [dict get $device fingers] [format %.0f [width $device]] \
            [format %.2f [expr {[dict get $device current] * 1e6}]] \
            [format %.1f [dict get $device gm_id]] \
            [format %.3f [dict get $device vgs]] [format %.3f [dict get $device vds]]]
    }
    lappend lines [::munvik::report::table {device cell role model "L um" fingers "W um" "ID uA" gm/ID "VGS V" "VDS V"} $body] ""

    # Supply current by branch
    lappend lines "## 2. Supply current by branch" "" \
        "Every branch drawn from vdd is counted. The reference's 10 uA enters\
         through ibias and is not part of the supply current." ""
    set body {}
    set worst_entry ""
    foreach entry $predictions {
        if {$worst_entry eq "" || [dict get $entry op supply]
                                  > [dict get $worst_entry op supply]} {
            set worst_entry $entry
        }
    }
    dict for {branch value} [dict get $op branches] {
        lappend body [list $branch [format %.1f [expr {$value * 1e6}]] \
            [format %.1f [expr {[dict get $worst_entry op branches $branch] * 1e6}]]]
    }
    lappend body [list total [format %.1f [expr {[dict get $op supply] * 1e6}]] \
        [format %.1f [expr {[dict get $worst_entry op supply] * 1e6}]]]
    lappend lines [::munvik::report::table [list branch "design uA" \
        "[dict get $worst_entry condition name] uA"] $body] ""

    # Rows
    lappend lines "## 3. Predicted rows" "" \
        "Each row of the specification is given with its worst predicted figure\
         over the [llength $predictions] conditions and the margin there. A\
         negative margin is a predicted miss." ""
    set body {}
    foreach row [concat $binding $stretch] {
        set spec [dict get $rows $row]
        set figure [expr {$row eq "slew" ? "slew" : $row}]
        lassign [worst $predictions $figure [sense $spec]] value name
        set margin [margin $spec $value]
        lappend body [list $row [expr {$row in $binding ? "binding" : "stretch"}] \
            "[sense $spec] [limit $spec] [dict get $spec unit]" [format %.4g $value] \
            $name [::munvik::report::percent $margin] [expr {$margin < 0 ? "miss" : "met"}]]
    }
    lassign [worst $predictions window min] value name
    lappend body [list input_window headroom "min $headroom V" [format %.3f $value] \
        $name [format "%+.3f V" [expr {$value - $headroom}]] \
        [expr {$value < $headroom ? "miss" : "met"}]]
    lassign [worst $predictions diode_margin min] value name
    lappend body [list diode_node headroom "min $headroom V" [format %.3f $value] \
        $name [format "%+.3f V" [expr {$value - $headroom}]] \
        [expr {$value < $headroom ? "miss" : "met"}]]
    lappend lines [::munvik::report::table {row kind limit worst condition margin verdict} $body] ""

    # Every condition
    lappend lines "## 4. Every condition" "" \
        "The predicted figures at each condition follow, each with its margin on\
         its row. The slew row is judged on the slower edge." ""
    set header {condition}
    foreach {figure heading format} [columns] {
        lappend header $heading
    }
    set body {}
    foreach entry $predictions {
        set row [list [dict get $entry condition name]]
        foreach {figure heading format} [columns] {
            set value [dict get $entry figures $figure]
            set name [expr {$figure in {slew_rise slew_fall} ? "slew" : $figure}]
            set cell [format $format $value]
            if {[dict exists $rows $name min] || [dict exists $rows $name max]} {
                append cell " ([::munvik::report::percent [margin [dict get $rows $name] $value]])"
            }
            lappend row $cell
        }
        lappend body $row
    }
    lappend lines [::munvik::report::table $header $body] ""

    # Headroom
    lappend lines "## 5. Headroom" "" \
        "The input window runs from the lowest input that keeps the pair in\
         saturation to the highest that keeps the tail in saturation, with\
         2/(gm/ID) as each device's saturation voltage. The bench's input\
         level must lie $headroom V inside it, and the diode-side cascode's\
         drain must stand $headroom V above its saturation voltage." ""
    set body {}
    foreach entry $predictions {
        set figures_at [dict get $entry figures]
        set nodes [dict get $entry op nodes]
        lappend body [list [dict get $entry condition name] \
            [format %.3f [dict get $figures_at window_low]] \
            [format %.3f [dict get $figures_at window_high]] \
            [format %.3f [dict get $figures_at window]] \
            [format %.3f [dict get $figures_at diode_margin]] \
            [format %.3f [dict get $nodes fold_n]] \
            [format %.3f [dict get $nodes mirror_gate]] \
            [format %.3f [dict get $entry op devices tail vds]]]
    }
    lappend lines [::munvik::report::table {condition "window low V" "window high V" "input margin V" \
        "diode margin V" "fold V" "diode node V" "tail VSD V"} $body] ""

    # Offset
    set budget [offset_budget $op]
    lappend lines "## 6. Offset budget" "" \
        "Each group's gate-voltage sigma comes from the mismatch table at its\
         length and density, over the square root of its fingers a side, and is\
         referred to the input by its gm over the pair's. At the design point\
         the groups add as follows." ""
    set body {}
    dict for {group value} $budget {
        lappend body [list $group [format %.3f [expr {$value * 1e3}]]]
    }
    lappend lines [::munvik::report::table {group "sigma mV"} $body] ""

    # Ratios
    lappend lines "## 7. Branch ratios" "" \
        "Each ratio of the targets was sized in turn. A ratio meets its goals when\
         its least GBW and slew and its greatest supply current meet the\
         targets' margins on their rows." ""
    set body {}
    foreach candidate [dict get $design candidates] {
        lappend body [list [dict get $candidate ratio] \
            [format %.1f [dict get $candidate gbw]] \
            [format %.1f [dict get $candidate slew]] \
            [format %.0f [dict get $candidate supply]] \
            [expr {[dict get $candidate shortfall] <= 1 ? "yes" : "no"}]]
    }
    lappend lines [::munvik::report::table {ratio "least GBW MHz" "least slew V/us" "greatest supply uA" \
        "meets goals"} $body] ""

    # Predicted misses
    set misses [misses $predictions $limits $targets]
    lappend lines "## 8. Predicted misses" ""
    if {[llength $misses]} {
        lappend lines "The sizing predicts these misses. The design is written\
                       all the same, for simulation and sign-off to judge." ""
        foreach miss $misses {
            lappend lines "- $miss"
        }
    } else {
        lappend lines "No row and no headroom check is predicted to miss."
    }
    lappend lines "" "## 9. Method" "" \
        "Noise at 1 MHz is the gate noise of the pair, the sinks and the load\
         mirror's top devices from the noise table, thermal and flicker\
         together, each group at its own length, density and fingers at the\
         condition's corner and referred to the input by its gm over the\
         pair's. The cascodes, the tail and the bias network are not counted.\
         The phase margin counts the folding-node pole and the load\
         mirror's pole and zero. The offset is the random part alone, from the\
         mismatch table at tt and 27 C, and the systematic offset is not\
         included."
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

proc ::munvik::size::usage {message} {
    puts stderr "munvik size: $message"
    puts stderr "usage: munvik size --out DIR ?--limits FILE? ?--targets FILE?\
                 ?--levels FILE?"
    return 2
}

proc ::munvik::size::command {arguments} {
    variable limits_file
    variable targets_file
    variable levels_file
    if {[catch {::munvik::options $arguments {out limits targets levels}} given]} {
        return [usage $given]
    }
    set values [dict merge [dict create limits $limits_file \
        targets $targets_file levels $levels_file] $given]
    if {![dict exists $values out]} {
        return [usage "option --out is required"]
    }

    set limits  [load_limits [dict get $values limits]]
    set targets [load_targets [dict get $values targets]]
    set levels  [load_levels [dict get $values levels]]
    start_workers [::munvik::ngspice::jobs]
    try {
        set design [design $limits $targets $levels]
    } finally {
        stop_workers
    }
    dict set design inputs [list [dict get $values limits] \
        [dict get $values targets] [dict get $values levels]]

    set folder [dict get $values out]
    file mkdir $folder
    ::munvik::write_file [file join $folder sizing.tcl] [sizing_text $design]
    ::munvik::write_file [file join $folder sizing.md] \
        [report_text $design $limits $targets $levels]
    puts "size: branch ratio [dict get $design ratio], wrote sizing.tcl and\
          sizing.md in $folder"
    foreach miss [misses [dict get $design predictions] $limits $targets] {
        puts "size: predicted miss: $miss"
    }
    return 0
}
