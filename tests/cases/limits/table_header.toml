# ============================================================================
# table_header.toml - a [table] header, which is refused
# ============================================================================

kind = "analog"

[kit]
name = "ihp-sg13g2"
