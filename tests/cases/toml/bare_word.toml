# ==============================================================================
#  bare_word.toml   String value written without quotes
# ==============================================================================

[library]
parasitics = rc
