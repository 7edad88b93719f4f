# ============================================================================
# date.toml - a date value
# ============================================================================

kind   = "analog"
locked = 2024-05-27
