# ============================================================================
# ngspice.test - batch runs and their error screen
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

proc caseRun {name} {
    global scratch
    set folder [wavefront::ngspice::folder $scratch/ngspice_$name]
    file copy -force tests/cases/ngspice/$name.sp $folder/$name.sp
    wavefront::ngspice::run $folder $name.sp
}

test ngspice-control-error {an error in the control section fails the run} -body {
    caseRun bad_control
} -returnCodes error -match glob -result {ngspice: Error:*}

test ngspice-failed-measure {a measure without a crossing keeps its preset and the run goes on} -body {
    set values [caseRun failed_measure]
    list [dict get $values figure] [expr {[dict get $values crossing] == -1}]
} -result {7.000000e+00 1}

test ngspice-no-deck {a missing deck fails} -body {
    wavefront::ngspice::run $scratch absent.sp
} -returnCodes error -match glob -result {ngspice: no deck*}

test ngspice-not-found {a machine without ngspice fails the run} -body {
    set script $scratch/no_ngspice.tcl
    set handle [open $script w]
    puts $handle [list lappend auto_path [file join $projectRoot sizer]]
    puts $handle {package require wavefront}
    puts $handle [list wavefront::ngspice::run $scratch absent.sp]
    close $handle
    set status [catch {exec env PATH=[file dirname [info nameofexecutable]] [info nameofexecutable] $script 2>@1} output]
    list $status [string match {*ngspice: not found on PATH*} $output]
} -result {1 1}

test ngspice-values {printed figures are read, other lines are not} -body {
    wavefront::ngspice::values "delay_ps = 3.5e+02\nnoise  text = here\nx = 1.0 targ= 2\nwrong_decisions = 0.000000e+00"
} -result {delay_ps 3.5e+02 wrong_decisions 0.000000e+00}

cleanupTests
