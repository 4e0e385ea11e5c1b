# ==============================================================================
#  missing_roles.tcl   Size file without the pair and reference roles
# ==============================================================================
# The input pair's role is misspelt and the sink mirror has no reference, so
# neither cell can be described.

set sizing {
    input_pair {
        pairs     {model pfet_01v8  width 5  length 0.15  fingers 8}
    }
    sink_mirror {
        sink      {model nfet_01v8  width 5  length 1     fingers 4}
    }
}
