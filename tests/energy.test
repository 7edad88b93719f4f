# ============================================================================
# energy.test - energy testbench against hand-counted charge
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set bench benches/comparator/energy.sp
set standin tests/cases/energy/standin.spice

proc energyRun {name rsupply cclock rclock {netlist ""}} {
    global bench standin
    if {$netlist eq ""} {
        set netlist $standin
    }
    set parameters [list vdd 1.2 vcm 0.7 fclk 5e8 rsupply $rsupply cclock $cclock rclock $rclock]
    benchFigures $bench energy_$name $parameters $netlist {supply_fj clock_fj energy_fj}
}

# ---- hand counts --------------------------------------------------------------
# 12 kOhm draws 100 uA, so 1.2 V times 100 uA times 2 ns is 240 fJ a decision.
test energy-supply {a resistive supply load gives 240 fJ a decision} -body {
    energyRun supply 12e3 1e-18 1e12
} -match within -result {240.00 0.00 240.00}

# 10 fF takes 12 fC on each rising edge, so 14.4 fJ, and gives it back on the
# falling edge, which is not counted.
test energy-clock-capacitor {a clock capacitor counts its rising-edge charge once} -body {
    energyRun clock_capacitor 1e12 10e-15 1e12
} -match within -result {0.00 14.40 14.40}

# 120 kOhm on the clock draws 10 uA from the rising edge to the falling edge,
# 0.95 ns at full swing and 50 ps of ramp, so 9.75 fC and 11.70 fJ.
test energy-clock-resistor {a resistive clock load counts only while the clock is high} -body {
    energyRun clock_resistor 1e12 1e-18 120e3
} -match within -result {0.00 11.70 11.70}

test energy-sum {supply and clock add} -body {
    energyRun both 12e3 10e-15 1e12
} -match within -result {240.00 14.40 254.40}

test energy-missing-netlist {a missing cell netlist fails the run} -body {
    energyRun missing 12e3 10e-15 1e12 tests/cases/energy/absent.spice
} -returnCodes error -match glob -result {ngspice:*}

cleanupTests
