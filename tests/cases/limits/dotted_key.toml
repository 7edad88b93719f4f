# ============================================================================
# dotted_key.toml - a dotted key
# ============================================================================

[[spec]]
name    = "delay"
at.temp = 27
