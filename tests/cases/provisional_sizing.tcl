# ==============================================================================
#  provisional_sizing.tcl   Provisional first-guess sizes of the core cells
# ==============================================================================
# These sizes stand in until the sizing step writes them from the tables.
# They are the first-guess core of the folded cascode: the pair at 80 fingers
# of 5 um a side at L = 0.15 um, the sinks at 60 fingers of 5 um a side at
# L = 1 um with a 4-finger reference in four rows. The currents are those of
# the extracted tests' bias, 100 uA a pair side and 265 uA a sink, and they
# size the vias.

set sizing {
    input_pair {
        pair      {model pfet_01v8  width 5  length 0.15  fingers 80  current 100e-6}
    }
    sink_mirror {
        sink      {model nfet_01v8  width 5  length 1     fingers 60  current 265e-6}
        reference {model nfet_01v8  width 5  length 1     fingers 4   current 17.7e-6}
        rows      4
    }
}
