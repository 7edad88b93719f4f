# ============================================================================
# ratios.tcl - predicted against simulated figures
# ============================================================================

namespace eval wavefront::ratios {
    variable weighted {M5 M13 M17 M9 M11}
    variable step 0.01
    variable fitKeys {t0 t1 c_add weights0 weights1}

    # The second integration time comes from a capacitor of this share of the
    # predicted C_X on each of XP and XN, so T1 is 1.5 T0.
    variable addedShare 0.5
    variable benches {
        delay      benches/comparator/delay.sp
        energy     benches/comparator/energy.sp
        kickback   benches/comparator/kickback.sp
        offset     benches/comparator/offset.sp
        kickcharge benches/comparator/kickcharge.sp
        phases     benches/comparator/phases.sp
        noise      benches/comparator/noise.sp
    }
}

# ---- conditions and points --------------------------------------------------
# Reads the supply, common mode and row conditions from the limits, and the
# points as every corner at every temperature of the delay row.
proc wavefront::ratios::conditions {limits} {
    set corners [wavefront::limits::corners $limits]
    set first [lindex $corners 0]
    set conditions [dict create vdd [dict get $first vdd]]
    foreach corner $corners {
        if {![dict exists $corner params vcm]} {
            error "ratios: corner [dict get $corner name] gives no vcm"
        }
        if {[dict get $corner params vcm] != [dict get $first params vcm] || [dict get $corner vdd] != [dict get $first vdd]} {
            error "ratios: corners differ in vdd or vcm"
        }
    }
    dict set conditions vcm [dict get $first params vcm]
    foreach {row key} {delay vdiff energy fclk kickback rsource} {
        set at [dict get [wavefront::limits::row $limits $row] at]
        if {![dict exists $at $key]} {
            error "ratios: row $row gives no $key"
        }
        dict set conditions $key [dict get $at $key]
    }
    dict set conditions cload 10e-15
    return $conditions
}

proc wavefront::ratios::points {limits} {
    set temperatures [dict get [wavefront::limits::row $limits delay] at temp]
    set points {}
    foreach corner [wavefront::limits::corners $limits] {
        foreach temperature $temperatures {
            lappend points [list [dict get $corner process] $temperature]
        }
    }
    return $points
}

# ---- predictions at one point -----------------------------------------------
proc wavefront::ratios::units {sizes name} {
    return [dict get $sizes $name units]
}

# The figures that need no integration of the rise: the node capacitances,
# equation 15, the first-stage gain and the clock charge. The search reads
# its cheap bounds from these before it integrates the rise of any design.
proc wavefront::ratios::statics {sizes roles conditions {wiring ""}} {
    set vdd [dict get $conditions vdd]
    set input [dict get $roles input]
    set tail [dict get $roles tail]
    set totals [wavefront::models::capacitances $sizes $roles {XP OUTP TP INP DP} $wiring]
    set cx [dict get $totals XP]
    set cout [expr {[dict get $totals OUTP] + [dict get $conditions cload]}]
    set ct [dict get $totals TP]
    set cin [dict get $totals INP]
    set cdp [dict get $totals DP]
    set swing [dict get $tail vth]

    set gm2 [expr {[dict get $tail gm] * [units $sizes M17] + [dict get $roles reset gm] * [units $sizes M13]}]
    set gout [expr {[dict get $roles latchp gds] * [units $sizes M9] + [dict get $roles latchn gds] * [units $sizes M11] \
                    + [dict get $roles reset gds] * [units $sizes M13]}]
    set gmlatch [expr {[dict get $roles latchp gm] * [units $sizes M9] + [dict get $roles latchn gm] * [units $sizes M11]}]
    set delay [wavefront::models::delay [dict create cx $cx swing $swing \
        beta [expr {[dict get $input beta] * [units $sizes M1]}] vbias [dict get $conditions vcm] \
        vth [dict get $input vth] gm_id [dict get $input gm_id] vin [dict get $conditions vdiff] \
        gm2 $gm2 rout [expr {1.0 / $gout}] cout $cout gmlatch $gmlatch vfinal [expr {$vdd / 2.0}]]]
    set gain [wavefront::models::gain [dict get $input gm_id] $swing]

    set clock 0.0
    foreach {name role} {M5 clocked M6 clocked M7 precharge M8 precharge} {
        set entry [dict get $sizes $name]
        set clock [expr {$clock + [wavefront::models::clockCharge [dict get $roles $role oxide_per_um2] \
            [dict get $roles $role overlap_per_um] [dict get $entry w] [dict get $entry l] \
            [dict get $entry units] [dict get $roles $role vth] $vdd]}]
    }
    set clockWire 0.0
    if {$wiring ne ""} {
        dict for {node nets} [dict get $wiring wires] {
            if {[dict exists $nets CLK]} {
                set clockWire [expr {$clockWire + [dict get $nets CLK]}]
            }
        }
    }
    return [dict create cx $cx cout $cout ct $ct cin $cin cdp $cdp swing $swing delay $delay gain $gain \
        clock $clock clock_wire $clockWire vlatch [dict get $roles latchp vth]]
}

# The energy of the statics with the losing output's peak given. The peak
# adds cout times the peak times VDD and nothing else, so the energy at a
# peak of 0 is a lower bound of the energy at any peak.
proc wavefront::ratios::energyOf {statics conditions losing} {
    set vdd [dict get $conditions vdd]
    return [wavefront::models::energy [dict create vdd $vdd cx [dict get $statics cx] \
        cout [dict get $statics cout] ct [dict get $statics ct] vlatch [dict get $statics vlatch] \
        clock [expr {[dict get $statics clock] + [dict get $statics clock_wire] * $vdd}] losing $losing]]
}

# The rise is integrated in steps of riseStep.
proc wavefront::ratios::predict {sizes roles conditions {wiring ""} {riseStep 0.5e-12}} {
    set vdd [dict get $conditions vdd]
    set statics [statics $sizes $roles $conditions $wiring]
    dict with statics {}

    # ---- rise of the outputs and the three-term delay
    set integration [dict get $delay integration]
    set curves [dict create]
    foreach role {tail latchp reset latchn} {
        dict set curves $role [dict get $roles $role curve]
    }
    set rise [wavefront::models::rise [dict create curves $curves \
        units [dict create M17 [units $sizes M17] M9 [units $sizes M9] M13 [units $sizes M13] M11 [units $sizes M11]] \
        vdd $vdd cx $cx cout $cout ct $ct trip [expr {$vdd - $swing}] \
        xsplit [expr {$gain * [dict get $conditions vdiff]}] i1 [expr {$cx * $swing / $integration}] \
        tp [dict get $roles latchp vth] vlatch [dict get $roles latchn vth]] $riseStep]
    set threeTerm [wavefront::models::threeTerm $integration [dict get $rise rise] [dict get $rise split] \
        [dict get $delay tau] [dict get $delay inverter_gain] $vdd [dict get $roles latchn vth]]
    set energy [energyOf $statics $conditions [dict get $rise losing]]

    return [dict create delay $delay three_term $threeTerm rise $rise energy $energy cx $cx cout $cout ct $ct \
        cin $cin cdp $cdp clock $clock shared [expr {$vdd * $cx / ($cx + $cdp)}] gain $gain]
}

# Slowest and fastest by the predicted delay, and the point of lowest
# predicted first-stage gain. The first point wins a tie.
proc wavefront::ratios::choose {predictions points} {
    set slowest [lindex $points 0]
    set fastest $slowest
    set weakest $slowest
    foreach point [lrange $points 1 end] {
        set delay [dict get $predictions [pointName $point] three_term delay]
        if {$delay > [dict get $predictions [pointName $slowest] three_term delay]} {
            set slowest $point
        }
        if {$delay < [dict get $predictions [pointName $fastest] three_term delay]} {
            set fastest $point
        }
        if {[dict get $predictions [pointName $point] gain] < [dict get $predictions [pointName $weakest] gain]} {
            set weakest $point
        }
    }
    return [list $slowest $fastest $weakest]
}

# The hottest point with the largest noise estimate. The first wins a tie.
proc wavefront::ratios::hottest {predictions points} {
    set hottest [lindex $points 0]
    foreach point [lrange $points 1 end] {
        set temperature [lindex $point 1]
        set best [lindex $hottest 1]
        if {$temperature > $best} {
            set hottest $point
        } elseif {$temperature == $best && [dict get $predictions [pointName $point] noise sigma] \
                      > [dict get $predictions [pointName $hottest] noise sigma]} {
            set hottest $point
        }
    }
    return $hottest
}

# The point of the highest predicted energy. The first wins a tie.
proc wavefront::ratios::hungriest {predictions points} {
    set chosen [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {[dict get $predictions [pointName $point] energy energy] \
                > [dict get $predictions [pointName $chosen] energy energy]} {
            set chosen $point
        }
    }
    return $chosen
}

# The offset points, then every point at the hottest temperature, each once.
proc wavefront::ratios::weightPoints {points offsetPoints} {
    set hottest [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
    set chosen $offsetPoints
    foreach point $points {
        if {[lindex $point 1] == $hottest && $point ni $chosen} {
            lappend chosen $point
        }
    }
    return $chosen
}

# The offset sum needs the simulated weights of the point.
proc wavefront::ratios::offsetPairs {sizes roles weights} {
    set pairs {}
    foreach name [concat M1 [dict keys $weights]] {
        set entry [dict get $sizes $name]
        set role [dict get $roles [wavefront::devices::roleOf $name]]
        set weight [expr {$name eq "M1" ? 1.0 : [dict get $weights $name]}]
        lappend pairs [dict create name $name type [dict get $entry type] w [dict get $entry w] \
            l [dict get $entry l] units [dict get $entry units] gm_id [dict get $role gm_id] weight $weight]
    }
    return $pairs
}

# Sigma in mV, and the terms of each pair in V.
proc wavefront::ratios::offsetPredicted {sizes roles weights coefficients} {
    variable weighted
    foreach device $weighted {
        if {![dict exists $weights $device]} {
            error "ratios: no offset weight for $device"
        }
    }
    set model [wavefront::models::offset [offsetPairs $sizes $roles $weights] $coefficients]
    return [list [expr {[dict get $model sigma] * 1e3}] [dict get $model terms]]
}

# ---- gate-step netlists -----------------------------------------------------
# Moves the gate of every unit of one device onto a node of its own, lifted
# from the old gate by a source, so the device sees a threshold step.
proc wavefront::ratios::stepped {netlistPath device step outPath} {
    set handle [open $netlistPath]
    set lines [split [read $handle] \n]
    close $handle
    set out {}
    set moved 0
    set gate ""
    foreach line $lines {
        if {[regexp "^X${device}\[a-z\]?\\s" $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {$gate ne "" && [lindex $words 2] ne $gate} {
                error "ratios: units of $device have different gates"
            }
            set gate [lindex $words 2]
            set line [regsub {^(\S+\s+\S+\s+)\S+} $line "\\1${device}_STEP"]
            incr moved
        } elseif {[regexp -nocase {^\.ends} $line] && $moved} {
            lappend out "V${device}_STEP ${device}_STEP $gate $step"
        }
        lappend out $line
    }
    if {!$moved} {
        error "ratios: no instance of $device in $netlistPath"
    }
    set handle [open $outPath w]
    puts -nonewline $handle [join $out \n]
    close $handle
    return $outPath
}

# ---- added integration capacitance -------------------------------------------
# Adds a capacitor from XP and from XN of the deck's comparator instance to
# ground, ahead of the deck's .end line.
proc wavefront::ratios::addedCapacitance {deck capacitance} {
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        error "ratios: added capacitance '$capacitance' is not positive"
    }
    set lines [split [string trimright $deck \n] \n]
    set instances [lsearch -all -inline -nocase -regexp $lines {^X\S*\s.*\scomparator\s*$}]
    if {[llength $instances] != 1} {
        error "ratios: the deck must hold one comparator instance to take the added capacitance"
    }
    if {![regexp -nocase {^\.end\s*$} [lindex $lines end]]} {
        error "ratios: the deck does not end with .end"
    }
    regexp {^\S+} [lindex $instances 0] instance
    set instance [string tolower $instance]
    set added [list "* ---- added integration capacitance [string repeat - 41]" \
        [format "CADDP %s.xp 0 %.6g" $instance $capacitance] \
        [format "CADDN %s.xn 0 %.6g" $instance $capacitance]]
    return [join [linsert $lines end-1 {*}$added] \n]\n
}

# ---- jobs -------------------------------------------------------------------
# An added capacitance goes on XP and XN of the deck, for the second
# integration time of the weights.
proc wavefront::ratios::job {folder bench corner temperature parameters netlist wiring {seed ""} {added ""}} {
    variable benches
    wavefront::ngspice::folder $folder
    set deckName $bench.sp
    set deck [wavefront::bench::deck [dict get $benches $bench] $corner $temperature $parameters $netlist $seed $wiring]
    if {$added ne ""} {
        set deck [addedCapacitance $deck $added]
    }
    set handle [open [file join $folder $deckName] w]
    puts -nonewline $handle $deck
    close $handle
    return [list $folder $deckName]
}

proc wavefront::ratios::pointName {point} {
    return [join $point _]
}

# ---- whole run --------------------------------------------------------------
# Returns a dict with the rows of the table, the prediction at every point
# and the cost of the run.
# A wiring path of "" runs the schematic without wiring. With a fit path, the
# offset prediction takes the weights of that fit at this design's own T.
proc wavefront::ratios::run {sizesPath limitsPath folder samples {wiringPath ""} {fitPath ""} {noiseSeeds 1}} {
    variable weighted
    variable step
    variable benches
    variable addedShare
    if {![string is integer -strict $samples] || $samples < 2} {
        error "ratios: sample count '$samples' is not a whole number of 2 or more"
    }
    set started [clock milliseconds]

    # The fit is read before the folder is cleared, because it may lie inside it.
    set givenFit ""
    if {$fitPath ne ""} {
        set givenFit [readFit $fitPath]
    }
    set limits [wavefront::limits::read $limitsPath]
    set conditions [conditions $limits]
    set points [points $limits]
    # Sizing targets, inside the limits by the margins of the budget.
    set targets [dict map {name entry} [wavefront::procedure::targets $limits] {dict get $entry target}]
    lassign [wavefront::sizes::read $sizesPath] order sizes
    file delete -force $folder
    file mkdir $folder
    set netlist [file normalize [file join $folder comparator.spice]]
    wavefront::netlist::write $sizesPath $netlist
    set wiring ""
    set wiringNote "none"
    if {$wiringPath ne ""} {
        lassign [wavefront::wiring::attach $wiringPath $sizes $netlist [file join $folder comparator_wired.spice]] \
            wiring netlist
        set wiringNote "$wiringPath, extracted from [expr {[wavefront::wiring::sameSizes $wiring $sizes] ? "these" : "other"}] sizes"
    }
    set coefficients [wavefront::kit::mismatch \
        [file join [wavefront::kit::models ihp-sg13g2] sg13g2_moslv_mismatch.lib]]

    # ---- device parameters and predictions at every point
    set devices [wavefront::devices::extract $sizes $points $conditions]
    set deviceRuns $wavefront::devices::runs
    set predictions [dict create]
    foreach point $points {
        set name [pointName $point]
        set prediction [predict $sizes [dict get $devices $name] $conditions $wiring]
        dict set prediction noise [wavefront::noise::estimate [dict get $devices $name] \
            [dict get $prediction cx] [dict get $prediction gain] [dict get $conditions vcm] \
            [expr {[lindex $point 1] + 273.15}]]
        dict set predictions $name $prediction
    }

    # ---- points the sizer chooses
    lassign [choose $predictions $points] slowest fastest weakest
    set hungriest [hungriest $predictions $points]
    set noisiest [hottest $predictions $points]
    set typical {tt 27}
    set offsetPoints [lsort -unique [list $typical $weakest]]
    set weightPoints [weightPoints $points $offsetPoints]
    foreach point $offsetPoints {
        if {$givenFit ne "" && ![dict exists $givenFit [pointName $point]]} {
            error "ratios: fit file $fitPath has no fit at [pointName $point]"
        }
    }

    # ---- runs
    # The noise testbench is the longest run, so it goes first. Its static
    # cases run before the others, because they size its sources.
    set vdd [dict get $conditions vdd]
    set vcm [dict get $conditions vcm]
    set jobs {}
    set keys {}
    # With more than one seed the noise is the mean of their figures.
    set noisePrepared ""
    set noiseFailure ""
    if {[catch {
        lassign $noisiest corner temperature
        foreach seed $noiseSeeds {
            set name noise_[pointName $noisiest][expr {[llength $noiseSeeds] > 1 ? "_seed$seed" : ""}]
            dict set noisePrepared $seed [wavefront::noise::prepare [dict get $benches noise] \
                [file join $folder $name] [wavefront::noise::header $corner $temperature $conditions $seed] \
                $netlist $sizes [dict get $devices [pointName $noisiest]] $conditions \
                "sizer/wavefront-sizer ratios, [pointName $noisiest], seed $seed" {} $wiring]
        }
    } message]} {
        set noiseFailure $message
        set noisePrepared ""
    } else {
        foreach seed $noiseSeeds {
            lappend keys [list noise $noisiest $seed]
            lappend jobs [dict get $noisePrepared $seed job]
        }
    }
    foreach point [list $slowest $fastest] {
        lappend keys [list delay $point]
        lappend jobs [job [file join $folder delay_[pointName $point]] delay {*}$point \
            [list vdd $vdd vcm $vcm vdiff [dict get $conditions vdiff]] $netlist $wiring]
        lappend keys [list energy $point]
        lappend jobs [job [file join $folder energy_[pointName $point]] energy {*}$point \
            [list vdd $vdd vcm $vcm fclk [dict get $conditions fclk]] $netlist $wiring]
        set roles [dict get $devices [pointName $point]]
        lappend keys [list phases $point]
        lappend jobs [job [file join $folder phases_[pointName $point]] phases {*}$point \
            [list vdd $vdd vcm $vcm vdiff [dict get $conditions vdiff] fclk [dict get $conditions fclk] \
                 vswing [dict get $roles tail vth] vlatch [dict get $roles latchn vth]] $netlist $wiring]
    }
    if {$hungriest ni [list $slowest $fastest]} {
        lappend keys [list energy $hungriest]
        lappend jobs [job [file join $folder energy_[pointName $hungriest]] energy {*}$hungriest \
            [list vdd $vdd vcm $vcm fclk [dict get $conditions fclk]] $netlist $wiring]
    }
    lappend keys [list kickback $typical]
    lappend jobs [job [file join $folder kickback_[pointName $typical]] kickback {*}$typical \
        [list vdd $vdd vcm $vcm rsource [dict get $conditions rsource]] $netlist $wiring]
    lappend keys [list kickcharge $typical]
    lappend jobs [job [file join $folder kickcharge_[pointName $typical]] kickcharge {*}$typical \
        [list vdd $vdd vcm $vcm] $netlist $wiring]
    set steppedNetlists [dict create]
    foreach device $weighted {
        dict set steppedNetlists $device \
            [file normalize [stepped $netlist $device $step [file join $folder step_$device.spice]]]
    }
    set addedOf [dict create]
    foreach point $weightPoints {
        set name [pointName $point]
        dict set addedOf $name [expr {$addedShare * [dict get $predictions $name cx]}]
        foreach {kind base added} [list weight [file join $folder weight_$name] "" \
                                       weight_t1 [file join $folder weight_${name}_t1] [dict get $addedOf $name]] {
            lappend keys [list $kind $point none]
            lappend jobs [job [file join $base none] offset {*}$point [list vdd $vdd vcm $vcm] $netlist $wiring "" $added]
            foreach device $weighted {
                lappend keys [list $kind $point $device]
                lappend jobs [job [file join $base $device] offset {*}$point [list vdd $vdd vcm $vcm] \
                    [dict get $steppedNetlists $device] $wiring "" $added]
            }
        }
    }

    # The latch's noise at the trip and where regeneration starts, at every
    # point of the hottest temperature.
    set hottestPoints {}
    foreach point $weightPoints {
        if {[lindex $point 1] == [lindex $noisiest 1]} {
            lappend hottestPoints $point
        }
    }
    foreach point $hottestPoints {
        set name [pointName $point]
        set roles [dict get $devices $name]
        set decks [wavefront::noise::latchDecks [wavefront::noise::header {*}$point $conditions] $netlist \
            [expr {$vdd - [dict get $roles tail vth]}] [dict get $predictions $name rise xp] \
            [dict get $roles latchn vth] $wiring]
        dict for {state text} $decks {
            set run [wavefront::ngspice::folder [file join $folder latch_$name $state]]
            set handle [open [file join $run latch.sp] w]
            puts -nonewline $handle $text
            close $handle
            lappend keys [list latch $point $state]
            lappend jobs [list $run latch.sp]
        }
    }
    foreach point $offsetPoints {
        for {set seed 1} {$seed <= $samples} {incr seed} {
            lappend keys [list sample $point $seed]
            lappend jobs [job [file join $folder offset_[pointName $point] seed_$seed] offset {*}$point \
                [list vdd $vdd vcm $vcm] $netlist $wiring $seed]
        }
    }
    set results [wavefront::ngspice::many $jobs]

    set found [dict create]
    set cpu 0.0
    set failures {}
    foreach key $keys result $results {
        if {[lindex $result 0] eq "ok"} {
            dict set found $key [lindex $result 1]
            set cpu [expr {$cpu + [lindex $result 2]}]
        } else {
            lappend failures [list $key [lindex $result 1]]
        }
    }

    # ---- rows
    set limitOf [dict create]
    set stretch [dict create]
    foreach row [wavefront::limits::rows $limits] {
        if {[dict exists $row max]} {
            dict set limitOf [dict get $row name] [dict get $row max]
        }
        dict set stretch [dict get $row name] [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
    }
    set rows {}
    foreach {point label} [list $slowest slowest $fastest fastest] {
        set predicted [expr {[dict get $predictions [pointName $point] three_term delay] * 1e12}]
        lappend rows [row delay $point $label $predicted [figure $found [list delay $point] delay_ps] \
                          $targets $limitOf $stretch]
    }
    foreach {point label} [list $slowest slowest $fastest fastest] {
        set predicted [expr {[dict get $predictions [pointName $point] delay delay] * 1e12}]
        lappend rows [row delay_eq15 $point $label $predicted [figure $found [list delay $point] delay_ps] \
                          $targets $limitOf $stretch]
    }
    # Energy at the fastest and slowest points and at the point of highest
    # predicted energy, each point once with its labels joined.
    set energyRows [dict create]
    foreach {point label} [list $fastest fastest $slowest slowest $hungriest "highest energy"] {
        dict lappend energyRows $point $label
    }
    dict for {point labels} $energyRows {
        set label [join $labels ", "]
        set predicted [expr {[dict get $predictions [pointName $point] energy energy] * 1e15}]
        lappend rows [row energy $point $label $predicted [figure $found [list energy $point] energy_fj] \
                          $targets $limitOf $stretch]
    }

    set kickPrediction ""
    set kickTerms ""
    if {[dict exists $found [list kickcharge $typical]]} {
        set charges [dict get $found [list kickcharge $typical]]
        set cin [dict get $predictions [pointName $typical] cin]
        set kickPrediction 0.0
        foreach edge {rise fall} {
            if {![dict exists $charges ${edge}_fc] || ![dict exists $charges ${edge}_time_ps]} {
                set kickPrediction ""
                break
            }
            set kick [wavefront::models::kickback [expr {[dict get $charges ${edge}_fc] * 1e-15}] \
                [expr {[dict get $charges ${edge}_time_ps] * 1e-12}] [dict get $conditions rsource] $cin]
            dict set kickTerms $edge [dict merge $kick [dict create charge [dict get $charges ${edge}_fc] \
                time [dict get $charges ${edge}_time_ps]]]
            set kickPrediction [expr {max($kickPrediction, [dict get $kick kick] * 1e3)}]
        }
    }
    lappend rows [row kickback $typical typical $kickPrediction \
                      [figure $found [list kickback $typical] kickback_mv] $targets $limitOf $stretch]

    set noiseSimulated ""
    set noiseBySeed [dict create]
    if {$noisePrepared ne ""} {
        foreach seed $noiseSeeds {
            if {![dict exists $found [list noise $noisiest $seed]]} {
                set noiseFailure "no noise figure at seed $seed"
                break
            }
            if {[catch {wavefront::noise::finish [dict get $noisePrepared $seed]} fit]} {
                set noiseFailure $fit
                break
            }
            dict set noiseBySeed $seed [dict get $fit fit sigma]
        }
        if {$noiseFailure eq ""} {
            set noiseSimulated [expr {[tcl::mathop::+ {*}[dict values $noiseBySeed]] / double([llength $noiseSeeds])}]
        }
    }
    if {$noiseFailure ne ""} {
        lappend failures [list [list noise $noisiest] $noiseFailure]
    }

    # Three-term estimate at the hottest points, with the weight of a step on
    # XP from the run's own weights or the given fit at this design's T. The
    # latch figures are returned too, for the sizer's calibration.
    set noiseTerms [dict create]
    set latchFigures [dict create]
    foreach point $hottestPoints {
        set name [pointName $point]
        if {$givenFit ne "" && [dict exists $givenFit $name]} {
            set weights [weightsAt [dict get $givenFit $name] [dict get $predictions $name delay integration]]
        } else {
            set weights [weights $found $point]
        }
        set trip [figure $found [list latch $point trip] transconductance]
        set density [figure $found [list latch $point regeneration] density]
        set regeneration [figure $found [list latch $point regeneration] transconductance]
        if {$trip eq "" || $density eq "" || $regeneration eq ""} {
            continue
        }
        dict set latchFigures $name [dict create density $density gm_trip $trip gm_regeneration $regeneration]
        if {$weights eq ""} {
            continue
        }
        set prediction [dict get $predictions $name]
        dict set noiseTerms $name [wavefront::noise::estimate [dict get $devices $name] [dict get $prediction cx] \
            [dict get $prediction gain] $vcm [expr {[lindex $point 1] + 273.15}] \
            [dict create density $density gm_trip $trip gm_regeneration $regeneration \
                 rise [dict get $prediction rise rise] weight [expr {[dict get $weights M17] + [dict get $weights M13]}]]]
    }
    set noisePredicted ""
    if {[dict exists $noiseTerms [pointName $noisiest]]} {
        set noisePredicted [expr {[dict get $noiseTerms [pointName $noisiest] sigma] * 1e3}]
    }
    lappend rows [row noise $noisiest hottest $noisePredicted $noiseSimulated $targets $limitOf $stretch]

    set offsetTerms [dict create]
    foreach point $offsetPoints {
        set label [expr {$point eq $typical ? "typical" : "lowest gain"}]
        if {$point eq $typical && $point eq $weakest} {
            set label "typical, lowest gain"
        }
        if {$givenFit eq ""} {
            set weights [weights $found $point]
        } else {
            set weights [weightsAt [dict get $givenFit [pointName $point]] \
                             [dict get $predictions [pointName $point] delay integration]]
        }
        set predicted ""
        if {$weights ne ""} {
            lassign [offsetPredicted $sizes [dict get $devices [pointName $point]] $weights $coefficients] predicted terms
            dict set offsetTerms [pointName $point] [dict create weights $weights terms $terms]
        }
        set offsets {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set value [figure $found [list sample $point $seed] offset_mv]
            if {$value eq ""} {
                set offsets ""
                break
            }
            lappend offsets $value
        }
        set simulated [expr {$offsets eq "" ? "" : [sigma $offsets]}]
        lappend rows [row offset_sigma $point $label $predicted $simulated $targets $limitOf $stretch]
    }

    set fits [dict create]
    foreach point $weightPoints {
        set name [pointName $point]
        set weights0 [weights $found $point]
        set weights1 [weights $found $point weight_t1]
        if {$weights0 eq "" || $weights1 eq ""} {
            continue
        }
        set t0 [dict get $predictions $name delay integration]
        set cx [dict get $predictions $name cx]
        set added [dict get $addedOf $name]
        dict set fits $name [dict create t0 $t0 t1 [expr {$t0 * ($cx + $added) / $cx}] c_add $added \
            weights0 $weights0 weights1 $weights1]
    }

    set phases [dict create]
    foreach point [list $slowest $fastest] {
        if {[dict exists $found [list phases $point]]} {
            dict set phases [pointName $point] [dict get $found [list phases $point]]
        }
    }

    return [dict create rows $rows phases $phases predictions $predictions devices $devices failures $failures \
        runs [llength $jobs] device_runs $deviceRuns \
        static_runs [expr {4 * [dict size $noisePrepared]}] \
        static_cpu [tcl::mathop::+ 0.0 {*}[lmap {seed prepared} $noisePrepared {dict get $prepared measured cpu}]] \
        noise_seeds $noiseBySeed cpu $cpu device_cpu $wavefront::devices::cpu seconds [expr {([clock milliseconds] - $started) / 1000.0}] \
        kick $kickTerms offset $offsetTerms noise_terms $noiseTerms latch $latchFigures fits $fits weight_points [lmap point $weightPoints {pointName $point}] weights_from $fitPath points [dict create slowest $slowest fastest $fastest weakest $weakest noisiest $noisiest hungriest $hungriest] \
        conditions $conditions coefficients $coefficients wiring $wiringNote]
}

proc wavefront::ratios::figure {found key name} {
    if {![dict exists $found $key $name]} {
        return ""
    }
    return [dict get $found $key $name]
}

# Input shift per volt of gate step, from the offset with and without it.
# The kind names the runs, weight at T0 and weight_t1 at T1.
proc wavefront::ratios::weights {found point {kind weight}} {
    variable weighted
    variable step
    set base [figure $found [list $kind $point none] offset_mv]
    if {$base eq ""} {
        return ""
    }
    set weights [dict create]
    foreach device $weighted {
        set shifted [figure $found [list $kind $point $device] offset_mv]
        if {$shifted eq ""} {
            return ""
        }
        dict set weights $device [expr {($shifted - $base) * 1e-3 / $step}]
    }
    return $weights
}

# ---- weights against integration time ---------------------------------------
# Each weight is linear in ln T through its values at t0 and t1 of one point's
# fit, and is extrapolated beyond them.
proc wavefront::ratios::weightsAt {fit time} {
    variable weighted
    variable fitKeys
    if {![string is double -strict $time] || $time <= 0} {
        error "ratios: integration time '$time' is not positive"
    }
    foreach key $fitKeys {
        if {![dict exists $fit $key]} {
            error "ratios: the fit lacks $key"
        }
    }
    set t0 [dict get $fit t0]
    set t1 [dict get $fit t1]
    if {$t0 <= 0 || $t1 <= 0} {
        error "ratios: the fit's times $t0 and $t1 are not both positive"
    }
    if {$t1 == $t0} {
        error "ratios: the fit's times t0 and t1 are equal ($t0 s)"
    }
    set share [expr {log($time / $t0) / log($t1 / $t0)}]
    set weights [dict create]
    foreach device $weighted {
        foreach key {weights0 weights1} {
            if {![dict exists $fit $key $device]} {
                error "ratios: the fit's $key lacks $device"
            }
        }
        set first [dict get $fit weights0 $device]
        set second [dict get $fit weights1 $device]
        dict set weights $device [expr {$first + ($second - $first) * $share}]
    }
    return $weights
}

# ---- fit file -----------------------------------------------------------------
proc wavefront::ratios::fitText {fits sizesPath wiringPath} {
    set wiringNote [expr {$wiringPath eq "" ? "none" : $wiringPath}]
    set lines [list "# [string repeat = 76]" \
        "# fit.tcl - second-stage offset weights against integration time" \
        "# [string repeat = 76]" \
        "# Generated by 'sizer/wavefront-sizer ratios' from $sizesPath, wiring $wiringNote." \
        "# Point name to fit, t0 and t1 in s, c_add in F, weights in V/V." ""]
    dict for {name fit} $fits {
        lappend lines "$name \{"
        foreach key {t0 t1 c_add} {
            lappend lines [format "    %-9s %.6g" $key [dict get $fit $key]]
        }
        foreach key {weights0 weights1} {
            set pairs [lmap {device weight} [dict get $fit $key] {format "%s %.6g" $device $weight}]
            lappend lines [format "    %-9s {%s}" $key [join $pairs " "]]
        }
        lappend lines "\}"
    }
    return [join $lines \n]\n
}

proc wavefront::ratios::writeFit {path fits sizesPath wiringPath} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [fitText $fits $sizesPath $wiringPath]
    close $handle
    return $path
}

# The file is parsed as a dict once its comment lines are dropped, and never
# evaluated.
proc wavefront::ratios::readFit {path} {
    variable weighted
    variable fitKeys
    if {![file readable $path]} {
        error "ratios: cannot read fit file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    return [checkFit $body "fit file $path"]
}

# Checks a dict of point name to fit, named in messages as given, and
# returns it.
proc wavefront::ratios::checkFit {body source} {
    variable weighted
    variable fitKeys
    if {[catch {dict size $body} count]} {
        error "ratios: $source is not a dict of point name to fit"
    }
    if {!$count} {
        error "ratios: $source holds no fit"
    }
    dict for {name fit} $body {
        if {[catch {dict size $fit}]} {
            error "ratios: $source: the fit at $name is not a dict"
        }
        foreach key $fitKeys {
            if {![dict exists $fit $key]} {
                error "ratios: $source: the fit at $name lacks $key"
            }
        }
        foreach key {t0 t1 c_add} {
            set value [dict get $fit $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "ratios: $source: $key at $name is '$value', not a positive number"
            }
        }
        if {[dict get $fit t0] == [dict get $fit t1]} {
            error "ratios: $source: t0 and t1 at $name are equal"
        }
        foreach key {weights0 weights1} {
            set weights [dict get $fit $key]
            if {[catch {dict size $weights}]} {
                error "ratios: $source: $key at $name is not a dict"
            }
            foreach device $weighted {
                if {![dict exists $weights $device]} {
                    error "ratios: $source: $key at $name lacks $device"
                }
                if {![string is double -strict [dict get $weights $device]]} {
                    error "ratios: $source: $key of $device at $name is not a number"
                }
            }
        }
    }
    return $body
}

# ---- statistics -------------------------------------------------------------
proc wavefront::ratios::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "ratios: a sigma needs two values or more"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# ---- table rows and exit rules ----------------------------------------------
# An empty predicted or simulated figure is a run or model that was not made.
# A figure named row_eq15 is a second model of the row and takes its target.
proc wavefront::ratios::row {name point label predicted simulated targets limits stretch} {
    set key [regsub {_eq15$} $name {}]
    set row [dict create figure $name point [pointName $point] label $label \
        predicted $predicted simulated $simulated target [dict get $targets $key] \
        limit [dict get $limits $key] stretch [dict get $stretch $key]]
    if {$predicted ne "" && $simulated ne "" && $simulated != 0} {
        dict set row ratio [expr {$predicted / $simulated}]
    } else {
        dict set row ratio ""
    }
    return $row
}

# Non-zero only for a run that failed or did not converge, or a figure that no
# run gave. A figure past its target or limit is marked in the table and never
# sets the status, because sign-off judges every row.
proc wavefront::ratios::exitStatus {rows {failures {}}} {
    set status 0
    set reasons {}
    foreach failure $failures {
        set status 1
        lappend reasons "run [join [lindex $failure 0] { }] failed"
    }
    foreach row $rows {
        set name [dict get $row figure]
        if {[dict get $row simulated] eq ""} {
            set status 1
            lappend reasons "$name at [dict get $row point] not run"
        } elseif {[dict get $row predicted] eq ""} {
            set status 1
            lappend reasons "$name at [dict get $row point] has no prediction, because a run it needs is missing"
        }
    }
    return [list $status $reasons]
}

# The mark of a simulated figure against its target and limit.
proc wavefront::ratios::mark {row} {
    set marks {}
    if {[dict get $row stretch]} {
        lappend marks stretch
    }
    set simulated [dict get $row simulated]
    if {$simulated ne ""} {
        if {$simulated > [dict get $row limit]} {
            lappend marks "past limit"
        } elseif {$simulated > [dict get $row target]} {
            lappend marks "past target"
        }
    }
    return [join $marks ", "]
}

proc wavefront::ratios::table {rows} {
    set lines [list [format "%-13s %-20s %10s %10s %7s %9s %9s %s" \
        figure point predicted simulated ratio to_target to_limit mark]]
    foreach row $rows {
        set predicted [dict get $row predicted]
        set simulated [dict get $row simulated]
        set shownPredicted "no model"
        if {$predicted ne ""} {
            set shownPredicted [format %.2f $predicted]
        }
        set shownSimulated "not run"
        set ratio "-"
        set toTarget "-"
        set toLimit "-"
        if {$simulated ne ""} {
            set shownSimulated [format %.2f $simulated]
            if {[dict get $row ratio] ne ""} {
                set ratio [format %.2f [dict get $row ratio]]
            }
            set toTarget [format %+.2f [expr {[dict get $row target] - $simulated}]]
            set toLimit [format %+.2f [expr {[dict get $row limit] - $simulated}]]
        }
        lappend lines [string trimright [format "%-13s %-20s %10s %10s %7s %9s %9s %s" [dict get $row figure] \
            "[dict get $row point] ([dict get $row label])" $shownPredicted $shownSimulated \
            $ratio $toTarget $toLimit [mark $row]]]
    }
    return $lines
}

# ---- printed report ---------------------------------------------------------
proc wavefront::ratios::report {result} {
    variable weighted
    set lines {}
    set conditions [dict get $result conditions]
    lappend lines "conditions: [join [lmap {key value} $conditions {string cat $key = $value}] {, }]"
    lappend lines "wiring: [dict get $result wiring]" ""

    lappend lines "predictions at every point (models with factor 1)"
    lappend lines [format "%-9s %8s %8s %8s %8s %8s %8s %9s %8s %6s %9s" point delay_ps eq15_ps integ_ps \
        ramp_ps drive_ps regen_ps energy_fJ cx_fF gain noise_mV]
    dict for {point prediction} [dict get $result predictions] {
        set delay [dict get $prediction delay]
        set three [dict get $prediction three_term]
        set rise [dict get $prediction rise]
        lappend lines [format "%-9s %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %9.1f %8.2f %6.2f %9.3f" $point \
            [expr {[dict get $three delay] * 1e12}] [expr {[dict get $delay delay] * 1e12}] \
            [expr {[dict get $delay integration] * 1e12}] [expr {[dict get $rise ramp] * 1e12}] \
            [expr {[dict get $rise drive] * 1e12}] [expr {[dict get $three regeneration] * 1e12}] \
            [expr {[dict get $prediction energy energy] * 1e15}] \
            [expr {[dict get $prediction cx] * 1e15}] [dict get $prediction gain] \
            [expr {[dict get $prediction noise sigma] * 1e3}]]
    }
    set chosen [dict get $result points]
    lappend lines "" "slowest [join [dict get $chosen slowest] _], fastest [join [dict get $chosen fastest] _],\
        lowest first-stage gain [join [dict get $chosen weakest] _], noisiest at the hottest\
        [join [dict get $chosen noisiest] _], highest energy [join [dict get $chosen hungriest] _]" ""

    lappend lines {*}[table [dict get $result rows]] ""

    lappend lines "delay and charge by phase, +vdiff, predicted against simulated"
    lappend lines "(xp_at_edge is predicted from charge sharing with DP alone, equation 15 regenerates from its"
    lappend lines "own imbalance, the three-term model from the split that the rise leaves)"
    lappend lines [format "%-9s %-24s %10s %10s %7s" point term predicted simulated ratio]
    dict for {point measured} [dict get $result phases] {
        set delay [dict get $result predictions $point delay]
        set three [dict get $result predictions $point three_term]
        set rise [dict get $result predictions $point rise]
        set terms [dict get $result predictions $point energy terms]
        foreach {label predicted simulated} [list \
                integration_ps [expr {[dict get $delay integration] * 1e12}] [dict get $measured integration_ps] \
                common_rise_ps [expr {[dict get $rise rise] * 1e12}] [dict get $measured common_ps] \
                regeneration_ps [expr {[dict get $three regeneration] * 1e12}] [dict get $measured regeneration_ps] \
                regeneration_eq15_ps [expr {[dict get $delay latch] * 1e12}] [dict get $measured regeneration_ps] \
                latch_imbalance_mV [expr {[dict get $rise split] * 1e3}] [dict get $measured split_mv] \
                imbalance_eq15_mV [expr {[dict get $delay imbalance] * 1e3}] [dict get $measured split_mv] \
                xp_at_edge_mV [expr {[dict get $result predictions $point shared] * 1e3}] [dict get $measured edge_mv] \
                losing_output_mV [expr {[dict get $rise losing] * 1e3}] [dict get $measured losing_mv] \
                reset_fJ [expr {[dict get $terms first_stage] * 1e15}] [dict get $measured reset_fj] \
                evaluation_fJ [expr {([dict get $terms output] + [dict get $terms tails] + [dict get $terms losing]) * 1e15}] \
                    [dict get $measured evaluation_fj] \
                clock_fJ [expr {[dict get $terms clock] * 1e15}] [dict get $measured clock_fj]] {
            set ratio [expr {$simulated != 0 ? [format %.2f [expr {$predicted / $simulated}]] : "-"}]
            lappend lines [format "%-9s %-24s %10.1f %10.1f %7s" $point $label $predicted $simulated $ratio]
        }
    }
    lappend lines ""

    lappend lines "offset weights at two integration times, with c_add from XP and from XN to ground"
    lappend lines [format "%-9s %-4s %8s %9s %8s %8s %8s %8s %8s" point time T_ps c_add_fF {*}$weighted]
    foreach point [dict get $result weight_points] {
        if {![dict exists $result fits $point]} {
            lappend lines [format "%-9s no fit, because a gate-step run failed" $point]
            continue
        }
        set fit [dict get $result fits $point]
        foreach {label time added key} [list T0 [dict get $fit t0] 0.0 weights0 \
                                            T1 [dict get $fit t1] [dict get $fit c_add] weights1] {
            set shown [lmap device $weighted {format %8.3f [dict get $fit $key $device]}]
            lappend lines [format "%-9s %-4s %8.1f %9.2f %s" $point $label [expr {$time * 1e12}] [expr {$added * 1e15}] \
                [join $shown " "]]
        }
    }
    lappend lines ""

    if {[dict get $result weights_from] eq ""} {
        lappend lines "offset prediction: this run's own weights at T0 of each point"
    } else {
        lappend lines "offset prediction: weights of [dict get $result weights_from] at this design's own T of each point"
    }
    lappend lines ""

    dict for {point offset} [dict get $result offset] {
        lappend lines "offset terms at $point, sigma in mV"
        lappend lines [format "%-6s %8s %10s %10s %10s" device weight threshold current total]
        dict for {device term} [dict get $offset terms] {
            set weight [expr {$device eq "M1" ? 1.0 : [dict get $offset weights $device]}]
            lappend lines [format "%-6s %8.3f %10.3f %10.3f %10.3f" $device $weight \
                [expr {[dict get $term threshold] * 1e3}] [expr {[dict get $term current] * 1e3}] \
                [expr {[dict get $term total] * 1e3}]]
        }
        lappend lines ""
    }

    lappend lines "noise estimate at the hottest points, in mV, w_X the weight of a step held on XP"
    lappend lines [format "%-9s %8s %8s %8s %8s %8s" point w_X first reset latch total]
    foreach point [dict get $result weight_points] {
        if {![dict exists $result noise_terms $point]} {
            continue
        }
        set terms [dict get $result noise_terms $point]
        lappend lines [format "%-9s %8.3f %8.3f %8.3f %8.3f %8.3f" $point [dict get $terms weight] \
            {*}[lmap key {first reset latch sigma} {expr {[dict get $terms $key] * 1e3}}]]
    }
    lappend lines ""

    dict for {edge kick} [dict get $result kick] {
        lappend lines [format "kick at the %s edge: %.2f fC in %.1f ps, i = %.1f uA, R_out C_in = %.1f ps, V = %.1f mV" \
            $edge [dict get $kick charge] [dict get $kick time] [expr {[dict get $kick current] * 1e6}] \
            [expr {[dict get $kick tau] * 1e12}] [expr {[dict get $kick kick] * 1e3}]]
    }
    lappend lines ""

    foreach failure [dict get $result failures] {
        lappend lines "failed: [lindex $failure 0]: [lindex $failure 1]"
    }
    if {[dict exists $result noise_seeds] && [dict size [dict get $result noise_seeds]] > 1} {
        lappend lines "noise at the hottest point over seeds [join [dict keys [dict get $result noise_seeds]] {, }]:\
            [join [lmap {seed value} [dict get $result noise_seeds] {format %.3f $value}] {, }] mV, the row takes their mean"
    }
    lappend lines [format "cost: %d bench runs, %d static noise runs and %d device runs,\
        %.1f, %.1f and %.1f CPU s, %.1f s wall" \
        [dict get $result runs] [dict get $result static_runs] [dict get $result device_runs] \
        [dict get $result cpu] [dict get $result static_cpu] [dict get $result device_cpu] [dict get $result seconds]]
    return $lines
}
