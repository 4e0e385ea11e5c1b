* output swing of a gain curve that stays below 50 dB
* ==============================================================================
*  swing_below_floor.sp   Gain of 49.9 dB at its highest
* ==============================================================================
* Gains of 30, 49.9 and 30 dB over 0 - 0.6, 0.6 - 1.2 and 1.2 - 1.8 V.

.csparam gain_floor_db = 50

Vout    out 0 0
Vinp    inp 0 0
Binn    inn 0 v = pwl(v(out), 0, 0,
+                     0.6,  -1.897366596101e-02,
+                     1.2,  -2.089300302683e-02,
+                     1.8,  -3.986666898784e-02)

* The steps of inn are microvolts, so the sweep is solved far below the
* default tolerance.
.options reltol=1e-9 vntol=1e-12

.control
set num_threads=1
dc vout 0 1.8 0.05
.include benches/measure/swing.ctl
.endc
.end
