* ==============================================================================
*  step.ctl   Slew rate and settling time of a stepped follower
* ==============================================================================
* Included inside a .control section after a transient in which the shift
* between out and inn steps up once and down once, in either order.

* edges of the shift source
let shift        = v(out) - v(inn)
let shift_top    = vecmax(shift)
let shift_bottom = vecmin(shift)
let shift_step   = shift_top - shift_bottom
let half_band    = 0.5e-3 * shift_step
let stop_time    = vecmax(time)

* Each edge is timed where the shift has left its level by a millionth of
* the step, so that a half period ends before the output feels the next edge.
* The levels are compared as differences because $& passes seven digits.
let above_bottom = shift - shift_bottom
let below_top    = shift_top - shift
let edge_level   = 1e-6 * shift_step
meas tran rise_at when above_bottom=$&edge_level rise=1
meas tran fall_at when below_top=$&edge_level rise=1

* The slew rate is the average slope from 20% to 80% of each edge, from the
* output at the shift's edge to the mean of its last 10 ns. The largest
* slope reads higher, because the edges never slew at a steady rate.

* An edge still outside its band in the last 10 ns of its half period has
* no settling time, and only its slew rate is printed, so that a slow OTA is
* still judged on its slew and its settling row is left without a value.

* rising edge
unlet edge_start edge_end final_start distance progress slew_vus settle_ns
let edge_start = rise_at
let edge_end   = stop_time
if fall_at gt rise_at
  let edge_end = fall_at
end
let final_start = edge_end - 10e-9
meas tran rise_final avg v(out) from=$&final_start to=$&edge_end
let distance = abs(v(out) - rise_final)
meas tran rise_left when distance=$&half_band cross=last from=$&edge_start to=$&edge_end
meas tran rise_base find v(out) at=$&edge_start
let progress = (v(out) - rise_base) / (rise_final - rise_base)
meas tran rise_20 when progress=0.2 rise=1 from=$&edge_start to=$&edge_end
meas tran rise_80 when progress=0.8 rise=1 from=$&edge_start to=$&edge_end
let slew_vus  = 0.6 * (rise_final - rise_base) / (rise_80 - rise_20) / 1e6
let settle_ns = (rise_left - edge_start) * 1e9
print slew_vus
if rise_left ge final_start
  echo Unsettled: the rising edge leaves the band inside its last 10 ns
else
  print settle_ns
end

* falling edge
unlet edge_start edge_end final_start distance progress slew_vus settle_ns
let edge_start = fall_at
let edge_end   = stop_time
if rise_at gt fall_at
  let edge_end = rise_at
end
let final_start = edge_end - 10e-9
meas tran fall_final avg v(out) from=$&final_start to=$&edge_end
let distance = abs(v(out) - fall_final)
meas tran fall_left when distance=$&half_band cross=last from=$&edge_start to=$&edge_end
meas tran fall_base find v(out) at=$&edge_start
let progress = (v(out) - fall_base) / (fall_final - fall_base)
meas tran fall_20 when progress=0.2 rise=1 from=$&edge_start to=$&edge_end
meas tran fall_80 when progress=0.8 rise=1 from=$&edge_start to=$&edge_end
let slew_vus  = 0.6 * (fall_base - fall_final) / (fall_80 - fall_20) / 1e6
let settle_ns = (fall_left - edge_start) * 1e9
print slew_vus
if fall_left ge final_start
  echo Unsettled: the falling edge leaves the band inside its last 10 ns
else
  print settle_ns
end
