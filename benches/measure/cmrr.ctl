* ==============================================================================
*  cmrr.ctl   Common-mode rejection at 1 MHz
* ==============================================================================
* Control lines, included inside a deck's .control section after an AC
* analysis that covers 1 MHz. Two followers of the same OTA are read. The
* first carries the AC source common in series with both inputs, and the
* reference follower is driven at inp_loop alone.
*
* With out = A (vp - vn) + Acm (vp + vn) / 2, the first follower has
* vp = vc and vn = out + vc, so vc / out = (1 + A - Acm/2) / Acm, which is
* (A/Acm) (1 + 1/A) - 1/2. The closed loop thus enters through 1 + 1/A. The
* reference has vp = vi and vn = out, so its gain is
* H = out / vi = (A + Acm/2) / (1 + A - Acm/2). The product (vc / out) H is
* exactly A/Acm + 1/2, so H divides the loop out and one half is subtracted.

let rejection_db = db(v(common) / v(out) * v(out_loop) / v(inp_loop) - 0.5)
meas ac cmrr_db find rejection_db at=1meg
