# ==============================================================================
#  folded_cascode.tcl   Folded cascode OTA prediction-check sizing
# ==============================================================================

namespace eval ::munvik::topologies {}

dict set ::munvik::topologies::sizers folded_cascode \
    ::munvik::topologies::size_folded_cascode

# Folded cascode with a PMOS input pair, NMOS sinks and cascodes and a PMOS
# wide-swing cascode mirror. Sinks carry the pair's current and the branch
# current, and the mirror the branch current alone. The follower's
# level-shift source holds the output at output_v with the inputs at input_v.
proc ::munvik::topologies::size_folded_cascode {target} {
    variable passes
    set vdd    [number $target vdd]
    set input  [number $target input_v]
    set output [number $target output_v]
    set gm1    [::munvik::equations::gm_one_stage_s [number $target gbw_hz] \
                    [number $target cload_f]]
    set pair_current [expr {$gm1 / [dict get [role $target pair] gm_id]}]
    set currents [::munvik::equations::folded_cascode_currents $pair_current \
                      [number $target branch_ratio]]
    set branch_current [dict get $currents branch_a]
    set sink_current   [dict get $currents sink_a]
    set tail_current   [dict get $currents tail_a]
    set fold   [number $target sink_vds]
    set upper  [expr {$vdd - [number $target mirror_vsd]}]

    # Pair and tail share the tail node, found by passes
    set tail_node [expr {$input + 0.5}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set pair [sized $target M1 pair {fold_p inp tail tail} $pair_current \
                      [expr {$tail_node - $fold}] 0]
        set tail_node [expr {$input + [dict get $pair vgs]}]
    }
    set pair_vds [expr {$tail_node - $fold}]
    set devices [list $pair [dict replace $pair name M2 drain fold_n gate inn]]
    set tail [sized $target M3 tail {tail vbp vdd vdd} $tail_current \
                  [expr {$vdd - $tail_node}] 0]
    lappend devices $tail

    # Sinks at their set VDS
    set sink [sized $target M4 sink {fold_p vbn 0 0} $sink_current $fold 0]
    lappend devices $sink [dict replace $sink name M5 drain fold_n]

    # Mirror top devices set the diode node, then both cascode pairs
    set top [sized $target M8 mirror {mirror_p diode vdd vdd} $branch_current \
                 [number $target mirror_vsd] 0]
    set diode [expr {$vdd - [dict get $top vgs]}]
    lappend devices $top [dict replace $top name M9 drain mirror_n]

    set ncas_diode [sized $target M6 ncas {diode vcn fold_p 0} $branch_current \
                        [expr {$diode - $fold}] $fold]
    set ncas_out [sized $target M7 ncas {out vcn fold_n 0} $branch_current \
                      [expr {$output - $fold}] $fold]
    set ncas_out [dict replace $ncas_out fingers [dict get $ncas_diode fingers]]
    set pcas_diode [sized $target M10 pcas {diode vcp mirror_p vdd} \
                        $branch_current [expr {$upper - $diode}] \
                        [expr {$vdd - $upper}]]
    set pcas_out [sized $target M11 pcas {out vcp mirror_n vdd} \
                      $branch_current [expr {$upper - $output}] \
                      [expr {$vdd - $upper}]]
    lappend devices $ncas_diode \
        [resized $target $ncas_out $branch_current] \
        $pcas_diode \
        [resized $target [dict replace $pcas_out fingers \
                              [dict get $pcas_diode fingers]] $branch_current]

    dict create target $target devices $devices \
        sources [dict create \
            vdd  $vdd \
            inp  $input \
            vbp  [expr {$vdd - [dict get $tail vgs]}] \
            vbn  [dict get $sink vgs] \
            vcn  [expr {$fold + [dict get $ncas_diode vgs]}] \
            vcp  [expr {$upper - [dict get $pcas_diode vgs]}]] \
        loop [dict create kind follower output out input inn \
                  shift [expr {$output - $input}]] \
        extra [list "CL out 0 [number $target cload_f]"]
}

# ------------------------------------------------------------------------------
#  Whole block
# ------------------------------------------------------------------------------
# The signed-off OTA with its bias network, every device by its cell and its
# role in the sizing. The pair sits in a well of its own, tied to its common
# source. The NMOS cascode bias is a diode stacked on a foot device that
# shares its gate and runs in triode, which halves the current that one
# long finger would draw at that gate voltage.

namespace eval ::munvik::topologies {
    variable block {
        pair_p        input_pair   pair          fold_p       inp          tail       tail
        pair_n        input_pair   pair          fold_n       inn          tail       tail
        tail          tail_mirror  tail          tail         vbp          vdd        vdd
        tail_diode    tail_mirror  diode         vbp          vbp          vdd        vdd
        sink_p        sink_mirror  sink          fold_p       vbn          vss        vss
        sink_n        sink_mirror  sink          fold_n       vbn          vss        vss
        sink_ref      sink_mirror  reference     reference    vbn          vss        vss
        ncas_p        cascodes     ncas          mirror_gate  vcn          fold_p     vss
        ncas_n        cascodes     ncas          out          vcn          fold_n     vss
        top_p         load_mirror  top           mirror_p     mirror_gate  vdd        vdd
        top_n         load_mirror  top           mirror_n     mirror_gate  vdd        vdd
        pcas_p        load_mirror  pcas          mirror_gate  vcp          mirror_p   vdd
        pcas_n        load_mirror  pcas          out          vcp          mirror_n   vdd
        bias_input    bias         input         ibias        ibias        vss        vss
        tail_feed     bias         tail_feed     vbp          ibias        vss        vss
        pcas_feed     bias         pcas_feed     vcp          ibias        vss        vss
        pcas_bias     bias         pcas_bias     vcp          vcp          vdd        vdd
        ncas_source   bias         ncas_source   vcn          vbp          vdd        vdd
        ncas_bias     bias         ncas_bias     vcn          vcn          ncas_foot  vss
        ncas_foot     bias         ncas_foot     ncas_foot    vcn          vss        vss
        sink_source   bias         sink_source   vbn          vbp          vdd        vdd
        sink_cascode  bias         sink_cascode  vbn          vcn          reference  vss
    }

    # Pins of the block, in subcircuit order
    variable block_pins {vdd vss inp inn out ibias}
}

# Device records of the whole block from a size file's dict
proc ::munvik::topologies::block_devices {sizing} {
    variable block
    set devices {}
    foreach {name cell role drain gate source body} $block {
        if {![dict exists $sizing $cell $role]} {
            error "sizing holds no $cell $role, which the block's $name needs"
        }
        set spec [dict get $sizing $cell $role]
        lappend devices [dict create name $name cell $cell role $role \
            model [dict get $spec model] length [dict get $spec length] \
            fingers [dict get $spec fingers] \
            drain $drain gate $gate source $source body $body]
    }
    return $devices
}
