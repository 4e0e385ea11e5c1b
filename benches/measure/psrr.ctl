* ==============================================================================
*  psrr.ctl   Supply rejection at 1 MHz
* ==============================================================================
* Control lines, included inside a deck's .control section after an AC
* analysis that drives the supply pin vdd and covers 1 MHz. The follower's
* output over the supply is Add / (1 + A), so the ratio printed is the
* supply rejection referred to the input, A / Add, times 1 + 1/A.

let rejection_db = db(v(vdd) / v(out))
meas ac psrr_db find rejection_db at=1meg
