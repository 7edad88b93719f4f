# ============================================================================
# offset_compare.test - sample comparison of two offset runs
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

# Writes a run folder as signoff sim leaves it, one run.log a sample. Each
# sample is {name offset_mv offset_clamped decisions}.
proc simRun {name samples} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    foreach sample $samples {
        lassign $sample run offset clamped decisions
        set log [file join $folder spec offset $run run.log]
        file mkdir [file dirname $log]
        set handle [open $log w]
        puts $handle "decisions = $decisions"
        puts $handle "offset_clamped = $clamped"
        puts $handle "offset_mv = $offset"
        close $handle
    }
    return $folder
}

# Returns {exit-status output}.
proc compareRuns {old new args} {
    set status 0
    if {[catch {exec tclsh tests/offset_compare.tcl $old $new {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "offset_compare.tcl did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc largestLine {output} {
    regexp -line {^largest difference .*$} $output line
    return $line
}

# ---- limit ------------------------------------------------------------------
test offset-compare-inside {0.19 mV against a 0.2 mV limit passes} -body {
    set old [simRun inside_old {{tt_temp_27_sample_1 1.00 0 12}}]
    set new [simRun inside_new {{tt_temp_27_sample_1 1.19 0 5}}]
    lassign [compareRuns $old $new] status output
    list $status [largestLine $output]
} -result {0 {largest difference 0.1900 mV at tt_temp_27_sample_1}}

test offset-compare-past {0.21 mV against a 0.2 mV limit fails} -body {
    set old [simRun past_old {{tt_temp_27_sample_1 1.00 0 12}}]
    set new [simRun past_new {{tt_temp_27_sample_1 0.79 0 5}}]
    lassign [compareRuns $old $new] status output
    list $status [regexp -line {^over 0.20 mV +1$} $output]
} -result {1 1}

test offset-compare-zero-limit {a zero limit fails on any difference} -body {
    set old [simRun zero_old {{tt_temp_27_sample_1 1.00 0 12}}]
    set new [simRun zero_new {{tt_temp_27_sample_1 1.0001 0 5}}]
    lindex [compareRuns $old $new 0] 0
} -result 1

# ---- largest difference -----------------------------------------------------
test offset-compare-largest-first {the larger difference is found on the first sample} -body {
    set old [simRun first_old {{a_sample_1 0 0 12} {a_sample_2 0 0 12}}]
    set new [simRun first_new {{a_sample_1 0.10 0 5} {a_sample_2 -0.05 0 5}}]
    largestLine [lindex [compareRuns $old $new] 1]
} -result {largest difference 0.1000 mV at a_sample_1}

test offset-compare-largest-second {the larger difference is found on the second sample} -body {
    set old [simRun second_old {{a_sample_1 0 0 12} {a_sample_2 0 0 12}}]
    set new [simRun second_new {{a_sample_1 0.05 0 5} {a_sample_2 -0.10 0 5}}]
    largestLine [lindex [compareRuns $old $new] 1]
} -result {largest difference 0.1000 mV at a_sample_2}

# ---- clamps -----------------------------------------------------------------
test offset-compare-same-clamp {two clamps at the same end agree} -body {
    set old [simRun clamp_old {{a_sample_1 600 1 6}}]
    set new [simRun clamp_new {{a_sample_1 600 1 6}}]
    lassign [compareRuns $old $new] status output
    list $status [regexp -line {^same clamp +1$} $output]
} -result {0 1}

test offset-compare-other-clamp {clamps at opposite ends disagree} -body {
    set old [simRun ends_old {{a_sample_1 600 1 6}}]
    set new [simRun ends_new {{a_sample_1 -600 1 6}}]
    lindex [compareRuns $old $new] 0
} -result 1

test offset-compare-clamp-measured {a clamp never agrees with a measured offset} -body {
    set old [simRun measured_old {{a_sample_1 600 1 6}}]
    set new [simRun measured_new {{a_sample_1 599.99 0 15}}]
    lindex [compareRuns $old $new] 0
} -result 1

# ---- broken inputs ----------------------------------------------------------
test offset-compare-other-samples {runs of different samples fail} -body {
    set old [simRun samples_old {{a_sample_1 0 0 12}}]
    set new [simRun samples_new {{a_sample_2 0 0 5}}]
    lassign [compareRuns $old $new] status output
    list $status $output
} -result {1 {compare: the two runs hold different samples}}

test offset-compare-missing-log {a sample without run.log fails} -body {
    set old [simRun log_old {{a_sample_1 0 0 12}}]
    set new [simRun log_new {{a_sample_1 0 0 5}}]
    file delete [file join $new spec offset a_sample_1 run.log]
    lassign [compareRuns $old $new] status output
    list $status [string match {compare: no run.log in *} $output]
} -result {1 1}

test offset-compare-garbled {a garbled offset_mv fails} -body {
    set old [simRun garbled_old {{a_sample_1 0 0 12}}]
    set new [simRun garbled_new {{a_sample_1 0.1x 0 5}}]
    lassign [compareRuns $old $new] status output
    list $status [string match {compare: offset_mv missing or garbled in *} $output]
} -result {1 1}

test offset-compare-empty {a folder without runs fails} -body {
    set old [simRun empty_old {{a_sample_1 0 0 12}}]
    file mkdir [file join $scratch empty_new]
    lassign [compareRuns $old [file join $scratch empty_new]] status output
    list $status [string match {compare: no runs under *} $output]
} -result {1 1}

test offset-compare-bad-limit {a limit that is not a number fails} -body {
    set old [simRun limit_old {{a_sample_1 0 0 12}}]
    lindex [compareRuns $old $old 0.2mV] 0
} -result 2

cleanupTests
