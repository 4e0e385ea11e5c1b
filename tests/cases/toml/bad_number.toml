# ==============================================================================
#  bad_number.toml   Float with two decimal points
# ==============================================================================

[[corner]]
name = "tt"
vdd  = 1.2.3
