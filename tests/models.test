# ============================================================================
# models.test - sizer models against hand calculations
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 0.002 * abs($want) + 1e-12} {
            return 0
        }
    }
    return 1
}
customMatch near near

set kit {
    nmos {avt 0.0039 abeta 0.005  dw 0.004 dl 0.002}
    pmos {avt 0.0022 abeta 0.0033 dw 0.004 dl 0.002}
}
set inputPair {name M1 type nmos w 2.0 l 1.3 units 2 gm_id 4.0 weight 1.0}
set tailPair  {name M17 type pmos w 2.0 l 0.25 units 2 gm_id 20.0 weight 0.5}

proc millivolts {model args} {
    set result {}
    foreach path $args {
        lappend result [expr {[dict get $model {*}$path] * 1e3}]
    }
    return $result
}

# ---- offset -------------------------------------------------------------------
# M1, 2 um by 1.3 um, two units a side:
#   threshold  3.9 mV um / sqrt(2.6 um2)                    = 2.4187 mV
#              times sqrt(2 / 2 units)                      = 2.4187 mV
#   current    0.5 % um / sqrt(2.6)                         = 0.31009 %
#              4 nm / 2 um = 0.2 %, 2 nm / 1.3 um           = 0.15385 %
#              root sum of squares                          = 0.39978 %
#              over g_m/I_D of 4 /V                         = 0.99945 mV
#   total      sqrt(2.4187^2 + 0.99945^2)                   = 2.6171 mV
test models-offset-input-pair {the input pair term against a hand calculation} -body {
    set model [wavefront::models::offset [list $inputPair] $kit]
    millivolts $model {terms M1 threshold} {terms M1 current} sigma
} -match near -result {2.4187 0.99945 2.6171}

# M17, 2 um by 0.25 um, two units a side, weight 0.5:
#   threshold  2.2 mV um / sqrt(0.5 um2) = 3.1113 mV, half is 1.5556 mV
#   current    0.33 % um / sqrt(0.5) = 0.46669 %, 0.2 %, 0.8 %
#              root sum of squares = 0.94752 %, over 20 /V and halved
#                                                            = 0.23688 mV
#   with M1    sqrt(2.6171^2 + 1.5556^2 + 0.23688^2)         = 3.0537 mV
test models-offset-two-pairs {a weighted second pair adds in quadrature} -body {
    set model [wavefront::models::offset [list $inputPair $tailPair] $kit]
    millivolts $model {terms M17 threshold} {terms M17 current} sigma
} -match near -result {1.5556 0.23688 3.0537}

test models-offset-weight-sign {a negative weight counts as its size} -body {
    set negative [dict replace $tailPair weight -0.5]
    set model [wavefront::models::offset [list $inputPair $negative] $kit]
    millivolts $model sigma
} -match near -result {3.0537}

# One unit a side has half the area, so every term grows by sqrt(2).
test models-offset-one-unit {one unit a side raises the input pair by sqrt(2)} -body {
    set model [wavefront::models::offset [list [dict replace $inputPair units 1]] $kit]
    millivolts $model sigma
} -match near -result {3.7011}

test models-offset-factor {the fitted factor scales the sum} -body {
    set model [wavefront::models::offset [list $inputPair] $kit 1.5]
    millivolts $model sigma
} -match near -result {3.9257}

test models-offset-missing-key {a pair without g_m/I_D fails} -body {
    wavefront::models::offset [list [dict remove $inputPair gm_id]] $kit
} -returnCodes error -result {models: offset pair lacks gm_id}

test models-offset-zero-gm {a pair with zero g_m/I_D fails} -body {
    wavefront::models::offset [list [dict replace $inputPair gm_id 0]] $kit
} -returnCodes error -match glob -result {models: offset pair M1 has*}

# ---- delay ----------------------------------------------------------------------
# integration  2 * 0.4 V * 16 fF / (1 mA/V2 * (0.7 - 0.25)^2) = 63.21 ps
# first stage  4 /V * 0.4 V * 10 mV                            = 16 mV
# imbalance    100 uS * 100 kOhm * 16 mV                        = 160 mV
# latch        tau = 100 kOhm * 20 fF = 2 ns, A_inv = 10
#              2 ns / 9 * ln(0.6 / 0.16)                        = 293.72 ps
set delayValues {cx 16e-15 swing 0.4 beta 1e-3 vbias 0.7 vth 0.25 gm_id 4.0 vin 0.01
                 gm2 1e-4 rout 1e5 cout 20e-15 gmlatch 1e-4 vfinal 0.6}

proc picoseconds {model args} {
    set result {}
    foreach key $args {
        lappend result [expr {[dict get $model $key] * 1e12}]
    }
    return $result
}

test models-delay-hand {both terms of the two-term delay against a hand calculation} -body {
    picoseconds [wavefront::models::delay $delayValues] integration latch delay
} -match near -result {63.210 293.72 356.93}

test models-delay-imbalance {the latch starts from the second stage's gain times the first stage's swing} -body {
    set model [wavefront::models::delay $delayValues]
    list [dict get $model first_stage] [dict get $model imbalance]
} -match near -result {0.016 0.16}

test models-delay-input-sign {a negative input gives the same delay} -body {
    picoseconds [wavefront::models::delay [dict replace $delayValues vin -0.01]] delay
} -match near -result {356.93}

# A larger input shortens only the latch term: 20 mV gives 320 mV of
# imbalance, and 2 ns / 9 * ln(0.6 / 0.32) = 139.69 ps.
test models-delay-larger-input {twice the input shortens the latch term} -body {
    picoseconds [wavefront::models::delay [dict replace $delayValues vin 0.02]] latch
} -match near -result {139.69}

test models-delay-no-regeneration-needed {an imbalance past the final swing leaves no latch term} -body {
    picoseconds [wavefront::models::delay [dict replace $delayValues vin 0.05]] latch
} -result {0.0}

test models-delay-pair-off {an input pair below threshold fails} -body {
    wavefront::models::delay [dict replace $delayValues vth 0.8]
} -returnCodes error -match glob -result {models: the input pair is off*}

test models-delay-no-gain {a latch with an inverter gain of 1 fails} -body {
    wavefront::models::delay [dict replace $delayValues gmlatch 1e-5]
} -returnCodes error -match glob -result {models: latch inverter gain 1.00 does not regenerate}

test models-delay-missing {a missing term fails} -body {
    wavefront::models::delay [dict remove $delayValues cout]
} -returnCodes error -result {models: delay lacks cout}

# ---- rise of the outputs --------------------------------------------------------
# Grids of one unit over gate and drain magnitudes from 0 to 1.2 V in 50 mV
# steps, each a plain function so that bilinear steps are exact.
proc grid {function} {
    set values {}
    for {set gate 0} {$gate < 25} {incr gate} {
        for {set drain 0} {$drain < 25} {incr drain} {
            lappend values [apply [list {gate drain} [list expr $function]] [expr {$gate * 0.05}] [expr {$drain * 0.05}]]
        }
    }
    return [dict create step 0.05 count 25 current $values]
}

test models-current-bilinear {the grid is read between its points and held at its edges} -body {
    set curve [grid {1e-6 * $gate + 2e-6 * $drain}]
    lmap {gate drain} {0.325 0.71 1.5 0.2 -0.1 0.4} {
        format %.4f [expr {[wavefront::models::current $curve $gate $drain] * 1e6}]
    }
} -result {1.7450 1.6000 0.8000}

# M17 gives 10 uA whatever its bias, M9 passes 100 uS times its drain-source
# voltage, and M13 and M11 carry nothing. TP (1 fF) and each output (20 fF)
# start at 0. The difference u = TP - OUT settles at
#   u = I tau / C_T, tau = C_T C_out / (G (C_T + C_out)) = 9.524 ps, u = 95.24 mV
# and charge conservation gives OUT = (I t - C_T u) / (C_T + C_out), so OUT
# reaches 0.4 V at
#   t = (0.4 V * 21 fF + 1 fF * 95.24 mV) / 10 uA = 849.5 ps
# XP falls from 0.8 V at 50 uA / 25 fF = 2 mV/ps and reaches VSS at 400 ps.
set riseValues [dict create curves [dict create \
        tail [grid {10e-6}] latchp [grid {100e-6 * $drain}] reset [grid 0.0] latchn [grid 0.0]] \
    units {M17 1 M9 1 M13 1 M11 1} vdd 1.2 cx 25e-15 cout 20e-15 ct 1e-15 trip 0.8 xsplit 0.0 \
    i1 50e-6 tp 0.0 vlatch 0.4]

test models-rise-hand {the rise, its ramp and its full-drive part against a hand calculation} -body {
    set model [wavefront::models::rise $riseValues]
    lmap key {rise ramp drive} {format %.1f [expr {[dict get $model $key] * 1e12}]}
} -match near -result {849.5 400.0 449.5}

# M17 gives 20 uA/V times its source-gate voltage. XP stays at 0.8 V (1 pA)
# and XN sits 20 mV above it, so the sides carry 2 * 20 uA/V * 0.4 V = 16 uA
# and 15.2 uA. Both outputs follow the same curve scaled by their current, so
# at a mean of 0.4 V the split is
#   2 * 0.4 V * (16 - 15.2) / (16 + 15.2) = 20.51 mV
test models-rise-split-hand {the latch's starting split against a hand calculation} -body {
    set values [dict replace $riseValues i1 1e-12 xsplit 0.02 units {M17 2 M9 1 M13 1 M11 1}]
    dict set values curves tail [grid {20e-6 * $gate}]
    format %.2f [expr {[dict get [wavefront::models::rise $values] split] * 1e3}]
} -match near -result {20.51}

test models-rise-split-sign {a higher XN makes OUTP win, a lower one OUTN} -body {
    set values [dict replace $riseValues i1 1e-12 units {M17 2 M9 1 M13 1 M11 1}]
    dict set values curves tail [grid {20e-6 * $gate}]
    lmap difference {0.02 -0.02} {
        expr {[dict get [wavefront::models::rise [dict replace $values xsplit $difference]] split] > 0}
    }
} -result {1 0}

test models-rise-stuck {outputs that never reach the latch threshold fail} -body {
    wavefront::models::rise [dict replace $riseValues curves [dict replace [dict get $riseValues curves] tail [grid 0.0]]] 0.5e-12 2000
} -returnCodes error -result {models: the outputs do not reach V_th of M11 within 2000 steps}

test models-rise-missing {a missing capacitance fails} -body {
    wavefront::models::rise [dict remove $riseValues ct]
} -returnCodes error -result {models: rise lacks ct}

# ---- three-term delay -------------------------------------------------------------
# final split 2 * (0.6 - 0.4) V = 0.4 V
# regeneration 40 ps / (3 - 1) * ln(0.4 / 0.05) = 41.59 ps
# delay 100 + 250 + 41.59 = 391.59 ps
test models-three-term-hand {the three terms against a hand calculation} -body {
    set model [wavefront::models::threeTerm 100e-12 250e-12 0.05 40e-12 3.0 1.2 0.4]
    lmap key {regeneration delay} {format %.2f [expr {[dict get $model $key] * 1e12}]}
} -match near -result {41.59 391.59}

test models-three-term-large-split {a split past the final swing needs no regeneration} -body {
    dict get [wavefront::models::threeTerm 100e-12 250e-12 0.5 40e-12 3.0 1.2 0.4] regeneration
} -result 0.0

test models-three-term-no-split {a zero split fails} -body {
    wavefront::models::threeTerm 100e-12 250e-12 0.0 40e-12 3.0 1.2 0.4
} -returnCodes error -result {models: the rise leaves no split for the latch}

# ---- noise estimate ---------------------------------------------------------------
# At 358.15 K, k T = 4.9448e-21 J. gamma 0.8 from sid = 4 k T gamma g_m with
# g_m = 300 uS, V_ov = 0.7 - 0.2 V, dV = 0.3 V and C_X = 27 fF:
#   first  sqrt(2 k T 0.8 * 0.5 / (27 fF * 0.3) * 1.07 * 0.667)    = 0.5904 mV
#   reset  sqrt(2 k T / 27 fF) * 0.667                             = 0.4037 mV
#   latch  sqrt(2.4e-23 / (2 * 173 ps)) / ((490 + 124) uS / 2) * 0.667 = 0.5722 mV
#   total                                                          = 0.9159 mV
# Without the latch dict the first stage is averaged over T, and the reset
# step is referred by the gain of 1.07:
#   first  sqrt(2 k T 0.8 * 0.5 / (27 fF * 0.3))                   = 0.6988 mV
#   reset  sqrt(2 k T / 27 fF) / 1.07                              = 0.5656 mV
set noiseRoles {input {sid 4.747002617759999e-24 gm 3e-4 vth 0.2} tail {vth 0.3}}
set latchValues {density 2.4e-23 gm_trip 4.9e-4 gm_regeneration 1.24e-4 rise 173e-12 weight 0.667}

test models-noise-referral-hand {three terms, reset and latch referred by the XP weight} -body {
    set model [wavefront::noise::estimate $noiseRoles 27e-15 1.07 0.7 358.15 $latchValues]
    lmap key {first reset latch sigma} {expr {[dict get $model $key] * 1e3}}
} -match near -result {0.5904 0.4037 0.5722 0.9159}

test models-noise-gain-referral {without the latch the reset step is referred by the gain} -body {
    set model [wavefront::noise::estimate $noiseRoles 27e-15 1.07 0.7 358.15]
    list [expr {[dict get $model first] * 1e3}] [expr {[dict get $model reset] * 1e3}] [dict exists $model latch]
} -match near -result {0.6988 0.5656 0}

test models-noise-weight-sign {a negative weight refers by its size} -body {
    set model [wavefront::noise::estimate $noiseRoles 27e-15 1.07 0.7 358.15 [dict replace $latchValues weight -0.667]]
    expr {[dict get $model latch] * 1e3}
} -match near -result {0.5722}

test models-noise-latch-missing {a latch dict without its rise fails} -body {
    wavefront::noise::estimate $noiseRoles 27e-15 1.07 0.7 358.15 [dict remove $latchValues rise]
} -returnCodes error -result {noise: latch term lacks rise}

test models-noise-latch-zero {a zero transconductance fails} -body {
    wavefront::noise::estimate $noiseRoles 27e-15 1.07 0.7 358.15 [dict replace $latchValues gm_regeneration 0.0]
} -returnCodes error -result {noise: latch term needs a positive gm_regeneration}

# ---- kickback -----------------------------------------------------------------
# 8 fC in 25 ps is 320 uA. R_out C_in = 2 kOhm * 50 fF = 100 ps, so
# V = 2 kOhm * 320 uA * (1 - exp(-0.25)) = 0.64 V * 0.22120 = 141.57 mV.
test models-kickback-hand {equation 17 with the source's time constant against a hand calculation} -body {
    set model [wavefront::models::kickback 8e-15 25e-12 2000 50e-15]
    list [expr {[dict get $model current] * 1e6}] [expr {[dict get $model kick] * 1e3}]
} -match near -result {320.0 141.57}

# A slow charge sees only the resistance: 8 fC in 1 ns is 8 uA, or 16 mV.
test models-kickback-slow {a slow kick is R_out times the current} -body {
    expr {[dict get [wavefront::models::kickback 8e-15 1e-9 2000 50e-15] kick] * 1e3}
} -match near -result {16.0}

# A fast charge sees only the capacitance: 8 fC on 50 fF is 160 mV.
test models-kickback-fast {a fast kick is the charge over the input capacitance} -body {
    expr {[dict get [wavefront::models::kickback 8e-15 1e-14 2000 50e-15] kick] * 1e3}
} -match near -result {159.92}

test models-kickback-sign {a negative charge kicks by the same amount} -body {
    expr {[dict get [wavefront::models::kickback -8e-15 25e-12 2000 50e-15] kick] * 1e3}
} -match near -result {141.57}

test models-kickback-zero-time {a zero charge time fails} -body {
    wavefront::models::kickback 8e-15 0 2000 50e-15
} -returnCodes error -match glob -result {models: kickback needs*}

# ---- energy -----------------------------------------------------------------------
# first stage  2 * 16 fF * 1.2 V * 1.2 V       = 46.08 fJ
# output       20 fF * 1.44 V2                 = 28.80 fJ
# tails        2 * 5 fF * (1.2 - 0.4) V * 1.2 V = 9.60 fJ
# clock        20 fC * 1.2 V                   = 24.00 fJ
# losing       20 fF * 0.45 V * 1.2 V          = 10.80 fJ
set energyValues {vdd 1.2 cx 16e-15 cout 20e-15 ct 5e-15 vlatch 0.4 clock 20e-15 losing 0.45}

test models-energy-hand {the charge of every node times VDD against a hand calculation} -body {
    set model [wavefront::models::energy $energyValues]
    set terms [dict get $model terms]
    lmap key {first_stage output tails clock losing} {expr {[dict get $terms $key] * 1e15}}
} -match near -result {46.08 28.80 9.60 24.00 10.80}

test models-energy-total {the terms add up} -body {
    expr {[dict get [wavefront::models::energy $energyValues] energy] * 1e15}
} -match near -result {119.28}

test models-energy-losing-outside {a losing peak above the supply fails} -body {
    wavefront::models::energy [dict replace $energyValues losing 1.3]
} -returnCodes error -result {models: losing output peak 1.3 V lies outside the supply}

test models-energy-missing {a missing capacitance fails} -body {
    wavefront::models::energy [dict remove $energyValues ct]
} -returnCodes error -result {models: energy lacks ct}

# Two units of 2 um by 0.13 um, 15 fF/um2 of oxide, 0.6 fF/um of overlap:
#   2 * (15 fF * 0.26 * (1.2 - 0.5) + 2 * 0.6 fF * 2 * 1.2) = 11.22 fC
test models-clock-charge {gate charge of a clocked device against a hand calculation} -body {
    expr {[wavefront::models::clockCharge 15e-15 0.6e-15 2.0 0.13 2 0.5 1.2] * 1e15}
} -match near -result {11.22}

# ---- first-stage gain -----------------------------------------------------------
test models-gain-hand {g_m/I_D of 4 /V times 0.4 V} -body {
    wavefront::models::gain 4.0 0.4
} -match near -result {1.6}

test models-gain-negative {a negative swing fails} -body {
    wavefront::models::gain 4.0 -0.4
} -returnCodes error -match glob -result {models: gain needs*}

# ---- node capacitance -------------------------------------------------------------
# Round per-um figures for every role. XP holds:
#   M5 drain   2 um * 2 units * (0.3 + 0.6) fF/um     = 3.6 fF
#   M7 drain   0.6 um * (0.3 + 0.6) fF/um             = 0.54 fF
#   M17 gate   2 um * 2 units * (1.0 + 2 * 0.6) fF/um = 8.8 fF
#   M13 gate   1.5 um * (1.0 + 2 * 0.6) fF/um         = 3.3 fF
#   total                                              = 16.24 fF
set roundRole {gate_per_um 1.0e-15 overlap_per_um 0.6e-15 drain_junction_per_um 0.3e-15 source_junction_per_um 0.4e-15}
set roundRoles {}
foreach role {input clocked precharge tail latchp latchn reset} {
    dict set roundRoles $role $roundRole
}

# The hand figures are those of the first cut, comparator/first_cut.tcl.
test models-capacitance-xp {XP sums drains, gates and overlaps against a hand calculation} -body {
    lassign [wavefront::sizes::read comparator/first_cut.tcl] order sizes
    set node [wavefront::models::capacitance $sizes $roundRoles XP]
    list [expr {[dict get $node total] * 1e15}] [lsort [dict keys [dict get $node parts]]]
} -match glob -result {16.24* {M13 M17 M5 M7}}

# DP is the drain of M1 and the source of M5, both two units of 2 um:
#   4 um * (0.3 + 0.6) + 4 um * (0.4 + 0.6) = 7.6 fF
test models-capacitance-stack {the stack node takes a drain and a source} -body {
    lassign [wavefront::sizes::read comparator/first_cut.tcl] order sizes
    expr {[dict get [wavefront::models::capacitance $sizes $roundRoles DP] total] * 1e15}
} -match near -result {7.6}

test models-capacitance-no-node {a node that no device touches fails} -body {
    lassign [wavefront::sizes::read comparator/sizes.tcl] order sizes
    wavefront::models::capacitance $sizes $roundRoles NOWHERE
} -returnCodes error -result {models: no device touches node NOWHERE}

cleanupTests
