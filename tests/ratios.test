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

# A short run with two samples a point on the schematic with the committed
# wiring: every row is made, so the table holds a ratio on each row, the cost
# line counts the runs and the run exits 0.
test ratios-cli-short {a two-sample run fills every row and exits 0} -body {
    lassign [sizerCommand ratios --samples 2 --folder $scratch/ratios_cli_short] status output
    set rows [regexp -all -line {^(delay|energy|kickback|offset_sigma|noise)\s+\S+ \([a-z, ]+\)\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+\s} $output]
    list $status $rows [regexp {not run} $output] [regexp {cost: 25 bench runs} $output] \
         [regexp -line {^wiring: comparator/wiring.tcl, extracted from these sizes$} $output]
} -result {0 8 0 1 1}

cleanupTests
