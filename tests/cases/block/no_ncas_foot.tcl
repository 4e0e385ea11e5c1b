# ==============================================================================
#  no_ncas_foot.tcl   Folded-cascode sizing without the cascode bias foot
# ==============================================================================

set sizing {
    input_pair {
        pair          {model pfet_01v8  width 5  length 0.15  fingers 48   current 207.3e-6}
        rows          2
    }
    tail_mirror {
        tail          {model pfet_01v8  width 5  length 0.5   fingers 48   current 414.7e-6}
        diode         {model pfet_01v8  width 5  length 0.5   fingers 5    current 45.05e-6}
    }
    sink_mirror {
        sink          {model nfet_01v8  width 5  length 1     fingers 44   current 297.3e-6}
        reference     {model nfet_01v8  width 5  length 1     fingers 4    current 27.05e-6}
        rows          4
    }
    cascodes {
        ncas          {model nfet_01v8  width 5  length 1     fingers 26   current 89.92e-6}
    }
    load_mirror {
        top           {model pfet_01v8  width 5  length 0.25  fingers 15   current 89.92e-6}
        pcas          {model pfet_01v8  width 5  length 0.5   fingers 15   current 89.92e-6}
    }
    bias {
        input         {model nfet_01v8  width 5  length 2     fingers 2    current 10e-6}
        tail_feed     {model nfet_01v8  width 5  length 2     fingers 9    current 45.05e-6}
        pcas_feed     {model nfet_01v8  width 5  length 2     fingers 2    current 9.805e-6}
        pcas_bias     {model pfet_01v8  width 5  length 2     fingers 1    current 9.805e-6}
        ncas_source   {model pfet_01v8  width 5  length 0.5   fingers 3    current 26.31e-6}
        ncas_bias     {model nfet_01v8  width 5  length 2     fingers 1    current 26.31e-6}
        sink_source   {model pfet_01v8  width 5  length 0.5   fingers 3    current 27.05e-6}
        sink_cascode  {model nfet_01v8  width 5  length 1     fingers 9    current 27.05e-6}
    }
}
