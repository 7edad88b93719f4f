# ============================================================================
# offset.test - offset testbench bracket, interpolation and clamp
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set bench benches/comparator/offset.sp
set standin tests/cases/offset/standin.spice

proc offsetRun {name parameters {netlist ""}} {
    global bench standin
    if {$netlist eq ""} {
        set netlist $standin
    }
    set parameters [dict merge {vdd 1.2 vcm 0.7 spolarity 1 sgain 1} $parameters]
    benchFigures $bench offset_$name $parameters $netlist {offset_mv offset_clamped decisions}
}

# The search stops at a bracket of 0.1 mV, so the midpoint lies within
# 0.05 mV of a sharp trip point. 0.2 mV leaves room for the stand-in's slope.
proc nearOffset {expected actual} {
    lassign $expected wantOffset wantClamped wantDecisions
    lassign $actual offset clamped decisions
    return [expr {abs($offset - $wantOffset) <= 0.2 && $clamped == $wantClamped
                  && $decisions == $wantDecisions}]
}
customMatch offset nearOffset

# ---- inside the first bracket ----------------------------------------------
# The step stand-in decides in the same time on both sides, so the
# interpolation falls back to midpoints and takes more decisions than the
# real cell.
test offset-positive {a +3.0 mV stand-in reads +3.0 mV in 10 decisions} -body {
    offsetRun positive {soffset 3.0e-3}
} -match offset -result {3.0 0 10}

test offset-negative {a -7.3 mV stand-in reads -7.3 mV in 12 decisions} -body {
    offsetRun negative {soffset -7.3e-3}
} -match offset -result {-7.3 0 12}

# ---- widened brackets -------------------------------------------------------
# 150 mV widens the high end to 0.1 and then 0.2 V, and interpolates from
# 0.1 to 0.2 V.
test offset-widen-twice {+150 mV widens the high end twice} -body {
    offsetRun widen_twice {soffset 0.15}
} -match offset -result {150.0 0 9}

test offset-widen-low {-150 mV widens the low end twice} -body {
    offsetRun widen_low {soffset -0.15}
} -match offset -result {-150.0 0 6}

test offset-just-inside {+590 mV is measured, not clamped} -body {
    offsetRun just_inside {soffset 0.59}
} -match offset -result {590.0 0 15}

test offset-just-past {+610 mV clamps at +600 mV} -body {
    offsetRun just_past {soffset 0.61}
} -match offset -result {600.0 1 6}

test offset-just-past-low {-610 mV clamps at -600 mV} -body {
    offsetRun just_past_low {soffset -0.61}
} -match offset -result {-600.0 1 6}

# ---- broken comparators -----------------------------------------------------
test offset-swapped-outputs {swapped outputs clamp at +600 mV after two decisions} -body {
    offsetRun swapped {soffset 0 spolarity -1}
} -match offset -result {600.0 1 2}

test offset-no-decision {outputs that never rise clamp at +600 mV} -body {
    offsetRun no_decision {soffset 0 sgain 0}
} -match offset -result {600.0 1 6}

# ---- interpolation on a regenerative stand-in ---------------------------------
# latch.spice decides later the nearer its input is to the trip point, as the
# real cell does, so the estimates converge and the result lies within half
# the 0.1 mV resolution of the trip point. 0.1 mV leaves room for the trip
# point of the stand-in, which sits slightly above soffset because OUTP must
# also pass half the supply.
proc latchRun {name offset} {
    global bench
    benchFigures $bench offset_latch_$name [list vdd 1.2 vcm 0.7 soffset $offset] \
        tests/cases/offset/latch.spice {offset_mv offset_clamped decisions}
}

proc nearTrip {expected actual} {
    lassign $expected wantOffset wantClamped wantDecisions
    lassign $actual offset clamped decisions
    return [expr {abs($offset - $wantOffset) <= 0.1 && $clamped == $wantClamped
                  && $decisions == $wantDecisions}]
}
customMatch trip nearTrip

test offset-latch-positive {a +3.0 mV latch reads +3.0 mV in 6 decisions} -body {
    latchRun positive 3.0e-3
} -match trip -result {3.0 0 6}

test offset-latch-negative {a -7.3 mV latch reads -7.3 mV in 5 decisions} -body {
    latchRun negative -7.3e-3
} -match trip -result {-7.3 0 5}

test offset-latch-zero {a latch without offset reads 0 mV in 4 decisions} -body {
    latchRun zero 0
} -match trip -result {0.0 0 4}

# The first bracket is plus and minus 10 mV.
test offset-latch-first-inside {+9.8 mV needs no widening} -body {
    latchRun first_inside 9.8e-3
} -match trip -result {9.8 0 6}

test offset-latch-first-past {+10.2 mV widens the high end to 0.1 V} -body {
    latchRun first_past 10.2e-3
} -match trip -result {10.2 0 7}

test offset-latch-first-inside-low {-9.8 mV needs no widening} -body {
    latchRun first_inside_low -9.8e-3
} -match trip -result {-9.8 0 6}

test offset-latch-first-past-low {-10.2 mV widens the low end to -0.1 V} -body {
    latchRun first_past_low -10.2e-3
} -match trip -result {-10.2 0 7}

# An end decided with the coarse step is decided again with the fine step once
# the estimate lies within 0.5 mV of it, which costs one decision.
test offset-latch-guard-inside {+10.4 mV decides the +10 mV end again} -body {
    latchRun guard_inside 10.4e-3
} -match trip -result {10.4 0 7}

test offset-latch-guard-past {+10.6 mV leaves the +10 mV end alone} -body {
    latchRun guard_past 10.6e-3
} -match trip -result {10.6 0 6}

test offset-latch-guard-inside-low {-10.4 mV decides the -10 mV end again} -body {
    latchRun guard_inside_low -10.4e-3
} -match trip -result {-10.4 0 7}

test offset-latch-guard-past-low {-10.6 mV leaves the -10 mV end alone} -body {
    latchRun guard_past_low -10.6e-3
} -match trip -result {-10.6 0 6}

test offset-latch-far {+590 mV is found from the 0.4 and 0.6 V ends} -body {
    latchRun far 0.59
} -match trip -result {590.0 0 12}

test offset-latch-far-low {-590 mV is found from the -0.4 and -0.6 V ends} -body {
    latchRun far_low -0.59
} -match trip -result {-590.0 0 12}

# ---- broken inputs ----------------------------------------------------------
test offset-missing-parameter {a run without vcm fails} -body {
    benchFigures $bench offset_missing {vdd 1.2 soffset 0 spolarity 1 sgain 1} $standin {offset_mv}
} -returnCodes error -match glob -result {ngspice:*}

test offset-garbled-parameter {a garbled vcm fails before ngspice runs} -body {
    offsetRun garbled_parameter {vcm 0.7.0 soffset 0}
} -returnCodes error -result {bench: parameter vcm = '0.7.0' is not a number}

test offset-garbled-netlist {a garbled cell netlist fails the run} -body {
    offsetRun garbled {soffset 0} tests/cases/delay/garbled.spice
} -returnCodes error -match glob -result {ngspice:*}

# ---- second method ----------------------------------------------------------
# M1 is made 5 % wider, so the real comparator has a systematic offset near
# -17 mV, past the first bracket. A staircase in 0.1 mV steps, clocked at
# 500 MHz in one transient, is run up and down through the testbench result,
# and the mean of its two trip points must agree within 0.4 mV. The margin
# holds the 0.1 mV steps and the memory of the 1 ns reset phase, which moved
# the trip point of a continuous run by 0.15 to 0.25 mV from the reset-state
# start of each decision.
# The netlist is the first cut's (comparator/first_cut.tcl), whose M1 units
# are 2 um wide.
test offset-staircase {the staircase agrees with the testbench on the real comparator} -body {
    wavefront::netlist::write comparator/first_cut.tcl $scratch/first_cut.spice
    set netlist [editedCopy $scratch/first_cut.spice $scratch/offset_wide_m1.spice {
        "XM1a    DPa   INP   VSS   VSS   sg13_lv_nmos  w=2u " "XM1a    DPa   INP   VSS   VSS   sg13_lv_nmos  w=2.1u"
        "XM1b    DPb   INP   VSS   VSS   sg13_lv_nmos  w=2u " "XM1b    DPb   INP   VSS   VSS   sg13_lv_nmos  w=2.1u"
    }]
    lassign [offsetRun wide_m1 {} $netlist] measured clamped
    set trips {}
    foreach {direction start step} [list up [expr {$measured - 1.2}] 0.1 down [expr {$measured + 1.2}] -0.1] {
        set values [wavefront::bench::run tests/cases/offset/staircase.sp $scratch/offset_stair_$direction tt 27 \
            [list vdd 1.2 vcm 0.7 vstart [expr {$start / 1000}] vstep [expr {$step / 1000}] steps 24] $netlist]
        lappend trips [dict get $values staircase_mv]
    }
    set staircase [expr {([lindex $trips 0] + [lindex $trips 1]) / 2}]
    list [expr {$measured < -10 && $measured > -25}] $clamped [expr {abs($staircase - $measured) <= 0.4}]
} -result {1 0.00 1}

# ---- mismatch decks and cost -----------------------------------------------
test offset-seed-deck {a seed loads the mismatch section and sets the seed} -body {
    set text [wavefront::bench::deck $bench ss 85 {vdd 1.2 vcm 0.7} $standin 7]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ss_mismatch$} $text] [regexp -line {^\.option seed=7$} $text]
} -result {1 1}

test offset-no-seed-deck {without a seed the plain corner section is loaded} -body {
    set text [wavefront::bench::deck $bench ff -40 {vdd 1.2 vcm 0.7} $standin]
    list [regexp -line {^\.lib cornerMOSlv\.lib mos_ff$} $text] [regexp -line {^\.option seed} $text]
} -result {1 0}

test offset-bad-seed {a seed of zero is refused} -body {
    wavefront::bench::deck $bench tt 27 {vdd 1.2 vcm 0.7} $standin 0
} -returnCodes error -result {bench: seed '0' is not a whole number above zero}

test offset-median-odd {the median of an odd count is the middle value, in any order} -body {
    list [wavefront::bench::median {3.0 1.0 2.0}] [wavefront::bench::median {1.0 2.0 3.0}]
} -result {2.0 2.0}

test offset-median-even {the median of an even count is the mean of the middle two} -body {
    list [wavefront::bench::median {4.0 1.0 2.0 3.0}] [wavefront::bench::median {1.0 2.0 3.0 4.0}]
} -result {2.5 2.5}

test offset-median-empty {no values give no median} -body {
    wavefront::bench::median {}
} -returnCodes error -result {bench: no values for a median}

test offset-cost {cost runs samples 1 and 2 and counts their decisions} -body {
    lassign [wavefront::bench::cost $bench $scratch/offset_cost tt 27 \
                 {vdd 1.2 vcm 0.7 soffset 2e-3 spolarity 1 sgain 1} $standin 2] rows median
    set result {}
    foreach row $rows {
        lassign $row seed seconds figures
        lappend result $seed [expr {$seconds >= 0}] [format %.0f [dict get $figures decisions]]
    }
    lappend result [expr {$median >= 0}]
} -result {1 1 12 2 1 12 1}

test offset-cost-no-samples {a sample count of zero is refused} -body {
    wavefront::bench::cost $bench $scratch/offset_cost tt 27 {vdd 1.2 vcm 0.7} $standin 0
} -returnCodes error -result {bench: sample count '0' is not a whole number above zero}

cleanupTests
