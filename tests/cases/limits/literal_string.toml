# ============================================================================
# literal_string.toml - a single-quoted literal string
# ============================================================================

[[spec]]
name = "area"
max  = 400
unit = 'um2'
