# ==============================================================================
#  telescopic.tcl   Prediction target of the telescopic cascode OTA
# ==============================================================================
# A fixed test target at tt and 27 C, not the block's specification. With the
# pair's VSG near 1.1 V the tail node sits near 1.49 V, and the pair's drains
# sit 0.27 V lower so that the cascodes' bulk at vdd stays within the tables'
# 0.6 V VBS. The servo holds the output at 0.7 V with the inputs near 0.4 V.
# The cascodes run at gm/ID 15 on L = 0.35 um to keep vcp near 0.08 V, above
# ground.

set target {
    topology      telescopic
    corner        tt_27
    vdd           1.8
    gbw_hz        10e6
    cload_f       5e-12
    input_v       0.4
    output_v      0.7
    pair_vsd      0.27
    mirror_vds    0.3
    roles {
        pair    {device pfet_01v8  length 0.5   gm_id 12}
        tail    {device pfet_01v8  length 1.0   gm_id 10}
        pcas    {device pfet_01v8  length 0.35  gm_id 15}
        ncas    {device nfet_01v8  length 0.5   gm_id 12}
        mirror  {device nfet_01v8  length 1.0   gm_id 10}
    }
}
