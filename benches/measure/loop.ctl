* ==============================================================================
*  loop.ctl   Middlebrook loop gain from two AC injections
* ==============================================================================
* Included inside a .control section. The deck breaks its loop between fb
* and inn with Vprobe (inn fb, ac 1) and injects into inn with Iprobe
* (0 inn, ac 0).

* voltage injection
* At 100 points a decade the interpolated crossing lies within 0.01%.
ac dec 100 1 1g
set voltage_plot = $curplot
let tv = -v(fb) / v(inn)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1 1g
let ti = i(vprobe) / (1 - i(vprobe))

* combined loop gain
let tv = {$voltage_plot}.tv
let t  = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(t)
let loop_mag = mag(t)

* Continuous phase from the lowest frequency, so the margin does not jump
* by 360 deg where ph() would wrap.
set units = degrees
let loop_phase = cph(t)

* figures
meas ac gain_db find loop_db at=10
meas ac crossing_hz when loop_mag=1 fall=1
meas ac crossing_phase find loop_phase at=$&crossing_hz
let gbw_mhz = crossing_hz / 1e6
let pm_deg  = 180 + crossing_phase
print gbw_mhz
print pm_deg
