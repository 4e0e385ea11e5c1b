# ==============================================================================
#  limits.toml   Small specification table of the sizing tests
# ==============================================================================
# Two corners over two temperatures and two supplies give eight conditions.

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "ss"
process = "ss"

# ------------------------------------------------------------------------------
#  Binding rows
# ------------------------------------------------------------------------------

[[spec]]
name    = "dc_gain"
min     = 50
unit    = "dB"
at      = {temp = [27, 125], vdd = [1.62, 1.98]}

[[spec]]
name    = "gbw"
min     = 50
unit    = "MHz"
at      = {temp = [27, 125], vdd = [1.62, 1.98]}

[[spec]]
name    = "phase_margin"
min     = 60
unit    = "deg"
at      = {temp = [27, 125], vdd = [1.62, 1.98]}

[[spec]]
name    = "supply_current"
max     = 800
unit    = "uA"
at      = {temp = [27, 125], vdd = [1.62, 1.98]}

[[spec]]
name    = "slew"
min     = 30
unit    = "V/us"
at      = {temp = [27, 125], vdd = [1.62, 1.98]}

[[spec]]
name    = "offset_sigma"
max     = 3
unit    = "mV"
at      = {temp = [27, 125], vdd = [1.62, 1.98]}

# ------------------------------------------------------------------------------
#  Stretch rows
# ------------------------------------------------------------------------------

[[spec]]
name    = "output_swing"
min     = 1.0
unit    = "Vpp"
stretch = true

[[spec]]
name    = "input_noise"
max     = 20
unit    = "nV/rtHz"
stretch = true
