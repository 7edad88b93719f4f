# ============================================================================
# unterminated_string.toml - a string without its closing quote
# ============================================================================

kind = "analog"

[[spec]]
name  = "noise"
max   = 1.0
about = "input-referred noise, rms
unit  = "mV"
