# ==============================================================================
#  duplicate_key.toml   Corner row setting its supply twice
# ==============================================================================

[[corner]]
name = "tt"
vdd  = 1.8
temp = 27
vdd  = 1.62
