# ============================================================================
# missing_value.toml - a key with nothing after the equals sign
# ============================================================================

[[spec]]
name = "kickback"
max  =   # no value, only a comment
unit = "mV"
