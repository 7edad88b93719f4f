# ============================================================================
# kickback.test - kickback testbench pick of the worse input
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set bench benches/comparator/kickback.sp
set standin tests/cases/kickback/standin.spice

proc kickRun {name kickp kickn {netlist ""}} {
    global bench standin
    if {$netlist eq ""} {
        set netlist $standin
    }
    set parameters [list vdd 1.2 vcm 0.7 rsource 2000 kickp $kickp kickn $kickn]
    benchFigures $bench kickback_$name $parameters $netlist {kickback_p_mv kickback_n_mv kickback_mv}
}

# ---- worse input ----------------------------------------------------------------
test kickback-n-worse {7 uA at INN through 2 kOhm is the worse 14 mV} -body {
    kickRun n_worse 5e-6 7e-6
} -result {10.00 14.00 14.00}

test kickback-p-worse {7 uA at INP through 2 kOhm is the worse 14 mV} -body {
    kickRun p_worse 7e-6 5e-6
} -result {14.00 10.00 14.00}

test kickback-sign {a current into the input counts as much as one out of it} -body {
    kickRun sign -7e-6 5e-6
} -result {14.00 10.00 14.00}

test kickback-missing-netlist {a missing cell netlist fails the run} -body {
    kickRun missing 5e-6 7e-6 tests/cases/kickback/absent.spice
} -returnCodes error -match glob -result {ngspice:*}

cleanupTests
