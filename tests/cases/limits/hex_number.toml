# ============================================================================
# hex_number.toml - a hexadecimal number
# ============================================================================

[[spec]]
name = "area"
max  = 0x190
