# ==============================================================================
#  telescopic.tcl   Telescopic cascode OTA sizing
# ==============================================================================

namespace eval ::munvik::topologies {}

dict set ::munvik::topologies::sizers telescopic \
    ::munvik::topologies::size_telescopic

# Telescopic cascode with a PMOS input pair, PMOS cascodes on the pair's
# drains and an NMOS wide-swing cascode mirror. One current runs through each
# branch, and the tail carries both. The pair's bulk is its source, the
# cascodes' bulk is vdd, and the mirror's diode node is the gate of M7 and M8.
# The output cannot sit at the input level, so a servo holds it at output_v
# with the inputs near input_v.
proc ::munvik::topologies::size_telescopic {target} {
    variable passes
    set vdd    [number $target vdd]
    set input  [number $target input_v]
    set output [number $target output_v]
    set gm1    [::munvik::equations::gm_one_stage_s [number $target gbw_hz] \
                    [number $target cload_f]]
    set branch_current [expr {$gm1 / [dict get [role $target pair] gm_id]}]
    set tail_current   [::munvik::equations::telescopic_supply_a $branch_current]
    set pair_vsd   [number $target pair_vsd]
    set mirror_vds [number $target mirror_vds]

    # Pair and tail
    set pair [sized $target M1 pair {pair_p inp tail tail} $branch_current \
                  $pair_vsd 0]
    set tail_node [expr {$input + [dict get $pair vgs]}]
    set pair_p [expr {$tail_node - $pair_vsd}]
    set tail [sized $target M9 tail {tail vbp vdd vdd} $tail_current \
                  [expr {$vdd - $tail_node}] 0]

    # Diode side of the mirror sets the diode node and both cascode gates
    set bottom_p [sized $target M7 mirror {mirror_p diode 0 0} \
                      $branch_current $mirror_vds 0]
    set diode [dict get $bottom_p vgs]
    set ncas_p [sized $target M5 ncas {diode vcn mirror_p 0} $branch_current \
                    [expr {$diode - $mirror_vds}] $mirror_vds]
    set vcn [expr {$mirror_vds + [dict get $ncas_p vgs]}]
    set pcas_p [sized $target M3 pcas {diode vcp pair_p vdd} $branch_current \
                    [expr {$pair_p - $diode}] [expr {$vdd - $pair_p}]]
    set vcp [expr {$pair_p - [dict get $pcas_p vgs]}]

    # Output-side cascode sources follow the fixed gates, found by passes
    set mirror_n $mirror_vds
    set pair_n   $pair_p
    for {set pass 0} {$pass < $passes} {incr pass} {
        set ncas_n [resized $target [dict replace $ncas_p name M6 drain out \
                        source mirror_n vds [expr {$output - $mirror_n}] \
                        vsb $mirror_n] $branch_current]
        set mirror_n [expr {$vcn - [dict get $ncas_n vgs]}]
        set pcas_n [resized $target [dict replace $pcas_p name M4 drain out \
                        source pair_n vds [expr {$pair_n - $output}] \
                        vsb [expr {$vdd - $pair_n}]] $branch_current]
        set pair_n [expr {$vcp + [dict get $pcas_n vgs]}]
    }
    set bottom_n [resized $target [dict replace $bottom_p name M8 \
                      drain mirror_n vds $mirror_n] $branch_current]
    set pair_n_device [resized $target [dict replace $pair name M2 \
                           drain pair_n gate inn \
                           vds [expr {$tail_node - $pair_n}]] $branch_current]

    dict create target $target \
        devices [list $pair $pair_n_device $pcas_p $pcas_n $ncas_p $ncas_n \
                     $bottom_p $bottom_n $tail] \
        sources [dict create \
            vdd  $vdd \
            inp  $input \
            vbp  [expr {$vdd - [dict get $tail vgs]}] \
            vcp  $vcp \
            vcn  $vcn] \
        loop [dict create kind servo output out input inn \
                  shift [expr {$output - $input}]] \
        extra [list "CL out 0 [number $target cload_f]"]
}
