# ============================================================================
# reports.test - printed figures of ratios, devices and noise
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/reports
set folder $scratch/reports
file mkdir $folder

proc words {line} {
    regexp -all -inline {\S+} $line
}

# Words of the first line that starts with the given words.
proc wordsAt {lines args} {
    foreach line $lines {
        set found [words $line]
        if {[lrange $found 0 [llength $args]-1] eq $args} {
            return $found
        }
    }
    error "no line starts with '$args'"
}

proc near {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance * abs($want)} {
            return 0
        }
    }
    return 1
}
proc nearMillionth {expected actual} {near 1e-6 $expected $actual}
customMatch near nearMillionth

# ============================================================================
# Ratio report
# ============================================================================
# Every figure differs from the others on its line, so a swapped key shows,
# and a factor of 1e3 moves every one of them by more than the printed digits.
set ratioResult [dict create \
    conditions {vdd 1.2 vcm 0.7 vdiff 0.01 fclk 5e8 rsource 2000 cload 10e-15} \
    wiring     none \
    predictions {
        tt_27 {
            delay  {delay 3.456e-10 integration 1.234e-10 latch 2.222e-10 imbalance 0.0456}
            three_term {delay 5.678e-10 integration 1.234e-10 rise 3.111e-10 regeneration 1.333e-10 split 0.0234}
            rise   {rise 3.111e-10 ramp 2.468e-10 drive 6.43e-11 split 0.0234 losing 0.4321}
            energy {energy 1.5432e-13 terms {first_stage 6.12e-14 output 2.37e-14 tails 1.66e-14 clock 9.24e-15
                    losing 1.11e-14}}
            cx 2.3456e-14 gain 1.72 noise {sigma 6.543e-4} shared 0.2345
        }
        ss_85 {
            delay  {delay 4.567e-10 integration 1.5e-10 latch 3.067e-10 imbalance 0.0312}
            three_term {delay 6.789e-10 integration 1.5e-10 rise 3.95e-10 regeneration 1.339e-10 split 0.0345}
            rise   {rise 3.95e-10 ramp 3.5e-10 drive 4.5e-11 split 0.0345 losing 0.3876}
            energy {energy 1.4e-13 terms {first_stage 5.53e-14 output 2.14e-14 tails 1.92e-14 clock 8.81e-15
                    losing 9.87e-15}}
            cx 2.1e-14 gain 1.55 noise {sigma 7.1e-4} shared 0.251
        }
    } \
    points {slowest {ss 85} fastest {tt 27} weakest {ss -40} noisiest {ff 85} hungriest {ff 85}} \
    rows {} \
    phases {
        ss_85 {integration_ps 160.2 common_ps 45.6 regeneration_ps 280.3 split_mv -31.7 edge_mv 240.8
               losing_mv 95.4 reset_fj 118.9 evaluation_fj 52.3 clock_fj 12.7}
        tt_27 {integration_ps 131.1 common_ps 38.2 regeneration_ps 190.4 split_mv 44.9 edge_mv 228.6
               losing_mv 81.5 reset_fj 126.4 evaluation_fj 47.7 clock_fj 13.6}
    } \
    offset {
        tt_27 {
            weights {M5 -0.1 M13 0.03 M17 0.566 M9 0.32 M11 0.14}
            terms {
                M1  {threshold 2.1e-3  current 0.45e-3 total 2.148e-3}
                M17 {threshold 1.2e-3  current 0.33e-3 total 1.245e-3}
                M5  {threshold 0.21e-3 current 0.05e-3 total 0.216e-3}
            }
        }
    } \
    fits {
        tt_27 {
            t0 1.234e-10 t1 1.851e-10 c_add 1.1728e-14
            weights0 {M5 -0.1 M13 0.03 M17 0.566 M9 0.32 M11 0.14}
            weights1 {M5 -0.08 M13 0.045 M17 0.481 M9 0.251 M11 0.117}
        }
    } \
    weight_points {tt_27 ff_85} \
    weights_from "" \
    noise_terms {
        tt_27 {weight 0.596 first 6.1e-4 reset 3.2e-4 latch 4.4e-4 sigma 8.18e-4}
    } \
    kick {
        rise {charge 4.56  time 35.2 current 1.2954e-4 tau 1.23e-11 kick 0.1567}
        fall {charge -3.21 time 28.4 current 1.13e-4   tau 1.23e-11 kick 0.1389}
    } \
    failures {{{noise {ff 85}} {probit: mixed decisions at 2 of 7 levels, three are needed}}} \
    runs 25 static_runs 4 device_runs 9 cpu 123.46 static_cpu 5.67 device_cpu 7.89 seconds 90.12]

set report [wavefront::ratios::report $ratioResult]

# ---- heading lines ----------------------------------------------------------
test reports-conditions {the conditions line gives every condition as it was read} -body {
    lindex $report 0
} -result {conditions: vdd=1.2, vcm=0.7, vdiff=0.01, fclk=5e8, rsource=2000, cload=10e-15}

test reports-predictions {delays in ps, energy in fJ, C_X in fF and noise in mV at each point} -body {
    list [wordsAt $report tt_27] [wordsAt $report ss_85]
} -result {{tt_27 567.8 345.6 123.4 246.8 64.3 133.3 154.3 23.46 1.72 0.654} {ss_85 678.9 456.7 150.0 350.0 45.0 133.9 140.0 21.00 1.55 0.710}}

test reports-chosen {the chosen points are named by role} -body {
    lsearch -inline $report slowest*
} -result {slowest ss_85, fastest tt_27, lowest first-stage gain ss_-40, noisiest at the hottest ff_85, highest energy ff_85}

# ---- phase split ------------------------------------------------------------
test reports-phase-delay {delay and voltage terms of each phase, predicted, simulated and their ratio} -body {
    lmap term {integration_ps common_rise_ps regeneration_ps regeneration_eq15_ps latch_imbalance_mV
               imbalance_eq15_mV xp_at_edge_mV losing_output_mV} {
        lrange [wordsAt $report ss_85 $term] 2 end
    }
} -result {{150.0 160.2 0.94} {395.0 45.6 8.66} {133.9 280.3 0.48} {306.7 280.3 1.09} {34.5 -31.7 -1.09} {31.2 -31.7 -0.98} {251.0 240.8 1.04} {387.6 95.4 4.06}}

test reports-phase-charge {reset, evaluation and clock energy in fJ at both points} -body {
    set shown {}
    foreach point {ss_85 tt_27} {
        foreach term {reset_fJ evaluation_fJ clock_fJ} {
            lappend shown [lrange [wordsAt $report $point $term] 2 end]
        }
    }
    set shown
} -result {{55.3 118.9 0.47} {50.5 52.3 0.97} {8.8 12.7 0.69} {61.2 126.4 0.48} {51.4 47.7 1.08} {9.2 13.6 0.68}}

test reports-phase-points {each measured point prints its eleven terms once} -body {
    list [llength [lsearch -all -regexp $report {^ss_85\s+[a-z0-9_]+_(ps|mV|fJ)\s}]] \
         [llength [lsearch -all -regexp $report {^tt_27\s+[a-z0-9_]+_(ps|mV|fJ)\s}]]
} -result {11 11}

# ---- offset terms and kick --------------------------------------------------
test reports-offset-terms {weights and the terms of each pair in mV} -body {
    set start [lsearch -exact $report "offset terms at tt_27, sigma in mV"]
    lmap line [lrange $report $start+1 $start+4] {words $line}
} -result {{device weight threshold current total} {M1 1.000 2.100 0.450 2.148} {M17 0.566 1.200 0.330 1.245} {M5 -0.100 0.210 0.050 0.216}}

test reports-weight-fits {both integration times, the added capacitance and every weight of a fit} -body {
    list [wordsAt $report tt_27 T0] [wordsAt $report tt_27 T1]
} -result {{tt_27 T0 123.4 0.00 -0.100 0.030 0.566 0.320 0.140} {tt_27 T1 185.1 11.73 -0.080 0.045 0.481 0.251 0.117}}

test reports-weight-no-fit {a weight point without a fit is named} -body {
    lsearch -inline $report {ff_85 *}
} -result {ff_85     no fit, because a gate-step run failed}

test reports-weights-own {the offset prediction names the run's own weights} -body {
    lsearch -inline $report {offset prediction: *}
} -result {offset prediction: this run's own weights at T0 of each point}

test reports-weights-file {the offset prediction names the fit file it took} -body {
    set fitted $ratioResult
    dict set fitted weights_from build/sizer/first/fit.tcl
    lsearch -inline [wavefront::ratios::report $fitted] {offset prediction: *}
} -result {offset prediction: weights of build/sizer/first/fit.tcl at this design's own T of each point}

test reports-noise-terms {the weight and each noise term in mV, a point without terms left out} -body {
    set start [lsearch -glob $report "noise estimate at the hottest points*"]
    lmap line [lrange $report $start+1 $start+3] {words $line}
} -result {{point w_X first reset latch total} {tt_27 0.596 0.610 0.320 0.440 0.818} {}}

test reports-kick {charge, time, current, time constant and kick of each edge} -body {
    lsearch -all -inline $report {kick at *}
} -result {{kick at the rise edge: 4.56 fC in 35.2 ps, i = 129.5 uA, R_out C_in = 12.3 ps, V = 156.7 mV} {kick at the fall edge: -3.21 fC in 28.4 ps, i = 113.0 uA, R_out C_in = 12.3 ps, V = 138.9 mV}}

# ---- failures and cost ------------------------------------------------------
test reports-failures {each failed run is named with its message} -body {
    lsearch -all -inline $report {failed: *}
} -result {{failed: noise {ff 85}: probit: mixed decisions at 2 of 7 levels, three are needed}}

test reports-cost {run counts and CPU seconds of each kind} -body {
    lindex $report end
} -result {cost: 25 bench runs, 4 static noise runs and 9 device runs, 123.5, 5.7 and 7.9 CPU s, 90.1 s wall}

# ---- broken results ---------------------------------------------------------
test reports-no-clock-charge {a phase run without its clock charge fails} -body {
    set broken $ratioResult
    dict unset broken phases tt_27 clock_fj
    wavefront::ratios::report $broken
} -returnCodes error -result {key "clock_fj" not known in dictionary}

test reports-no-noise-estimate {a prediction without its noise estimate fails} -body {
    set broken $ratioResult
    dict unset broken predictions ss_85 noise
    wavefront::ratios::report $broken
} -returnCodes error -result {key "noise" not known in dictionary}

test reports-garbled-kick {a kick that is not a number fails} -body {
    set broken $ratioResult
    dict set broken kick fall kick 0.13x9
    wavefront::ratios::report $broken
} -returnCodes error -result {can't use non-numeric string as operand of "*"}

# ============================================================================
# Offset prediction
# ============================================================================
# Unit devices of 1 um by 1 um, two a side, so each term is the weight times
# the kit figure. M1 has 4 mV of threshold term, and M17 at weight 1 has
# 0.03 / 10 = 3 mV of current term, so sigma is exactly 5 mV.
set unitSizes {}
foreach {name type} {M1 nmos M5 nmos M13 nmos M17 pmos M9 pmos M11 nmos} {
    dict set unitSizes $name [dict create type $type w 1.0 l 1.0 units 2]
}
set unitRoles {}
foreach role {input clocked reset tail latchp latchn} {
    dict set unitRoles $role gm_id 10.0
}
set unitWeights  {M5 0.0 M13 0.0 M17 1.0 M9 0.0 M11 0.0}
set coefficients {nmos {avt 4e-3 abeta 0.0 dw 0.0 dl 0.0} pmos {avt 0.0 abeta 0.03 dw 0.0 dl 0.0}}

test reports-offset-predicted {the offset sigma is in mV and the terms in V} -body {
    lassign [wavefront::ratios::offsetPredicted $unitSizes $unitRoles $unitWeights $coefficients] sigma terms
    list $sigma [dict get $terms M1 threshold] [dict get $terms M1 current] \
         [dict get $terms M17 threshold] [dict get $terms M17 current]
} -match near -result {5.0 4e-3 0.0 0.0 3e-3}

test reports-offset-predicted-weight {the M17 term follows its weight} -body {
    set weights [dict replace $unitWeights M17 -0.5]
    lindex [wavefront::ratios::offsetPredicted $unitSizes $unitRoles $weights $coefficients] 0
} -match near -result [expr {sqrt(16.0 + 2.25)}]

test reports-offset-predicted-no-weight {weights without M9 fail} -body {
    wavefront::ratios::offsetPredicted $unitSizes $unitRoles [dict remove $unitWeights M9] $coefficients
} -returnCodes error -result {ratios: no offset weight for M9}

# ============================================================================
# Refusals
# ============================================================================
test reports-stepped-second-gate {a second M17 unit on XN is refused} -body {
    set copy [editedCopy comparator/comparator.spice $folder/second_gate.spice \
                  [list "XM17b   TP    XP " "XM17b   TP    XN "]]
    wavefront::ratios::stepped $copy M17 0.01 $folder/second_gate_step.spice
} -returnCodes error -result {ratios: units of M17 have different gates}

test reports-stepped-first-gate {a first M17 unit on XN is refused} -body {
    set copy [editedCopy comparator/comparator.spice $folder/first_gate.spice \
                  [list "XM17a   TP    XP " "XM17a   TP    XN "]]
    wavefront::ratios::stepped $copy M17 0.01 $folder/first_gate_step.spice
} -returnCodes error -result {ratios: units of M17 have different gates}

test reports-sizes-type {a device of type cmos is refused with its line} -body {
    set copy [editedCopy comparator/first_cut.tcl $folder/cmos_device.tcl \
                  [list "device  M7    pmos" "device  M7    cmos"]]
    wavefront::sizes::read $copy
} -returnCodes error -match glob -result {sizes: *cmos_device.tcl line 16: M7: type 'cmos' is not nmos or pmos}

test reports-sizes-dummy-type {a dummy of type cmos is refused too} -body {
    set copy [editedCopy comparator/first_cut.tcl $folder/cmos_dummy.tcl \
                  [list "dummy   MDP   pmos" "dummy   MDP   cmos"]]
    wavefront::sizes::read $copy
} -returnCodes error -match glob -result {sizes: *cmos_dummy.tcl line * MDP: type 'cmos' is not nmos or pmos}

lassign [wavefront::sizes::read comparator/sizes.tcl] order committedSizes

test reports-devices-type {a role given a type other than nmos or pmos fails} -body {
    wavefront::devices::deck [dict replace $committedSizes M17 [dict replace [dict get $committedSizes M17] type cmos]] \
        tt 27 {vdd 1.2 vcm 0.7}
} -returnCodes error -result {devices: M17 is cmos, the tail role needs pmos}

test reports-devices-type-input {an nmos role given pmos fails} -body {
    wavefront::devices::deck [dict replace $committedSizes M1 [dict replace [dict get $committedSizes M1] type pmos]] \
        tt 27 {vdd 1.2 vcm 0.7}
} -returnCodes error -result {devices: M1 is pmos, the input role needs nmos}

# ============================================================================
# Device table
# ============================================================================
# The drain and source junctions differ, so the table shows which one it took.
set deviceTable {
    tt_27 {
        input {device M1 vth 0.3123 beta 8.5e-4 gm_id 12.34 gds 2.345e-6 gate_per_um 1.234e-15
               overlap_per_um 3.21e-16 drain_junction_per_um 5.67e-16 source_junction_per_um 7.89e-16}
        tail  {device M17 vth 0.4012 beta {} gm_id 8.76 gds 4.56e-7 gate_per_um 1.111e-15
               overlap_per_um 2.22e-16 drain_junction_per_um 6.54e-16 source_junction_per_um 8.9e-16}
    }
    ss_85 {
        input {device M1 vth 0.2876 beta 7.25e-4 gm_id 13.1 gds 3.1e-6 gate_per_um 1.19e-15
               overlap_per_um 3.05e-16 drain_junction_per_um 5.43e-16 source_junction_per_um 7.6e-16}
    }
}

test reports-devices-columns {threshold in mV, current factor in uA/V2, g_ds in uS, capacitances in fF/um} -body {
    set lines [wavefront::devices::describe $deviceTable]
    list [words [lindex $lines 0]] [wordsAt $lines tt_27 input] [wordsAt $lines ss_85 input]
} -result {{point role device vth_mV beta_uA/V2 gm/id gds_uS cg_fF/um cov_fF/um cj_fF/um} {tt_27 input M1 312.3 850.0 12.34 2.345 1.234 0.321 0.567} {ss_85 input M1 287.6 725.0 13.10 3.100 1.190 0.305 0.543}}

test reports-devices-weak {a role without a current factor prints weak} -body {
    wordsAt [wavefront::devices::describe $deviceTable] tt_27 tail
} -result {tt_27 tail M17 401.2 weak 8.76 0.456 1.111 0.222 0.654}

test reports-devices-no-junction {an entry without its drain junction fails} -body {
    set broken $deviceTable
    dict unset broken ss_85 input drain_junction_per_um
    wavefront::devices::describe $broken
} -returnCodes error -result {key "drain_junction_per_um" not known in dictionary}

# ============================================================================
# Noise figures
# ============================================================================
set noiseMeasured {input_density 4.567e-17 output_density 2.345e-23 latch_referred 5e-17
                   reset_variance 1.44e-6 reset_capacitance 1.612e-14}
set noiseSized {
    parameters {ts_noise 1.02e-11 td_noise 3.3e-12 sigma_in 1.0953e-3 sigma_out 7.851e-7 charge_step 1.3e-17}
    predicted  {first 6.69e-4 latch 3.5e-4 reset 6.0e-4 total 9.6e-4}
}

# ---- noise-sources rows -----------------------------------------------------
test reports-noise-heading {the noise-sources heading names each column and unit} -body {
    words [wavefront::noise::sourceHeading]
} -result {point S_in_V2/Hz S_out_A2/Hz reset_mV C_X_fF T_s_ps in_mV out_uA first_mV latch_mV reset_mV}

test reports-noise-source-line {densities, reset sigma, C_X, T_s, source sizes and predicted terms} -body {
    words [wavefront::noise::sourceLine ss_85 $noiseMeasured $noiseSized]
} -result {ss_85 4.567e-17 2.345e-23 1.200 16.12 10.2 1.095 0.785 0.669 0.350 0.600}

test reports-noise-source-no-interval {sized sources without T_s fail} -body {
    set broken $noiseSized
    dict unset broken parameters ts_noise
    wavefront::noise::sourceLine ss_85 $noiseMeasured $broken
} -returnCodes error -result {key "ts_noise" not known in dictionary}

test reports-noise-source-garbled {a reset variance that is not a number fails} -body {
    wavefront::noise::sourceLine ss_85 [dict replace $noiseMeasured reset_variance 1.44e-6V] $noiseSized
} -returnCodes error -result {expected floating-point number but got "1.44e-6V"}

# ---- noise command ----------------------------------------------------------
set noiseResult [dict create \
    fit      {sigma 0.71234567 sigma_error 0.0567 offset -0.1234 mixed 5} \
    sized    {predicted {first 4.1e-4 latch 3.2e-4 reset 5.3e-4 total 7.42e-4}} \
    figures  {step_variance 1.23e-7} \
    measured {reset_variance 1.44e-6} \
    cpu      12.346]

test reports-noise-lines {every figure of the noise command with its unit} -body {
    wavefront::noise::reportLines $noiseResult
} -result {{noise_mv = 0.712346} {noise_error_mv = 0.0567} {noise_offset_mv = -0.1234} {noise_mixed_levels = 5} {noise_step_variance_v2 = 1.23e-07} {noise_reset_variance_v2 = 1.44e-06} {noise_predicted_first_mv = 0.41} {noise_predicted_latch_mv = 0.32} {noise_predicted_reset_mv = 0.53} {noise_predicted_total_mv = 0.742} {noise_cpu_s = 12.35}}

test reports-noise-no-step {a run that printed no step variance fails} -body {
    wavefront::noise::reportLines [dict replace $noiseResult figures {}]
} -returnCodes error -result {key "step_variance" not known in dictionary}

# ============================================================================
# Noise testbench on known draws
# ============================================================================
# The copy of the bench holds VRXP at the decision's index in its level and
# VRXN at the level plus half that index, so XP minus XN draws t / 2 - l for
# t = 0 to 3 and l = 0 to 2.
#   mean            0.75 - 1                    = -0.25
#   sum of squares  3 * 0.25 * 5 + 4 * 1 * 2    = 11.75
#   draw variance   11.75 / 11                  = 1.0681818
# A charge step of 10 aC through the bench's 1 aF on 10 fF moves XP by
# 10 / 10.001 mV a unit, and within a level only t / 2 varies, so the pooled
# split is 3 * 1.25 / 9 * (10 / 10.001)^2 mV2 = 4.165834e-7 V2.
# The bisection takes 2 + 11 decisions before the 12 of the levels.
proc knownDraws {} {
    global folder cases
    set run [wavefront::ngspice::folder $folder/known_draws]
    set bench [editedCopy benches/comparator/noise.sp $folder/known_draws.sp [list \
        "VRXP  rxp   0    dc 0 trrandom(2 {4*twindow} 0 1 0)" "VRXP  rxp   0    dc 0" \
        "VRXN  rxn   0    dc 0 trrandom(2 {4*twindow} 0 1 0)" "VRXN  rxn   0    dc 0" \
        "  while taken < per_level\n" [join {
            "  while taken < per_level"
            "    let known_p = taken"
            "    let known_n = level + taken / 2"
            "    alter vrxp dc = $&known_p"
            "    alter vrxn dc = $&known_n"
            ""} \n]]]
    set sources {ts_noise 1e-11 td_noise 3.3e-12 sigma_in 1e-3 sigma_out 1e-6 charge_step 1e-17
                 tstep_at 58.3e-12 tstep_width 2e-12 level_step 1e-3}
    set handle [open $run/noise_sources.inc w]
    puts -nonewline $handle [wavefront::noise::include $sources reports.test]
    close $handle
    set handle [open $run/noise.sp w]
    puts -nonewline $handle [wavefront::noise::deck $bench [wavefront::noise::header tt 27 {vdd 1.2 vcm 0.7}] \
        $cases/standin.spice {levels 3 per_level 4 use_in 0 use_out 0 use_reset 1}]
    close $handle
    wavefront::ngspice::run $run noise.sp
}

test reports-noise-draw-variance {known draws give the variance of a hand calculation} -body {
    set figures [knownDraws]
    list [dict get $figures draw_variance] [dict get $figures step_variance] [dict get $figures decisions]
} -match near -result {1.0681818 4.165834e-7 25}

cleanupTests
