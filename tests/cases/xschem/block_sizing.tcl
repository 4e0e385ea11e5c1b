# ==============================================================================
#  block_sizing.tcl   Whole block with a distinct size for every role
# ==============================================================================
# No two roles of one model share both length and finger count, so a device
# drawn from the wrong role shows in its length or fingers.

set sizing {
    input_pair {
        pair          {model pfet_01v8  width 5  length 0.15  fingers 8}
    }
    sink_mirror {
        sink          {model nfet_01v8  width 5  length 1     fingers 12}
        reference     {model nfet_01v8  width 5  length 1     fingers 4}
    }
    cascodes {
        ncas          {model nfet_01v8  width 5  length 0.5   fingers 6}
    }
    load_mirror {
        top           {model pfet_01v8  width 5  length 0.25  fingers 5}
        pcas          {model pfet_01v8  width 5  length 0.35  fingers 7}
    }
    tail_mirror {
        tail          {model pfet_01v8  width 5  length 1.5   fingers 16}
        diode         {model pfet_01v8  width 5  length 1.2   fingers 3}
    }
    bias {
        input         {model nfet_01v8  width 5  length 2     fingers 2}
        tail_feed     {model nfet_01v8  width 5  length 2.5   fingers 3}
        pcas_feed     {model nfet_01v8  width 5  length 3     fingers 4}
        pcas_bias     {model pfet_01v8  width 5  length 2     fingers 1}
        ncas_source   {model pfet_01v8  width 5  length 1     fingers 10}
        ncas_bias     {model nfet_01v8  width 5  length 4     fingers 1}
        ncas_foot     {model nfet_01v8  width 5  length 1.8   fingers 9}
        sink_source   {model pfet_01v8  width 5  length 1.1   fingers 6}
        sink_cascode  {model nfet_01v8  width 5  length 0.8   fingers 11}
    }
}
