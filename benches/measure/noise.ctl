* ==============================================================================
*  noise.ctl   Input-referred noise density at 1 MHz
* ==============================================================================
* Control lines, included inside a deck's .control section right after a
* noise analysis, which leaves its integrated plot current. The density is
* taken from the spectrum plot before it, log-log between the two points
* around 1 MHz.

setplot previous
let frequency_hz = real(frequency)
let density = inoise_spectrum
let count = length(density)

* points around 1 MHz
let below = -1
let index = 0
while index < count - 1
  if (frequency_hz[index] <= 1e6) & (frequency_hz[index + 1] >= 1e6)
    let below = index
  end
  let index = index + 1
end

* density in nV/rtHz
if below < 0
  echo Error: the noise analysis does not reach from below to above 1 MHz
else
  let f_low  = frequency_hz[below]
  let f_high = frequency_hz[below + 1]
  let d_low  = density[below]
  let d_high = density[below + 1]
  let slope  = ln(d_high / d_low) / ln(f_high / f_low)
  let vn_nv  = 1e9 * d_low * exp(slope * ln(1e6 / f_low))
  print vn_nv
end
