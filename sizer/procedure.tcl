# ============================================================================
# procedure.tcl - sizing flow, designs and their evaluation
# ============================================================================
# The sizer works on a design dict of the free sizes below. Every other size is
# the unit size of its role, so a device's parameters come from its role's
# unit run and scale with its unit count:
#   w1 l1 n1   width, length and unit count of M1 and M2 (M5 and M6 share w1
#              and n1 in the stack, at l 0.13)
#   m          unit count of M17, M18, M9 and M10
#   n13 n11    unit counts of M13, M14 and of M11, M12
#   l13        length of M13 and M14, held at 0.20 um (M13's units set C_X)
#   w7         width of M7 and M8, by the precharge rule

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

    # ---- rules ---------------------------------------------------------------
    variable wiringRepeats 2
    # The search integrates the rise in 1 ps steps, against 0.5 ps in the
    # ratio table; its factors are taken against its own models, so the two
    # never mix.
    variable riseStep 1e-12
    # Precharge: five time constants of M7 in triode within this share of the
    # reset half-period.
    variable prechargeShare 0.5
    variable models {delay energy offset noise kickback}

    variable cache
    array set cache {}
    variable rises 0
    variable riseSeconds 0.0
    variable cheapCache
    array set cheapCache {}
    variable lowerCache
    array set lowerCache {}
    # The sizes of the last design only: the search asks for one design's
    # sizes several times in a row, and a table of every design held some
    # gigabytes.
    variable lastSizes {{} {}}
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
    variable lastSizes
    if {[lindex $lastSizes 0] eq $design} {
        return [lindex $lastSizes 1]
    }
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
    set lastSizes [list $design [list $order $sizes]]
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
# length, its current factor, current, conductances and drain noise density
# scaled from the probe's width, M13 from the run at its length. The noise
# density scales with the transconductance, so gamma stays the probe's.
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
    foreach key {ids gm gds beta sid} {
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
proc wavefront::procedure::readCalibration {path {named 0}} {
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
    if {$named} {
        if {![dict exists $body design] || [catch {canonicalDesign [dict get $body design]} design]} {
            error "procedure: calibration $path names no design of the range"
        }
        dict set body design $design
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
    if {[dict exists $calibration design]} {
        lappend lines "design \{[dict get $calibration design]\}"
    }
    return [join $lines \n]\n
}

# A design dict with every free size, on the grid, in the order of brief.
proc wavefront::procedure::canonicalDesign {design} {
    if {[catch {dict size $design}]} {
        error "procedure: '$design' is not a design dict"
    }
    set result [dict create]
    foreach key {w1 l1 n1 m n13 n11 l13 w7} {
        if {![dict exists $design $key] || ![string is double -strict [dict get $design $key]]} {
            error "procedure: the design gives no $key"
        }
        set value [dict get $design $key]
        if {$key in {n1 m n13 n11}} {
            if {![string is integer -strict $value]} {
                error "procedure: the design's $key '$value' is not a whole number"
            }
            dict set result $key $value
        } else {
            dict set result $key [format %.2f $value]
        }
    }
    return $result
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
    variable rises
    variable riseSeconds
    set key [list [dict get $context id] $design $point]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    incr rises
    set started [clock microseconds]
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
    set riseSeconds [expr {$riseSeconds + ([clock microseconds] - $started) * 1e-6}]
    return $result
}

proc wavefront::procedure::figure {context design point name} {
    set result [evaluate $context $design $point]
    if {![dict exists $result $name]} {
        error "procedure: no $name model at $point, because the calibration has no weights there"
    }
    return [dict get $result $name]
}

# ---- cheap figures ---------------------------------------------------------------
# The figures of one design at one point that need no rise: T in ps, C_X in
# fF and the statics of the ratios' models.
proc wavefront::procedure::cheap {context design point} {
    variable cheapCache
    set key [list [dict get $context id] $design $point]
    if {[info exists cheapCache($key)]} {
        return $cheapCache($key)
    }
    lassign [sizesOf $design] order sizes
    set roles [roles [dict get $context library] $design $point]
    set statics [wavefront::ratios::statics $sizes $roles [dict get $context conditions] [dict get $context wiring]]
    set kept [dict create integration [dict get $statics delay integration]]
    foreach name {cx cout ct vlatch clock clock_wire gain} {
        dict set kept $name [dict get $statics $name]
    }
    set result [dict create T [expr {[dict get $statics delay integration] * 1e12}] \
        cx [expr {[dict get $statics cx] * 1e15}] statics $kept]
    set cheapCache($key) $result
    return $result
}

# A lower bound of each binding figure without the rise, each times its
# factor. The three-term delay is its integration plus a positive rise and a
# regeneration of zero or more. The energy grows with the losing output's
# peak, which is zero or more. The noise's latch term is zero or more, and
# its first-stage and reset terms need no rise. The offset needs no rise, so
# its bound is the figure itself.
proc wavefront::procedure::lowerBounds {context design} {
    variable lowerCache
    set key [list [dict get $context id] $design]
    if {![info exists lowerCache($key)]} {
        set lowerCache($key) [boundsFrom $context $design [list apply {{context design point} {
            dict get [wavefront::procedure::cheap $context $design $point] statics
        }} $context $design]]
    }
    return $lowerCache($key)
}

# The lower bounds from the statics that statics, a command prefix, gives
# at a point: {integration cx cout ct vlatch clock clock_wire gain}.
proc wavefront::procedure::boundsFrom {context design statics} {
    set points [dict get $context points]
    set calibration [dict get $context calibration]
    set factors [dict get $calibration factors]
    set conditions [dict get $context conditions]
    set library [dict get $context library]

    set slowest [{*}$statics [dict get $points slowest]]
    set delay [expr {[dict get $factors delay] * [dict get $slowest integration] * 1e12}]

    set hungriest [{*}$statics [dict get $points energy]]
    set energy [expr {[dict get $factors energy] \
        * [dict get [wavefront::ratios::energyOf $hungriest $conditions 0.0] energy] * 1e15}]

    set point [dict get $points weakest]
    set weakest [{*}$statics $point]
    lassign [sizesOf $design] order sizes
    set roles [roles $library $design $point]
    set weights [wavefront::ratios::weightsAt [dict get $calibration fit $point] [dict get $weakest integration]]
    lassign [wavefront::ratios::offsetPredicted $sizes $roles $weights [dict get $context coefficients]] sigma
    set offset [expr {[dict get $factors offset] * $sigma}]

    set point [dict get $points noisiest]
    set noisiest [{*}$statics $point]
    set roles [roles $library $design $point]
    set weights [wavefront::ratios::weightsAt [dict get $calibration fit $point] [dict get $noisiest integration]]
    set latch [latchFigures $calibration $point $design $roles $library]
    dict set latch rise 1.0
    dict set latch weight [expr {[dict get $weights M17] + [dict get $weights M13]}]
    set terms [wavefront::noise::estimate $roles [dict get $noisiest cx] [dict get $noisiest gain] \
        [dict get $conditions vcm] [expr {[lindex [split $point _] 1] + 273.15}] $latch]
    set noise [expr {[dict get $factors noise] * hypot([dict get $terms first], [dict get $terms reset]) * 1e3}]
    return [dict create offset_sigma $offset noise $noise delay $delay energy $energy]
}

proc wavefront::procedure::sizesBrief {design} {
    return [format "w1 %.2f l1 %.2f n1 %d m %d n13 %d n11 %d l13 %.2f w7 %.2f" \
        [dict get $design w1] [dict get $design l1] [dict get $design n1] [dict get $design m] \
        [dict get $design n13] [dict get $design n11] [dict get $design l13] [dict get $design w7]]
}

proc wavefront::procedure::brief {context design} {
    set points [dict get $context points]
    set text [sizesBrief $design]
    append text [format ": T %.1f ps, delay %.1f ps, energy %.1f fJ, offset %.2f mV, noise %.3f mV" \
        [figure $context $design [dict get $points reference] T] \
        [figure $context $design [dict get $points slowest] delay] \
        [figure $context $design [dict get $points energy] energy] \
        [figure $context $design [dict get $points weakest] offset] \
        [figure $context $design [dict get $points noisiest] noise]]
    return $text
}

# ---- precharge rule ------------------------------------------------------------------
# M5 at ten or more times the W/L of M1, and M7 wide enough for five triode
# time constants on C_X at the slowest point within the share of the reset
# half-period. Returns the width of M7.
proc wavefront::procedure::precharge {context design} {
    variable prechargeShare
    variable w7Range
    variable fixed
    set ratio [expr {[dict get $design l1] / [dict get $fixed M5 l]}]
    if {$ratio < 10.0 - 1e-9} {
        error "procedure: M5 has only [format %.1f $ratio] times the W/L of M1"
    }
    set point [dict get $context points slowest]
    return [prechargeWidth $context [dict get $design l1] [expr {[dict get [cheap $context $design $point] cx] * 1e-15}]]
}

# The width of M7 for C_X in F at the slowest point, with the device runs
# of the input length l1.
proc wavefront::procedure::prechargeWidth {context l1 cx} {
    variable prechargeShare
    variable w7Range
    variable fixed
    set point [dict get $context points slowest]
    set roles [dict get $context library input $l1 table $point]
    set conditions [dict get $context conditions]
    set vdd [dict get $conditions vdd]
    set latch [dict get $roles latchp]
    set beta [expr {[dict get $latch beta] * [dict get $fixed M9 l] / [dict get $fixed M9 w]}]
    set overdrive [expr {$vdd - [dict get $roles precharge vth]}]
    set allowed [expr {$prechargeShare / (2.0 * [dict get $conditions fclk])}]
    lassign $w7Range low high
    set w7 [expr {ceil(5.0 * $cx * [dict get $fixed M7 l] / ($beta * $overdrive * $allowed) / 0.05 - 1e-9) * 0.05}]
    return [format %.2f [expr {min(max($w7, $low), $high)}]]
}

# The four binding figures, each at its own point.
proc wavefront::procedure::figures {context design} {
    set points [dict get $context points]
    return [dict create \
        delay [figure $context $design [dict get $points slowest] delay] \
        energy [figure $context $design [dict get $points energy] energy] \
        offset_sigma [figure $context $design [dict get $points weakest] offset] \
        noise [figure $context $design [dict get $points noisiest] noise]]
}

# One binding figure at its own point. The offset needs no rise, so it is
# read from the lower bounds, where it is the figure itself.
proc wavefront::procedure::figureOf {context design row} {
    set points [dict get $context points]
    switch -- $row {
        delay        {return [figure $context $design [dict get $points slowest] delay]}
        energy       {return [figure $context $design [dict get $points energy] energy]}
        offset_sigma {return [dict get [lowerBounds $context $design] offset_sigma]}
        noise        {return [figure $context $design [dict get $points noisiest] noise]}
    }
    error "procedure: no binding row $row"
}

# ---- context ---------------------------------------------------------------------------
# The points: slowest by delay, highest energy, weakest by first-stage gain,
# noisiest at the hottest temperature, all on the start design, and the
# reference point of T (the slowest).
proc wavefront::procedure::context {limits wiring calibration library} {
    variable start
    variable cache
    variable cheapCache
    variable lowerCache
    array unset cache
    array unset cheapCache
    array unset lowerCache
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
# make size: one search with the committed calibration, repeated with the
# wiring extracted from its own result until the sizes come back unchanged,
# then one simulation. Options: limits wiring calibration folder out
# samples command, and wiring_out. Returns the exit status, non-zero for a
# failed run, or sizes that come back in a cycle or still move.
proc wavefront::procedure::size {options} {
    set limitsPath [dict get $options limits]
    set limits [wavefront::limits::read $limitsPath]
    set folder [dict get $options folder]
    set command [dict get $options command]
    set calibrationPath [dict get $options calibration]
    file delete -force $folder
    file mkdir $folder
    set calibration [readCalibration $calibrationPath 1]
    set library [library [wavefront::ratios::points $limits] [wavefront::ratios::conditions $limits]]
    puts [format "size: device runs at %d lengths, %d runs, %.1f CPU s" \
        [dict size [dict get $library input]] [dict get $library runs] [dict get $library cpu]]

    set resize [list apply {{limits calibration library command limitsPath wiring wiringPath} {
        lassign [runPass $limits $wiring $calibration $library "search, calibration of the committed file,\
            wiring $wiringPath"] design
        return [list $design [sizesText $design $command $limitsPath]]
    } wavefront::procedure} $limits $calibration $library $command $limitsPath]
    lassign [fixedPoint $resize [list wavefront::procedure::extractWiring] [dict get $options wiring] $folder] \
        status design text fresh
    set sizesPath [writeFile [dict get $options out] $text]
    if {$status} {
        puts "size: wrote $sizesPath, sized for wiring that still moves"
        return 1
    }
    if {$design ne [dict get $calibration design]} {
        puts "size: the search chose [sizesBrief $design], where the calibration named\
            [sizesBrief [dict get $calibration design]]"
    }
    if {[dict exists $options wiring_out]} {
        file copy -force $fresh [dict get $options wiring_out]
    }
    puts "size: wrote $sizesPath"

    # ---- final ratios
    set result [simulate $sizesPath $limitsPath [file join $folder final] [dict get $options samples] $fresh]
    if {$result eq ""} {
        return 1
    }
    set fitted [calibrate $result $design $limits [wavefront::wiring::read $fresh] $library]
    foreach line [factorLines [dict get $calibration factors] [dict get $fitted factors]] {
        puts "size: $line"
    }
    return 0
}

# Each model's committed factor beside the one that this simulation gives,
# marked where it has moved by more than the share.
proc wavefront::procedure::factorLines {committed fitted {share 0.10}} {
    variable models
    set lines [list [format "%-9s %10s %10s  %s" factor committed simulated mark]]
    foreach model $models {
        set old [dict get $committed $model]
        set new [dict get $fitted $model]
        set mark ""
        if {abs($new / $old - 1.0) > $share} {
            set mark "moved past [format %.0f [expr {$share * 100}]] %, a calibration to renew (make calibrate)"
        }
        lappend lines [string trimright [format "%-9s %10.4f %10.4f  %s" $model $old $new $mark]]
    }
    return $lines
}

# Searches with a wiring table, extracts the wiring of the result, and
# searches again with the extracted table until the sizes come back
# unchanged or the table itself does, at most three times. resize takes the wiring and its path and
# returns {design text}; extract takes the text and a folder and returns the
# path of the extracted table. Returns {status design text extractedPath},
# the status non-zero for sizes that come back in a cycle or still move.
proc wavefront::procedure::fixedPoint {resize extract wiringPath folder {repeats 3}} {
    set seen {}
    set wiring [wavefront::wiring::read $wiringPath]
    for {set repeat 0} {1} {incr repeat} {
        lassign [{*}$resize $wiring $wiringPath] design text
        if {[llength $seen] && $design eq [lindex $seen end 0]} {
            puts "size: the sizes came back unchanged under the wiring extracted from them"
            return [list 0 $design $text $wiringPath]
        }
        if {[lsearch -exact [lmap entry $seen {lindex $entry 0}] $design] >= 0} {
            puts "size: the sizes came back to an earlier design, [shown $design], a cycle"
            return [list 1 $design $text $wiringPath]
        }
        if {$repeat >= $repeats} {
            puts "size: the sizes still move after $repeats repeats"
            return [list 1 $design $text $wiringPath]
        }
        lappend seen [list $design $wiringPath]
        set fresh [{*}$extract $text [file join $folder extract_$repeat]]
        set wiringPath [file join $folder wiring_[expr {$repeat + 1}].tcl]
        file mkdir $folder
        file copy -force $fresh $wiringPath
        set extracted [wavefront::wiring::read $wiringPath]

        # The search is deterministic, so a table equal to the one it used
        # would give the same sizes again.
        if {[dict get $extracted wires] eq [dict get $wiring wires]} {
            puts "size: the wiring extracted from these sizes equals the table they were sized with"
            return [list 0 $design $text $wiringPath]
        }
        set wiring $extracted
        if {$repeat == 0} {
            puts "size: searching again with the wiring extracted from [shown $design]"
        }
    }
}

# A design's sizes where it is a design dict, else the value as it is.
proc wavefront::procedure::shown {design} {
    if {[catch {sizesBrief $design} text]} {
        return $design
    }
    return $text
}

# ---- calibration rounds --------------------------------------------------------------------
# make calibrate: the first pass with every factor at 1 and the seed's
# weights and latch figures, a simulation with the noise over four seeds,
# factors from it, and two more such rounds. The round whose simulation has
# the greatest least margin to the limits is kept, and the calibration that
# chose it is written with its design. Options: limits wiring seed out
# folder samples command. Returns the exit status.
proc wavefront::procedure::calibrateRounds {options {rounds 3}} {
    variable models
    set limitsPath [dict get $options limits]
    set limits [wavefront::limits::read $limitsPath]
    set folder [dict get $options folder]
    set command [dict get $options command]
    set wiringPath [dict get $options wiring]
    set wiring [wavefront::wiring::read $wiringPath]
    file delete -force $folder
    file mkdir $folder
    set library [library [wavefront::ratios::points $limits] [wavefront::ratios::conditions $limits]]
    set calibration [readCalibration [dict get $options seed]]
    foreach model $models {
        dict set calibration factors $model 1.0
    }
    set targets [targets $limits]
    set done {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set title [expr {$round == 1 ? "round 1, factors at 1, weights and latch figures of [dict get $options seed]"
                                      : "round $round, calibration of round [expr {$round - 1}]"}]
        lassign [runPass $limits $wiring $calibration $library $title] design
        set sizesPath [writeFile [file join $folder round_$round sizes.tcl] [sizesText $design $command $limitsPath]]
        set result [wavefront::ratios::run $sizesPath $limitsPath [file join $folder round_$round ratios] \
                        [dict get $options samples] $wiringPath "" {1 2 3 4}]
        puts "ratios: $sizesPath against $limitsPath, [dict get $options samples] offset samples a point,\
            noise over seeds 1 to 4"
        puts [join [wavefront::ratios::report $result] \n]
        lassign [wavefront::ratios::exitStatus [dict get $result rows] [dict get $result failures]] status reasons
        foreach reason $reasons {
            puts "exit: $reason"
        }
        if {$status} {
            return 1
        }
        set margins [simulatedMargins $result $targets]
        lappend done [dict create round $round design $design calibration $calibration margins $margins]
        puts [format "calibrate: round %d, %s, simulated least margin %.1f %% of its limit (%s)" $round \
            [sizesBrief $design] [expr {[leastOf $margins] * 100.0}] \
            [join [lmap {row value} $margins {format "%s %.1f %%" $row [expr {$value * 100.0}]}] ", "]]
        set calibration [calibrate $result $design $limits $wiring $library]
    }
    set kept [chooseRound $done]
    set chosen [dict get $kept calibration]
    dict set chosen design [dict get $kept design]
    set path [writeFile [dict get $options out] [calibrationText $chosen \
        "calibration.tcl - model factors, weights and latch figures for make size" \
        "Generated by '$command' (make calibrate): the calibration that chose round [dict get $kept round] of $rounds."]]
    puts "calibrate: kept round [dict get $kept round], [sizesBrief [dict get $kept design]]; wrote $path"
    return 0
}

# The simulated margin of each binding row to its limit, as a share of it,
# at the point of the row that the calibration reads.
proc wavefront::procedure::simulatedMargins {result targets} {
    set margins [dict create]
    foreach {row label} {offset_sigma {lowest gain} noise hottest delay slowest energy {highest energy}} {
        set found ""
        foreach entry [dict get $result rows] {
            if {[dict get $entry figure] eq $row && [string match "*$label*" [dict get $entry label]]} {
                set found $entry
                break
            }
        }
        if {$found eq "" || ![string is double -strict [dict get $found simulated]]} {
            error "procedure: the simulation gave no $row at the $label point"
        }
        set limit [dict get $targets $row limit]
        dict set margins $row [expr {($limit - [dict get $found simulated]) / $limit}]
    }
    return $margins
}

proc wavefront::procedure::leastOf {margins} {
    return [tcl::mathfunc::min {*}[dict values $margins]]
}

# The round of greatest simulated least margin; the earlier round wins a tie.
proc wavefront::procedure::chooseRound {rounds} {
    set kept ""
    foreach entry [lsort -integer -index 1 $rounds] {
        if {$kept eq "" || [leastOf [dict get $entry margins]] > [leastOf [dict get $kept margins]]} {
            set kept $entry
        }
    }
    if {$kept eq ""} {
        error "procedure: no calibration round to keep"
    }
    return $kept
}

proc wavefront::procedure::runPass {limits wiring calibration library title} {
    set context [context $limits $wiring $calibration $library]
    set choice [wavefront::search::run $context]
    puts "size: $title"
    puts "size: points [join [lmap {key value} [dict get $context points] {string cat $key " " $value}] {, }]"
    foreach line [wavefront::search::report $context $choice] {
        puts "  $line"
    }
    return [list [dict get $choice design] $choice $context]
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

# The search alone with a given calibration, simulating nothing. Returns
# the choice, the context and the count of device runs.
proc wavefront::procedure::searchOnly {limitsPath wiringPath calibrationPath} {
    set limits [wavefront::limits::read $limitsPath]
    set library [library [wavefront::ratios::points $limits] [wavefront::ratios::conditions $limits]]
    set calibration [readCalibration $calibrationPath]
    set context [context $limits [wavefront::wiring::read $wiringPath] $calibration $library]
    return [list [wavefront::search::run $context] $context [dict get $library runs]]
}
