# ----------------------------------------------------------------------------
# delay.limits.toml - locked comparator limits, delay at 430 ps
# ----------------------------------------------------------------------------
# A specification for the sizer's tests only, the locked limits with one
# binding row tightened (tests/sizing.test).
# The rows hold on the extracted netlist at every corner and at -40, 27 and
# 85 degC. The input common mode (vcm) is the sense point of the read path.
# Mismatch is sampled at all three corners, not only at tt.

kind = "analog"
kit  = "ihp-sg13g2"

# ---- corners ---------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
res     = "typ"
cap     = "typ"
params  = {vcm = 0.7}

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.2
temp    = 85
res     = "wcs"
cap     = "wcs"
params  = {vcm = 0.7}

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.2
temp    = -40
res     = "bcs"
cap     = "bcs"
params  = {vcm = 0.7}

# ---- binding rows ----------------------------------------------------------

[[spec]]
name      = "offset_sigma"
figure    = "offset.offset_mv"
max       = 5.0
samples   = 40
corners   = ["tt", "ss", "ff"]
statistic = "sigma"
unit      = "mV"
about     = "input offset, one sigma of a 40-run fixed-seed Monte Carlo"
at        = {temp = [-40, 27, 85]}

# Same runs as offset_sigma. Mean plus and minus three sigma must stay within
# three times the sigma limit, so a systematic offset is held as well.
[[spec]]
name      = "offset_band"
figure    = "offset.offset_mv"
min       = -15.0
max       = 15.0
samples   = 40
corners   = ["tt", "ss", "ff"]
statistic = "3sigma"
unit      = "mV"
about     = "input offset, mean plus and minus three sigma of the same runs"
at        = {temp = [-40, 27, 85]}

[[spec]]
name   = "noise"
figure = "noise.noise_mv"
max    = 1.0
unit   = "mV"
about  = "input-referred noise, rms"
at     = {temp = [-40, 27, 85]}

[[spec]]
name   = "delay"
figure = "delay.delay_ps"
max    = 430
unit   = "ps"
about  = "clock to output, 10 mV differential input, worse of both signs"
at     = {temp = [-40, 27, 85], vdiff = 0.01}

[[spec]]
name   = "energy"
figure = "energy.energy_fj"
max    = 200
unit   = "fJ"
about  = "energy per decision from supply and clock at a 500 MHz clock"
at     = {temp = [-40, 27, 85], fclk = 5e8}

# ---- stretch rows ----------------------------------------------------------

[[spec]]
name    = "kickback"
figure  = "kickback.kickback_mv"
max     = 15
unit    = "mV"
about   = "peak kickback at each input through a 2 kOhm source, worse input"
stretch = true
at      = {temp = [-40, 27, 85], rsource = 2000}

[[spec]]
name    = "area"
figure  = "comparator.area_um2"
max     = 400
unit    = "um2"
about   = "layout bounding box, guard ring included"
stretch = true
