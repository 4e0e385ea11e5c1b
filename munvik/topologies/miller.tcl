# ==============================================================================
#  miller.tcl   Two-stage Miller OTA sizing
# ==============================================================================

namespace eval ::munvik::topologies {}

dict set ::munvik::topologies::sizers miller ::munvik::topologies::size_miller

# ------------------------------------------------------------------------------
#  Second-stage transconductance
# ------------------------------------------------------------------------------
# gm6 follows gm6/gm1 = 4 CL/Cc, raised to the floor that puts the
# non-dominant pole at pole_ratio times GBW where the rule falls short.

proc ::munvik::topologies::miller_gm {target} {
    set gbw   [number $target gbw_hz]
    set load  [number $target cload_f]
    set ccomp [number $target ccomp_f]
    set gm1   [::munvik::equations::gm_miller_s $gbw $ccomp]
    set rule  [::munvik::equations::miller_gm6_rule_s $gm1 $load $ccomp]
    set floor [::munvik::equations::miller_gm6_min_s $load $gbw \
                   [number $target pole_ratio]]
    dict create gm1 $gm1 gm6 [max $rule $floor] rule $rule floor $floor
}

# ------------------------------------------------------------------------------
#  Sizer
# ------------------------------------------------------------------------------
# PMOS input pair with its bulk on the tail node, NMOS mirror load with the
# diode M3 on M1's side, PMOS tail, NMOS common-source M6 and its PMOS
# current source M7. M1's gate is the inverting input, so the follower's
# level-shift source closes the loop from out to inn. M5 and M7 have gate
# sources of their own, so that each carries its predicted current exactly.

proc ::munvik::topologies::size_miller {target} {
    variable passes
    set vdd           [number $target vdd]
    set input         [number $target input_v]
    set output        [number $target output_v]
    set ccomp         [number $target ccomp_f]
    set gm            [miller_gm $target]
    set pair_current  [expr {[dict get $gm gm1] / [dict get [role $target pair] gm_id]}]
    set tail_current  [expr {2 * $pair_current}]
    set drive_current [expr {[dict get $gm gm6] / [dict get [role $target drive] gm_id]}]

    # Fingers of the matched devices at the even split
    set pair_fingers   [fingers $target pair $pair_current 0.5 0]
    set mirror_fingers [fingers $target mirror $pair_current 0.7 0]

    # The first stage's output sits at VGS6, which sets M4's VDS against the
    # diode's VGS3, and so the split of the tail current and the pair's
    # offset. The output carries that offset through the follower.
    set diode     0.7
    set tail_node [expr {$input + 1.0}]
    set inverting $input
    set left      $pair_current
    for {set pass 0} {$pass < $passes} {incr pass} {
        set out [expr {$output + $inverting - $input}]
        set drive [sized $target M6 drive {out first 0 0} $drive_current $out 0]
        set first [dict get $drive vgs]

        set diode_row [at_current $target mirror $mirror_fingers $left $diode 0]
        set diode [dict get $diode_row vgs]
        set mirrored [current_at_gate $target mirror $mirror_fingers $diode \
                          $first 0]
        set left [expr {$tail_current / (1 + $mirrored / $left)}]
        set right [expr {$tail_current - $left}]

        set right_row [at_current $target pair $pair_fingers $right \
                           [expr {$tail_node - $first}] 0]
        set tail_node [expr {$input + [dict get $right_row vgs]}]
        set left_row [at_current $target pair $pair_fingers $left \
                          [expr {$tail_node - $diode}] 0]
        set inverting [expr {$tail_node - [dict get $left_row vgs]}]
    }

    # Devices at the converged levels
    set devices [list \
        [device $target M1 pair {diode inn tail tail} $pair_fingers $left \
             $left_row [expr {$tail_node - $diode}] 0] \
        [device $target M2 pair {first inp tail tail} $pair_fingers $right \
             $right_row [expr {$tail_node - $first}] 0] \
        [device $target M3 mirror {diode diode 0 0} $mirror_fingers $left \
             $diode_row $diode 0]]
    set mirror_out [resized $target [dict replace [lindex $devices 2] \
        name M4 drain first vds $first] $right]
    set tail [sized $target M5 tail {tail vbp_tail vdd vdd} $tail_current \
                  [expr {$vdd - $tail_node}] 0]
    set load [sized $target M7 load {out vbp_load vdd vdd} $drive_current \
                  [expr {$vdd - $out}] 0]
    lappend devices $mirror_out $tail $drive $load

    dict create target $target devices $devices \
        sources [dict create \
            vdd       $vdd \
            inp       $input \
            vbp_tail  [expr {$vdd - [dict get $tail vgs]}] \
            vbp_load  [expr {$vdd - [dict get $load vgs]}]] \
        loop [dict create kind follower output out input inn \
                  shift [expr {$output - $input}]] \
        extra [list "CL out 0 [number $target cload_f]" \
                   "CC first out $ccomp"]
}
