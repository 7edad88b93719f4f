# ============================================================================
# devices.test - device parameter runs, derived figures and cache
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

# The hand figures and device runs here are those of the first cut.

lassign [wavefront::sizes::read comparator/first_cut.tcl] order sizes
set conditions {vdd 1.2 vcm 0.7}

proc withinPercent {percent expected actual} {
    expr {abs($actual - $expected) <= 0.01 * $percent * abs($expected)}
}

# ---- deck ---------------------------------------------------------------------
test devices-deck-input {the input role is one unit at the integration bias} -body {
    set deck [wavefront::devices::deck $sizes tt 27 $conditions]
    list [regexp {\nXinput input_drain input_gate input_source input_bulk sg13_lv_nmos w=2u l=1.3u\n} $deck] \
         [regexp {\nVinput_gate\s+input_gate 0 \{vcm\}\n} $deck] \
         [regexp {\nVinput_drain\s+input_drain 0 \{0.75\}\n} $deck] \
         [regexp {\n\.lib cornerMOSlv\.lib mos_tt\n\.temp 27\n} $deck]
} -result {1 1 1 1}

test devices-deck-type {a role given the other device type fails} -body {
    set changed $sizes
    dict set changed M17 type nmos
    wavefront::devices::deck $changed tt 27 $conditions
} -returnCodes error -result {devices: M17 is nmos, the tail role needs pmos}

# ---- derived figures ------------------------------------------------------------
# Round raw figures for every role: 100 uA at 0.5 V of V_gt gives
# 2 * 100 uA / 0.25 V2 = 800 uA/V2, 400 uS gives g_m/I_D = 4 /V, and 20 fF of
# cgg on 2 um of M1 is 10 fF/um.
proc roundRaw {} {
    set raw {}
    foreach role {input clocked precharge tail latchp latchn reset} {
        foreach {quantity value} {ids 1e-4 vth 0.3 vgt 0.5 gm 4e-4 gds 1e-6 cgg 2e-14 cjd 6e-16
                                  cjs 8e-16 lp_cgovd 1e-15 lp_cfrd 2e-16 lp_cox 3.9e-14 sid 1e-24} {
            dict set raw ${role}_$quantity $value
        }
    }
    return $raw
}

test devices-derive-hand {current factor, g_m/I_D and per-um figures against a hand calculation} -body {
    set input [dict get [wavefront::devices::derive [roundRaw] $sizes] input]
    list [expr {[dict get $input beta] * 1e6}] [dict get $input gm_id] \
         [expr {[dict get $input gate_per_um] * 1e15}] [expr {[dict get $input overlap_per_um] * 1e15}] \
         [expr {[dict get $input drain_junction_per_um] * 1e15}] [expr {[dict get $input oxide_per_um2] * 1e15}]
} -match within -result {800.0 4.0 10.0 0.6 0.3 15.0}

test devices-derive-weak {a device near threshold has no current factor} -body {
    set raw [dict replace [roundRaw] tail_vgt 0.02]
    dict get [wavefront::devices::derive $raw $sizes] tail beta
} -result {}

test devices-derive-missing {a run without one figure fails} -body {
    wavefront::devices::derive [dict remove [roundRaw] latchn_gds] $sizes
} -returnCodes error -result {devices: no latchn_gds in the run}

test devices-derive-no-current {a role without current fails} -body {
    wavefront::devices::derive [dict replace [roundRaw] reset_ids 0] $sizes
} -returnCodes error -result {devices: reset carries no current}

test devices-role-partner {the right-hand device takes its partner's role} -body {
    list [wavefront::devices::roleOf M18] [wavefront::devices::roleOf M2] [wavefront::devices::roleOf M11]
} -result {tail input latchn}

test devices-role-unknown {a device without a role fails} -body {
    wavefront::devices::roleOf M99
} -returnCodes error -result {devices: M99 has no role}

# ---- extraction against a second method -----------------------------------------
# The run's g_m, g_ds and gate capacitance of the input unit are held against
# finite differences of its current and the imaginary part of its AC gate
# current at 100 MHz. The AC figure holds the overlaps, so it is compared
# with cgg plus both overlaps, as the node sums count a gate.
set cacheRoot $scratch/devices_cache
file delete -force $cacheRoot
set extracted [wavefront::devices::extract $sizes {{tt 27}} $conditions $cacheRoot]
set firstRuns $wavefront::devices::runs
set input [dict get $extracted tt_27 input]
set secondFolder [wavefront::ngspice::folder $scratch/devices_second]
file copy -force tests/cases/devices/second.sp $secondFolder/second.sp
set second [wavefront::ngspice::run $secondFolder second.sp]

test devices-second-gm {g_m within 1 % of a finite difference} -body {
    withinPercent 1 [dict get $second gm_difference] [dict get $input gm]
} -result 1

test devices-second-gds {g_ds within 2 % of a finite difference} -body {
    withinPercent 2 [dict get $second gds_difference] [dict get $input gds]
} -result 1

test devices-second-gate {gate capacitance within 5 % of the AC gate current} -body {
    set width [dict get $input w]
    set gate [expr {$width * ([dict get $input gate_per_um] + 2.0 * [dict get $input overlap_per_um])}]
    withinPercent 5 [dict get $second gate_ac] $gate
} -result 1

test devices-square-law {the current factor gives the run's current back} -body {
    set current [expr {[dict get $input beta] / 2.0 * [dict get $input vgt]**2}]
    withinPercent 0.1 [dict get $input ids] $current
} -result 1

# The current grid is a dc sweep of the same units, so at each role's own
# bias it must give the operating point's current back.
test devices-grid-operating-point {the grid at each role's bias against its operating point} -body {
    lmap {role gate drain} {tail 0.4 0.6 latchp 0.6 0.6 latchn 0.6 0.6 reset 0.8 0.6} {
        set curve [dict get $extracted tt_27 $role curve]
        withinPercent 0.5 [dict get $extracted tt_27 $role ids] [wavefront::models::current $curve $gate $drain]
    }
} -result {1 1 1 1}

# ---- current grid files -----------------------------------------------------------
# Grids of a 0.1 V supply, three by three points with the drain sweep inner.
test devices-grid-read {a grid is read in drain-inner order as magnitudes} -body {
    lassign [wavefront::devices::curves tests/cases/devices/curves_good.txt 0.1] step count grids
    list $step $count [lmap value [dict get $grids latchp] {format %.0f [expr {$value * 1e6}]}]
} -result {0.05 3 {0 2 4 6 8 10 12 14 16}}

test devices-grid-short {a grid with a row missing fails} -body {
    wavefront::devices::curves tests/cases/devices/curves_short.txt 0.1
} -returnCodes error -result {devices: tests/cases/devices/curves_short.txt holds 8 rows, not 9}

test devices-grid-garbled {a grid with a figure that is not a number fails} -body {
    wavefront::devices::curves tests/cases/devices/curves_garbled.txt 0.1
} -returnCodes error -match glob -result {devices: tests/cases/devices/curves_garbled.txt has a figure that is not a number: *}

test devices-grid-swapped {a grid with the gate sweep inner fails} -body {
    wavefront::devices::curves tests/cases/devices/curves_swapped.txt 0.1
} -returnCodes error -result {devices: tests/cases/devices/curves_swapped.txt row 2 is at 0.00000000e+00 V, not at a drain voltage of 0.05 V}

test devices-grid-missing {a missing grid fails} -body {
    wavefront::devices::curves tests/cases/devices/no_such_grid.txt 0.1
} -returnCodes error -result {devices: no current grid at tests/cases/devices/no_such_grid.txt}

test devices-grid-supply {a supply off the grid step fails} -body {
    wavefront::devices::curves tests/cases/devices/curves_good.txt 0.12
} -returnCodes error -result {devices: vdd 0.12 is not a whole number of 0.05 V steps}

# ---- cache ----------------------------------------------------------------------
test devices-cache-reuse {a second extraction reads the cache and runs nothing} -body {
    set again [wavefront::devices::extract $sizes {{tt 27}} $conditions $cacheRoot]
    list $firstRuns $wavefront::devices::runs [expr {$again eq $extracted}]
} -result {1 0 1}

test devices-cache-key {other conditions make another key} -body {
    set other [wavefront::devices::extract $sizes {{tt 27}} {vdd 1.2 vcm 0.65} $cacheRoot]
    list $wavefront::devices::runs [llength [glob -directory $cacheRoot *.dict]] \
         [expr {[dict get $other tt_27 input ids] < [dict get $input ids]}]
} -result {1 2 1}

test devices-cache-sizer {a change of the role table changes the key} -body {
    set before [wavefront::devices::cacheKey $sizes {{tt 27}} $conditions]
    set saved $wavefront::devices::roles
    set wavefront::devices::roles [string map {{0.75   vcm} {0.70   vcm}} $saved]
    set after [wavefront::devices::cacheKey $sizes {{tt 27}} $conditions]
    set wavefront::devices::roles $saved
    list [expr {$before ne $after}] [expr {$saved ne [string map {{0.75   vcm} {0.70   vcm}} $saved]}]
} -result {1 1}

test devices-cache-kit {another kit path changes the key} -body {
    set before [wavefront::devices::cacheKey $sizes {{tt 27}} $conditions]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch/other_kit
    set after [wavefront::devices::cacheKey $sizes {{tt 27}} $conditions]
    set ::env(PDK_ROOT) $saved
    expr {$before ne $after}
} -result 1

# Commands started together on one empty cache once shared the deck folder
# of a point, and one read a deck or .spiceinit that another was writing.
test devices-cache-together {five extractions of nine points started together on one empty cache all succeed} -setup {
    set together $scratch/devices_together
    file delete -force $together
    file mkdir $together
    set script [file join $together extract.tcl]
    set handle [open $script w]
    puts $handle [list lappend auto_path [file join $projectRoot sizer]]
    puts $handle {package require wavefront}
    puts $handle {lassign [wavefront::sizes::read comparator/first_cut.tcl] order sizes}
    puts $handle [list set conditions $conditions]
    puts $handle [list set cache [file join $together cache]]
    puts $handle {puts [llength [dict keys [wavefront::devices::extract $sizes \
        {{tt -40} {tt 27} {tt 85} {ss -40} {ss 27} {ss 85} {ff -40} {ff 27} {ff 85}} $conditions $cache]]]}
    close $handle
} -body {
    set channels {}
    for {set index 0} {$index < 5} {incr index} {
        lappend channels [open |[list [info nameofexecutable] $script 2>@1] r]
    }
    set outputs {}
    foreach channel $channels {
        set text [read $channel]
        if {[catch {close $channel} message]} {
            append text " $message"
        }
        lappend outputs [string trim $text]
    }
    list $outputs [llength [glob -directory [file join $together cache] *.dict]]
} -result {{9 9 9 9 9} 1}

test devices-cache-garbled {a garbled cache file fails} -setup {
    set key [wavefront::devices::cacheKey $sizes {{tt 27}} $conditions]
    set handle [open [file join $cacheRoot $key.dict] w]
    puts $handle "key \{unbalanced"
    close $handle
} -body {
    wavefront::devices::extract $sizes {{tt 27}} $conditions $cacheRoot
} -returnCodes error -match glob -result {devices: * is not a device table of this key}

cleanupTests
