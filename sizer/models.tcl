# ============================================================================
# models.tcl - offset, delay, kickback and energy models
# ============================================================================
# Every procedure takes plain numbers in SI units (V, A, F, s, um for sizes)
# and returns a dict of the result and its terms.

namespace eval wavefront::models {
    variable boltzmann 1.380649e-23
}

# ---- node capacitance -------------------------------------------------------
# A gate adds its intrinsic capacitance and both overlaps. A drain or source
# adds its junction and one overlap. Dummies sit on the rails and add nothing.
# A wiring table adds the node's extracted wiring to every other net.
proc wavefront::models::capacitance {sizes roles node {wiring ""}} {
    set total 0.0
    set parts {}
    dict for {name entry} $sizes {
        if {[dict get $entry kind] ne "device"} {
            continue
        }
        set role [dict get $roles [wavefront::devices::roleOf $name]]
        set width [expr {[dict get $entry w] * [dict get $entry units]}]
        set share 0.0
        if {[dict get $entry gate] eq $node} {
            set share [expr {$share + $width * ([dict get $role gate_per_um] + 2.0 * [dict get $role overlap_per_um])}]
        }
        if {[dict get $entry drain] eq $node} {
            set share [expr {$share + $width * ([dict get $role drain_junction_per_um] + [dict get $role overlap_per_um])}]
        }
        if {[dict get $entry source] eq $node} {
            set share [expr {$share + $width * ([dict get $role source_junction_per_um] + [dict get $role overlap_per_um])}]
        }
        if {$share > 0} {
            dict set parts $name $share
            set total [expr {$total + $share}]
        }
    }
    if {$total <= 0} {
        error "models: no device touches node $node"
    }
    if {$wiring ne ""} {
        set wire [wavefront::wiring::total $wiring $node]
        if {$wire > 0} {
            dict set parts wiring $wire
            set total [expr {$total + $wire}]
        }
    }
    return [dict create total $total parts $parts]
}

# The totals of several nodes in one pass over the devices, each summed in
# the order that capacitance sums it.
proc wavefront::models::capacitances {sizes roles nodes {wiring ""}} {
    foreach node $nodes {
        set total($node) 0.0
    }
    dict for {name entry} $sizes {
        if {[dict get $entry kind] ne "device"} {
            continue
        }
        set gate [dict get $entry gate]
        set drain [dict get $entry drain]
        set source [dict get $entry source]
        if {![info exists total($gate)] && ![info exists total($drain)] && ![info exists total($source)]} {
            continue
        }
        set role [dict get $roles [wavefront::devices::roleOf $name]]
        set width [expr {[dict get $entry w] * [dict get $entry units]}]
        set overlap [dict get $role overlap_per_um]
        foreach node [lsort -unique [list $gate $drain $source]] {
            if {![info exists total($node)]} {
                continue
            }
            set share 0.0
            if {$gate eq $node} {
                set share [expr {$share + $width * ([dict get $role gate_per_um] + 2.0 * $overlap)}]
            }
            if {$drain eq $node} {
                set share [expr {$share + $width * ([dict get $role drain_junction_per_um] + $overlap)}]
            }
            if {$source eq $node} {
                set share [expr {$share + $width * ([dict get $role source_junction_per_um] + $overlap)}]
            }
            if {$share > 0} {
                set total($node) [expr {$total($node) + $share}]
            }
        }
    }
    set result [dict create]
    foreach node $nodes {
        if {$total($node) <= 0} {
            error "models: no device touches node $node"
        }
        if {$wiring ne ""} {
            set wire [wavefront::wiring::total $wiring $node]
            if {$wire > 0} {
                set total($node) [expr {$total($node) + $wire}]
            }
        }
        dict set result $node $total($node)
    }
    return $result
}

# ---- first-stage gain -------------------------------------------------------
# The reference paper's equation 13 for the differential swing that an input
# difference leaves on XP and XN when the integration ends, divided by that
# input: g_m/I_D of the pair times the swing that turns M17 on.
proc wavefront::models::gain {gmOverId swing} {
    if {$gmOverId <= 0 || $swing <= 0} {
        error "models: gain needs a positive g_m/I_D and swing"
    }
    return [expr {$gmOverId * $swing}]
}

# ---- offset -----------------------------------------------------------------
# Pelgrom's law for each matched pair. Each side has units independent
# instances of w by l, and every instance draws its own threshold, current
# factor, width and length. The current terms are referred to the gate by the
# device's g_m/I_D, and the gate term to the input by the device's weight.
#   pairs: list of dicts {name type w l units gm_id weight}
#   coefficients: type -> {avt abeta dw dl} in V um, um, um and um
proc wavefront::models::offset {pairs coefficients {factor 1.0}} {
    set sum 0.0
    set terms {}
    foreach pair $pairs {
        foreach key {name type w l units gm_id weight} {
            if {![dict exists $pair $key]} {
                error "models: offset pair lacks $key"
            }
            set $key [dict get $pair $key]
        }
        if {$gm_id <= 0 || $w <= 0 || $l <= 0 || $units < 1} {
            error "models: offset pair $name has a size or g_m/I_D that is not positive"
        }
        set kit [dict get $coefficients $type]
        set area [expr {$w * $l}]
        set threshold [expr {[dict get $kit avt] / sqrt($area)}]
        set factorSpread [expr {[dict get $kit abeta] / sqrt($area)}]
        set widthSpread [expr {[dict get $kit dw] / $w}]
        set lengthSpread [expr {[dict get $kit dl] / $l}]
        set current [expr {sqrt($factorSpread**2 + $widthSpread**2 + $lengthSpread**2)}]

        # two sides of units instances each
        set scale [expr {sqrt(2.0 / $units) * abs($weight)}]
        set thresholdTerm [expr {$scale * $threshold}]
        set currentTerm [expr {$scale * $current / $gm_id}]
        dict set terms $name [dict create threshold $thresholdTerm current $currentTerm \
            total [expr {hypot($thresholdTerm, $currentTerm)}]]
        set sum [expr {$sum + $thresholdTerm**2 + $currentTerm**2}]
    }
    return [dict create sigma [expr {$factor * sqrt($sum)}] terms $terms]
}

# ---- delay ------------------------------------------------------------------
# The reference paper's equation 15. The first stage integrates until XP and
# XN have fallen by the swing that turns the second stage on, then the latch
# regenerates from the imbalance that the second stage hands it.
#   cx        capacitance of XP
#   swing     fall of XP that starts the second stage (|V_th| of M17)
#   beta      current factor of one input side, A/V2
#   vbias     input common mode
#   vth       threshold of the input pair
#   gm_id     g_m/I_D of the input pair
#   vin       differential input
#   gm2       second-stage transconductance, XP to the output (M17 and M13)
#   rout      second-stage output resistance
#   cout      output capacitance, load included
#   gmlatch   transconductance of one latch inverter
#   vfinal    output swing at which the decision is read
proc wavefront::models::delay {values {factor 1.0}} {
    foreach key {cx swing beta vbias vth gm_id vin gm2 rout cout gmlatch vfinal} {
        if {![dict exists $values $key]} {
            error "models: delay lacks $key"
        }
        set $key [dict get $values $key]
    }
    set overdrive [expr {$vbias - $vth}]
    if {$overdrive <= 0} {
        error "models: the input pair is off (overdrive [format %.3f $overdrive] V)"
    }
    set integration [expr {2.0 * $swing * $cx / ($beta * $overdrive**2)}]

    set firstStage [expr {$gm_id * $swing * abs($vin)}]
    set imbalance [expr {$gm2 * $rout * $firstStage}]
    set tau [expr {$rout * $cout}]
    set inverterGain [expr {$gmlatch * $rout}]
    if {$inverterGain <= 1.0} {
        error "models: latch inverter gain [format %.2f $inverterGain] does not regenerate"
    }
    set latch 0.0
    if {$imbalance < $vfinal} {
        set latch [expr {$tau / ($inverterGain - 1.0) * log($vfinal / $imbalance)}]
    }
    return [dict create delay [expr {$factor * ($integration + $latch)}] \
        integration $integration latch $latch first_stage $firstStage \
        imbalance $imbalance tau $tau inverter_gain $inverterGain]
}

# ---- drain current from a grid ----------------------------------------------
# Bilinear in the gate and drain magnitudes of one unit, held at the grid's
# edges. A curve is a dict {step count current}, the drain index inner.
proc wavefront::models::current {curve gate drain} {
    set step [dict get $curve step]
    set count [dict get $curve count]
    return [interpolate [dict get $curve current] $step $count [expr {($count - 1) * $step}] $gate $drain]
}

# The interpolation itself, on a grid held as a list, with the grid's top
# voltage given. min and max are written as conditions, which expr compiles
# in place, where min() and max() are command calls; the rise loop calls
# this some thousands of times for every design that the search evaluates.
proc wavefront::models::interpolate {grid step count top gate drain} {
    set gate [expr {($gate < 0.0 ? 0.0 : ($gate > $top ? $top : $gate)) / $step}]
    set drain [expr {($drain < 0.0 ? 0.0 : ($drain > $top ? $top : $drain)) / $step}]
    set row [expr {int($gate)}]
    if {$row > $count - 2} {
        set row [expr {$count - 2}]
    }
    set column [expr {int($drain)}]
    if {$column > $count - 2} {
        set column [expr {$count - 2}]
    }
    set across [expr {$gate - $row}]
    set along [expr {$drain - $column}]
    set base [expr {$row * $count + $column}]
    set above [expr {$base + $count}]
    return [expr {(1.0 - $across) * ((1.0 - $along) * [lindex $grid $base] + $along * [lindex $grid [expr {$base + 1}]]) \
                  + $across * ((1.0 - $along) * [lindex $grid $above] + $along * [lindex $grid [expr {$above + 1}]])}]
}

# ---- rise of the outputs ----------------------------------------------------
# From the moment XP reaches the trip voltage, XP falls on at i1 / cx and
# stops at VSS, and XN follows it with the difference that the integration
# left. The difference is held, because TP's faster rise pulls XP back through
# the gate-drain capacitance of M17 once it conducts. M17 charges TP from
# where reset left it, M9 passes the charge to the output against M13 and
# M11, and the rise ends when the outputs' mean reaches V_th of M11. The run
# goes on to the decision to find the losing output's peak.
#   curves   role -> drain-current grid of one unit (tail latchp reset latchn)
#   units    device -> unit count (M17 M9 M13 M11)
#   trip     XP when M17 starts to conduct
#   xsplit   XN - XP at the trip, the first-stage gain times the input
#   i1       current of one input side
#   tp       TP and TN at the start
#   vlatch   V_th of M11
proc wavefront::models::rise {values {step 0.5e-12} {limit 20000}} {
    foreach key {curves units vdd cx cout ct trip xsplit i1 tp vlatch} {
        if {![dict exists $values $key]} {
            error "models: rise lacks $key"
        }
        set $key [dict get $values $key]
    }
    foreach {name value} [list cx $cx cout $cout ct $ct i1 $i1] {
        if {!($value > 0)} {
            error "models: rise needs a positive $name"
        }
    }
    # The device runs write every curve on one grid of gate and drain
    # voltages, so its step and count are read once.
    set gridStep [dict get $curves tail step]
    set gridCount [dict get $curves tail count]
    foreach role {tail latchp reset latchn} {
        set curve [dict get $curves $role]
        if {[dict get $curve step] != $gridStep || [dict get $curve count] != $gridCount} {
            error "models: the curve of $role lies on another grid than that of tail"
        }
        set grid($role) [dict get $curve current]
    }
    set top [expr {($gridCount - 1) * $gridStep}]
    set tailGrid $grid(tail)
    set passGrid $grid(latchp)
    set resetGrid $grid(reset)
    set latchGrid $grid(latchn)
    set tailUnits [dict get $units M17]
    set passUnits [dict get $units M9]
    set resetUnits [dict get $units M13]
    set latchUnits [dict get $units M11]
    set fall [expr {$i1 * $step / $cx}]
    set xp $trip
    set tailP $tp
    set tailN $tp
    set outP 0.0
    set outN 0.0
    set time 0.0
    set ramp ""
    set rise ""
    set split ""
    set xpAtRise ""
    set losing 0.0
    # The two sides are written out in turn rather than looped over, which
    # took 9 % off the loop that every evaluation of the search runs.
    for {set index 0} {$index < $limit} {incr index} {
        set xn [expr {$xp + $xsplit}]

        # side P: gate XP, tail TP, own output OUTP
        set charge [expr {$tailUnits * [interpolate $tailGrid $gridStep $gridCount $top [expr {$vdd - $xp}] \
                                            [expr {$vdd - $tailP}]]}]
        set pass [expr {$passUnits * [interpolate $passGrid $gridStep $gridCount $top [expr {$tailP - $outN}] \
                                          [expr {$tailP - $outP}]]}]
        set sink [expr {$resetUnits * [interpolate $resetGrid $gridStep $gridCount $top $xp $outP] \
                        + $latchUnits * [interpolate $latchGrid $gridStep $gridCount $top $outN $outP]}]
        set nextTailP [expr {$tailP + ($charge - $pass) * $step / $ct}]
        set nextOutP [expr {$outP + ($pass - $sink) * $step / $cout}]

        # side N: gate XN, tail TN, own output OUTN
        set charge [expr {$tailUnits * [interpolate $tailGrid $gridStep $gridCount $top [expr {$vdd - $xn}] \
                                            [expr {$vdd - $tailN}]]}]
        set pass [expr {$passUnits * [interpolate $passGrid $gridStep $gridCount $top [expr {$tailN - $outP}] \
                                          [expr {$tailN - $outN}]]}]
        set sink [expr {$resetUnits * [interpolate $resetGrid $gridStep $gridCount $top $xn $outN] \
                        + $latchUnits * [interpolate $latchGrid $gridStep $gridCount $top $outP $outN]}]
        set tailN [expr {$tailN + ($charge - $pass) * $step / $ct}]
        set outN [expr {$outN + ($pass - $sink) * $step / $cout}]
        set tailP $nextTailP
        set outP $nextOutP
        set xp [expr {$xp - $fall > 0.0 ? $xp - $fall : 0.0}]
        set time [expr {$time + $step}]
        if {$ramp eq "" && $xp <= 0.0} {
            set ramp $time
        }
        if {$outN > $losing} {
            set losing $outN
        }
        if {$rise eq "" && ($outP + $outN) / 2.0 >= $vlatch} {
            set rise $time
            set split [expr {$outP - $outN}]
            set xpAtRise $xp
        }
        if {$rise ne "" && $outP >= $vdd / 2.0} {
            break
        }
    }
    if {$rise eq ""} {
        error "models: the outputs do not reach V_th of M11 within $limit steps"
    }
    if {$outP < $vdd / 2.0} {
        error "models: the rising output does not reach half the supply within $limit steps"
    }
    if {$ramp eq "" || $ramp > $rise} {
        set ramp $rise
    }
    return [dict create rise $rise ramp $ramp drive [expr {$rise - $ramp}] split $split xp $xpAtRise \
        losing $losing decided $time]
}

# ---- three-term delay -------------------------------------------------------
# Equation 15's integration, the rise of the outputs, and the regeneration
# from the split that the rise leaves. The rising output reads the decision at
# half the supply while the mean stays near V_th of M11, so the split grows to
# twice their difference.
proc wavefront::models::threeTerm {integration rise split tau inverterGain vdd vlatch} {
    if {$inverterGain <= 1.0} {
        error "models: latch inverter gain [format %.2f $inverterGain] does not regenerate"
    }
    if {!($split > 0)} {
        error "models: the rise leaves no split for the latch"
    }
    set final [expr {2.0 * ($vdd / 2.0 - $vlatch)}]
    set regeneration 0.0
    if {$split < $final} {
        set regeneration [expr {$tau / ($inverterGain - 1.0) * log($final / $split)}]
    }
    return [dict create delay [expr {$integration + $rise + $regeneration}] integration $integration \
        rise $rise regeneration $regeneration split $split final $final]
}

# ---- kickback ---------------------------------------------------------------
# The reference paper's equation 17, V = V_amp - R_out i. The kick is a charge
# q moved in a time tq, so i = q / tq, and the input capacitance cin takes
# part of it while the source's time constant R_out cin is not short.
proc wavefront::models::kickback {charge time rout cin {factor 1.0}} {
    if {$time <= 0 || $rout <= 0 || $cin <= 0} {
        error "models: kickback needs a positive time, source resistance and input capacitance"
    }
    set current [expr {abs($charge) / $time}]
    set tau [expr {$rout * $cin}]
    set kick [expr {$factor * $rout * $current * (1.0 - exp(-$time / $tau))}]
    return [dict create kick $kick current $current tau $tau]
}

# ---- energy -----------------------------------------------------------------
# Charge drawn from the supply and the clock in one decision, times VDD. XP
# and XN fall to VSS in every evaluation and are restored, one output rises
# to VDD, the other to its peak before the latch pulls it back, TP and TN are
# restored from |V_th| of M9, and the clock charges the gates of M5 to M8 and
# the wiring on CLK.
#   cx, cout, ct   capacitance of XP, of one output (load included), of TP
#   vlatch         |V_th| of M9, where TP and TN rest in reset
#   clock          charge that one rising clock edge delivers
#   losing         peak of the losing output
proc wavefront::models::energy {values {factor 1.0}} {
    foreach key {vdd cx cout ct vlatch clock losing} {
        if {![dict exists $values $key]} {
            error "models: energy lacks $key"
        }
        set $key [dict get $values $key]
    }
    if {$losing < 0 || $losing > $vdd} {
        error "models: losing output peak $losing V lies outside the supply"
    }
    set terms [dict create \
        first_stage [expr {2.0 * $cx * $vdd * $vdd}] \
        output      [expr {$cout * $vdd * $vdd}] \
        losing      [expr {$cout * $losing * $vdd}] \
        tails       [expr {2.0 * $ct * ($vdd - $vlatch) * $vdd}] \
        clock       [expr {$clock * $vdd}]]
    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value}]
    }
    return [dict create energy [expr {$factor * $total}] terms $terms]
}

# Gate charge of a device whose gate swings over the whole supply: the channel
# under strong inversion and both overlaps.
proc wavefront::models::clockCharge {oxidePerArea overlapPerWidth w l units vth vdd} {
    return [expr {$units * ($oxidePerArea * $w * $l * ($vdd - $vth) + 2.0 * $overlapPerWidth * $w * $vdd)}]
}
