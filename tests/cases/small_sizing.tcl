# ==============================================================================
#  small_sizing.tcl   Few-finger variant of the core cells for fast tests
# ==============================================================================

set sizing {
    input_pair {
        pair      {model pfet_01v8  width 5  length 0.15  fingers 8  current 10e-6}
    }
    sink_mirror {
        sink      {model nfet_01v8  width 5  length 1     fingers 4  current 18e-6}
        reference {model nfet_01v8  width 5  length 1     fingers 4  current 18e-6}
    }
}
