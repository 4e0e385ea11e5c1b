# ==============================================================================
#  miller.tcl   Prediction target of the two-stage Miller OTA
# ==============================================================================
# A fixed test target at tt and 27 C, not a block's specification. The
# inputs sit at 0.1 V, low enough that the tail keeps its headroom through
# the slew test's 0.4 V input step, and the level-shift source holds the
# output at 0.5 V.

set target {
    topology      miller
    corner        tt_27
    vdd           1.8
    gbw_hz        10e6
    cload_f       5e-12
    ccomp_f       2.5e-12
    pole_ratio    3
    input_v       0.1
    output_v      0.5
    roles {
        pair    {device pfet_01v8  length 0.5   gm_id 12}
        mirror  {device nfet_01v8  length 1.0   gm_id 10}
        tail    {device pfet_01v8  length 1.0   gm_id 8}
        drive   {device nfet_01v8  length 1.0   gm_id 10}
        load    {device pfet_01v8  length 1.0   gm_id 8}
    }
}
