* output swing of a gain curve that holds 50 dB to the end of its sweep
* ==============================================================================
*  swing_open_end.sp   Gain of 50.1 dB up to the last point
* ==============================================================================
* Gains of 30 and 50.1 dB over 0 - 0.6 and 0.6 - 1.8 V.

.csparam gain_floor_db = 50

Vout    out 0 0
Vinp    inp 0 0
Binn    inn 0 v = pwl(v(out), 0, 0,
+                     0.6,  -1.897366596101e-02,
+                     1.8,  -2.272496120156e-02)

* The steps of inn are microvolts, so the sweep is solved far below the
* default tolerance.
.options reltol=1e-9 vntol=1e-12

.control
set num_threads=1
dc vout 0 1.8 0.05
.include benches/measure/swing.ctl
.endc
.end
