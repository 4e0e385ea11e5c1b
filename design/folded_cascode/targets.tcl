# ==============================================================================
#  targets.tcl   Sizing targets of the folded-cascode OTA
# ==============================================================================
# Margins multiply the specification's rows. Lengths are table lengths and
# gm/ID is read at the design corner, except for the pair, which runs at a
# fraction of its lowest peak over the corners.

set targets [dict create]

# Design point
dict set targets design_corner   tt_27
dict set targets design_vdd      1.8

# Margins on the rows
dict set targets gbw_margin      1.10
dict set targets slew_margin     1.10
dict set targets supply_margin   0.90

# Design goal on every binding row, as a share of its limit
dict set targets goal_margin     0.10

# Headroom in V
dict set targets headroom_v      0.05
dict set targets fold_v          0.27
dict set targets mirror_vsd      0.25
dict set targets pair_vsd        0.6

# Branch current over the pair's, tried in turn
dict set targets branch_ratios   {0.35 0.45 0.55}

# Wiring estimates in F
dict set targets wiring_f {
    out   50e-15
    fold  53e-15
    gate  30e-15
}

# Ratio-error sigma of each mirror
dict set targets ratio_sigma {
    bias  0.03
    tail  0.03
    sink  0.03
}

# Rows of the matched cells
dict set targets rows {
    input_pair   2
    sink_mirror  4
}

# Lengths and densities. The tail is 1 um long, so that its current rises by
# no more than 4 % from 1.62 to 1.98 V, and the load mirror's top devices are
# 0.25 um long, so that their diode node stays above the folding level plus
# the cascode's saturation voltage at sf and -40 C.
dict set targets roles {
    pair        {length 0.15  peak_fraction 0.95}
    tail        {length 1.0   gm_id 11}
    sink        {length 1     gm_id 16}
    ncas        {length 1     gm_id 19}
    top         {length 0.25  gm_id 14}
    pcas        {length 0.5   gm_id 13}
    bias_input  {length 2     gm_id 14}
    pcas_bias   {length 2}
    ncas_bias   {length 2}
}
