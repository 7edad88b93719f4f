# ============================================================================
# probit.tcl - input-referred noise from decision counts
# ============================================================================

namespace eval wavefront::probit {
    variable iterations 50
    variable halvings   30
    variable tolerance  1e-10
    variable floor      0.1
    variable mixedLeast 3
}

# ---- polynomial ---------------------------------------------------------------
# Horner's rule, highest power first.
proc wavefront::probit::polynomial {coefficients x} {
    set value 0.0
    foreach coefficient $coefficients {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# ---- normal distribution ----------------------------------------------------
# The upper tail Q(x) = 1 - Phi(x) is kept apart from Phi, because a fit with
# large counts needs both tails to full relative precision. ratio returns
# Q(x) exp(x^2/2) for x >= 0: Hart's rational approximation (algorithm 5666,
# as arranged by G. West, 2005) below 5 sqrt(2), and a continued fraction
# above. Q comes out within a relative 1e-8 in either tail.
proc wavefront::probit::ratio {x} {
    if {$x < 7.07106781186547} {
        set numerator [polynomial {3.52624965998911e-02 0.700383064443688 6.37396220353165
            33.912866078383 112.079291497871 221.213596169931 220.206867912376} $x]
        set denominator [polynomial {8.83883476483184e-02 1.75566716318264 16.064177579207
            86.7807322029461 296.564248779674 637.333633378831 793.826512519948
            440.413735824752} $x]
        return [expr {$numerator / $denominator}]
    }
    set fraction [expr {$x + 0.65}]
    foreach term {4.0 3.0 2.0 1.0} {
        set fraction [expr {$x + $term / $fraction}]
    }
    return [expr {1.0 / ($fraction * 2.506628274631)}]
}

proc wavefront::probit::upper {x} {
    if {$x >= 0} {
        return [expr {exp(-0.5 * $x * $x) * [ratio $x]}]
    }
    return [expr {1.0 - exp(-0.5 * $x * $x) * [ratio [expr {-$x}]]}]
}

proc wavefront::probit::normal {x} {
    if {![string is double -strict $x]} {
        error "probit: '$x' is not a number"
    }
    return [upper [expr {-double($x)}]]
}

# Natural logarithm of Q(x), finite far out in either tail.
proc wavefront::probit::logUpper {x} {
    if {$x >= 0} {
        return [expr {-0.5 * $x * $x + log([ratio $x])}]
    }
    return [expr {log([upper $x])}]
}

# phi(x) / Q(x), the inverse Mills ratio, without forming Q.
proc wavefront::probit::mills {x} {
    if {$x >= 0} {
        return [expr {0.398942280401432678 / [ratio $x]}]
    }
    return [expr {0.398942280401432678 * exp(-0.5 * $x * $x) / [upper $x]}]
}

# ---- normal quantile --------------------------------------------------------
# P. J. Acklam's rational approximation (relative error 1.15e-9), then one
# Halley step on Phi, which brings it to the accuracy of normal.
proc wavefront::probit::quantile {p} {
    if {![string is double -strict $p] || !($p > 0.0 && $p < 1.0)} {
        error "probit: quantile needs 0 < P < 1, not '$p'"
    }
    set p [expr {double($p)}]
    set a {-3.969683028665376e+01  2.209460984245205e+02 -2.759285104469687e+02
            1.383577518672690e+02 -3.066479806614716e+01  2.506628277459239e+00}
    set b {-5.447609879822406e+01  1.615858368580409e+02 -1.556989798598866e+02
            6.680131188771972e+01 -1.328068155288572e+01}
    set c {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00
           -2.549732539343734e+00  4.374664141464968e+00  2.938163982698783e+00}
    set d { 7.784695709041462e-03  3.224671290700398e-01  2.445134137142996e+00
            3.754408661907416e+00}
    set low 0.02425

    # tails and centre
    if {$p < $low || $p > 1.0 - $low} {
        set tail [expr {$p < $low ? $p : 1.0 - $p}]
        set q [expr {sqrt(-2.0 * log($tail))}]
        set x [expr {[polynomial $c $q] / ([polynomial $d $q] * $q + 1.0)}]
        if {$p > 1.0 - $low} {
            set x [expr {-$x}]
        }
    } else {
        set q [expr {$p - 0.5}]
        set r [expr {$q * $q}]
        set x [expr {[polynomial $a $r] * $q / ([polynomial $b $r] * $r + 1.0)}]
    }

    # Halley refinement
    set residual [expr {[normal $x] - $p}]
    set u [expr {$residual * 2.50662827463100050 * exp(0.5 * $x * $x)}]
    return [expr {$x - $u / (1.0 + 0.5 * $x * $u)}]
}

# ---- whole numbers ----------------------------------------------------------
# ngspice prints vectors as floats, so a whole value may come as 64 or as
# 6.400000e+01. Returns the value as an integer, or an empty string for
# anything else, negatives included. Leading zeros are stripped so that Tcl
# never reads 010 as octal.
proc wavefront::probit::whole {text} {
    if {[regexp {^\+?([0-9]+)$} $text -> digits]} {
        set digits [string trimleft $digits 0]
        return [expr {$digits eq "" ? 0 : $digits}]
    }
    if {[regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        set value [expr {double($text)}]
        if {$value == floor($value) && $value < 1e300} {
            return [expr {entier($value)}]
        }
    }
    return ""
}

# ---- decision record --------------------------------------------------------
# Reads the decision_levels and decision_record lines out of ngspice output
# and returns {vin_mv ones total} a level, in order of vin. Every other line
# is passed over.
proc wavefront::probit::parse {text} {
    set announced ""
    set records [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        set first [lindex [split [lindex $words 0] =] 0]

        if {$first eq "decision_levels"} {
            if {![regexp {^decision_levels\s*=\s*(\S+)$} $line -> count]
                    || [set count [whole $count]] eq "" || $count < 1} {
                error "probit: garbled line '$line'"
            }
            if {$announced ne ""} {
                error "probit: decision_levels is given twice"
            }
            set announced $count
            continue
        }
        if {$first ne "decision_record"} {
            continue
        }

        if {[llength $words] != 5} {
            error "probit: garbled decision record '$line'"
        }
        lassign $words -> index vin ones total
        set index [whole $index]
        set ones  [whole $ones]
        set total [whole $total]
        if {$index eq "" || $ones eq "" || $total eq "" || ![string is double -strict $vin]} {
            error "probit: garbled decision record '$line'"
        }
        if {$total < 1} {
            error "probit: decision record $index has no decisions"
        }
        if {$ones > $total} {
            error "probit: decision record $index has $ones ones in $total decisions"
        }
        if {[dict exists $records $index]} {
            error "probit: decision record $index is given twice"
        }
        dict set records $index [list $vin $ones $total]
    }

    # completeness
    if {$announced eq ""} {
        error "probit: no decision_levels line"
    }
    dict for {index record} $records {
        if {$index < 1 || $index > $announced} {
            error "probit: decision record $index is outside 1 to $announced"
        }
    }
    if {[dict size $records] < $announced} {
        error "probit: only [dict size $records] of $announced decision records"
    }

    # one level a vin
    set levels [lsort -real -index 0 [dict values $records]]
    set previous ""
    foreach level $levels {
        set vin [lindex $level 0]
        if {$previous ne "" && $vin == $previous} {
            error "probit: two decision records at $vin mV"
        }
        set previous $vin
    }
    return $levels
}

# ---- likelihood -------------------------------------------------------------
# The linear predictor is z = intercept + slope (vin - centre), so the slope
# is 1/sigma. Failures are carried as their own count, because total - ones
# can't be recovered from a rounded fraction when the totals are large.
# Predictors are clipped at 1e4 so that a wild trial step gives a poor
# likelihood rather than an overflow.
proc wavefront::probit::predictor {intercept slope offset} {
    set z [expr {$intercept + $slope * $offset}]
    return [expr {max(-1e4, min(1e4, $z))}]
}

proc wavefront::probit::likelihood {levels intercept slope} {
    set sum 0.0
    foreach {offset ones zeros} $levels {
        set z [predictor $intercept $slope $offset]
        if {$ones > 0} {
            set sum [expr {$sum + $ones * [logUpper [expr {-$z}]]}]
        }
        if {$zeros > 0} {
            set sum [expr {$sum + $zeros * [logUpper $z]}]
        }
    }
    return $sum
}

# Returns the score and the expected information {u1 u2 i11 i12 i22}.
proc wavefront::probit::scoring {levels intercept slope} {
    lassign {0.0 0.0 0.0 0.0 0.0} u1 u2 i11 i12 i22
    foreach {offset ones zeros} $levels {
        set z [predictor $intercept $slope $offset]
        set rising  [mills [expr {-$z}]]
        set falling [mills $z]
        set score [expr {$ones * $rising - $zeros * $falling}]
        set weight [expr {($ones + $zeros) * $rising * $falling}]
        set u1  [expr {$u1 + $score}]
        set u2  [expr {$u2 + $score * $offset}]
        set i11 [expr {$i11 + $weight}]
        set i12 [expr {$i12 + $weight * $offset}]
        set i22 [expr {$i22 + $weight * $offset * $offset}]
    }
    return [list $u1 $u2 $i11 $i12 $i22]
}

# ---- fit --------------------------------------------------------------------
# Maximum-likelihood fit of P(1 | vin) = Phi((vin - offset) / sigma) by Fisher
# scoring with step halving, from a least-squares line through the probits of
# the mixed levels. Levels are {vin_mv ones total} in any order. step is the
# level step in mV and defaults to the smallest spacing of the levels.
proc wavefront::probit::fit {levels {step ""}} {
    variable iterations
    variable halvings
    variable tolerance
    variable floor
    variable mixedLeast

    # levels
    set checked {}
    foreach level $levels {
        if {[catch {llength $level} count] || $count != 3} {
            error "probit: garbled level '$level'"
        }
        lassign $level vin ones total
        set ones  [whole $ones]
        set total [whole $total]
        if {![string is double -strict $vin] || $ones eq "" || $total eq ""
                || $total < 1 || $ones > $total} {
            error "probit: garbled level '$level'"
        }
        lappend checked [list [expr {double($vin)}] $ones $total]
    }
    if {[llength $checked] < 3} {
        error "probit: [llength $checked] levels given, three or more are needed"
    }
    set checked [lsort -real -index 0 $checked]

    # spacing and step
    set smallest ""
    set previous ""
    foreach level $checked {
        set vin [lindex $level 0]
        if {$previous ne ""} {
            if {$vin == $previous} {
                error "probit: two levels at $vin mV"
            }
            if {$smallest eq "" || $vin - $previous < $smallest} {
                set smallest [expr {$vin - $previous}]
            }
        }
        set previous $vin
    }
    if {$step eq ""} {
        set step $smallest
    } elseif {![string is double -strict $step] || $step <= 0} {
        error "probit: step '$step' is not a positive number"
    }

    # mixed levels
    set mixed 0
    set sum 0.0
    foreach level $checked {
        lassign $level vin ones total
        if {$ones > 0 && $ones < $total} {
            incr mixed
        }
        set sum [expr {$sum + $vin}]
    }
    if {$mixed < $mixedLeast} {
        error "probit: mixed decisions at $mixed of [llength $checked] levels, three are needed"
    }

    # centred levels
    set centre [expr {$sum / [llength $checked]}]
    set span 0.0
    set flat {}
    foreach level $checked {
        lassign $level vin ones total
        set offset [expr {$vin - $centre}]
        set span [expr {max($span, abs($offset))}]
        lappend flat $offset [expr {double($ones)}] [expr {double($total - $ones)}]
    }

    # starting line
    set points {}
    foreach {offset ones zeros} $flat {
        if {$ones > 0 && $zeros > 0} {
            set total [expr {$ones + $zeros}]
            if {$ones <= $zeros} {
                set probit [quantile [expr {$ones / $total}]]
            } else {
                set probit [expr {-[quantile [expr {$zeros / $total}]]}]
            }
            lappend points $offset $probit
        }
    }
    lassign {0.0 0.0} meanX meanY
    foreach {x y} $points {
        set meanX [expr {$meanX + $x / $mixed}]
        set meanY [expr {$meanY + $y / $mixed}]
    }
    lassign {0.0 0.0} sxx sxy
    foreach {x y} $points {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$meanY - $slope * $meanX}]

    # Fisher scoring
    set current [likelihood $flat $intercept $slope]
    set converged 0
    for {set iteration 1} {$iteration <= $iterations} {incr iteration} {
        lassign [scoring $flat $intercept $slope] u1 u2 i11 i12 i22
        set determinant [expr {$i11 * $i22 - $i12 * $i12}]
        if {!($determinant > 0)} {
            error "probit: singular information at iteration $iteration"
        }
        set change1 [expr {($i22 * $u1 - $i12 * $u2) / $determinant}]
        set change2 [expr {($i11 * $u2 - $i12 * $u1) / $determinant}]
        if {abs($change1) + abs($change2) * $span < $tolerance} {
            set converged 1
            break
        }

        # A rise of the likelihood within rounding is taken as no fall, since
        # large counts leave the likelihood itself uncertain in its last bits.
        set allowance [expr {1e-13 * (abs($current) + 1.0)}]
        set fraction 1.0
        for {set halving 0} {$halving <= $halvings} {incr halving} {
            set nextIntercept [expr {$intercept + $fraction * $change1}]
            set nextSlope     [expr {$slope + $fraction * $change2}]
            set next [likelihood $flat $nextIntercept $nextSlope]
            if {$next >= $current - $allowance} {
                break
            }
            set fraction [expr {$fraction / 2.0}]
        }
        if {$halving > $halvings} {
            error "probit: no rise of the likelihood at iteration $iteration"
        }
        set intercept $nextIntercept
        set slope     $nextSlope
        set current   $next
    }
    if {!$converged} {
        error "probit: no convergence in $iterations iterations"
    }

    # sense
    if {$slope < 0} {
        error "probit: decisions fall with the input"
    }
    if {$slope == 0} {
        error "probit: decisions do not change with the input"
    }

    # estimates and errors
    set sigma  [expr {1.0 / $slope}]
    set offset [expr {$centre - $intercept / $slope}]
    set v11 [expr {$i22 / $determinant}]
    set v12 [expr {-$i12 / $determinant}]
    set v22 [expr {$i11 / $determinant}]
    set d1 [expr {-1.0 / $slope}]
    set d2 [expr {$intercept / ($slope * $slope)}]
    set offsetError [expr {sqrt($d1 * $d1 * $v11 + 2.0 * $d1 * $d2 * $v12 + $d2 * $d2 * $v22)}]
    set sigmaError  [expr {sqrt($v22) / ($slope * $slope)}]

    if {$sigma < $floor * $step} {
        error [format "probit: sigma %.4g mV is below a tenth of the step %.4g mV" $sigma $step]
    }
    return [dict create offset $offset sigma $sigma mixed $mixed iterations $iteration \
                offset_error $offsetError sigma_error $sigmaError]
}
