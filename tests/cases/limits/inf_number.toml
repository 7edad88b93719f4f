# ============================================================================
# inf_number.toml - an infinite limit
# ============================================================================

[[spec]]
name = "area"
max  = inf
