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

# ---- operating point ---------------------------------------------------------
test ngspice-op-recovered {gmin stepping that fails before a completed source stepping passes} -body {
    set values [caseRun recovered_op]
    set output [readFile $scratch/ngspice_recovered_op/recovered_op.out]
    list [dict get $values figure] \
         [regexp {Warning: Dynamic gmin stepping failed} $output] \
         [regexp {Warning: True gmin stepping failed} $output] \
         [regexp {Note: Source stepping completed} $output]
} -result {8.891432e-01 1 1 1}

test ngspice-op-unrecovered {every stepping failed fails, though the transient op settled} -body {
    set code [catch {caseRun unrecovered_op} message]
    set output [readFile $scratch/ngspice_unrecovered_op/unrecovered_op.out]
    list $code $message [regexp {Note: Transient op finished successfully} $output]
} -match glob -result {1 {ngspice: source stepping failed, and no later stepping completed (in *)} 1}

test ngspice-op-silent-source {fixed source steps that print no outcome fail} -body {
    caseRun silent_source
} -returnCodes error -match glob -result {ngspice: True gmin stepping failed, and no later stepping completed (in *)}

test ngspice-op-no-solution {a circuit with no DC solution fails} -body {
    caseRun no_solution
} -returnCodes error -match glob -result {ngspice: Warning: singular matrix*}

# The lines below are those of ngspice 45, in the order that it prints them.
proc screened {lines} {
    global scratch
    file mkdir $scratch/ngspice_screen
    wavefront::ngspice::finish $scratch/ngspice_screen screen.sp [join $lines \n] ""
}

set dynamicFailed   {Warning: Dynamic gmin stepping failed}
set trueFailed      {Warning: True gmin stepping failed}
set sourceFailed    {Warning: source stepping failed}
set dynamicStarted  {Note: Starting dynamic gmin stepping}
set trueStarted     {Note: Starting true gmin stepping}
set sourceStarted   {Note: Starting source stepping}
set dynamicDone     {Note: Dynamic gmin stepping completed}
set trueDone        {Note: True gmin stepping completed}
set sourceDone      {Note: Source stepping completed}

test ngspice-op-later-completes {a failure followed by a later completion passes} -body {
    screened [list $dynamicStarted $dynamicFailed $trueStarted $trueDone "figure = 1"]
} -result {figure 1}

test ngspice-op-earlier-completes {a completion followed by a failure fails} -body {
    screened [list $sourceStarted $sourceDone $dynamicStarted $dynamicFailed "figure = 1"]
} -returnCodes error -match glob -result {ngspice: Dynamic gmin stepping failed, and no later stepping completed (in *ngspice_screen)}

test ngspice-op-same-rank {a completion of the method that failed does not recover it} -body {
    screened [list $trueFailed $trueDone "figure = 1"]
} -returnCodes error -match glob -result {ngspice: True gmin stepping failed, and no later*}

test ngspice-op-lower-rank {a completion of an earlier method does not recover a failure} -body {
    screened [list $trueFailed $dynamicDone "figure = 1"]
} -returnCodes error -match glob -result {ngspice: True gmin stepping failed, and no later*}

test ngspice-op-next-point {a failure that the next operating point follows fails} -body {
    screened [list $dynamicStarted $dynamicFailed $trueStarted $trueFailed $sourceStarted $sourceFailed \
                   $dynamicStarted $dynamicDone "figure = 1"]
} -returnCodes error -match glob -result {ngspice: source stepping failed, and no later*}

test ngspice-op-next-failure {a second failure of the same method fails the first} -body {
    screened [list $dynamicFailed $dynamicFailed $trueDone "figure = 1"]
} -returnCodes error -match glob -result {ngspice: Dynamic gmin stepping failed, and no later*}

test ngspice-op-many-points {every point recovered passes} -body {
    set point [list $dynamicStarted $dynamicFailed $trueStarted $trueFailed $sourceStarted $sourceDone]
    screened [concat $point $point [list $dynamicStarted $dynamicDone] $point [list "figure = 2"]]
} -result {figure 2}

test ngspice-op-transient {a transient op after the last failure fails} -body {
    screened [list $sourceStarted $sourceFailed {Note: Transient op started} \
                   {Note: Transient op finished successfully} "figure = 1"]
} -returnCodes error -match glob -result {ngspice: source stepping failed, and no later*}

test ngspice-op-unknown-method {a failed stepping of an unknown method fails} -body {
    screened [list {Warning: spare gmin stepping failed} $sourceDone "figure = 1"]
} -returnCodes error -match glob -result {ngspice: Warning: spare gmin stepping failed, and no later*}

test ngspice-op-unknown-start {an unknown method started after a failure fails} -body {
    screened [list $dynamicFailed {Note: Starting spare stepping} $sourceDone "figure = 1"]
} -returnCodes error -match glob -result {ngspice: Dynamic gmin stepping failed, and no later*}

test ngspice-op-unknown-completion {a completion of an unknown method does not recover} -body {
    screened [list $dynamicFailed {Note: Spare stepping completed} "figure = 1"]
} -returnCodes error -match glob -result {ngspice: Dynamic gmin stepping failed, and no later*}

test ngspice-op-end {a failure on the last line fails} -body {
    screened [list "figure = 1" $dynamicStarted $dynamicFailed]
} -returnCodes error -match glob -result {ngspice: Dynamic gmin stepping failed, and no later*}

# stderr is not buffered, so a warning can land after part of a stdout line.
test ngspice-op-joined {warnings that follow part of a stdout line are read} -body {
    screened [list "Reference value :  7.76612e-10$dynamicStarted" \
                   "Reference value :  8.14000e-12$dynamicFailed" $trueStarted $trueDone "figure = 1"]
} -result {figure 1}

test ngspice-op-joined-failure {a joined failure with no recovery fails} -body {
    screened [list "Reference value :  8.14000e-12$dynamicFailed" "figure = 1"]
} -returnCodes error -match glob -result {ngspice: Dynamic gmin stepping failed, and no later*}

# ---- other error lines --------------------------------------------------------
test ngspice-screen-patterns {every other error line still fails the run} -body {
    set lines {
        {Error: RHS "x" invalid}
        {fatal error in ngspice}
        {run simulation(s) aborted}
        {simulation interrupted due to error!}
        {doAnalyses: TRAN:  Timestep too small; time = 1e-10}
        {Error: unable to open file}
        {foo: no such command available in batch mode}
        {Error on line 3: undefined parameter [xyz]}
        {Warning: singular matrix:  check node b}
    }
    lmap line $lines {catch {screened [list $line "figure = 1"]}}
} -result {1 1 1 1 1 1 1 1 1}

test ngspice-screen-measure {a failed measure alone does not fail the run} -body {
    screened [list {Error: measure  crossing  when(WHEN) : out of interval} "figure = 1"]
} -result {figure 1}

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
