# ============================================================================
# noise_rc.test - held random sources against kT/C
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

# Every deck runs at 27 degC.
set kelvin      300.15
set resistance  10e3
set capacitance 1e-12
set sample      0.5e-9

proc noiseRun {name deck {source ""}} {
    global scratch
    set folder [wavefront::ngspice::folder $scratch/noise_$name]
    file copy -force tests/cases/noise/$deck $folder/$deck
    file delete $folder/held_source.inc
    if {$source ne ""} {
        set handle [open $folder/held_source.inc w]
        puts $handle $source
        close $handle
    }
    wavefront::ngspice::run $folder $deck
}

# Places a ratio against a band around 1. A ratio that is not a finite number
# fails, so a broken run can't pass as a case outside the band.
proc verdict {ratio tolerance} {
    if {![string is double -strict $ratio] || !($ratio > -Inf && $ratio < Inf)} {
        error "noise: ratio '$ratio' is not a number"
    }
    if {abs($ratio - 1.0) <= $tolerance} {
        return inside
    }
    return [format "%s (ratio %.4f)" [expr {$ratio > 1.0 ? "high" : "low"}] $ratio]
}

# ---- thermal figures --------------------------------------------------------
test noise-ktc {kT/C of 1 pF at 27 degC} -body {
    format %.5g [wavefront::sources::ktc $kelvin $capacitance]
} -result 4.144e-09

test noise-resistor {4kTR of 10 kOhm at 27 degC} -body {
    format %.5g [wavefront::sources::resistor $kelvin $resistance]
} -result 1.6576e-16

# ---- held sigma -------------------------------------------------------------
test noise-sigma {sigma is the square root of S / (2 T_s)} -body {
    format %.6g [wavefront::sources::heldSigma 1.6e-16 1e-9]
} -result 0.000282843

test noise-sigma-window {a window as long as the sample raises the variance by 3/2} -body {
    set plain    [wavefront::sources::heldSigma 1.6e-16 1e-9]
    set windowed [wavefront::sources::heldSigma 1.6e-16 1e-9 1e-9]
    format %.6f [expr {($windowed / $plain) ** 2}]
} -result 1.500000

test noise-sigma-long-window {a long window leaves the sigma almost as it is} -body {
    set plain    [wavefront::sources::heldSigma 1.6e-16 1e-9]
    set windowed [wavefront::sources::heldSigma 1.6e-16 1e-9 1e-6]
    format %.6f [expr {($windowed / $plain) ** 2}]
} -result 1.000333

# ---- source lines -----------------------------------------------------------
test noise-line-voltage {a V name gives a Gaussian voltage source} -body {
    wavefront::sources::trrandom VNOISE in 0 4.07137e-4 0.5e-9 0
} -result {VNOISE in 0 dc 0 trrandom(2 5e-10 0 0.000407137 0)}

test noise-line-current {an I name gives a Gaussian current source} -body {
    wavefront::sources::trrandom inoise 0 out 1e-6 1e-7 0
} -result {inoise 0 out dc 0 trrandom(2 1e-07 0 1e-06 0)}

test noise-line-delay {a voltage source can start late} -body {
    wavefront::sources::trrandom VNOISE in 0 1e-3 1e-9 2e-9
} -result {VNOISE in 0 dc 0 trrandom(2 1e-09 2e-09 0.001 0)}

# ---- refusals ---------------------------------------------------------------
test noise-refuse-text {a density that is not a number} -body {
    wavefront::sources::heldSigma 4kTR 1e-9
} -returnCodes error -result {sources: density '4kTR' is not a number above zero}

test noise-refuse-zero {a sample interval of zero} -body {
    wavefront::sources::heldSigma 1.6e-16 0
} -returnCodes error -result {sources: sample interval '0' is not a number above zero}

test noise-refuse-negative {a negative window} -body {
    wavefront::sources::heldSigma 1.6e-16 1e-9 -1e-9
} -returnCodes error -result {sources: window '-1e-9' is not a number above zero}

test noise-refuse-nan {a density of NaN} -body {
    wavefront::sources::heldSigma NaN 1e-9
} -returnCodes error -result {sources: density 'NaN' is not a number above zero}

test noise-refuse-long-sample {a sample interval longer than the window} -body {
    wavefront::sources::heldSigma 1.6e-16 2e-9 1e-9
} -returnCodes error -result {sources: sample interval 2e-9 is longer than the window 1e-9}

test noise-refuse-capacitance {kT/C of no capacitance} -body {
    wavefront::sources::ktc 300.15 0
} -returnCodes error -result {sources: capacitance '0' is not a number above zero}

test noise-refuse-resistor-name {a source name starting with R} -body {
    wavefront::sources::trrandom RNOISE in 0 1e-3 1e-9 0
} -returnCodes error -result {sources: source name 'RNOISE' must start with V or I}

test noise-refuse-sigma {a sigma that is not a number} -body {
    wavefront::sources::trrandom VNOISE in 0 sigma 1e-9 0
} -returnCodes error -result {sources: sigma 'sigma' is not a number above zero}

test noise-refuse-delay {a negative delay} -body {
    wavefront::sources::trrandom VNOISE in 0 1e-3 1e-9 -1e-9
} -returnCodes error -result {sources: delay '-1e-9' is not a number of zero or more}

test noise-refuse-current-delay {a current source with a delay} -body {
    wavefront::sources::trrandom INOISE 0 out 1e-6 1e-9 1e-9
} -returnCodes error -result {sources: current source INOISE must have no delay, because ngspice 45 never starts it}

test noise-refuse-node {an empty node name} -body {
    wavefront::sources::trrandom VNOISE {} 0 1e-3 1e-9 0
} -returnCodes error -result {sources: node name '' is empty or holds a space}

# ---- RC by .noise -----------------------------------------------------------
# kT/C = 1.380649e-23 J/K * 300.15 K / 1 pF = 4.1440e-9 V^2, which is
# 64.37 uV rms. Only R1 makes noise in rc_noise.sp.
test noise-rc-analysis {.noise of the RC integrates to kT/C within 2 %} -body {
    set values [noiseRun rc_noise rc_noise.sp]
    set variance [expr {[dict get $values output_rms] ** 2}]
    verdict [expr {$variance / [wavefront::sources::ktc $kelvin $capacitance]}] 0.02
} -result inside

# ---- RC by a held source ----------------------------------------------------
# The sample interval is RC/20. A held source falls short of white noise in an
# RC by about 1 - T_s / (3 RC), which is 0.9835 here, and a shorter interval
# would only add time points. The variance is read over 3200 RC, and its
# spread is sqrt(2 RC / 3200 RC) = 2.5 % for one sigma.
proc heldLine {density sample} {
    set sigma [wavefront::sources::heldSigma $density $sample]
    wavefront::sources::trrandom VNOISE in 0 $sigma $sample 0
}

proc heldRatio {name line} {
    global kelvin capacitance
    set values [noiseRun $name rc_held.sp $line]
    expr {[dict get $values output_variance] / [wavefront::sources::ktc $kelvin $capacitance]}
}

test noise-rc-held {the held source gives kT/C within 10 %} -body {
    set density [wavefront::sources::resistor $kelvin $resistance]
    verdict [heldRatio rc_held [heldLine $density $sample]] 0.10
} -result inside

# Both mistakes double the variance.
test noise-rc-held-long-sample {a sigma sized for T_s but held for 2 T_s is caught} -body {
    set density [wavefront::sources::resistor $kelvin $resistance]
    set sigma [wavefront::sources::heldSigma $density $sample]
    set line [wavefront::sources::trrandom VNOISE in 0 $sigma [expr {2 * $sample}] 0]
    verdict [heldRatio rc_held_long_sample $line] 0.10
} -match glob -result high*

test noise-rc-held-two-sided {a sigma from S in place of S/2 is caught} -body {
    set density [wavefront::sources::resistor $kelvin $resistance]
    verdict [heldRatio rc_held_two_sided [heldLine [expr {2 * $density}] $sample]] 0.10
} -match glob -result high*

# ---- window average ---------------------------------------------------------
# Unit held source, T_s = 1 ns, 10,000 samples. With windows that start at
# every phase, the variance of the window average is (T_s / T)(1 - T_s / 3T),
# and the grid of 1/20 sample keeps the phase average within 0.1 % of that.
# The spread is about 1.5 %. Windows locked to the sample edges have no
# correction.
proc windowFigures {} {
    global window
    if {![info exists window]} {
        set window [noiseRun window_held window_held.sp]
    }
    return $window
}

proc windowRatio {figure windowLength corrected} {
    set density 1.6e-16
    if {$corrected} {
        set sigma [wavefront::sources::heldSigma $density 1e-9 $windowLength]
    } else {
        set sigma [wavefront::sources::heldSigma $density 1e-9]
    }
    expr {$sigma ** 2 * [dict get [windowFigures] $figure] / ($density / (2.0 * $windowLength))}
}

test noise-window-one {the corrected sigma meets S / 2T over one sample} -body {
    verdict [windowRatio walking_one 1e-9 1] 0.05
} -result inside

test noise-window-two {the corrected sigma meets S / 2T over two samples} -body {
    verdict [windowRatio walking_two 2e-9 1] 0.05
} -result inside

test noise-window-plain {the plain sigma falls short over one sample} -body {
    verdict [windowRatio walking_one 1e-9 0] 0.05
} -match glob -result low*

test noise-window-plain-two {the plain sigma falls short over two samples} -body {
    verdict [windowRatio walking_two 2e-9 0] 0.05
} -match glob -result low*

test noise-window-locked {windows on the sample edges need no correction} -body {
    list [verdict [windowRatio locked_one 1e-9 0] 0.05] [lindex [verdict [windowRatio locked_one 1e-9 1] 0.05] 0]
} -result {inside high}

# ---- current sources --------------------------------------------------------
# 1 uA into 1 kOhm, 2000 samples, so the variance spreads by 3 %.
set currentLine [wavefront::sources::trrandom INOISE 0 out 1e-6 1e-6 0]

test noise-current {a held current source gives its sigma} -body {
    set values [noiseRun current_held current_held.sp $currentLine]
    verdict [expr {[dict get $values output_variance] / 1e-6}] 0.10
} -result inside

test noise-current-repeats {a second run with the same seed repeats the figures} -body {
    set first  [noiseRun current_repeat current_held.sp $currentLine]
    set second [noiseRun current_repeat current_held.sp $currentLine]
    expr {[dict get $first output_variance] == [dict get $second output_variance]}
} -result 1

# In ngspice 45 the current source stops on its second sample when a voltage
# trrandom sets breakpoints on the same edges.
test noise-current-frozen {a voltage source on the same sample edges freezes the current source} -body {
    set lines [join [list $currentLine \
        [wavefront::sources::trrandom VSHARE share 0 1 1e-6 0] "RSHARE share 0 1k"] \n]
    set values [noiseRun current_frozen current_held.sp $lines]
    verdict [expr {[dict get $values output_variance] / 1e-6}] 0.10
} -match glob -result low*

cleanupTests
