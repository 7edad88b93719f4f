# ============================================================================
# procedure.tcl - the sizing procedure of steps 1 to 5
# ============================================================================
# The sizer works on a design dict of the free sizes below. Every other size is
# the unit size of its role, so a device's parameters come from its role's
# unit run and scale with its unit count:
#   w1 l1 n1   width, length and unit count of M1 and M2 (M5 and M6 share w1
#              and n1 in the stack, at l 0.13)
#   m          unit count of M17, M18, M9 and M10 (step 1)
#   n13 n11    unit counts of M13, M14 and of M11, M12 (offset area, step 2)
#   l13        length of M13 and M14, held at 0.20 um (M13's units set C_X)
#   w7         width of M7 and M8 (precharge, step 4)
# Every loop is bounded by its list of candidates or by moves.

namespace eval wavefront::procedure {
    # ---- range ---------------------------------------------------------------
    # The sizes that the sizer can write, all on the kit's grid. layout.tcl
    # draws the smallest and the largest of each (tests/layout.test).
    variable lengths1   {1.30 1.60 2.00 2.50}
    variable w1Range    {1.20 4.00}
    variable mRange     {1 6}
    variable nRange     {1 6}
    variable w7Range    {0.30 2.00}
    variable fixed {
        M5  {l 0.13}
        M7  {l 0.13}
        M17 {w 2.00 l 0.25}
        M9  {w 1.00 l 0.15}
        M11 {w 1.50 l 0.20}
        M13 {w 1.50}
    }
    variable start {w1 2.00 l1 1.30 n1 2 m 2 n13 1 n11 1 l13 0.20 w7 0.60}
    variable smallest {w1 1.20 l1 1.30 n1 2 m 1 n13 1 n11 1 l13 0.20 w7 0.30}
    variable largest {w1 4.00 l1 2.50 n1 4 m 6 n13 6 n11 6 l13 0.20 w7 2.00}

    # ---- budget --------------------------------------------------------------
    # Each sizing target is the limit less the margin of the budget
    # (architecture section 2.4), as a share of the limit. The fallbacks are
    # the limit less one standard error of a 40-sample sigma for the offset,
    # and less the 8 % estimation margin of 448 decisions for the noise.
    variable shares {offset_sigma 0.8 noise 0.7 delay 0.8 energy 0.8 kickback 0.8}
    variable offsetSamples 40
    variable noiseMargin 0.08
    # The delay and energy models count the extracted wiring, so their
    # fallback keeps only this share of the limit for the shift from the
    # schematic with its wiring table to the extracted netlist and for the
    # models' remaining error.
    variable modelMargin 0.05

    # ---- loops ---------------------------------------------------------------
    variable holdRounds 6
    variable areaMoves 16
    variable energyMoves 12
    variable wiringRepeats 2
    variable stepRounds 2
    # The procedure integrates the rise in 1 ps steps, against 0.5 ps in the
    # ratio table; its factors are taken against its own models, so the two
    # never mix.
    variable riseStep 1e-12
    variable rungs {1.00 1.10 1.20 1.30}
    # A larger second stage is taken only while it cuts the delay by more
    # than this share.
    variable stageGain 0.05
    # Precharge: five time constants of M7 in triode within this share of the
    # reset half-period.
    variable prechargeShare 0.5
    variable models {delay energy offset noise kickback}

    variable cache
    array set cache {}
    variable log {}
}

# ---- targets ------------------------------------------------------------------
proc wavefront::procedure::targets {limits} {
    variable shares
    variable offsetSamples
    variable noiseMargin
    variable modelMargin
    set result [dict create]
    foreach row [wavefront::limits::rows $limits] {
        set name [dict get $row name]
        if {![dict exists $shares $name]} {
            continue
        }
        if {![dict exists $row max]} {
            error "procedure: row $name gives no max"
        }
        set limit [dict get $row max]
        set entry [dict create limit $limit target [expr {$limit * [dict get $shares $name]}]]
        if {$name eq "offset_sigma"} {
            dict set entry fallback [expr {$limit * (1.0 - 1.0 / sqrt(2.0 * ($offsetSamples - 1)))}]
        } elseif {$name eq "noise"} {
            dict set entry fallback [expr {$limit * (1.0 - $noiseMargin)}]
        } elseif {$name in {delay energy}} {
            dict set entry fallback [expr {$limit * (1.0 - $modelMargin)}]
        } else {
            dict set entry fallback [dict get $entry target]
        }
        dict set result $name $entry
    }
    foreach name [dict keys $shares] {
        if {![dict exists $result $name]} {
            error "procedure: the limits have no row $name"
        }
    }
    return $result
}

# ---- sizes of a design ----------------------------------------------------------
proc wavefront::procedure::grid {value step} {
    return [format %.2f [expr {round($value / $step) * $step}]]
}

proc wavefront::procedure::line {name type drain gate source bulk w l units} {
    return [dict create kind device type $type drain $drain gate $gate source $source bulk $bulk \
        w [format %.2f $w] l [format %.2f $l] units $units]
}

# Returns {order sizes} as the sizes reader gives them. The dummies copy the
# outermost gate of each row, as layout.tcl draws them.
proc wavefront::procedure::sizesOf {design} {
    variable fixed
    dict with design {}
    set rows [list \
        M1  nmos DP   INP  VSS  VSS $w1 $l1 $n1 \
        M2  nmos DN   INN  VSS  VSS $w1 $l1 $n1 \
        M5  nmos XP   CLK  DP   VSS $w1 [dict get $fixed M5 l] $n1 \
        M6  nmos XN   CLK  DN   VSS $w1 [dict get $fixed M5 l] $n1 \
        M7  pmos XP   CLK  VDD  VDD $w7 [dict get $fixed M7 l] 1 \
        M8  pmos XN   CLK  VDD  VDD $w7 [dict get $fixed M7 l] 1 \
        M17 pmos TP   XP   VDD  VDD [dict get $fixed M17 w] [dict get $fixed M17 l] $m \
        M18 pmos TN   XN   VDD  VDD [dict get $fixed M17 w] [dict get $fixed M17 l] $m \
        M9  pmos OUTP OUTN TP   VDD [dict get $fixed M9 w] [dict get $fixed M9 l] $m \
        M10 pmos OUTN OUTP TN   VDD [dict get $fixed M9 w] [dict get $fixed M9 l] $m \
        M11 nmos OUTP OUTN VSS  VSS [dict get $fixed M11 w] [dict get $fixed M11 l] $n11 \
        M12 nmos OUTN OUTP VSS  VSS [dict get $fixed M11 w] [dict get $fixed M11 l] $n11 \
        M13 nmos OUTP XP   VSS  VSS [dict get $fixed M13 w] $l13 $n13 \
        M14 nmos OUTN XN   VSS  VSS [dict get $fixed M13 w] $l13 $n13]
    set sizes [dict create]
    set order {}
    foreach {name type drain gate source bulk w l units} $rows {
        dict set sizes $name [line $name $type $drain $gate $source $bulk $w $l $units]
        lappend order $name
    }
    # The outer gate of the input chain is M5 for an odd count a side, M1 for
    # an even one. The nmos row ends on M13, the pmos row on M7.
    set outer [expr {($n1 / 2) % 2 ? [dict get $fixed M5 l] : $l1}]
    foreach {name type rail w l units} [list MDI nmos VSS $w1 $outer 4 \
            MDN nmos VSS [dict get $fixed M13 w] $l13 2 MDP pmos VDD $w7 [dict get $fixed M7 l] 2] {
        dict set sizes $name [dict create kind dummy type $type drain $rail gate $rail source $rail bulk $rail \
            w [format %.2f $w] l [format %.2f $l] units $units]
        lappend order $name
    }
    return [list $order $sizes]
}

proc wavefront::procedure::sizesText {design command limitsPath} {
    lassign [sizesOf $design] order sizes
    set lines [list "# [string repeat = 76]" \
        "# sizes.tcl - comparator device sizes" \
        "# [string repeat = 76]" \
        "# Generated by '$command' for the limits of $limitsPath." \
        "# Widths and lengths are in um and hold for one unit. Each unit is its own" \
        "# instance in the netlist and its own gate in the layout." ""]
    set groups {
        "input pair and clocked devices" {M1 M2 M5 M6}
        "first-stage precharge" {M7 M8}
        "second stage" {M17 M18 M9 M10 M11 M12 M13 M14}
    }
    foreach {title names} $groups {
        lappend lines "# ---- $title [string repeat - [expr {71 - [string length $title]}]]" \
            "#       name  type  drain  gate  source  bulk  w     l     units"
        foreach name $names {
            set entry [dict get $sizes $name]
            lappend lines [format "device  %-5s %-5s %-6s %-5s %-7s %-5s %-5s %-5s %d" $name \
                [dict get $entry type] [dict get $entry drain] [dict get $entry gate] [dict get $entry source] \
                [dict get $entry bulk] [dict get $entry w] [dict get $entry l] [dict get $entry units]]
        }
        lappend lines ""
    }
    lappend lines "# ---- dummies, every terminal on the rail [string repeat - 36]" \
        "#       name  type  rail  w     l     units"
    foreach name {MDI MDN MDP} {
        set entry [dict get $sizes $name]
        lappend lines [format "dummy   %-5s %-5s %-5s %-5s %-5s %d" $name [dict get $entry type] \
            [dict get $entry drain] [dict get $entry w] [dict get $entry l] [dict get $entry units]]
    }
    return [join $lines \n]\n
}

# ---- device library -------------------------------------------------------------
# One device run a point for each input length: the probe draws M1 at that
# length, every other role at its unit size. Returns {runs cpu input {l1 {w
# table}} reset {l13 {table}}}, each table of point name to roles.
proc wavefront::procedure::library {points conditions} {
    variable lengths1
    variable start
    set library [dict create runs 0 cpu 0.0]
    foreach l1 $lengths1 {
        set probe [dict merge $start [dict create l1 $l1]]
        lassign [sizesOf $probe] order sizes
        set table [wavefront::devices::extract $sizes $points $conditions]
        dict incr library runs $wavefront::devices::runs
        dict set library cpu [expr {[dict get $library cpu] + $wavefront::devices::cpu}]
        dict set library input $l1 [dict create w [dict get $probe w1] table $table]
        dict set library reset [dict get $probe l13] [dict create table $table]
    }
    return $library
}

# The roles of a design at one point: the input pair from the run at its
# length, its current factor, current and transconductance scaled from the
# probe's width, M13 from the run at its length.
proc wavefront::procedure::roles {library design point} {
    set l1 [dict get $design l1]
    set l13 [dict get $design l13]
    if {![dict exists $library input $l1]} {
        error "procedure: no device run at M1 length $l1"
    }
    if {![dict exists $library reset $l13]} {
        error "procedure: no device run at M13 length $l13"
    }
    set probe [dict get $library input $l1]
    set roles [dict get $probe table $point]
    set scale [expr {[dict get $design w1] / [dict get $probe w]}]
    foreach key {ids gm beta} {
        set value [dict get $roles input $key]
        if {$value ne ""} {
            dict set roles input $key [expr {$value * $scale}]
        }
    }
    dict set roles input w [dict get $design w1]
    dict set roles reset [dict get $library reset $l13 table $point reset]
    return $roles
}

# ---- calibration ------------------------------------------------------------------
# A calibration holds the model factors, the second-stage weights against T
# at each weight point, and the latch's figures at each hottest point with the
# unit counts they were simulated at:
#   factors {delay f energy f offset f noise f kickback f}
#   fit     {point {t0 t1 c_add weights0 weights1}}
#   latch   {point {density gm_trip gm_regeneration m n13 l13}}
proc wavefront::procedure::readCalibration {path} {
    variable models
    if {![file readable $path]} {
        error "procedure: cannot read calibration $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body}]} {
        error "procedure: calibration $path is not a dict"
    }
    foreach key {factors fit latch} {
        if {![dict exists $body $key]} {
            error "procedure: calibration $path has no $key"
        }
    }
    foreach model $models {
        if {![dict exists $body factors $model]} {
            error "procedure: calibration $path has no factor for $model"
        }
        set value [dict get $body factors $model]
        if {![string is double -strict $value] || $value <= 0} {
            error "procedure: calibration $path: factor $model '$value' is not a positive number"
        }
    }
    if {[catch {wavefront::ratios::checkFit [dict get $body fit] "the fit of calibration $path"} message]} {
        error "procedure: $message"
    }
    if {[catch {dict size [dict get $body latch]}] || ![dict size [dict get $body latch]]} {
        error "procedure: calibration $path holds no latch figures"
    }
    dict for {point figures} [dict get $body latch] {
        foreach key {density gm_trip gm_regeneration m n13 l13} {
            if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]
                    || [dict get $figures $key] <= 0} {
                error "procedure: calibration $path: latch at $point lacks a positive $key"
            }
        }
    }
    return $body
}

proc wavefront::procedure::calibrationText {calibration title source} {
    set lines [list "# [string repeat = 76]" "# $title" "# [string repeat = 76]" "# $source" \
        "# Factors are simulated over predicted, times in s, capacitances in F," \
        "# weights in V/V, densities in A2/Hz and transconductances in S." "" "factors \{"]
    dict for {model value} [dict get $calibration factors] {
        lappend lines [format "    %-9s %.4f" $model $value]
    }
    lappend lines "\}" "fit \{"
    dict for {name fit} [dict get $calibration fit] {
        lappend lines "    $name \{"
        foreach key {t0 t1 c_add} {
            lappend lines [format "        %-9s %.6g" $key [dict get $fit $key]]
        }
        foreach key {weights0 weights1} {
            set pairs [lmap {device weight} [dict get $fit $key] {format "%s %.6g" $device $weight}]
            lappend lines [format "        %-9s {%s}" $key [join $pairs " "]]
        }
        lappend lines "    \}"
    }
    lappend lines "\}" "latch \{"
    dict for {name figures} [dict get $calibration latch] {
        lappend lines "    $name \{"
        foreach key {density gm_trip gm_regeneration} {
            lappend lines [format "        %-16s %.6g" $key [dict get $figures $key]]
        }
        foreach key {m n13 l13} {
            lappend lines [format "        %-16s %s" $key [dict get $figures $key]]
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# The latch's density scales with the latch units, and XP's transconductance
# to the outputs with the units of M17 and M13 at their unit figures.
proc wavefront::procedure::latchFigures {calibration point design roles library} {
    if {![dict exists $calibration latch $point]} {
        error "procedure: the calibration has no latch figures at $point"
    }
    set figures [dict get $calibration latch $point]
    set m0 [dict get $figures m]
    set n0 [dict get $figures n13]
    set l0 [format %.2f [dict get $figures l13]]
    if {![dict exists $library reset $l0]} {
        error "procedure: the calibration's M13 length $l0 has no device run"
    }
    set reset0 [dict get $library reset $l0 table $point reset]
    set tail [dict get $roles tail gm]
    set density [expr {[dict get $figures density] * [dict get $design m] / double($m0)}]
    set scale [expr {([dict get $design m] * $tail + [dict get $design n13] * [dict get $roles reset gm]) \
                     / ($m0 * $tail + $n0 * [dict get $reset0 gm])}]
    return [dict create density $density gm_trip [expr {[dict get $figures gm_trip] * $scale}] \
        gm_regeneration [expr {[dict get $figures gm_regeneration] * $scale}]]
}

# ---- evaluation -------------------------------------------------------------------
# The models of one design at one point, each times its factor. Offset and
# noise are evaluated only where the calibration has weights.
proc wavefront::procedure::evaluate {context design point} {
    variable cache
    variable riseStep
    set key [list [dict get $context id] $design $point]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set library [dict get $context library]
    set conditions [dict get $context conditions]
    set calibration [dict get $context calibration]
    set factors [dict get $calibration factors]
    lassign [sizesOf $design] order sizes
    set roles [roles $library $design $point]
    set prediction [wavefront::ratios::predict $sizes $roles $conditions [dict get $context wiring] $riseStep]
    set integration [dict get $prediction delay integration]
    set result [dict create \
        delay [expr {[dict get $factors delay] * [dict get $prediction three_term delay] * 1e12}] \
        energy [expr {[dict get $factors energy] * [dict get $prediction energy energy] * 1e15}] \
        T [expr {$integration * 1e12}] gain [dict get $prediction gain] \
        cx [expr {[dict get $prediction cx] * 1e15}] \
        drive [expr {([dict get $prediction rise drive] + [dict get $prediction three_term regeneration]) * 1e12}]]
    if {[dict exists $calibration fit $point]} {
        set weights [wavefront::ratios::weightsAt [dict get $calibration fit $point] $integration]
        set coefficients [dict get $context coefficients]
        lassign [wavefront::ratios::offsetPredicted $sizes $roles $weights $coefficients] sigma terms
        dict set result offset [expr {[dict get $factors offset] * $sigma}]
        dict set result weights $weights
        if {[dict exists $calibration latch $point]} {
            set latch [latchFigures $calibration $point $design $roles $library]
            dict set latch rise [dict get $prediction rise rise]
            dict set latch weight [expr {[dict get $weights M17] + [dict get $weights M13]}]
            set noise [wavefront::noise::estimate $roles [dict get $prediction cx] [dict get $prediction gain] \
                [dict get $conditions vcm] [expr {[lindex [split $point _] 1] + 273.15}] $latch]
            dict set result noise [expr {[dict get $factors noise] * [dict get $noise sigma] * 1e3}]
        }
    }
    set cache($key) $result
    return $result
}

proc wavefront::procedure::figure {context design point name} {
    set result [evaluate $context $design $point]
    if {![dict exists $result $name]} {
        error "procedure: no $name model at $point, because the calibration has no weights there"
    }
    return [dict get $result $name]
}

# ---- holding T -----------------------------------------------------------------------
# Scales the input pair's width at its length until T at the reference point
# is the goal again, with the unit count doubled or halved at the ends of the
# width range. Returns the design and whether the goal was reached.
proc wavefront::procedure::holdT {context design goal} {
    variable holdRounds
    variable w1Range
    lassign $w1Range low high
    set point [dict get $context points reference]
    for {set round 0} {$round < $holdRounds} {incr round} {
        set time [figure $context $design $point T]
        set total [expr {[dict get $design w1] * [dict get $design n1] * $time / $goal}]
        set n1 [expr {$total / 2.0 > $high ? 4 : 2}]
        set w1 [grid [expr {min(max($total / $n1, $low), $high)}] 0.01]
        if {$w1 == [dict get $design w1] && $n1 == [dict get $design n1]} {
            break
        }
        dict set design w1 $w1
        dict set design n1 $n1
    }
    set time [figure $context $design $point T]
    return [list $design [expr {abs($time - $goal) <= 0.02 * $goal}]]
}

proc wavefront::procedure::note {text} {
    variable log
    lappend log $text
}

proc wavefront::procedure::brief {context design} {
    set points [dict get $context points]
    set text [format "w1 %.2f l1 %.2f n1 %d m %d n13 %d n11 %d l13 %.2f w7 %.2f" \
        [dict get $design w1] [dict get $design l1] [dict get $design n1] [dict get $design m] \
        [dict get $design n13] [dict get $design n11] [dict get $design l13] [dict get $design w7]]
    append text [format ": T %.1f ps, delay %.1f ps, energy %.1f fJ, offset %.2f mV, noise %.3f mV" \
        [figure $context $design [dict get $points reference] T] \
        [figure $context $design [dict get $points slowest] delay] \
        [figure $context $design [dict get $points energy] energy] \
        [figure $context $design [dict get $points weakest] offset] \
        [figure $context $design [dict get $points noisiest] noise]]
    return $text
}

# ---- steps ----------------------------------------------------------------------
# Each step works to the bounds of the rung: {delay energy offset_sigma noise}.
# Where a step cannot meet its own bound within the others, it takes the
# candidate whose worst figure lies least far past its bound.
proc wavefront::procedure::excess {context design bounds {names {delay energy offset_sigma noise}}} {
    set worst 0.0
    set values [figures $context $design]
    foreach name $names {
        set worst [expr {max($worst, [dict get $values $name] / [dict get $bounds $name])}]
    }
    return $worst
}

proc wavefront::procedure::leastExcess {context trials bounds {names {delay energy offset_sigma noise}}} {
    set best ""
    foreach trial $trials {
        set value [excess $context $trial $bounds $names]
        if {$best eq "" || $value < [lindex $best 0]} {
            set best [list $value $trial]
        }
    }
    return [lindex $best 1]
}

# Step 1: the second stage for the part of the delay that does not scale with
# T, at the slowest point with T held. Among the second stages within the
# energy bound, the smallest that meets the delay bound, or else the smallest
# past which one more unit cuts the delay by less than stageGain.
proc wavefront::procedure::step1 {context design bounds} {
    variable mRange
    variable stageGain
    set slowest [dict get $context points slowest]
    set hungriest [dict get $context points energy]
    set goal [figure $context $design [dict get $context points reference] T]
    set candidates {}
    lassign $mRange low high
    for {set m $low} {$m <= $high} {incr m} {
        set trial [dict merge $design [dict create m $m n13 [expr {($m + 1) / 2}] n11 [expr {($m + 1) / 2}]]]
        lassign [holdT $context $trial $goal] trial held
        if {!$held} {
            continue
        }
        set delay [figure $context $trial $slowest delay]
        set energy [figure $context $trial $hungriest energy]
        lappend candidates [list $m $trial $delay $energy]
        note [format "step 1: m %d: delay %.1f ps at %s, rise drive and regeneration %.1f ps, energy %.1f fJ at %s" \
            $m $delay $slowest [figure $context $trial $slowest drive] $energy $hungriest]
    }
    if {![llength $candidates]} {
        error "procedure: step 1 found no second stage that holds T"
    }
    set within {}
    foreach candidate $candidates {
        if {[lindex $candidate 3] <= [dict get $bounds energy]} {
            lappend within $candidate
        }
    }
    if {![llength $within]} {
        set within [list [lindex $candidates 0]]
        note "step 1: no second stage lies within the energy bound, the smallest is taken"
    }
    set chosen [lindex $within end]
    foreach candidate $within next [lrange $within 1 end] {
        lassign $candidate m trial delay
        if {$delay <= [dict get $bounds delay]} {
            set chosen $candidate
            break
        }
        if {$next ne "" && [lindex $next 2] >= $delay * (1.0 - $stageGain)} {
            set chosen $candidate
            break
        }
    }
    note "step 1: m [lindex $chosen 0] taken"
    return [lindex $chosen 1]
}

# Step 2: T for the offset at the point of lowest gain, shortened only as far
# as the delay bound at the slowest point requires. A longer T lowers the
# offset and, with a narrower pair, the energy, so T is the longest on a
# ladder that meets the delay bound. Then area, least energy first, until the
# offset bound is met or no move keeps the energy and delay bounds.
proc wavefront::procedure::step2 {context design bounds} {
    variable areaMoves
    set points [dict get $context points]
    set reference [dict get $points reference]
    set base [figure $context $design $reference T]

    # T over a geometric ladder from half to three times the present value.
    # The longest T that meets the delay bound is taken where it also meets
    # the energy bound.
    set trials {}
    set chosen ""
    for {set index 0} {$index <= 12} {incr index} {
        set time [expr {$base * 0.5 * pow(6.0, $index / 12.0)}]
        lassign [holdT $context $design $time] trial held
        if {!$held} {
            continue
        }
        lappend trials $trial
        if {[figure $context $trial [dict get $points slowest] delay] <= [dict get $bounds delay]
                && [figure $context $trial [dict get $points energy] energy] <= [dict get $bounds energy]} {
            set chosen $trial
        }
    }
    if {![llength $trials]} {
        error "procedure: step 2 found no width that sets T"
    }
    # Three halvings of the ladder's step above the chosen T.
    if {$chosen ne ""} {
        set low [figure $context $chosen $reference T]
        set high [expr {$low * pow(6.0, 1.0 / 12.0)}]
        for {set halving 0} {$halving < 3} {incr halving} {
            set time [expr {sqrt($low * $high)}]
            lassign [holdT $context $design $time] trial held
            if {$held && [figure $context $trial [dict get $points slowest] delay] <= [dict get $bounds delay]
                    && [figure $context $trial [dict get $points energy] energy] <= [dict get $bounds energy]} {
                set chosen $trial
                set low $time
            } else {
                set high $time
            }
        }
    }
    if {$chosen eq ""} {
        set chosen [leastExcess $context $trials $bounds {delay energy}]
        note [format "step 2: no T meets both the delay bound of %.0f ps and the energy bound of %.0f fJ,\
            the one least far past them is taken" [dict get $bounds delay] [dict get $bounds energy]]
    }
    set design $chosen
    set time [figure $context $design $reference T]
    note "step 2: T [format %.1f $time] ps at $reference: [brief $context $design]"

    for {set move 0} {$move < $areaMoves} {incr move} {
        set offset [figure $context $design [dict get $points weakest] offset]
        if {$offset <= [dict get $bounds offset_sigma]} {
            break
        }
        set energy [figure $context $design [dict get $points energy] energy]
        set delayBound [expr {max([dict get $bounds delay], [figure $context $design [dict get $points slowest] delay])}]
        set best ""
        foreach trial [areaMoves $context $design $time] {
            set spent [figure $context $trial [dict get $points energy] energy]
            if {$spent > [dict get $bounds energy] || [figure $context $trial [dict get $points slowest] delay] > $delayBound} {
                continue
            }
            set gained [expr {$offset ** 2 - [figure $context $trial [dict get $points weakest] offset] ** 2}]
            if {$gained <= 0} {
                continue
            }
            set cost [expr {max($spent - $energy, 0.01) / $gained}]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $trial]
            }
        }
        if {$best eq ""} {
            note [format "step 2: no more area for the offset within the energy bound of %.1f fJ" [dict get $bounds energy]]
            break
        }
        set design [lindex $best 1]
        note "step 2: area: [brief $context $design]"
    }
    if {$move >= $areaMoves} {
        note "step 2: the area loop reached its count of $areaMoves moves"
    }
    return $design
}

# The moves of step 2, each with T held: the input pair one length up, or one
# more unit of M11 and M12.
proc wavefront::procedure::areaMoves {context design time} {
    variable lengths1
    variable nRange
    set moves {}
    set index [lsearch -exact $lengths1 [dict get $design l1]]
    if {$index >= 0 && $index + 1 < [llength $lengths1]} {
        lassign [holdT $context [dict replace $design l1 [lindex $lengths1 [expr {$index + 1}]]] $time] trial held
        if {$held} {
            lappend moves $trial
        }
    }
    if {[dict get $design n11] < [lindex $nRange 1]} {
        lassign [holdT $context [dict replace $design n11 [expr {[dict get $design n11] + 1}]] $time] trial held
        if {$held} {
            lappend moves $trial
        }
    }
    return $moves
}

# Step 3: C_X from the noise at the noisiest point, through the gate area of
# M13 and M14 on XP and XN, with T held: the fewest units of M13 that meet
# the noise bound within the delay and energy bounds. Returns the design and
# the floor of C_X for step 5 as a unit count of M13.
proc wavefront::procedure::step3 {context design bounds} {
    variable nRange
    set points [dict get $context points]
    set time [figure $context $design [dict get $points reference] T]
    set trials {}
    for {set n13 [dict get $design n13]} {$n13 <= [lindex $nRange 1]} {incr n13} {
        lassign [holdT $context [dict replace $design n13 $n13] $time] trial held
        if {$held} {
            lappend trials $trial
            note "step 3: [brief $context $trial]"
        }
    }
    foreach trial $trials {
        if {[figure $context $trial [dict get $points noisiest] noise] <= [dict get $bounds noise]
                && [figure $context $trial [dict get $points slowest] delay] <= [dict get $bounds delay]
                && [figure $context $trial [dict get $points energy] energy] <= [dict get $bounds energy]} {
            note "step 3: the noise bound is met with [dict get $trial n13] units of M13"
            return [list $trial [dict get $trial n13]]
        }
    }
    set best $design
    foreach trial $trials {
        if {[excess $context $trial $bounds {delay energy}] <= 1.0 + 1e-9 && [figure $context $trial \
                [dict get $points noisiest] noise] < [figure $context $best [dict get $points noisiest] noise]} {
            set best $trial
        }
    }
    note "step 3: the noise bound is not met within the delay and energy bounds,\
        [dict get $best n13] units of M13 give the least noise within them"
    return [list $best [dict get $best n13]]
}

# Step 4: M5 at ten or more times the W/L of M1, and M7 from the precharge
# time at the slowest point.
proc wavefront::procedure::step4 {context design} {
    variable prechargeShare
    variable w7Range
    variable fixed
    set ratio [expr {[dict get $design l1] / [dict get $fixed M5 l]}]
    if {$ratio < 10.0 - 1e-9} {
        error "procedure: M5 has only [format %.1f $ratio] times the W/L of M1"
    }
    set point [dict get $context points slowest]
    set roles [roles [dict get $context library] $design $point]
    set conditions [dict get $context conditions]
    set vdd [dict get $conditions vdd]
    set latch [dict get $roles latchp]
    set beta [expr {[dict get $latch beta] * [dict get $fixed M9 l] / [dict get $fixed M9 w]}]
    set overdrive [expr {$vdd - [dict get $roles precharge vth]}]
    set cx [expr {[figure $context $design $point cx] * 1e-15}]
    set allowed [expr {$prechargeShare / (2.0 * [dict get $conditions fclk])}]
    lassign $w7Range low high
    set w7 [expr {ceil(5.0 * $cx * [dict get $fixed M7 l] / ($beta * $overdrive * $allowed) / 0.05 - 1e-9) * 0.05}]
    set w7 [format %.2f [expr {min(max($w7, $low), $high)}]]
    dict set design w7 $w7
    note [format "step 4: M5 at %.1f times the W/L of M1, M7 %.2f um wide for five time constants of C_X\
        %.1f fF within %.0f ps" $ratio $w7 [expr {$cx * 1e15}] [expr {$allowed * 1e12}]]
    return $design
}

# Step 5: energy at the point of highest energy. Above its bound, the second stage is
# cut back while the delay bound holds, then C_X down to the floor of step 3,
# with T held. The offset is evaluated again after it.
proc wavefront::procedure::step5 {context design floor bounds} {
    variable energyMoves
    set points [dict get $context points]
    set time [figure $context $design [dict get $points reference] T]
    for {set move 0} {$move < $energyMoves} {incr move} {
        if {[figure $context $design [dict get $points energy] energy] <= [dict get $bounds energy]} {
            break
        }
        set next ""
        if {[dict get $design m] > 1} {
            lassign [holdT $context [dict replace $design m [expr {[dict get $design m] - 1}]] $time] trial held
            if {$held && [figure $context $trial [dict get $points slowest] delay] <= [dict get $bounds delay]} {
                set next $trial
            }
        }
        if {$next eq "" && [dict get $design n13] > $floor} {
            lassign [holdT $context [dict replace $design n13 [expr {[dict get $design n13] - 1}]] $time] trial held
            if {$held} {
                set next $trial
            }
        }
        if {$next eq ""} {
            break
        }
        set design $next
        note "step 5: [brief $context $design]"
    }
    if {$move >= $energyMoves} {
        note "step 5: the energy loop reached its count of $energyMoves moves"
    }
    note [format "step 5: offset evaluated again, %.2f mV at %s" \
        [figure $context $design [dict get $points weakest] offset] [dict get $points weakest]]
    return $design
}

# Steps 1 to 5 to one set of bounds. Steps 3 and 5 hold T, so where they
# leave the delay past its bound, steps 2 to 5 run once more from their
# design, T now set against the C_X they chose.
proc wavefront::procedure::runSteps {context start bounds} {
    variable stepRounds
    set design [step1 $context $start $bounds]
    for {set round 0} {$round < $stepRounds} {incr round} {
        set design [step2 $context $design $bounds]
        lassign [step3 $context $design $bounds] design floor
        set design [step4 $context $design]
        set design [step5 $context $design $floor $bounds]
        note "sized: [brief $context $design]"
        if {[figure $context $design [dict get $context points slowest] delay] <= [dict get $bounds delay]} {
            break
        }
        if {$round + 1 < $stepRounds} {
            note "steps 2 to 5 again, because the delay lies past its bound"
        }
    }
    return $design
}

# Where no rung meets its bounds and the offset is the figure furthest past
# its fallback, area is added past the energy fallback, never past the
# energy or delay limit, while each move lowers that worst excess (DR24: the
# offset is sized for its fallback, and where even that cannot be met within
# the energy margin, area is bought with the margin). Where another figure
# lies furthest past its fallback, nothing is added.
proc wavefront::procedure::balance {context design fallbacks} {
    variable areaMoves
    set points [dict get $context points]
    set targets [dict get $context targets]
    set time [figure $context $design [dict get $points reference] T]
    set worst [excess $context $design $fallbacks]
    for {set move 0} {$move < $areaMoves} {incr move} {
        if {[excess $context $design $fallbacks offset_sigma] < $worst} {
            break
        }
        set best ""
        foreach trial [areaMoves $context $design $time] {
            if {[figure $context $trial [dict get $points energy] energy] > [dict get $targets energy limit]
                    || [figure $context $trial [dict get $points slowest] delay] > [dict get $targets delay limit]} {
                continue
            }
            set value [excess $context $trial $fallbacks]
            if {$value < $worst - 1e-6 && ($best eq "" || $value < [lindex $best 0])} {
                set best [list $value $trial]
            }
        }
        if {$best eq ""} {
            break
        }
        lassign $best worst design
        note "balance: area past the energy fallback: [brief $context $design]"
    }
    if {$move >= $areaMoves} {
        note "balance: the area loop reached its count of $areaMoves moves"
    }
    return $design
}

# ---- one pass ----------------------------------------------------------------------
# Steps 1 to 5 from the start design, first to the targets. Where a figure
# misses its bound, the steps run again with every target raised by one rung,
# each bound held at its fallback: the offset at its limit less one standard
# error of a 40-sample sigma, the noise at its limit less 8 %, the delay and
# the energy at their limits less the budget's margin for what the models
# leave out. Returns the design, the conflict lines and the log.
proc wavefront::procedure::pass {context} {
    variable start
    variable log
    variable rungs
    set log {}
    set targets [dict get $context targets]
    set tried {}
    note "start: [brief $context $start]"
    foreach rung $rungs {
        set bounds [dict create]
        dict for {name entry} $targets {
            dict set bounds $name [expr {min([dict get $entry target] * $rung, [dict get $entry fallback])}]
        }
        note [format "rung %.2f: bounds delay %.1f ps, energy %.1f fJ, offset %.2f mV, noise %.3f mV" $rung \
            [dict get $bounds delay] [dict get $bounds energy] [dict get $bounds offset_sigma] [dict get $bounds noise]]
        set design [runSteps $context $start $bounds]
        set values [figures $context $design]
        set met 1
        dict for {name value} $values {
            if {$value > [dict get $bounds $name] * (1.0 + 1e-9)} {
                set met 0
            }
        }
        if {$met} {
            return [list $design [conflicts $context $design] $log]
        }
        lappend tried $design
    }
    # The last rung works to the fallbacks alone. Where no rung meets its
    # bounds, the design whose worst figure lies least far past its fallback
    # is taken, so no figure is given up for another.
    set fallbacks [dict map {name entry} $targets {dict get $entry fallback}]
    note [format "fallbacks: bounds delay %.1f ps, energy %.1f fJ, offset %.2f mV, noise %.3f mV" \
        [dict get $fallbacks delay] [dict get $fallbacks energy] [dict get $fallbacks offset_sigma] \
        [dict get $fallbacks noise]]
    set design [runSteps $context $start $fallbacks]
    lappend tried $design
    set design [leastExcess $context $tried $fallbacks]
    note "no rung meets all its bounds; the design whose worst figure lies least far past its fallback is\
        taken: [brief $context $design]"
    set design [balance $context $design $fallbacks]
    return [list $design [conflicts $context $design] $log]
}

# Each figure against its target and limit, with the figures of the others,
# for every target that the design misses.
proc wavefront::procedure::figures {context design} {
    set points [dict get $context points]
    return [dict create \
        delay [figure $context $design [dict get $points slowest] delay] \
        energy [figure $context $design [dict get $points energy] energy] \
        offset_sigma [figure $context $design [dict get $points weakest] offset] \
        noise [figure $context $design [dict get $points noisiest] noise]]
}

proc wavefront::procedure::conflicts {context design} {
    set targets [dict get $context targets]
    set values [figures $context $design]
    set missed {}
    dict for {name value} $values {
        if {$value > [dict get $targets $name target] * (1.0 + 1e-9)} {
            lappend missed $name
        }
    }
    if {![llength $missed]} {
        return {}
    }
    set units {delay ps energy fJ offset_sigma mV noise mV}
    set shown {}
    dict for {name value} $values {
        lappend shown [format "%s %.2f %s (target %.2f, limit %.2f)" $name $value [dict get $units $name] \
            [dict get $targets $name target] [dict get $targets $name limit]]
    }
    set lines [list "conflict: [join $missed {, }] past target; [join $shown {; }]"]
    foreach name $missed {
        set value [dict get $values $name]
        lappend lines [format "conflict: %s %.2f against target %.2f, margin to the limit %+.2f" $name $value \
            [dict get $targets $name target] [expr {[dict get $targets $name limit] - $value}]]
    }
    return $lines
}

# ---- context ---------------------------------------------------------------------------
# The points: slowest by delay, highest energy, weakest by first-stage gain,
# noisiest at the hottest temperature, all on the start design, and the
# reference point of T (the slowest).
proc wavefront::procedure::context {limits wiring calibration library} {
    variable start
    variable cache
    array unset cache
    set conditions [wavefront::ratios::conditions $limits]
    set points [wavefront::ratios::points $limits]
    set coefficients [wavefront::kit::mismatch \
        [file join [wavefront::kit::models ihp-sg13g2] sg13g2_moslv_mismatch.lib]]
    set context [dict create id [clock microseconds] library $library conditions $conditions \
        calibration $calibration wiring $wiring coefficients $coefficients \
        targets [targets $limits]]
    set predictions [dict create]
    lassign [sizesOf $start] order sizes
    foreach point $points {
        set name [wavefront::ratios::pointName $point]
        set prediction [wavefront::ratios::predict $sizes [roles $library $start $name] $conditions $wiring]
        dict set prediction noise [wavefront::noise::estimate [roles $library $start $name] [dict get $prediction cx] \
            [dict get $prediction gain] [dict get $conditions vcm] [expr {[lindex $point 1] + 273.15}]]
        dict set predictions $name $prediction
    }
    lassign [wavefront::ratios::choose $predictions $points] slowest fastest weakest
    set noisiest [wavefront::ratios::hottest $predictions $points]
    set hungriest [wavefront::ratios::hungriest $predictions $points]
    dict set context points [dict create slowest [join $slowest _] energy [join $hungriest _] \
        weakest [join $weakest _] noisiest [join $noisiest _] reference [join $slowest _]]
    foreach key {weakest noisiest} {
        set name [dict get $context points $key]
        if {![dict exists $calibration fit $name]} {
            error "procedure: the calibration has no weights at $name, the $key point"
        }
    }
    return $context
}

# ---- calibration from a simulation ---------------------------------------------------
# The weights and latch figures of the run, and each model's factor as the
# simulated figure over this procedure's own model of the simulated design
# with those weights and figures at factor 1, at the point of the run's row.
proc wavefront::procedure::calibrate {result design limits wiring library} {
    variable models
    set calibration [dict create factors [dict create] fit [dict get $result fits] latch [dict create]]
    foreach model $models {
        dict set calibration factors $model 1.0
    }
    dict for {point figures} [dict get $result latch] {
        dict set calibration latch $point [dict merge $figures \
            [dict create m [dict get $design m] n13 [dict get $design n13] l13 [dict get $design l13]]]
    }
    set context [context $limits $wiring $calibration $library]
    set wanted {delay slowest delay energy {highest energy} energy offset_sigma {lowest gain} offset
                noise hottest noise kickback typical kickback}
    foreach {row label model} $wanted {
        set found ""
        foreach entry [dict get $result rows] {
            if {[dict get $entry figure] eq $row && [string match "*$label*" [dict get $entry label]]} {
                set found $entry
                break
            }
        }
        if {$found eq "" || [dict get $found simulated] eq "" || [dict get $found predicted] eq ""} {
            error "procedure: the simulation gave no $row at the $label point"
        }
        if {$model eq "kickback"} {
            set predicted [dict get $found predicted]
        } else {
            set predicted [figure $context $design [dict get $found point] $model]
        }
        dict set calibration factors $model [expr {[dict get $found simulated] / $predicted}]
    }
    return $calibration
}

# ---- files ------------------------------------------------------------------------------
proc wavefront::procedure::writeFile {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.[pid].tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.[pid].tmp $path
    return $path
}

# ---- wiring of a sized design -----------------------------------------------------------
# Draws and extracts the design in a copy of the project and returns the
# path of its wiring table.
proc wavefront::procedure::extractWiring {sizesText folder} {
    file delete -force $folder
    file mkdir $folder
    foreach item {Makefile sizer comparator signoff} {
        file copy $item $folder
    }
    writeFile [file join $folder comparator sizes.tcl] $sizesText
    set here [pwd]
    cd $folder
    set status [catch {exec make --no-print-directory netlist extracted wiring 2>@1} output]
    cd $here
    if {$status} {
        error "procedure: drawing and extracting the sized design in $folder failed:\n[join [lrange [split $output \n] end-20 end] \n]"
    }
    return [file join $folder build comparator wiring.tcl]
}

# ---- whole sizing -------------------------------------------------------------------------
# Options: limits wiring seed folder out samples command. Returns the exit
# status, non-zero for a failed run or wiring that still moves after the
# second repeat.
proc wavefront::procedure::size {options} {
    variable models
    set limitsPath [dict get $options limits]
    set limits [wavefront::limits::read $limitsPath]
    set folder [dict get $options folder]
    set command [dict get $options command]
    file delete -force $folder
    file mkdir $folder
    set points [wavefront::ratios::points $limits]
    set conditions [wavefront::ratios::conditions $limits]
    set library [library $points $conditions]
    puts [format "size: device runs at %d lengths, %d runs, %.1f CPU s" \
        [dict size [dict get $library input]] [dict get $library runs] [dict get $library cpu]]
    set wiringPath [dict get $options wiring]
    set wiring [wavefront::wiring::read $wiringPath]

    # ---- first pass, every factor at 1
    set calibration [readCalibration [dict get $options seed]]
    foreach model $models {
        dict set calibration factors $model 1.0
    }
    lassign [runPass $limits $wiring $calibration $library "first pass, factors at 1, weights and latch\
        figures of [dict get $options seed]"] design
    set sizesPath [writeFile [file join $folder pass1 sizes.tcl] [sizesText $design $command $limitsPath]]
    set result [simulate $sizesPath $limitsPath [file join $folder pass1 ratios] [dict get $options samples] $wiringPath]
    if {$result eq ""} {
        return 1
    }
    set calibration [calibrate $result $design $limits $wiring $library]
    writeFile [file join $folder calibration.tcl] [calibrationText $calibration \
        "calibration.tcl - model factors, weights and latch figures of the first pass" \
        "Generated by '$command' from the simulation of its first pass."]
    puts "size: factors [join [lmap {model value} [dict get $calibration factors] {format "%s %.3f" $model $value}] {, }]"

    # ---- second pass, repeated while the wiring moves
    set resize [list apply {{limits calibration library command limitsPath wiring wiringPath} {
        lassign [runPass $limits $wiring $calibration $library "second pass, fitted factors, wiring $wiringPath"] design
        return [sizesText $design $command $limitsPath]
    } wavefront::procedure} $limits $calibration $library $command $limitsPath]
    lassign [wiringLoop $resize [list wavefront::procedure::extractWiring] $wiringPath $folder] \
        status text wiringPath fresh
    set sizesPath [writeFile [dict get $options out] $text]
    if {$status} {
        puts "size: wrote $sizesPath, sized for wiring that still moves"
        return 1
    }
    if {[dict exists $options wiring_out]} {
        file copy -force $fresh [dict get $options wiring_out]
    }
    puts "size: wrote $sizesPath"

    # ---- final ratios
    set result [simulate $sizesPath $limitsPath [file join $folder final] [dict get $options samples] $wiringPath]
    return [expr {$result eq "" ? 1 : 0}]
}

# Sizes with a wiring table, extracts the wiring of the result, and sizes
# again with the extracted table while a node moves past the larger of 20 %
# and 0.5 fF, at most twice. resize takes the wiring and its path and returns
# the sizes text; extract takes the text and a folder and returns the path of
# the extracted table. Returns {status text wiringPath extractedPath}, the
# status non-zero when the wiring still moves after the second repeat.
proc wavefront::procedure::wiringLoop {resize extract wiringPath folder} {
    variable wiringRepeats
    set wiring [wavefront::wiring::read $wiringPath]
    for {set repeat 0} {1} {incr repeat} {
        set text [{*}$resize $wiring $wiringPath]
        set fresh [{*}$extract $text [file join $folder extract_$repeat]]
        set moved [wavefront::wiring::moved $wiring [wavefront::wiring::read $fresh]]
        if {![llength $moved]} {
            puts "size: the extracted wiring of these sizes lies within the larger of 20 % and 0.5 fF of $wiringPath"
            return [list 0 $text $wiringPath $fresh]
        }
        puts "size: the extracted wiring moved at [join $moved {, }] from $wiringPath"
        if {$repeat >= $wiringRepeats} {
            puts "size: the wiring still moves after repeat $repeat of $wiringRepeats"
            return [list 1 $text $wiringPath $fresh]
        }
        set wiringPath [file join $folder wiring_[expr {$repeat + 1}].tcl]
        file mkdir $folder
        file copy -force $fresh $wiringPath
        set wiring [wavefront::wiring::read $wiringPath]
    }
}

proc wavefront::procedure::runPass {limits wiring calibration library title} {
    set context [context $limits $wiring $calibration $library]
    lassign [pass $context] design conflicts log
    puts "size: $title"
    puts "size: points [join [lmap {key value} [dict get $context points] {string cat $key " " $value}] {, }]"
    foreach line $log {
        puts "  $line"
    }
    foreach line $conflicts {
        puts "size: $line"
    }
    return [list $design $conflicts $context]
}

# One ratios run, printed. Returns the result, or "" when a run failed.
proc wavefront::procedure::simulate {sizesPath limitsPath folder samples wiringPath} {
    set result [wavefront::ratios::run $sizesPath $limitsPath $folder $samples $wiringPath]
    puts "ratios: $sizesPath against $limitsPath, $samples offset samples a point"
    puts [join [wavefront::ratios::report $result] \n]
    lassign [wavefront::ratios::exitStatus [dict get $result rows] [dict get $result failures]] status reasons
    foreach reason $reasons {
        puts "exit: $reason"
    }
    return [expr {$status ? "" : $result}]
}

# Steps 1 to 5 alone with a given calibration, simulating nothing. Returns
# the design, the conflict lines, the log and the context.
proc wavefront::procedure::steps {limitsPath wiringPath calibrationPath} {
    set limits [wavefront::limits::read $limitsPath]
    set library [library [wavefront::ratios::points $limits] [wavefront::ratios::conditions $limits]]
    set calibration [readCalibration $calibrationPath]
    set context [context $limits [wavefront::wiring::read $wiringPath] $calibration $library]
    lassign [pass $context] design conflicts log
    return [list $design $conflicts $log $context [dict get $library runs]]
}
