# ============================================================================
# noise_held_out.test - the noise testbench on the held-out design of DR40
# ============================================================================
# tests/cases/noise/held_out_offset.tcl is drawn and extracted in a copy of
# the project at test time, so no extraction output is committed. On that
# design the noise testbench stopped its first window at ss and -40 degC with
# 'Timestep too small' 41 fs in (doc/design_review.rst, DR40). Here the point
# runs with its whole trip-point bisection and 16 decisions at one level, in
# place of 448 at seven, to hold the test time; sign-off runs the whole point.

source [file join [file dirname [info script]] common.tcl]

set copy $scratch/project
file mkdir $copy
foreach item {sizer comparator signoff benches Makefile} {
    file copy $item $copy
}
file copy -force tests/cases/noise/held_out_offset.tcl $copy/comparator/sizes.tcl
set buildStatus [catch {exec make -C $copy --no-print-directory netlist layout extracted 2>@1} buildOutput]
set netlist $copy/build/extracted/comparator.spice

proc heldOutPoint {corner temperature decisions} {
    global copy netlist scratch
    set limits [wavefront::limits::read signoff/comparator.limits.toml]
    set conditions [wavefront::ratios::conditions $limits]
    lassign [wavefront::sizes::read $copy/comparator/sizes.tcl] order sizes
    set name ${corner}_$temperature
    set roles [dict get [wavefront::devices::extract $sizes [list [list $corner $temperature]] $conditions] $name]
    set header [wavefront::noise::header $corner $temperature $conditions]
    set prepared [wavefront::noise::prepare benches/comparator/noise.sp $scratch/point_$name $header \
                      $netlist $sizes $roles $conditions noise_held_out.test \
                      [list levels 1 per_level $decisions]]
    set result [lindex [wavefront::ngspice::many [list [dict get $prepared job]]] 0]
    lassign [dict get $prepared job] run deckName
    set text [readFile [file join $run [file rootname $deckName].out]]
    return [list $result $text]
}

test noise-held-out-extracted {the held-out design is drawn and extracted with its own devices} -body {
    if {$buildStatus} {
        error "make netlist layout extracted failed in the copy: [string range $buildOutput end-2000 end]"
    }
    wavefront::netlist::match $copy/comparator/sizes.tcl $netlist
} -result 30

# The bisection takes 13 windows between -50 and +50 mV, so 29 decisions
# in all are made with 16 at the level.
test noise-held-out-ss-cold {the point that stopped in its first window decides every window} -body {
    lassign [heldOutPoint ss -40 16] result text
    if {[lindex $result 0] ne "ok"} {
        error "the point failed: [lindex $result 1]"
    }
    list [expr {round([dict get [lindex $result 1] decisions])}] [regexp -all -line {^decision_record } $text] \
        [regexp -nocase {timestep too small} $text]
} -result {29 1 0}

test noise-held-out-refused {noise refuses the held-out netlist with the committed sizes} -body {
    sizerCommand noise --netlist $netlist --sizes comparator/sizes.tcl --corner ss --temp -40 \
        --folder $scratch/refused
} -match glob -result [list 1 "wavefront-sizer: netlist: *comparator.spice does not hold the devices of comparator/sizes.tcl (sg13_lv_nmos w=2.040 l=0.130: 8 in the sizes, 0 in the netlist;*"]

cleanupTests
