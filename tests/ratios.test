# ============================================================================
# ratios.test - ratio table, chosen points and exit rules
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set limits [wavefront::limits::read signoff/comparator.limits.toml]
set targets {offset_sigma 4.0 noise 0.7 delay 400 energy 160 kickback 12}
set limitOf {offset_sigma 5.0 noise 1.0 delay 500 energy 200 kickback 15}
set stretch {offset_sigma 0 noise 0 delay 0 energy 0 kickback 1}

proc tableRow {name predicted simulated} {
    global targets limitOf stretch
    wavefront::ratios::row $name {tt 27} typical $predicted $simulated $targets $limitOf $stretch
}

# ---- conditions and points ----------------------------------------------------
test ratios-conditions {supply, common mode and row conditions come from the limits} -body {
    wavefront::ratios::conditions $limits
} -result {vdd 1.2 vcm 0.7 vdiff 0.01 fclk 5e8 rsource 2000 cload 10e-15}

test ratios-points {every corner at every temperature of the delay row} -body {
    wavefront::ratios::points $limits
} -result {{tt -40} {tt 27} {tt 85} {ss -40} {ss 27} {ss 85} {ff -40} {ff 27} {ff 85}}

test ratios-weight-points {the offset points, then every point at the hottest temperature} -body {
    wavefront::ratios::weightPoints [wavefront::ratios::points $limits] {{ff 85} {tt 27}}
} -result {{ff 85} {tt 27} {tt 85} {ss 85}}

test ratios-weight-points-temperature {the hottest temperature is taken from the points} -body {
    wavefront::ratios::weightPoints {{tt -40} {tt 27} {ss -40} {ss 27}} {{tt 27}}
} -result {{tt 27} {ss 27}}

test ratios-conditions-no-vcm {a corner without vcm fails} -body {
    set copy [editedCopy signoff/comparator.limits.toml $scratch/ratios/no_vcm.toml \
                  [list "res     = \"wcs\"\ncap     = \"wcs\"\nparams  = {vcm = 0.7}" "res     = \"wcs\"\ncap     = \"wcs\""]]
    wavefront::ratios::conditions [wavefront::limits::read $copy]
} -returnCodes error -result {ratios: corner ss gives no vcm}

test ratios-conditions-no-vdiff {a delay row without vdiff fails} -body {
    set copy [editedCopy signoff/comparator.limits.toml $scratch/ratios/no_vdiff.toml \
                  [list {vdiff = 0.01} {vdiff_mv = 10}]]
    wavefront::ratios::conditions [wavefront::limits::read $copy]
} -returnCodes error -result {ratios: row delay gives no vdiff}

# ---- chosen points ----------------------------------------------------------------
proc predictions {delays gains} {
    set result {}
    foreach point {tt_27 ss_85 ff_-40} delay $delays gain $gains {
        dict set result $point [dict create three_term [dict create delay $delay] gain $gain]
    }
    return $result
}
set threePoints {{tt 27} {ss 85} {ff -40}}

test ratios-choose {slowest, fastest and lowest gain} -body {
    wavefront::ratios::choose [predictions {2e-10 3e-10 1e-10} {1.6 1.7 1.5}] $threePoints
} -result {{ss 85} {ff -40} {ff -40}}

test ratios-choose-reversed {the same values in the other order} -body {
    wavefront::ratios::choose [predictions {2e-10 1e-10 3e-10} {1.6 1.5 1.7}] $threePoints
} -result {{ff -40} {ss 85} {ss 85}}

test ratios-choose-first {the first point is slowest when it is the largest} -body {
    wavefront::ratios::choose [predictions {4e-10 1e-10 3e-10} {1.4 1.5 1.7}] $threePoints
} -result {{tt 27} {ss 85} {tt 27}}

proc noisePredictions {estimates} {
    set result {}
    foreach point {tt_85 ss_85 ff_85 tt_27} estimate $estimates {
        dict set result $point [dict create noise [dict create sigma $estimate]]
    }
    return $result
}
set hotPoints {{tt 85} {ss 85} {ff 85} {tt 27}}

test ratios-hottest {the noisiest of the hottest points} -body {
    wavefront::ratios::hottest [noisePredictions {0.8e-3 0.7e-3 0.9e-3 1.5e-3}] $hotPoints
} -result {ff 85}

test ratios-hottest-reversed {the same estimates in the other order} -body {
    wavefront::ratios::hottest [noisePredictions {0.9e-3 0.7e-3 0.8e-3 1.5e-3}] $hotPoints
} -result {tt 85}

# ---- rows and ratio -------------------------------------------------------------
test ratios-row-ratio {the ratio is predicted over simulated} -body {
    dict get [tableRow delay 200.0 400.0] ratio
} -result 0.5

test ratios-row-not-run {a row without a simulated figure has no ratio} -body {
    dict get [tableRow delay 200.0 ""] ratio
} -result {}

test ratios-table-not-run {the table prints not run and no ratio} -body {
    set lines [wavefront::ratios::table [list [tableRow delay 200.0 ""] [tableRow energy 100.0 125.0]]]
    list [regexp {^delay\s+tt_27 \(typical\)\s+200.00\s+not run\s+-\s+-\s+-\s*$} [lindex $lines 1]] \
         [regexp {^energy\s+tt_27 \(typical\)\s+100.00\s+125.00\s+0.80\s+\+35.00\s+\+75.00\s*$} [lindex $lines 2]]
} -result {1 1}

# ---- exit rules -------------------------------------------------------------------
# The status is set only by a run that failed or a figure that no run gave. A
# figure past its target or limit is marked and exits 0, because sign-off
# judges every row.
proc status {rows {failures {}}} {
    lindex [wavefront::ratios::exitStatus $rows $failures] 0
}

test ratios-exit-inside {binding rows inside their limits exit 0} -body {
    status [list [tableRow offset_sigma 4.0 3.9] [tableRow delay 300 450]]
} -result 0

test ratios-exit-just-past {a binding row just past its limit exits 0} -body {
    status [list [tableRow offset_sigma 4.0 5.01]]
} -result 0

test ratios-exit-far-past {a binding row far past its limit exits 0} -body {
    status [list [tableRow noise 0.8 1.34] [tableRow offset_sigma 4.0 5.61]]
} -result 0

test ratios-exit-stretch {a stretch row far past its limit exits 0} -body {
    status [list [tableRow kickback 150 132]]
} -result 0

test ratios-exit-not-run {a run that was not made exits 1} -body {
    status [list [tableRow delay 300 450] [tableRow energy 100 ""]]
} -result 1

test ratios-exit-no-model {a prediction whose runs are missing exits 1} -body {
    status [list [tableRow energy "" 150]]
} -result 1

test ratios-exit-stretch-not-run {a stretch row that was not run exits 1} -body {
    status [list [tableRow kickback 150 ""]]
} -result 1

test ratios-exit-failed {a failed run exits 1 although every row holds a figure} -body {
    status [list [tableRow delay 300 450]] [list [list {weight {tt 27} M5} "ngspice: timestep too small"]]
} -result 1

test ratios-exit-no-failure {no failure and every figure made exits 0} -body {
    status [list [tableRow delay 300 450] [tableRow energy 100 150]] {}
} -result 0

test ratios-exit-reasons {each reason is named, and a figure past its limit is none} -body {
    lindex [wavefront::ratios::exitStatus [list [tableRow delay 300 501] [tableRow energy 100 ""] [tableRow noise "" 0.5]] \
                [list [list {noise {ff 85}} "noise: fewer than three mixed levels"]]] 1
} -result {{run noise ff 85 failed} {energy at tt_27 not run} {noise at tt_27 has no prediction, because a run it needs is missing}}

# ---- marks --------------------------------------------------------------------------
test ratios-mark-at-target {a figure at its target has no mark} -body {
    wavefront::ratios::mark [tableRow delay 300 400]
} -result {}

test ratios-mark-past-target {a figure just past its target is marked} -body {
    wavefront::ratios::mark [tableRow delay 300 400.01]
} -result {past target}

test ratios-mark-at-limit {a figure at its limit is past its target only} -body {
    wavefront::ratios::mark [tableRow offset_sigma 4.0 5.0]
} -result {past target}

test ratios-mark-past-limit {a figure just past its limit is marked so} -body {
    wavefront::ratios::mark [tableRow offset_sigma 4.0 5.01]
} -result {past limit}

test ratios-mark-stretch {a stretch row keeps its note beside the mark} -body {
    list [wavefront::ratios::mark [tableRow kickback 150 132]] [wavefront::ratios::mark [tableRow kickback 150 10]]
} -result {{stretch, past limit} stretch}

test ratios-mark-not-run {a row that was not run has no mark} -body {
    wavefront::ratios::mark [tableRow delay 300 ""]
} -result {}

test ratios-table-past-limit {the table prints the margin and the mark of a figure past its limit} -body {
    set lines [wavefront::ratios::table [list [tableRow noise 0.9 1.34]]]
    regexp {^noise\s+tt_27 \(typical\)\s+0.90\s+1.34\s+0.67\s+-0.64\s+-0.34 past limit$} [lindex $lines 1]
} -result 1

# ---- sigma and weights ------------------------------------------------------------
# 1, 2, 3 and 4 mV: mean 2.5, squares 5, sqrt(5 / 3) = 1.29099
test ratios-sigma-hand {the sample sigma against a hand calculation} -body {
    format %.5f [wavefront::ratios::sigma {1 2 3 4}]
} -result 1.29099

test ratios-sigma-one {one value fails} -body {
    wavefront::ratios::sigma {3.0}
} -returnCodes error -result {ratios: a sigma needs two values or more}

test ratios-sigma-garbled {a value that is not a number fails} -body {
    wavefront::ratios::sigma {1.0 x2}
} -returnCodes error -match glob -result {*}

# A 10 mV step that moves the offset from 0.5 to 6.16 mV is a weight of 0.566.
proc weightFound {values} {
    set found {}
    foreach {device offset} $values {
        dict set found [list weight {tt 27} $device] [dict create offset_mv $offset]
    }
    return $found
}

test ratios-weights {weights are the offset shift over the step} -body {
    set weights [wavefront::ratios::weights [weightFound {none 0.5 M5 -0.5 M13 0.8 M17 6.16 M9 3.7 M11 1.9}] {tt 27}]
    lmap {device weight} $weights {format "%s %.3f" $device $weight}
} -result {{M5 -0.100} {M13 0.030} {M17 0.566} {M9 0.320} {M11 0.140}}

test ratios-weights-missing {a missing step run gives no weights} -body {
    wavefront::ratios::weights [weightFound {none 0.5 M5 -0.5 M13 0.8 M9 3.7 M11 1.9}] {tt 27}
} -result {}

# ---- weights against integration time ------------------------------------------------
# t0 = 100 ps and t1 = 150 ps, M13 rising from 0.04 to 0.06 and M17 falling
# from 0.50 to 0.41. Hand calculation: ln(1.2) / ln(1.5) = 0.44966 at 120 ps,
# so M13 = 0.04 + 0.02 x 0.44966 = 0.048993 and M17 = 0.50 - 0.09 x 0.44966 =
# 0.459531, and ln(2) / ln(1.5) = 1.709511 at 200 ps, so M13 = 0.074190 and
# M17 = 0.346144.
set fitForward {t0 100e-12 t1 150e-12 c_add 12e-15
                weights0 {M5 -0.1 M13 0.04 M17 0.50 M9 0.2 M11 0.1}
                weights1 {M5 -0.1 M13 0.06 M17 0.41 M9 0.2 M11 0.1}}
set fitReversed {t0 150e-12 t1 100e-12 c_add 12e-15
                 weights0 {M5 -0.1 M13 0.06 M17 0.41 M9 0.2 M11 0.1}
                 weights1 {M5 -0.1 M13 0.04 M17 0.50 M9 0.2 M11 0.1}}

proc weightsShown {fit time} {
    set weights [wavefront::ratios::weightsAt $fit $time]
    list [format %.6f [dict get $weights M13]] [format %.6f [dict get $weights M17]]
}

test ratios-weights-at-between {rising and falling weights between the two times} -body {
    list [weightsShown $fitForward 120e-12] [weightsShown $fitReversed 120e-12]
} -result {{0.048993 0.459531} {0.048993 0.459531}}

test ratios-weights-at-beyond {rising and falling weights beyond the longer time} -body {
    list [weightsShown $fitForward 200e-12] [weightsShown $fitReversed 200e-12]
} -result {{0.074190 0.346144} {0.074190 0.346144}}

test ratios-weights-at-t0 {at t0 the weights are those of t0 exactly} -body {
    list [wavefront::ratios::weightsAt $fitForward 100e-12] [wavefront::ratios::weightsAt $fitReversed 150e-12]
} -result {{M5 -0.1 M13 0.04 M17 0.5 M9 0.2 M11 0.1} {M5 -0.1 M13 0.06 M17 0.41 M9 0.2 M11 0.1}}

test ratios-weights-at-zero {a zero time is refused} -body {
    wavefront::ratios::weightsAt $fitForward 0
} -returnCodes error -result {ratios: integration time '0' is not positive}

test ratios-weights-at-negative {a negative time is refused} -body {
    wavefront::ratios::weightsAt $fitForward -1e-10
} -returnCodes error -result {ratios: integration time '-1e-10' is not positive}

test ratios-weights-at-equal-times {a fit with t1 equal to t0 is refused} -body {
    wavefront::ratios::weightsAt [dict replace $fitForward t1 100e-12] 120e-12
} -returnCodes error -result {ratios: the fit's times t0 and t1 are equal (100e-12 s)}

test ratios-weights-at-no-device {a fit that lacks a device is refused} -body {
    wavefront::ratios::weightsAt [dict replace $fitForward weights1 {M5 -0.1 M13 0.06 M17 0.41 M9 0.2}] 120e-12
} -returnCodes error -result {ratios: the fit's weights1 lacks M11}

test ratios-weights-at-no-key {a fit without t1 is refused} -body {
    wavefront::ratios::weightsAt [dict remove $fitForward t1] 120e-12
} -returnCodes error -result {ratios: the fit lacks t1}

# ---- fit file --------------------------------------------------------------------------
test ratios-fit-file {a written fit reads back as it was written} -body {
    set path [wavefront::ratios::writeFit $scratch/fit/fit.tcl [dict create tt_27 $fitForward ff_85 $fitReversed] \
                  comparator/sizes.tcl comparator/wiring.tcl]
    set fits [wavefront::ratios::readFit $path]
    list [dict keys $fits] [weightsShown [dict get $fits ff_85] 200e-12] \
         [regexp -line {^# Generated by 'sizer/wavefront-sizer ratios' from comparator/sizes.tcl, wiring comparator/wiring.tcl\.$} \
              [readFile $path]]
} -result {{tt_27 ff_85} {0.074190 0.346144} 1}

test ratios-fit-file-missing {a missing fit file is refused with its name} -body {
    wavefront::ratios::readFit tests/cases/ratios/fit_none.tcl
} -returnCodes error -result {ratios: cannot read fit file tests/cases/ratios/fit_none.tcl}

test ratios-fit-file-garbled {a garbled fit file is refused with its name} -body {
    wavefront::ratios::readFit tests/cases/ratios/fit_garbled.tcl
} -returnCodes error -result {ratios: fit file tests/cases/ratios/fit_garbled.tcl is not a dict of point name to fit}

test ratios-fit-file-no-key {a fit without t1 is refused with the file and point} -body {
    wavefront::ratios::readFit tests/cases/ratios/fit_no_t1.tcl
} -returnCodes error -result {ratios: fit file tests/cases/ratios/fit_no_t1.tcl: the fit at tt_27 lacks t1}

# ---- gate-step netlist ---------------------------------------------------------------
test ratios-stepped {every unit of M17 moves to a stepped gate} -body {
    set path [wavefront::ratios::stepped comparator/comparator.spice M17 0.01 $scratch/ratios_step_M17.spice]
    set text [readFile $path]
    list [regexp -all -line {^XM17[ab]\s+TP\s+M17_STEP\s+VDD\s+VDD\s} $text] \
         [regexp -line {^VM17_STEP M17_STEP XP 0.01\n\.ends comparator$} $text] \
         [regexp -all -line {^XM18[ab]\s+TN\s+XN\s} $text]
} -result {2 1 2}

test ratios-stepped-missing {a device that is not in the netlist fails} -body {
    wavefront::ratios::stepped comparator/comparator.spice M99 0.01 $scratch/ratios_step_M99.spice
} -returnCodes error -match glob -result {ratios: no instance of M99 in *}

# ---- added integration capacitance ------------------------------------------------------
set offsetDeck [wavefront::bench::deck benches/comparator/offset.sp tt 27 {vdd 1.2 vcm 0.7} comparator/comparator.spice]

test ratios-added-capacitance {a capacitor from XP and from XN of the instance to ground, ahead of .end} -body {
    set lines [split [wavefront::ratios::addedCapacitance $offsetDeck 12.5e-15] \n]
    lrange $lines end-3 end
} -result {{CADDP xdut.xp 0 1.25e-14} {CADDN xdut.xn 0 1.25e-14} .end {}}

test ratios-added-capacitance-no-instance {a deck without a comparator instance is refused} -body {
    wavefront::ratios::addedCapacitance "title\nR1 a 0 1k\n.end\n" 12.5e-15
} -returnCodes error -result {ratios: the deck must hold one comparator instance to take the added capacitance}

test ratios-added-capacitance-zero {a zero capacitance is refused} -body {
    wavefront::ratios::addedCapacitance $offsetDeck 0
} -returnCodes error -result {ratios: added capacitance '0' is not positive}

test ratios-added-capacitance-negative {a negative capacitance is refused} -body {
    wavefront::ratios::addedCapacitance $offsetDeck -1e-18
} -returnCodes error -result {ratios: added capacitance '-1e-18' is not positive}

test ratios-added-capacitance-garbled {a capacitance that is not a number is refused} -body {
    wavefront::ratios::addedCapacitance $offsetDeck 12.5fF
} -returnCodes error -result {ratios: added capacitance '12.5fF' is not positive}

test ratios-added-capacitance-tiny {an attofarad is taken and written as given} -body {
    lrange [split [wavefront::ratios::addedCapacitance $offsetDeck 1e-18] \n] end-3 end
} -result {{CADDP xdut.xp 0 1e-18} {CADDN xdut.xn 0 1e-18} .end {}}

# ---- clock wiring in the energy -------------------------------------------------------
# The two tables differ only in a wire from DP to CLK. C_DP enters no energy
# term, so the wire adds its clock charge alone. Hand figure: 0.5 fF * 1.2 V
# * 1.2 V = 0.72 fJ, from predict and from energyOf at a losing peak of 0.
set clockWired [editedCopy comparator/wiring.tcl $scratch/ratios/clock_wired.tcl \
                    [list "wire     DP    CLK   0.008" "wire     DP    CLK   0.500"]]
set clockBare  [editedCopy comparator/wiring.tcl $scratch/ratios/clock_bare.tcl \
                    [list "wire     DP    CLK   0.008\n" ""]]

proc clockEnergies {wiringPath} {
    global limits
    set conditions [wavefront::ratios::conditions $limits]
    lassign [wavefront::sizes::read comparator/sizes.tcl] order sizes
    set roles [dict get [wavefront::devices::extract $sizes {{tt 27}} $conditions] tt_27]
    set wiring [wavefront::wiring::read $wiringPath]
    set statics [wavefront::ratios::statics $sizes $roles $conditions $wiring]
    list [dict get [wavefront::ratios::predict $sizes $roles $conditions $wiring] energy energy] \
         [dict get [wavefront::ratios::energyOf $statics $conditions 0.0] energy]
}

test ratios-energy-clock-wire {a wire on CLK adds C_wire VDD^2 to the energy} -body {
    lmap wired [clockEnergies $clockWired] bare [clockEnergies $clockBare] {
        format %.4f [expr {($wired - $bare) * 1e15}]
    }
} -result {0.7200 0.7200}

# ---- command line --------------------------------------------------------------------
test ratios-cli-samples {one sample a point is refused} -body {
    sizerCommand ratios --samples 1 --folder $scratch/ratios_cli_samples
} -match glob -result [list 1 "wavefront-sizer: ratios: sample count '1' is not a whole number of 2 or more\n*"]

test ratios-cli-garbled-limits {a garbled limits file fails with its line} -body {
    set copy [editedCopy signoff/comparator.limits.toml $scratch/ratios/garbled.toml [list {max       = 5.0} {max       = 5.0 5.1}]]
    sizerCommand ratios --limits $copy --samples 2 --folder $scratch/ratios_cli_garbled
} -match glob -result [list 1 "wavefront-sizer: limits: *garbled.toml line *"]

test ratios-cli-mismatch {the mismatch command prints every coefficient with its source} -body {
    lassign [sizerCommand mismatch] status output
    list $status [regexp -all -line {^(nmos|pmos)\s+(avt|abeta|dw|dl)\s+\S+ .*sg13g2_moslv_mismatch\.lib:\d+$} $output]
} -result {0 8}

test ratios-cli-mismatch-extra {the mismatch command takes no option} -body {
    sizerCommand mismatch --sizes comparator/sizes.tcl
} -match glob -result [list 1 "wavefront-sizer: unknown option '--sizes'\n*"]

test ratios-cli-devices {the devices command prints seven roles at nine points} -body {
    lassign [sizerCommand devices] status output
    list $status [regexp -all -line {^(tt|ss|ff)_-?\d+\s+(input|clocked|precharge|tail|latchp|latchn|reset)\s+M\d+\s} $output]
} -result {0 63}

test ratios-cli-fit-no-point {a fit without one of the offset points is refused with the point} -body {
    sizerCommand ratios --fit tests/cases/ratios/fit_typical.tcl --samples 2 --folder $scratch/ratios_cli_fit_no_point
} -match glob -result [list 1 "wavefront-sizer: ratios: fit file tests/cases/ratios/fit_typical.tcl has no fit at ff_85\n*"]

test ratios-cli-fit-garbled {a garbled fit file is refused before any run} -body {
    sizerCommand ratios --fit tests/cases/ratios/fit_garbled.tcl --samples 2 --folder $scratch/ratios_cli_fit_garbled
} -match glob -result [list 1 "wavefront-sizer: ratios: fit file tests/cases/ratios/fit_garbled.tcl is not a dict of point name to fit\n*"]

# A short run with two samples a point on the schematic with the committed
# wiring: every row is made, so the table holds a ratio on each row, the cost
# line counts the runs and the run exits 0. The 68 bench runs are one noise,
# two delay, three energy (the fastest, the slowest and the highest-energy
# point, ff and 85 degC), two phase, one kickback and one kick-charge run, 12
# gate-step runs at each of the four weight points, two latch noise cases at
# each of the three hottest points and two samples at each of the two offset
# points.
test ratios-cli-short {a two-sample run fills every row and exits 0} -body {
    lassign [sizerCommand ratios --samples 2 --folder $scratch/ratios_cli_short] status output
    set shortOutput $output
    set rows [regexp -all -line {^(delay|delay_eq15|energy|kickback|offset_sigma|noise)\s+\S+ \([a-z, ]+\)\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+\s} $output]
    list $status $rows [regexp {not run} $output] [regexp {cost: 68 bench runs} $output] \
         [regexp -line {^wiring: comparator/wiring.tcl, extracted from these sizes$} $output] \
         [regexp -all -line {^(tt|ss|ff)_-?\d+\s+T[01]\s+[0-9.]+\s+[0-9.]+(\s+-?[0-9.]+){5}$} $output] \
         [regexp -line {^offset prediction: this run's own weights at T0 of each point$} $output] \
         [dict keys [wavefront::ratios::readFit $scratch/ratios_cli_short/fit.tcl]] \
         [regexp -all -line {^(tt|ss|ff)_85\s+[0-9.]+(\s+[0-9.]+){4}$} $output]
} -result {0 11 0 1 1 8 1 {ff_85 tt_27 tt_85 ss_85} 3}

# The short run's own fit, read back and taken at each offset point's own T,
# gives the offset predictions of that run to the printed digits. This is the
# prediction that --fit makes, without a second run.
proc offsetPredictions {output} {
    lmap {line value} [regexp -all -inline -line {^offset_sigma\s+\S+ \([a-z, ]+\)\s+([0-9.]+)} $output] {set value}
}

test ratios-cli-fit-own {the run's own fit at its own T predicts the same offset} -body {
    set fits [wavefront::ratios::readFit $scratch/ratios_cli_short/fit.tcl]
    lassign [wavefront::sizes::read comparator/sizes.tcl] order sizes
    set limits [wavefront::limits::read signoff/comparator.limits.toml]
    set conditions [wavefront::ratios::conditions $limits]
    set devices [wavefront::devices::extract $sizes [wavefront::ratios::points $limits] $conditions]
    set coefficients [wavefront::kit::mismatch \
        [file join [wavefront::kit::models ihp-sg13g2] sg13g2_moslv_mismatch.lib]]
    set predicted {}
    foreach point {ff_85 tt_27} {
        set fit [dict get $fits $point]
        set weights [wavefront::ratios::weightsAt $fit [dict get $fit t0]]
        lappend predicted [format %.2f [lindex [wavefront::ratios::offsetPredicted $sizes [dict get $devices $point] \
            $weights $coefficients] 0]]
    }
    list [llength [offsetPredictions $shortOutput]] [expr {$predicted eq [offsetPredictions $shortOutput]}]
} -result {2 1}

# The noise row's prediction is the three-term estimate at the noisiest point,
# in mV. Hand figure: the root sum of squares of the first, reset and latch
# terms that the noise estimate table prints for that point, within the
# printed digits.
test ratios-cli-noise-predicted {the noise row predicts the printed estimate in mV} -body {
    set named [regexp -line {^noise\s+(\S+) \(hottest\)\s+([0-9.]+)\s} $shortOutput -> point predicted]
    set printed [regexp -line [format {^%s\s+[0-9.]+\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+[0-9.]+$} $point] \
                     $shortOutput -> first reset latch]
    set hand [expr {sqrt($first**2 + $reset**2 + $latch**2)}]
    list $named $printed [expr {abs($predicted - $hand) < 0.01}]
} -result {1 1 1}

cleanupTests
