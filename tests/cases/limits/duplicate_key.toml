# ============================================================================
# duplicate_key.toml - a key given twice in one spec row
# ============================================================================

[[spec]]
name = "delay"
max  = 500

[[spec]]
name = "energy"
max  = 200
unit = "fJ"
max  = 250
