# ============================================================================
# edges.toml - values at the edges of the subset
# ============================================================================

kind    = "analog"    # a comment after a value
low     = -40
floor   = -15.0
plus    = +5
zero    = 0
fclk    = 5e8
small   = 1.5e-3
big     = -2.5E+3
hash    = "guard ring # 2"   # only the second hash starts a comment
quoted  = "a \"b\" c\\d\te"
off     = false
empty   = []
spread  = ["#", "]", "}", ]
nested  = {temp = [-40, 27, 85], inner = {on = true, off = {}}}
	tabbed	=	7
