* output swing of a known piecewise-linear gain curve
* ==============================================================================
*  swing_gain_curve.sp   Gain steps just above and below 50 dB at both edges
* ==============================================================================
* The output is swept and inn follows a piecewise-linear curve whose slope
* is -1 over the gain of each output segment, with inp at 0 V.
*
*   output (V)     gain (dB)
*   0    - 0.2     30
*   0.2  - 0.3     49.9
*   0.3  - 0.4     50.1
*   0.4  - 1.4     70
*   1.4  - 1.5     50.1
*   1.5  - 1.6     49.9
*   1.6  - 1.7     20
*   1.7  - 1.75    60
*   1.75 - 1.8     20
*
* The widest run at or above 50 dB spans 0.3 to 1.5 V, or 1.2 Vpp. The lone
* segment at 60 dB is not joined to it.

.csparam gain_floor_db = 50

Vout    out 0 0
Vinp    inp 0 0
Binn    inn 0 v = pwl(v(out), 0, 0,
+                     0.2,  -6.324555320337e-03,
+                     0.3,  -6.644444831306e-03,
+                     0.4,  -6.957052768018e-03,
+                     1.4,  -7.273280534035e-03,
+                     1.5,  -7.585888470748e-03,
+                     1.6,  -7.905777981717e-03,
+                     1.7,  -1.790577798172e-02,
+                     1.75, -1.795577798172e-02,
+                     1.8,  -2.295577798172e-02)

* The steps of inn are microvolts, so the sweep is solved far below the
* default tolerance.
.options reltol=1e-9 vntol=1e-12

.control
set num_threads=1
dc vout 0 1.8 0.05
.include benches/measure/swing.ctl
.endc
.end
