# ============================================================================
# multiline_string.toml - a triple-quoted string
# ============================================================================

[[spec]]
name  = "delay"
about = """clock to output"""
