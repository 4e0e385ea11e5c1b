# ==============================================================================
#  table_twice.toml   Table header given twice
# ==============================================================================

[telescopic]
gbw_hz = 10e6

[folded_cascode]
current_ratio = 2

[telescopic]
cload_f = 20e-12
