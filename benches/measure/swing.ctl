* ==============================================================================
*  swing.ctl   Output range above a gain floor
* ==============================================================================
* Control lines, included inside a deck's .control section after a sweep
* that carries v(out) past both ends of the range, a DC sweep or a slow ramp
* on an even grid, with the inputs inp and inn. The deck names the floor
* gain_floor_db (.csparam). The gain of each step between two points is its
* output step over its step of v(inp) - v(inn), and the widest run of steps
* at or above the floor gives the range. A run that reaches an end of the
* sweep has no edge there and fails.

let out_v    = v(out)
let input_v  = v(inp) - v(inn)
let count    = length(out_v)
let steps    = count - 1
let gain     = (out_v[1, steps] - out_v[0, steps - 1]) / (input_v[1, steps] - input_v[0, steps - 1])
let least    = 10^(gain_floor_db / 20)

* widest run of steps above the floor
let widest = 0
let first  = -1
let last   = -1
let start  = -1
let index  = 0
while index < steps
  if gain[index] >= least
    if start < 0
      let start = index
    end
    let span = abs(out_v[index + 1] - out_v[start])
    if span > widest
      let widest = span
      let first  = start
      let last   = index
    end
  else
    let start = -1
  end
  let index = index + 1
end

* range in Vpp
if first < 0
  echo Error: no step of the sweep reaches the gain floor
else
  if (first = 0) | (last = steps - 1)
    echo Error: the gain holds the floor up to an end of the sweep
  else
    let swing_vpp = widest
    print swing_vpp
  end
end
