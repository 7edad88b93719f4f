# ============================================================================
# delay.test - delay testbench pick and wrong-decision rule
# ============================================================================
# The committed bench runs on a stand-in whose outputs cross at set times, so
# each figure is known before the run.

source [file join [file dirname [info script]] common.tcl]

set bench benches/comparator/delay.sp
set standin tests/cases/delay/standin.spice

proc delayRun {name plus minus {netlist ""}} {
    global bench standin
    if {$netlist eq ""} {
        set netlist $standin
    }
    benchFigures $bench delay_$name [list vdd 1.2 vcm 0.7 vdiff 0.01 dplus $plus dminus $minus] $netlist \
        {delay_plus_ps delay_minus_ps delay_ps wrong_decisions}
}

# ---- worse of two -----------------------------------------------------------
test delay-minus-worse {the slower -vdiff decision is reported} -body {
    delayRun minus_worse 200e-12 300e-12
} -result {200.00 300.00 300.00 0.00}

test delay-plus-worse {the slower +vdiff decision is reported} -body {
    delayRun plus_worse 300e-12 200e-12
} -result {300.00 200.00 300.00 0.00}

# ---- wrong decisions --------------------------------------------------------
test delay-just-inside {a crossing 10 ps before CLK falls is measured} -body {
    delayRun inside 990e-12 200e-12
} -result {990.00 200.00 990.00 0.00}

test delay-just-late {a crossing 10 ps after CLK falls is a wrong decision} -body {
    delayRun late 1010e-12 200e-12
} -result {1000.00 200.00 1000.00 1.00}

test delay-late-minus {a late -vdiff decision is a wrong decision too} -body {
    delayRun late_minus 200e-12 1010e-12
} -result {200.00 1000.00 1000.00 1.00}

test delay-never {outputs that never cross give two wrong decisions} -body {
    delayRun never 5e-9 5e-9
} -result {1000.00 1000.00 1000.00 2.00}

# ---- broken inputs ----------------------------------------------------------
test delay-missing-netlist {a missing cell netlist fails the run} -body {
    delayRun missing 200e-12 300e-12 tests/cases/delay/absent.spice
} -returnCodes error -match glob -result {ngspice:*}

test delay-garbled-netlist {a garbled cell netlist fails the run} -body {
    delayRun garbled 200e-12 300e-12 tests/cases/delay/garbled.spice
} -returnCodes error -match glob -result {ngspice:*}

test delay-bad-corner {a corner outside tt, ss and ff is refused} -body {
    wavefront::bench::deck $bench nokit 27 {} $standin
} -returnCodes error -result {bench: corner 'nokit' is not one of tt ss ff}

test delay-bad-parameter {a row parameter that is not a number is refused} -body {
    wavefront::bench::deck $bench tt 27 {vcm 0.7 vdiff 0..01} $standin
} -returnCodes error -result {bench: parameter vdiff = '0..01' is not a number}

test delay-bad-temperature {a temperature that is not a number is refused} -body {
    wavefront::bench::deck $bench tt room {vcm 0.7} $standin
} -returnCodes error -result {bench: temperature 'room' is not a number}

test delay-deck-parameters {the row parameters follow the bench, so they win} -body {
    set text [wavefront::bench::deck $bench ss 85 {vcm 0.7 vdiff 0.01} $standin]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] \
         [expr {[string first ".param vdiff=0.01" $text] > [string first ".control" $text]}] \
         [regexp -line {^\.temp 85$} $text]
} -result {1 1 1}

cleanupTests
