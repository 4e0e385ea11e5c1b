# ==============================================================================
#  open_string.toml   Basic string cut off at the line end
# ==============================================================================

[[spec]]
name  = "dc_gain"
about = "open-loop gain at low frequency
unit  = "dB"
