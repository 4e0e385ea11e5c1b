# ==============================================================================
#  open_array.toml   Array whose closing bracket is missing
# ==============================================================================

[library]
cells = ["input_pair", "sink_mirror",
         "folded_cascode"

[[cell]]
name = "input_pair"
