# ============================================================================
# multiline_array.toml - an array continued on the next line
# ============================================================================

[[spec]]
name = "delay"
corners = ["tt",
           "ss", "ff"]
