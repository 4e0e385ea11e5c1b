# ==============================================================================
#  symmetrical.tcl   Symmetrical OTA with cascodes sizing
# ==============================================================================

namespace eval ::munvik::topologies {}

dict set ::munvik::topologies::sizers symmetrical \
    ::munvik::topologies::size_symmetrical

# Symmetrical OTA with a PMOS input pair, NMOS diode loads mirrored B times
# into the output branches, NMOS cascodes and a PMOS wide-swing cascode
# mirror. The inp side sinks at the output and the inn side feeds the PMOS
# mirror, so inn takes the follower's feedback. The follower's level-shift
# source holds the output at output_v with the inputs at input_v.
proc ::munvik::topologies::size_symmetrical {target} {
    variable passes
    set vdd    [number $target vdd]
    set input  [number $target input_v]
    set output [number $target output_v]
    set ratio  [number $target current_ratio]
    set gm1    [::munvik::equations::gm_symmetrical_s [number $target gbw_hz] \
                    [number $target cload_f] $ratio]
    set pair_current [expr {$gm1 / [dict get [role $target pair] gm_id]}]
    set tail_current [expr {2 * $pair_current}]
    set sink   [number $target sink_vds]
    set upper  [expr {$vdd - [number $target mirror_vsd]}]

    # Diode loads, whose VDS is their own VGS
    set load_node 0.6
    for {set pass 0} {$pass < $passes} {incr pass} {
        set load [sized $target M3 nmirror {load_p load_p 0 0} $pair_current \
                      $load_node 0]
        set load_node [dict get $load vgs]
    }
    set load [resized $target [dict replace $load vds $load_node] \
                  $pair_current]
    set load_node [dict get $load vgs]

    # Pair and tail share the tail node, found by passes
    set tail_node [expr {$input + 0.6}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set pair [sized $target M1 pair {load_p inp tail tail} $pair_current \
                      [expr {$tail_node - $load_node}] 0]
        set tail_node [expr {$input + [dict get $pair vgs]}]
    }
    set pair [resized $target [dict replace $pair \
                                   vds [expr {$tail_node - $load_node}]] \
                  $pair_current]
    set tail [sized $target M5 tail {tail vbp vdd vdd} $tail_current \
                  [expr {$vdd - $tail_node}] 0]
    set devices [list \
        $pair [dict replace $pair name M2 drain load_n gate inn] \
        $load [dict replace $load name M4 drain load_n gate load_n] $tail]

    # Output sinks hold B times the diode's fingers at the diode's VGS, so
    # their current is read at that gate and their own VDS.
    set count [expr {max(1, int(round($ratio * [dict get $load fingers])))}]
    set branch_current [current_at_gate $target nmirror \
                            $count $load_node $sink 0]
    set output_sink [resized $target [dict create name M6 role nmirror \
        drain sink_p gate load_p source 0 body 0 fingers $count \
        vds $sink vsb 0] $branch_current]
    lappend devices $output_sink \
        [dict replace $output_sink name M7 drain sink_n gate load_n]

    # Mirror top devices set the diode node, then both cascode pairs
    set top [sized $target M10 pmirror {mirror_in diode vdd vdd} \
                 $branch_current [number $target mirror_vsd] 0]
    set diode [expr {$vdd - [dict get $top vgs]}]
    lappend devices $top [dict replace $top name M11 drain mirror_out]

    set ncas_diode [sized $target M9 ncas {diode vcn sink_n 0} \
                        $branch_current [expr {$diode - $sink}] $sink]
    set ncas_out [dict replace $ncas_diode name M8 drain out source sink_p \
                      vds [expr {$output - $sink}]]
    set pcas_diode [sized $target M12 pcas {diode vcp mirror_in vdd} \
                        $branch_current [expr {$upper - $diode}] \
                        [expr {$vdd - $upper}]]
    set pcas_out [dict replace $pcas_diode name M13 drain out \
                      source mirror_out vds [expr {$upper - $output}]]
    lappend devices [resized $target $ncas_out $branch_current] $ncas_diode \
        $pcas_diode [resized $target $pcas_out $branch_current]

    dict create target $target devices $devices \
        sources [dict create \
            vdd  $vdd \
            inp  $input \
            vbp  [expr {$vdd - [dict get $tail vgs]}] \
            vcn  [expr {$sink + [dict get $ncas_diode vgs]}] \
            vcp  [expr {$upper - [dict get $pcas_diode vgs]}]] \
        loop [dict create kind follower output out input inn \
                  shift [expr {$output - $input}]] \
        extra [list "CL out 0 [number $target cload_f]"]
}
