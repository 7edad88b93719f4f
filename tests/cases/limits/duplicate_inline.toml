# ============================================================================
# duplicate_inline.toml - a key given twice in an inline table
# ============================================================================

[[spec]]
name = "delay"
max  = 500
at   = {temp = [-40, 27, 85], vdiff = 0.01, temp = 27}
