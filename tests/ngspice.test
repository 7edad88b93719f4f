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

# ---- run folder -------------------------------------------------------------
# The child prints nothing but the return code and message of the call, so a
# refusal that is only printed on the way to another error does not match.
test ngspice-no-root {a run folder without PDK_ROOT fails} -body {
    set script $scratch/no_root.tcl
    set handle [open $script w]
    puts $handle [list lappend auto_path [file join $projectRoot sizer]]
    puts $handle {package require wavefront}
    puts $handle "set code \[[list catch [list wavefront::ngspice::folder $scratch/ngspice_no_root] message]\]"
    puts $handle {puts [list $code $message]}
    close $handle
    exec env -u PDK_ROOT [info nameofexecutable] $script 2>@1
} -result {1 {ngspice: PDK_ROOT is not set}}

test ngspice-no-spiceinit {a kit folder without .spiceinit fails} -setup {
    set kitRoot $scratch/no_spiceinit
    file delete -force $kitRoot
    file mkdir $kitRoot
    set savedRoot $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $kitRoot
} -body {
    wavefront::ngspice::folder $scratch/ngspice_no_spiceinit
} -cleanup {
    set ::env(PDK_ROOT) $savedRoot
} -returnCodes error -result "ngspice: no kit .spiceinit at [file join $scratch no_spiceinit ihp-sg13g2 libs.tech ngspice .spiceinit]"

test ngspice-values {printed figures are read, other lines are not} -body {
    wavefront::ngspice::values "delay_ps = 3.5e+02\nnoise  text = here\nx = 1.0 targ= 2\nwrong_decisions = 0.000000e+00"
} -result {delay_ps 3.5e+02 wrong_decisions 0.000000e+00}

# ---- one thread a run --------------------------------------------------------
test ngspice-one-thread {the run folder holds the kit's .spiceinit and a one-thread line} -body {
    set folder [wavefront::ngspice::folder $scratch/ngspice_one_thread]
    set kit [readFile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set copy [readFile $folder/.spiceinit]
    list [string equal [string range $copy 0 [string length $kit]-1] $kit] \
         [string trim [string range $copy [string length $kit] end]]
} -result {1 {set num_threads=1}}

# ---- CPU time ----------------------------------------------------------------
test ngspice-cpu-seconds {the children's line of times adds user and system} -body {
    wavefront::ngspice::childSeconds "x = 1\n0m0.010s 0m0.002s\n1m2.500s 0m0.250s\n"
} -result 62.75

test ngspice-cpu-missing {output without a times line fails} -body {
    wavefront::ngspice::childSeconds "x = 1\n"
} -returnCodes error -result {ngspice: no CPU time in the last line 'x = 1'}

test ngspice-cpu-garbled {a garbled times line fails} -body {
    wavefront::ngspice::childSeconds "0m0.010s 0m0.002s\n1m2.5s0m0.250s"
} -returnCodes error -match glob -result {ngspice: no CPU time*}

test ngspice-cpu-run {a timed run returns its figures and a CPU time} -body {
    set folder [wavefront::ngspice::folder $scratch/ngspice_timed]
    file copy -force tests/cases/ngspice/failed_measure.sp $folder/failed_measure.sp
    set values [wavefront::ngspice::run $folder failed_measure.sp seconds]
    list [dict get $values figure] [expr {[string is double -strict $seconds] && $seconds >= 0}]
} -result {7.000000e+00 1}

# ---- runs in parallel -------------------------------------------------------
proc parallelJobs {names} {
    global scratch
    set jobs {}
    set index 0
    foreach name $names {
        set folder [wavefront::ngspice::folder $scratch/ngspice_many_[incr index]]
        file copy -force tests/cases/ngspice/$name.sp $folder/$name.sp
        lappend jobs [list $folder $name.sp]
    }
    return $jobs
}

test ngspice-many-order {parallel results come back in the order given} -body {
    set results [wavefront::ngspice::many [parallelJobs {failed_measure bad_control failed_measure}] 2]
    list [lindex $results 0 0] [dict get [lindex $results 0 1] figure] \
         [lindex $results 1 0] [string match {ngspice: Error:*} [lindex $results 1 1]] \
         [lindex $results 2 0] [string is double -strict [lindex $results 2 2]]
} -result {ok 7.000000e+00 failed 1 ok 1}

test ngspice-all-raises {a failed run among many fails the set once all have ended} -body {
    wavefront::ngspice::all [parallelJobs {failed_measure bad_control failed_measure}] 2
} -returnCodes error -match glob -result {ngspice: Error:* (1 of 3 runs failed)}

test ngspice-all-clean {a clean set returns figures and CPU seconds} -body {
    set results [wavefront::ngspice::all [parallelJobs {failed_measure failed_measure}]]
    lmap result $results {dict get [lindex $result 0] figure}
} -result {7.000000e+00 7.000000e+00}

test ngspice-cores {the core count is a whole number above zero} -body {
    set count [wavefront::ngspice::cores]
    expr {[string is integer -strict $count] && $count >= 1}
} -result 1

cleanupTests
