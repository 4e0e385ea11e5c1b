# ==============================================================================
#  folded_cascode.tcl   Prediction target of the folded-cascode OTA
# ==============================================================================
# A fixed test target at tt and 27 C, not the block's specification. The
# inputs sit at 0.3 V and the level-shift source holds the output at 0.9 V.

set target {
    topology      folded_cascode
    corner        tt_27
    vdd           1.8
    gbw_hz        10e6
    cload_f       5e-12
    input_v       0.3
    output_v      0.9
    branch_ratio  1.0
    sink_vds      0.35
    mirror_vsd    0.35
    roles {
        pair    {device pfet_01v8  length 0.5   gm_id 12}
        tail    {device pfet_01v8  length 1.0   gm_id 8}
        sink    {device nfet_01v8  length 1.0   gm_id 10}
        ncas    {device nfet_01v8  length 0.5   gm_id 12}
        mirror  {device pfet_01v8  length 1.0   gm_id 8}
        pcas    {device pfet_01v8  length 0.5   gm_id 12}
    }
}
