# ============================================================================
# unterminated_inline.toml - an inline table without its closing brace
# ============================================================================

[[spec]]
name = "delay"
at   = {temp = [-40, 27, 85], vdiff = 0.01
