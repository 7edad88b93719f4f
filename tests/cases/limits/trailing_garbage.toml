# ============================================================================
# trailing_garbage.toml - a unit written after a number
# ============================================================================

[[spec]]
name = "kickback"
max  = 15 mV
