# ============================================================================
# probit.test - decision records and the probit noise fit
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set record tests/cases/probit/record.out

# Seven levels k * step for k = -3 to 3, each with total decisions drawn
# from Phi((vin - offset) / sigma) by Tcl's own generator from seed.
proc drawnRecord {seed sigma offset step {total 64}} {
    expr {srand($seed)}
    set levels {}
    for {set k -3} {$k <= 3} {incr k} {
        set vin [expr {$k * $step}]
        set p [wavefront::probit::normal [expr {($vin - $offset) / $sigma}]]
        set ones 0
        for {set draw 0} {$draw < $total} {incr draw} {
            if {rand() < $p} {
                incr ones
            }
        }
        lappend levels [list $vin $ones $total]
    }
    return $levels
}

# The same levels with ones rounded from the exact probability. The rarer
# outcome is the one rounded, so both tails keep their counts at any total.
proc exactRecord {sigma offset step total} {
    set levels {}
    for {set k -3} {$k <= 3} {incr k} {
        set vin [expr {$k * $step}]
        set z [expr {($vin - $offset) / $sigma}]
        if {$z < 0} {
            set ones [expr {entier(round($total * [wavefront::probit::normal $z]))}]
        } else {
            set ones [expr {$total - entier(round($total * [wavefront::probit::normal [expr {-$z}]]))}]
        }
        lappend levels [list $vin $ones $total]
    }
    return $levels
}

# Ones and zeros exchanged, and the input negated too if asked.
proc swappedRecord {levels {negate 0}} {
    set result {}
    foreach level $levels {
        lassign $level vin ones total
        if {$negate} {
            set vin [expr {-$vin}]
        }
        lappend result [list $vin [expr {$total - $ones}] $total]
    }
    return $result
}

proc parseCopy {name changes} {
    global record scratch
    wavefront::probit::parse [readFile [editedCopy $record $scratch/probit_$name.out $changes]]
}

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-7 * abs($want) + 1e-12} {
            return 0
        }
    }
    return 1
}
customMatch near near

# ---- normal distribution ----------------------------------------------------
test probit-normal {Phi at known points} -body {
    list [wavefront::probit::normal 1] [wavefront::probit::normal -2] \
         [wavefront::probit::normal 0] [wavefront::probit::normal -5]
} -match near -result {0.8413447461 0.02275013195 0.5 2.866515719e-7}

test probit-normal-tail {Phi far out in the low tail keeps its relative accuracy} -body {
    expr {abs([wavefront::probit::normal -10] / 7.619853024e-24 - 1) < 1e-7}
} -result 1

test probit-quantile {quantiles at known points} -body {
    list [wavefront::probit::quantile 0.975] [wavefront::probit::quantile 0.025] \
         [wavefront::probit::quantile 0.5] [wavefront::probit::quantile 0.001]
} -match near -result {1.959963985 -1.959963985 0.0 -3.090232306}

test probit-quantile-round-trip {Phi undoes the quantile} -body {
    set result {}
    foreach p {1e-12 0.01 0.3 0.7 0.99} {
        lappend result [expr {[wavefront::probit::normal [wavefront::probit::quantile $p]] / $p}]
    }
    set result
} -match near -result {1 1 1 1 1}

test probit-quantile-range {a probability of zero or one has no quantile} -body {
    list [catch {wavefront::probit::quantile 0} zero] $zero \
         [catch {wavefront::probit::quantile 1.0} one] $one
} -result {1 {probit: quantile needs 0 < P < 1, not '0'} 1 {probit: quantile needs 0 < P < 1, not '1.0'}}

# ---- decision record --------------------------------------------------------
test probit-parse-record {records out of order among other lines come back by vin} -body {
    wavefront::probit::parse [readFile $record]
} -result {{-19.30 1 64} {-18.60 4 64} {-17.90 13 64} {-17.20 30 64} {-16.50 47 64} {-15.80 58 64} {-15.10 63 64}}

test probit-parse-printed-floats {whole numbers printed as floats are read} -body {
    lrange [parseCopy floats {
        "decision_levels = 7" "decision_levels = 7.000000e+00"
        "decision_record 4 -17.20 30 64" "decision_record 4.000000e+00 -17.20 3.000000e+01 6.400000e+01"
    }] 3 3
} -result {{-17.20 30 64}}

test probit-parse-garbled {a record with a word missing fails} -body {
    parseCopy garbled {"decision_record 3 -17.90 13 64" "decision_record 3 -17.90 13"}
} -returnCodes error -result {probit: garbled decision record 'decision_record 3 -17.90 13'}

test probit-parse-not-number {a record with a letter in vin fails} -body {
    parseCopy letter {"decision_record 3 -17.90 13 64" "decision_record 3 -17.9O 13 64"}
} -returnCodes error -result {probit: garbled decision record 'decision_record 3 -17.9O 13 64'}

test probit-parse-fraction {a fractional count fails} -body {
    parseCopy fraction {"decision_record 3 -17.90 13 64" "decision_record 3 -17.90 13.5 64"}
} -returnCodes error -result {probit: garbled decision record 'decision_record 3 -17.90 13.5 64'}

test probit-parse-negative {a negative count fails} -body {
    parseCopy negative {"decision_record 3 -17.90 13 64" "decision_record 3 -17.90 -13 64"}
} -returnCodes error -result {probit: garbled decision record 'decision_record 3 -17.90 -13 64'}

test probit-parse-more-ones {more ones than decisions fails} -body {
    parseCopy more_ones {"decision_record 3 -17.90 13 64" "decision_record 3 -17.90 65 64"}
} -returnCodes error -result {probit: decision record 3 has 65 ones in 64 decisions}

test probit-parse-no-decisions {a level without decisions fails} -body {
    parseCopy no_decisions {"decision_record 3 -17.90 13 64" "decision_record 3 -17.90 0 0"}
} -returnCodes error -result {probit: decision record 3 has no decisions}

test probit-parse-truncated {output cut after five records fails} -body {
    parseCopy truncated {
        "decision_record 6 -15.80 58 64\n" ""
        "decision_record 5 -16.50 47 64\nCPU time since last call: 41.212 seconds.\n" ""
    }
} -returnCodes error -result {probit: only 5 of 7 decision records}

test probit-parse-duplicate {an index given twice fails} -body {
    parseCopy duplicate {"decision_record 6 -15.80" "decision_record 3 -15.80"}
} -returnCodes error -result {probit: decision record 3 is given twice}

test probit-parse-extra {an eighth record of seven fails} -body {
    parseCopy extra {"decision_record 5 -16.50 47 64" "decision_record 5 -16.50 47 64\ndecision_record 8 -14.40 64 64"}
} -returnCodes error -result {probit: decision record 8 is outside 1 to 7}

test probit-parse-no-levels {a record without decision_levels fails} -body {
    parseCopy no_levels {"decision_levels = 7\n" ""}
} -returnCodes error -result {probit: no decision_levels line}

test probit-parse-two-levels {decision_levels given twice fails} -body {
    parseCopy two_levels {"decision_levels = 7" "decision_levels = 7\ndecision_levels = 7"}
} -returnCodes error -result {probit: decision_levels is given twice}

test probit-parse-garbled-levels {a decision_levels of zero fails} -body {
    parseCopy zero_levels {"decision_levels = 7" "decision_levels = 0"}
} -returnCodes error -result {probit: garbled line 'decision_levels = 0'}

test probit-parse-same-vin {two records at one vin fail} -body {
    parseCopy same_vin {"decision_record 6 -15.80" "decision_record 6 -16.50"}
} -returnCodes error -result {probit: two decision records at -16.50 mV}

test probit-parse-empty {output without any record fails} -body {
    wavefront::probit::parse ""
} -returnCodes error -result {probit: no decision_levels line}

# ---- mixed levels -----------------------------------------------------------
# Step 0.7 mV about zero. The counts at the outer levels are chosen to
# leave exactly the number of mixed levels named.
test probit-fit-all-zero {no level with a one fails} -body {
    wavefront::probit::fit {{-2.1 0 64} {-1.4 0 64} {-0.7 0 64} {0.0 0 64} {0.7 0 64} {1.4 0 64} {2.1 0 64}}
} -returnCodes error -result {probit: mixed decisions at 0 of 7 levels, three are needed}

test probit-fit-one-mixed {one mixed level fails} -body {
    wavefront::probit::fit {{-2.1 0 64} {-1.4 0 64} {-0.7 0 64} {0.0 0 64} {0.7 0 64} {1.4 0 64} {2.1 23 64}}
} -returnCodes error -result {probit: mixed decisions at 1 of 7 levels, three are needed}

test probit-fit-two-mixed {two mixed levels fail} -body {
    wavefront::probit::fit {{-2.1 0 64} {-1.4 0 64} {-0.7 0 64} {0.0 0 64} {0.7 0 64} {1.4 9 64} {2.1 41 64}}
} -returnCodes error -result {probit: mixed decisions at 2 of 7 levels, three are needed}

test probit-fit-three-mixed {three mixed levels fit} -body {
    set fit [wavefront::probit::fit {{-2.1 0 64} {-1.4 0 64} {-0.7 0 64} {0.0 0 64} {0.7 2 64} {1.4 9 64} {2.1 41 64}}]
    list [dict get $fit mixed] [expr {[dict get $fit sigma] > 0.3 && [dict get $fit sigma] < 1.5}] \
         [expr {[dict get $fit offset] > 1.2 && [dict get $fit offset] < 2.4}]
} -result {3 1 1}

# A low-noise comparator (sigma 0.3 mV) with a systematic offset of 2.3 mV
# leaves one mixed level of seven about zero and must not report a sigma.
test probit-fit-systematic-offset {an offset past the levels leaves too few mixed levels} -body {
    wavefront::probit::fit [exactRecord 0.3 2.3 0.7 64]
} -returnCodes error -result {probit: mixed decisions at 1 of 7 levels, three are needed}

# ---- level order ------------------------------------------------------------
test probit-fit-order {reversed levels give the same fit} -body {
    set levels {{-19.30 1 64} {-18.60 4 64} {-17.90 13 64} {-17.20 30 64} {-16.50 47 64} {-15.80 58 64} {-15.10 63 64}}
    set ascending [wavefront::probit::fit $levels]
    set descending [wavefront::probit::fit [lreverse $levels]]
    list [expr {$ascending eq $descending}] [dict get $ascending mixed]
} -result {1 7}

test probit-fit-parsed {the parsed record fits near its trip point} -body {
    set fit [wavefront::probit::fit [wavefront::probit::parse [readFile $record]]]
    list [expr {abs([dict get $fit offset] + 17.2) < 3 * [dict get $fit offset_error]}] \
         [expr {[dict get $fit sigma] > 0.7 && [dict get $fit sigma] < 1.4}]
} -result {1 1}

# ---- known sigma ------------------------------------------------------------
# sigma 1.0 mV and offset +0.3 mV, seven levels of 0.7 mV about zero, 64
# decisions each. The information at the truth gives standard errors of 0.077
# mV for sigma and 0.079 mV for the offset. Over seeds 1 to 2000 the reported
# sigma error stayed between 7.6 % and 8.3 % of the fitted sigma, so the band
# of 6.5 % to 9.5 % is wide of sampling.
test probit-fit-known-sigma {seed 1 recovers sigma and offset within three errors} -body {
    set fit [wavefront::probit::fit [drawnRecord 1 1.0 0.3 0.7]]
    dict with fit {
        list [expr {abs($sigma - 1.0) <= 3 * $sigma_error}] [expr {abs($offset - 0.3) <= 3 * $offset_error}] \
             [expr {$sigma_error / $sigma >= 0.065 && $sigma_error / $sigma <= 0.095}]
    }
} -result {1 1 1}

# The mean of 20 fits has a standard error near 0.017 mV, so 5 % holds the
# estimator to about three of them, which a factor of two or a sense error
# can't meet. A single fit lies outside three of its own errors about once in
# 200, so two misses in 20 are allowed.
test probit-fit-seeds {seeds 1 to 20 average to sigma within 5 %} -body {
    set sum 0.0
    set inside 0
    for {set seed 1} {$seed <= 20} {incr seed} {
        set fit [wavefront::probit::fit [drawnRecord $seed 1.0 0.3 0.7]]
        set sum [expr {$sum + [dict get $fit sigma]}]
        if {abs([dict get $fit sigma] - 1.0) <= 3 * [dict get $fit sigma_error]} {
            incr inside
        }
    }
    list [expr {abs($sum / 20 - 1.0) <= 0.05}] [expr {$inside >= 18}]
} -result {1 1}

# ---- standard error over many sets ------------------------------------------
# Decisions of a comparator with noise of sigma 1.0 mV about a trip point of
# zero, each drawn as a Gaussian (Box-Muller from Tcl's own generator) rather
# than through Phi, so the draw does not share the fit's own normal function.
proc gaussian {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    return [expr {$radius * cos(6.283185307179586 * rand())}]
}

proc noisyRecord {sigma step} {
    set levels {}
    for {set k -3} {$k <= 3} {incr k} {
        set vin [expr {$k * $step}]
        set ones 0
        for {set draw 0} {$draw < 64} {incr draw} {
            if {$vin + $sigma * [gaussian] > 0} {
                incr ones
            }
        }
        lappend levels [list $vin $ones 64]
    }
    return $levels
}

# Fits count sets from seed and returns the ratio of the mean printed sigma
# error to the spread of the fitted sigmas, the sets fitted and those refused.
proc errorRatio {seed count step} {
    expr {srand($seed)}
    set sigmas {}
    set errors {}
    set refused 0
    for {set index 0} {$index < $count} {incr index} {
        if {[catch {wavefront::probit::fit [noisyRecord 1.0 $step] $step} fit]} {
            if {![string match {probit: mixed decisions at *} $fit]} {
                error $fit
            }
            incr refused
            continue
        }
        lappend sigmas [dict get $fit sigma]
        lappend errors [dict get $fit sigma_error]
    }
    set fitted [llength $sigmas]
    set mean [expr {[tcl::mathop::+ {*}$sigmas] / $fitted}]
    set squares 0.0
    foreach sigma $sigmas {
        set squares [expr {$squares + ($sigma - $mean) ** 2}]
    }
    set spread [expr {sqrt($squares / ($fitted - 1))}]
    set printed [expr {[tcl::mathop::+ {*}$errors] / $fitted}]
    return [list [expr {$printed / $spread}] $fitted $refused]
}

# The spread of 400 fitted sigmas is itself known to about 1 / sqrt(2 * 400),
# or 3.5 %, so the printed error must meet it within three of those, 10.6 %.
# The mean of the printed errors varies far less between sets and is left out
# of the band. Over 1,500 sets from seeds 3 and 4 the ratio is 0.99 at a
# step of 0.7 sigma and 1.01 at 1.4 sigma.
test probit-fit-error-spread {the printed sigma error meets the spread of 400 fits at a 0.7 sigma step} -body {
    lassign [errorRatio 1 400 0.7] ratio fitted refused
    list [expr {abs($ratio - 1.0) <= 3.0 / sqrt(2.0 * $fitted)}] [format %.3f $ratio] $fitted $refused
} -match glob -result {1 * 400 0}

# Levels 1.4 sigma apart leave three mixed levels in most sets, the least
# that the fit accepts (ff and 85 degC on the extracted netlist). A set with
# fewer is refused and left out, so the band is taken over the sets fitted,
# 398 of 400 from seed 2.
test probit-fit-error-spread-few-mixed {the printed sigma error meets the spread of 400 fits at a 1.4 sigma step} -body {
    lassign [errorRatio 2 400 1.4] ratio fitted refused
    list [expr {abs($ratio - 1.0) <= 3.0 / sqrt(2.0 * $fitted)}] [format %.3f $ratio] $fitted $refused
} -match glob -result {1 *}

# ---- sense ------------------------------------------------------------------
test probit-fit-falling {ones and zeros exchanged are refused} -body {
    wavefront::probit::fit [swappedRecord [drawnRecord 1 1.0 0.3 0.7]]
} -returnCodes error -result {probit: decisions fall with the input}

# Exchanging ones and zeros and negating vin maps Phi((v - mu) / s) onto
# Phi((v + mu) / s) exactly, whatever the placement of the levels.
test probit-fit-mirrored {exchanged and negated levels give the same sigma and the negated offset} -body {
    set levels [drawnRecord 3 1.0 0.3 0.7]
    set fit [wavefront::probit::fit $levels]
    set mirror [wavefront::probit::fit [swappedRecord $levels 1]]
    list [expr {[dict get $mirror sigma] / [dict get $fit sigma]}] \
         [expr {-[dict get $mirror offset] / [dict get $fit offset]}] \
         [expr {[dict get $mirror sigma_error] / [dict get $fit sigma_error]}]
} -match near -result {1 1 1}

# ---- sigma floor ------------------------------------------------------------
# Three mixed levels one step apart put the outer two at ten sigma, where Phi
# is near 1e-23, so the exact records need totals of 1e26 to hold a few
# hundred rare outcomes. Those counts pin sigma to 0.1 %.
test probit-fit-floor-below {sigma at 0.099 of the step fails} -body {
    wavefront::probit::fit [exactRecord 0.099 0.0 1.0 [expr {10**26}]]
} -returnCodes error -result {probit: sigma 0.099 mV is below a tenth of the step 1 mV}

test probit-fit-floor-above {sigma at 0.101 of the step passes} -body {
    set fit [wavefront::probit::fit [exactRecord 0.101 0.0 1.0 [expr {10**26}]]]
    list [dict get $fit mixed] [format %.4f [dict get $fit sigma]]
} -result {3 0.1010}

test probit-fit-step-given {a given step of 20 mV refuses a 1 mV sigma} -body {
    wavefront::probit::fit [drawnRecord 1 1.0 0.3 0.7] 20
} -returnCodes error -match glob -result {probit: sigma 1.0* mV is below a tenth of the step 20 mV}

test probit-fit-bad-step {a step that is not positive is refused} -body {
    wavefront::probit::fit [drawnRecord 1 1.0 0.3 0.7] -0.7
} -returnCodes error -result {probit: step '-0.7' is not a positive number}

# ---- broken levels ----------------------------------------------------------
test probit-fit-garbled-level {a level with a word for its count fails} -body {
    wavefront::probit::fit {{-0.7 3 64} {0.0 thirty 64} {0.7 50 64}}
} -returnCodes error -result {probit: garbled level '0.0 thirty 64'}

test probit-fit-short-level {a level with two fields fails} -body {
    wavefront::probit::fit {{-0.7 3 64} {0.0 30} {0.7 50 64}}
} -returnCodes error -result {probit: garbled level '0.0 30'}

test probit-fit-few-levels {two levels fail} -body {
    wavefront::probit::fit {{-0.7 3 64} {0.7 50 64}}
} -returnCodes error -result {probit: 2 levels given, three or more are needed}

test probit-fit-same-vin {two levels at one vin fail} -body {
    wavefront::probit::fit {{-0.7 3 64} {0.0 30 64} {0.0 31 64} {0.7 50 64}}
} -returnCodes error -result {probit: two levels at 0.0 mV}

test probit-fit-iteration-limit {one pass is too few to converge} -setup {
    set saved $wavefront::probit::iterations
    set wavefront::probit::iterations 1
} -body {
    wavefront::probit::fit [drawnRecord 1 1.0 0.3 0.7]
} -cleanup {
    set wavefront::probit::iterations $saved
} -returnCodes error -result {probit: no convergence in 1 iterations}

# ---- quantile to full precision ---------------------------------------------
# Reference quantiles of the binary value of each P, from the inverse error
# function at 40 digits. Acklam's first guess alone is off by up to 1.15e-9,
# so a relative tolerance of 1e-10 holds the Halley step itself. Above
# P = 1 - 1e-5 the spacing of doubles near 1 sets the accuracy instead.
proc nearQuantile {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-10 * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch quantile nearQuantile

test probit-quantile-low-tail {quantiles in the low tail to 1e-10} -body {
    lmap p {1e-10 1e-5 0.0242} {wavefront::probit::quantile $p}
} -match quantile -result {-6.3613409024040562 -4.2648907939228246 -1.9738394633131993}

test probit-quantile-low-boundary {quantiles at and just above the low boundary 0.02425} -body {
    lmap p {0.02425 0.0243} {wavefront::probit::quantile $p}
} -match quantile -result {-1.9729610513118848 -1.9720841590292885}

test probit-quantile-centre {quantiles in the centre to 1e-10} -body {
    lmap p {0.3 0.975} {wavefront::probit::quantile $p}
} -match quantile -result {-0.52440051270804082 1.9599639845400539}

test probit-quantile-half {the quantile of one half is zero} -body {
    expr {abs([wavefront::probit::quantile 0.5]) < 1e-15}
} -result 1

test probit-quantile-high-boundary {quantiles just below, at and above the high boundary 0.97575} -body {
    lmap p {0.9757 0.97575 0.9758} {wavefront::probit::quantile $p}
} -match quantile -result {1.9720841590292887 1.972961051311885 1.9738394633131993}

test probit-quantile-high-tail {the quantile at 1 - 1e-5 to 1e-10} -body {
    wavefront::probit::quantile 0.99999
} -match quantile -result 4.2648907939238408

# ---- record with an extra word ----------------------------------------------
test probit-parse-extra-word {a record with a sixth word fails} -body {
    parseCopy extra_word {"decision_record 3 -17.90 13 64" "decision_record 3 -17.90 13 64 64"}
} -returnCodes error -result {probit: garbled decision record 'decision_record 3 -17.90 13 64 64'}

cleanupTests
