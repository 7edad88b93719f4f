# ============================================================================
# quoted_key.toml - a quoted key
# ============================================================================

[[spec]]
name  = "delay"
"max" = 500
