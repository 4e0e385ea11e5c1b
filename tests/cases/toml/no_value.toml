# ==============================================================================
#  no_value.toml   Key with an equals sign and no value
# ==============================================================================

kind = "analog"
tolerance_pct =   # five percent
