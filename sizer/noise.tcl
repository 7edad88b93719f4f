# ============================================================================
# noise.tcl - static noise cases, source sizing, noise testbench
# ============================================================================

namespace eval wavefront::noise {
    # Decision window of benches/comparator/noise.sp. CLK rises after 5 ps,
    # because ngspice cuts its step again and again in the idle reset state,
    # and a 20 ps lead cost up to 60 % of the Newton iterations of a window.
    variable window {trise 5e-12 tedge 50e-12 thigh 950e-12}

    # The reset step follows the point where CLK has passed VDD - |V_th| of
    # M7, so the charge lands after the precharge is off. Its voltage ramp
    # lasts stepWidth + 2 ps, the span of the 1 ps edges and 2 ps top of the
    # current pulse that it replaced.
    variable stepDelay 5e-12
    variable stepWidth 2e-12

    # Band of the first-stage and latch densities, and the top of the reset
    # integral. M7 opens over the 50 ps clock edge, so noise above about
    # 10 GHz is averaged out of the charge it leaves.
    variable band {1e8 1e10}
    variable resetTop 1e10
    variable levelFactor 0.7

    # Each trrandom sample is a breakpoint, after which ngspice restarts at a
    # tenth of the step. Two and a half samples an integration time, not five,
    # cut the Newton iterations of a decision by 30 to 55 %, and the held-source
    # correction covers the longer sample.
    variable samplesPerIntegration 2.5
    variable boltzmann 1.380649e-23
}

# ---- header -----------------------------------------------------------------
# The model, temperature, seed and supply lines that signoff's header holds,
# for runs of the sizer's own. Without a seed ngspice draws a new sequence
# in every run.
proc wavefront::noise::header {corner temperature conditions {seed 1}} {
    if {$corner ni {tt ss ff}} {
        error "noise: corner '$corner' is not one of tt ss ff"
    }
    if {![string is double -strict $temperature]} {
        error "noise: temperature '$temperature' is not a number"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "noise: seed '$seed' is not a whole number above zero"
    }
    return [join [list ".lib cornerMOSlv.lib mos_$corner" ".temp $temperature" ".option seed=$seed" \
        ".param vdd=[dict get $conditions vdd] vcm=[dict get $conditions vcm]"] \n]
}

# ---- static cases -----------------------------------------------------------
# The supply, the comparator, its loads and its wiring, after the header.
proc wavefront::noise::commonLines {header netlist {wiring ""}} {
    set lines [list $header ".include [file normalize $netlist]" \
        "VDD   vdd  0  {vdd}" \
        "XDUT  inp inn clk outp outn vdd 0 comparator" \
        "CLP   outp 0  10f" \
        "CLN   outn 0  10f"]
    if {$wiring ne ""} {
        lappend lines {*}[wavefront::wiring::lines $wiring "XDUT inp inn clk outp outn vdd 0 comparator"]
    }
    return $lines
}

# The latch with CLK high, the inputs at the common mode, XP and XN held
# about xp and both outputs held at meta. The density is that of the
# differential current of the output sources, referred also to a
# differential step on XP and XN, and the transconductance that of the step.
proc wavefront::noise::latchCase {title header netlist xp meta {wiring ""}} {
    variable band
    lassign $band low high
    set lines [concat [list $title] [commonLines $header $netlist $wiring] [list \
        "VCLK  clk  0  {vdd}" \
        "VINP  inp  0  {vcm}" \
        "VINN  inn  0  {vcm}" \
        "VXD   d    0  dc 0 ac 1" \
        "VT    t    0  $xp" \
        "EXP   xdut.xp t d 0 0.5" \
        "EXN   xdut.xn t d 0 -0.5" \
        "VOP   outp 0  $meta" \
        "VON   outn 0  $meta" \
        "HP    op   0  VOP 1" \
        "HN    on   0  VON 1" \
        ".control" \
        "noise v(op,on) VXD lin 100 $low $high" \
        "setplot noise1" \
        "let density = mean(onoise_spectrum^2)" \
        "let referred = mean(inoise_spectrum^2)" \
        "let transconductance = mean(onoise_spectrum / inoise_spectrum)" \
        "print density referred transconductance" \
        ".endc" ".end"]]
    return [join $lines \n]\n
}

# Every case holds CLK and both inputs at DC. XP and XN are reached by their
# hierarchical names, OUTP and OUTN by the ports.
proc wavefront::noise::cases {header netlist trip meta {wiring ""}} {
    variable band
    variable resetTop
    lassign $band low high
    set common [commonLines $header $netlist $wiring]
    set differential [list \
        "VCM   cm   0  {vcm}" \
        "VID   d    0  dc 0 ac 1" \
        "EP    inp  cm d 0 0.5" \
        "EN    inn  cm d 0 -0.5"]

    set first [concat [list "first stage at the trip point"] $common $differential [list \
        "VCLK  clk  0  {vdd}" \
        "VXP   xdut.xp 0 $trip" \
        "VXN   xdut.xn 0 $trip" \
        "HP    op   0  VXP 1" \
        "HN    on   0  VXN 1" \
        ".control" \
        "noise v(op,on) VID lin 100 $low $high" \
        "setplot noise1" \
        "let density = mean(inoise_spectrum^2)" \
        "let transconductance = mean(onoise_spectrum / inoise_spectrum)" \
        "print density transconductance" \
        ".endc" ".end"]]

    set latch [latchCase "latch at its metastable point" $header $netlist $trip $meta $wiring]

    set reset [concat [list "reset noise with CLK low"] $common $differential [list \
        "VCLK  clk  0  0" \
        ".control" \
        "noise v(xdut.xp,xdut.xn) VID dec 20 1e3 $resetTop" \
        "setplot noise2" \
        "let variance = onoise_total^2" \
        "print variance" \
        ".endc" ".end"]]

    set capacitance [concat [list "XP capacitance with CLK low"] $common [list \
        "VCLK  clk  0  0" \
        "VINP  inp  0  {vcm}" \
        "VINN  inn  0  {vcm}" \
        "IAC   0    xdut.xp dc 0 ac 1" \
        ".control" \
        "ac lin 1 1e6 1e6" \
        "let capacitance = imag(1 / v(xdut.xp)) / (2 * pi * 1e6)" \
        "print capacitance" \
        ".endc" ".end"]]

    return [dict create first [join $first \n]\n latch $latch \
        reset [join $reset \n]\n capacitance [join $capacitance \n]\n]
}

# Runs the four static cases in parallel and returns their figures.
proc wavefront::noise::measure {folder header netlist trip meta {wiring ""}} {
    set decks [cases $header $netlist $trip $meta $wiring]
    set jobs {}
    dict for {name text} $decks {
        set run [wavefront::ngspice::folder [file join $folder $name]]
        set handle [open [file join $run $name.sp] w]
        puts -nonewline $handle $text
        close $handle
        lappend jobs [list $run $name.sp]
    }
    set results [wavefront::ngspice::all $jobs]
    set figures [dict create]
    foreach name [dict keys $decks] result $results {
        dict set figures $name [lindex $result 0]
    }
    set measured [dict create \
        input_density    [figure $figures first density] \
        first_gm         [figure $figures first transconductance] \
        output_density   [figure $figures latch density] \
        latch_referred   [figure $figures latch referred] \
        latch_gm         [figure $figures latch transconductance] \
        reset_variance   [figure $figures reset variance] \
        reset_capacitance [figure $figures capacitance capacitance]]
    dict for {name value} $measured {
        if {!($value > 0)} {
            error "noise: static case gave $name = $value, not a positive figure"
        }
    }
    set cpu 0.0
    foreach result $results {
        set cpu [expr {$cpu + [lindex $result 1]}]
    }
    dict set measured cpu $cpu
    return $measured
}

proc wavefront::noise::figure {figures run name} {
    if {![dict exists $figures $run $name]} {
        error "noise: the $run case printed no $name"
    }
    return [dict get $figures $run $name]
}

# ---- source sizes -----------------------------------------------------------
# Sizes the sources of one point from its static cases. integration is the
# first-stage integration time of the delay model, gain the first-stage gain
# of equation 13 and precharge |V_th| of M7. Returns the include parameters
# and the predicted input-referred sigma of each term.
proc wavefront::noise::size {measured integration gain precharge vdd} {
    variable window
    variable stepDelay
    variable stepWidth
    variable levelFactor
    variable samplesPerIntegration
    foreach {name value} [list integration $integration gain $gain precharge $precharge vdd $vdd] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "noise: $name '$value' is not a positive number"
        }
    }

    # sample interval in 0.1 ps steps
    set sample [expr {round($integration / $samplesPerIntegration * 1e13) * 1e-13}]
    if {$sample < 1e-12} {
        error "noise: sample interval [format %.2g $sample] s is below 1 ps"
    }
    set stepAt [expr {[dict get $window trise] + [dict get $window tedge] * ($vdd - $precharge) / $vdd + $stepDelay}]
    set stepAt [expr {round($stepAt * 1e13) * 1e-13}]
    set delay [offGrid $sample $stepAt]

    set inputDensity [dict get $measured input_density]
    set outputDensity [dict get $measured output_density]
    set sigmaIn [wavefront::sources::heldSigma [expr {$inputDensity / 2.0}] $sample $integration]
    set sigmaOut [wavefront::sources::heldSigma [expr {$outputDensity / 2.0}] $sample $integration]
    set nodeSigma [expr {sqrt([dict get $measured reset_variance] / 2.0)}]
    set charge [expr {[dict get $measured reset_capacitance] * $nodeSigma}]

    set first [expr {sqrt($inputDensity / (2.0 * $integration))}]
    set latch [expr {sqrt([dict get $measured latch_referred] / (2.0 * $integration)) / $gain}]
    set reset [expr {sqrt([dict get $measured reset_variance]) / $gain}]
    set total [expr {sqrt($first**2 + $latch**2 + $reset**2)}]

    set parameters [dict create ts_noise $sample td_noise $delay sigma_in $sigmaIn sigma_out $sigmaOut \
        charge_step $charge tstep_at $stepAt tstep_width $stepWidth level_step [expr {$levelFactor * $total}]]
    set predicted [dict create first $first latch $latch reset $reset total $total]
    return [dict create parameters $parameters predicted $predicted]
}

# Picks the first sample delay, in 0.1 ps steps, that keeps every corner of
# the clock and of the reset step at least 1 ps off the sample grid. A
# sample on the end of the step's 1 ps edge, when the step was a current
# pulse, stopped a run at ss and 85 degC with 'Timestep too small'. The step
# is now a ramp with two corners, and the four times of the pulse are kept
# clear as before, so the sample grid of every point stays as it was. The
# search starts at 3 ps, because a first sample within 2.4 ps of the start
# made ngspice 45 about ten times slower (72 against 7 CPU seconds for the
# same 16 decisions at ss and 85 degC on the extracted netlist).
proc wavefront::noise::offGrid {sample stepAt} {
    variable window
    variable stepWidth
    set trise [dict get $window trise]
    set tedge [dict get $window tedge]
    set thigh [dict get $window thigh]
    set events [list $trise [expr {$trise + $tedge}] [expr {$trise + $tedge + $thigh}] \
                    [expr {$trise + 2 * $tedge + $thigh}] $stepAt [expr {$stepAt + 1e-12}] \
                    [expr {$stepAt + 1e-12 + $stepWidth}] [expr {$stepAt + 2e-12 + $stepWidth}]]
    for {set tenths 30} {$tenths < 30 + round($sample * 1e13)} {incr tenths} {
        set delay [expr {$tenths * 1e-13}]
        set clear 1
        foreach event $events {
            set phase [expr {fmod($event - $delay + 100 * $sample, $sample)}]
            if {$phase < 1e-12 || $sample - $phase < 1e-12} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $delay
        }
    }
    error "noise: no sample delay keeps the clock edges off a [format %.1f [expr {$sample * 1e12}]] ps grid"
}

# ---- generated include ------------------------------------------------------
proc wavefront::noise::include {parameters command} {
    set lines [list "* [string repeat = 76]" \
        "* noise_sources.inc - random source sizes of the noise testbench" \
        "* [string repeat = 76]" \
        "* Generated by '$command'." ""]
    dict for {name value} $parameters {
        lappend lines [format ".param %-12s = %.6g" $name $value]
    }
    return [join $lines \n]\n
}

# ---- noise testbench deck ---------------------------------------------------
# The committed bench loads the tt models and the committed netlist. Both
# lines are replaced by the point's header and the netlist under test, and
# extra parameters follow the bench so that the last definition wins.
proc wavefront::noise::deck {benchPath header netlist {extra {}} {wiring ""}} {
    set out [wavefront::bench::body $benchPath $header $netlist $wiring]
    lappend out {*}[wavefront::bench::parameterLines $extra] .end
    return [join $out \n]\n
}

# ---- one point --------------------------------------------------------------
# prepare runs the static cases, sizes the sources and writes the testbench
# deck of one point. It returns the run folder and deck with the sizes, so
# the testbench can join a set of parallel runs. finish reads its decision
# record and fits it.
proc wavefront::noise::prepare {benchPath folder header netlist sizes roles conditions command {extra {}} {wiring ""}} {
    set vdd [dict get $conditions vdd]
    set trip [expr {$vdd - [dict get $roles tail vth]}]
    set meta [dict get $roles latchn vth]
    set measured [measure [file join $folder static] $header $netlist $trip $meta $wiring]

    set prediction [wavefront::ratios::predict $sizes $roles $conditions $wiring]
    set integration [dict get $prediction delay integration]
    set sized [size $measured $integration [dict get $prediction gain] [dict get $roles precharge vth] $vdd]

    set run [wavefront::ngspice::folder [file join $folder bench]]
    set handle [open [file join $run noise_sources.inc] w]
    puts -nonewline $handle [include [dict get $sized parameters] $command]
    close $handle
    set handle [open [file join $run noise.sp] w]
    puts -nonewline $handle [deck $benchPath $header $netlist $extra $wiring]
    close $handle
    return [dict create job [list $run noise.sp] measured $measured sized $sized \
        integration $integration gain [dict get $prediction gain]]
}

proc wavefront::noise::finish {prepared} {
    lassign [dict get $prepared job] run deckName
    set output [file join $run [file rootname $deckName].out]
    if {![file readable $output]} {
        error "noise: no output of the testbench in $run"
    }
    set handle [open $output]
    set text [read $handle]
    close $handle
    set levels [wavefront::probit::parse $text]
    set step [expr {[dict get $prepared sized parameters level_step] * 1e3}]
    return [dict create fit [wavefront::probit::fit $levels $step] levels $levels]
}

proc wavefront::noise::point {benchPath folder header netlist sizes roles conditions command {extra {}} {wiring ""}} {
    set prepared [prepare $benchPath $folder $header $netlist $sizes $roles $conditions $command $extra $wiring]
    lassign [lindex [wavefront::ngspice::all [list [dict get $prepared job]]] 0] figures cpu
    return [dict merge $prepared [finish $prepared] [dict create figures $figures cpu $cpu]]
}

# ---- estimate of the sizing equations ---------------------------------------
# First stage 2 k T gamma V_ov / (C_X dV) and reset 2 k T / C_X over the
# first-stage gain, with gamma from the kit's thermal noise of M1 at its
# integration bias. With a latch dict, the reset step and the latch are
# referred through the weight of a step on XP instead, and the latch term is
# added: its output current density where regeneration starts, over the mean
# of XP's transconductance to the outputs at the trip and at that moment,
# averaged over the rise. The input noise is then averaged over the time the
# signal is, T / (A_1 w_X), because the first stage goes on integrating
# while the second stage responds.
#   latch   {density gm_trip gm_regeneration rise weight}
proc wavefront::noise::estimate {roles cx gain vcm kelvin {latch ""}} {
    variable boltzmann
    set input [dict get $roles input]
    set gamma [expr {[dict get $input sid] / (4.0 * $boltzmann * $kelvin * [dict get $input gm])}]
    set overdrive [expr {$vcm - [dict get $input vth]}]
    set swing [dict get $roles tail vth]
    set first [expr {sqrt(2.0 * $boltzmann * $kelvin * $gamma * $overdrive / ($cx * $swing))}]
    if {$latch eq ""} {
        set reset [expr {sqrt(2.0 * $boltzmann * $kelvin / $cx) / $gain}]
        return [dict create sigma [expr {hypot($first, $reset)}] first $first reset $reset gamma $gamma]
    }
    foreach key {density gm_trip gm_regeneration rise weight} {
        if {![dict exists $latch $key]} {
            error "noise: latch term lacks $key"
        }
        set $key [dict get $latch $key]
    }
    foreach {name value} [list density $density gm_trip $gm_trip gm_regeneration $gm_regeneration rise $rise] {
        if {!($value > 0)} {
            error "noise: latch term needs a positive $name"
        }
    }
    set weight [expr {abs($weight)}]
    set first [expr {$first * sqrt($gain * $weight)}]
    set reset [expr {sqrt(2.0 * $boltzmann * $kelvin / $cx) * $weight}]
    set transconductance [expr {($gm_trip + $gm_regeneration) / 2.0}]
    set latchTerm [expr {sqrt($density / (2.0 * $rise)) / $transconductance * $weight}]
    return [dict create sigma [expr {sqrt($first**2 + $reset**2 + $latchTerm**2)}] first $first reset $reset \
        latch $latchTerm gamma $gamma weight $weight]
}

# The latch at the trip and where regeneration starts, the outputs held at
# V_th of M11 in both.
proc wavefront::noise::latchDecks {header netlist trip regeneration meta {wiring ""}} {
    set decks [dict create]
    foreach {name xp} [list trip $trip regeneration $regeneration] {
        dict set decks $name [latchCase "latch with XP at $name" $header $netlist $xp $meta $wiring]
    }
    return $decks
}

# ---- printed figures --------------------------------------------------------
proc wavefront::noise::sourceHeading {} {
    return [format "%-9s %10s %10s %9s %8s %8s %9s %9s %8s %8s %8s" point S_in_V2/Hz S_out_A2/Hz \
        reset_mV C_X_fF T_s_ps in_mV out_uA first_mV latch_mV reset_mV]
}

# One row of noise-sources, from the static figures and the sized sources of
# a point.
proc wavefront::noise::sourceLine {name measured sized} {
    set parameters [dict get $sized parameters]
    set predicted [dict get $sized predicted]
    return [format "%-9s %10.3e %10.3e %9.3f %8.2f %8.1f %9.3f %9.3f %8.3f %8.3f %8.3f" $name \
        [dict get $measured input_density] [dict get $measured output_density] \
        [expr {sqrt([dict get $measured reset_variance]) * 1e3}] \
        [expr {[dict get $measured reset_capacitance] * 1e15}] \
        [expr {[dict get $parameters ts_noise] * 1e12}] [expr {[dict get $parameters sigma_in] * 1e3}] \
        [expr {[dict get $parameters sigma_out] * 1e6}] [expr {[dict get $predicted first] * 1e3}] \
        [expr {[dict get $predicted latch] * 1e3}] [expr {[dict get $predicted reset] * 1e3}]]
}

# The figures of one noise point, as the noise command prints them.
proc wavefront::noise::reportLines {result} {
    set fit [dict get $result fit]
    set predicted [dict get $result sized predicted]
    set lines [list \
        [format "noise_mv = %.6g" [dict get $fit sigma]] \
        [format "noise_error_mv = %.6g" [dict get $fit sigma_error]] \
        [format "noise_offset_mv = %.6g" [dict get $fit offset]] \
        [format "noise_mixed_levels = %d" [dict get $fit mixed]] \
        [format "noise_step_variance_v2 = %.6g" [dict get $result figures step_variance]] \
        [format "noise_reset_variance_v2 = %.6g" [dict get $result measured reset_variance]]]
    foreach term {first latch reset total} {
        lappend lines [format "noise_predicted_%s_mv = %.6g" $term [expr {[dict get $predicted $term] * 1e3}]]
    }
    lappend lines [format "noise_cpu_s = %.2f" [dict get $result cpu]]
    return $lines
}
