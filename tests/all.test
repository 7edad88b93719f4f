# ============================================================================
# all.test - test driver lanes, misses and broken files
# ============================================================================
# The driver runs on folders of small test files written here. A file that
# waits ends after the others, so the driver meets the results out of order.

source [file join [file dirname [info script]] common.tcl]

# Bodies of the small files. Each one notes its start and end in a shared
# log, so the overlap of the lanes is read from the order of the notes.
set kinds {
    pass   {test one {} -body {expr 1} -result 1
            test two {} -body {expr 2} -result 2}
    fail   {test good {} -body {expr 1} -result 1
            test bad_sum {} -body {expr 1 + 1} -result 3}
    miss   {test good {} -body {expr 1} -result 1
            test known_gap {} -body {expr 1 + 1} -result 3}
    broken {puts "starting without tcltest"}
    crash  {test good {} -body {expr 1} -result 1
            cleanupTests
            error "failed after the summary"}
}

proc laneFolder {name files} {
    global scratch kinds
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder events.log]
    foreach {file kind wait} $files {
        set handle [open [file join $folder $file.test] w]
        puts $handle [list set log $log]
        puts $handle {proc note {text} {set handle [open $::log a]; puts $handle $text; close $handle}}
        puts $handle "note {start $file}"
        puts $handle {package require tcltest 2.5}
        puts $handle {namespace import ::tcltest::*}
        puts $handle "after $wait"
        puts $handle "note {end $file}"
        puts $handle [dict get $kinds $kind]
        if {$kind ni {broken crash}} {
            puts $handle cleanupTests
        }
        close $handle
    }
    set handle [open [file join $folder misses] w]
    puts $handle "# listed here"
    puts $handle "known_gap  a case that fails on purpose"
    close $handle
    return $folder
}

# Runs the driver and returns its exit status followed by its output lines,
# less the tcltest detail of failed cases and with the spacing made single.
proc lanes {name files {lanes 2}} {
    set folder [laneFolder $name $files]
    set status [catch {exec [info nameofexecutable] tests/all.tcl --folder $folder \
                           --misses [file join $folder misses] --lanes $lanes} output]
    set kept {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+\.test:\s+Total|listed miss|test file|time: |\d+ passed|==== \S+ FAILED$)} $line]
                || $line eq "starting without tcltest"} {
            regsub {^time: (\S+) [0-9.]+ s$} $line {time: \1} line
            lappend kept [regsub -all {\s+} $line " "]
        }
    }
    list $status {*}$kept
}

proc sameLines {expected actual} {
    expr {[lmap line $expected {set line}] eq [lmap line $actual {set line}]}
}
customMatch lines sameLines

proc events {name} {
    global scratch
    split [string trim [readFile [file join $scratch $name events.log]]] \n
}

# ---- failed and broken files ------------------------------------------------
test all-fail-then-broken {a failing file that ends last is printed first} -body {
    lanes fail_broken {a fail 800 b broken 0}
} -match lines -result {
    1
    {==== bad_sum FAILED}
    {a.test: Total 2 Passed 1 Skipped 0 Failed 1}
    {time: a.test}
    {starting without tcltest}
    {time: b.test}
    {test file did not finish cleanly: b.test}
    {1 passed, 2 failed}
}

test all-broken-then-fail {a broken file that ends last is printed first} -body {
    lanes broken_fail {a broken 800 b fail 0}
} -match lines -result {
    1
    {starting without tcltest}
    {time: a.test}
    {==== bad_sum FAILED}
    {b.test: Total 2 Passed 1 Skipped 0 Failed 1}
    {time: b.test}
    {test file did not finish cleanly: a.test}
    {1 passed, 2 failed}
}

# ---- listed misses ----------------------------------------------------------
set missResult {
    0
    {==== known_gap FAILED}
    {a.test: Total 2 Passed 1 Skipped 0 Failed 1}
    {time: a.test}
    {listed miss: known_gap}
    {b.test: Total 2 Passed 2 Skipped 0 Failed 0}
    {time: b.test}
    {listed misses: 1}
    {3 passed, 0 failed}
}

test all-miss-ends-last {a listed miss that ends last passes the run} -body {
    lanes miss_last {a miss 800 b pass 0}
} -match lines -result $missResult

test all-miss-ends-first {a listed miss that ends first passes the run} -body {
    lanes miss_first {a miss 0 b pass 800}
} -match lines -result $missResult

test all-miss-and-fail {a listed miss does not hide a failure beside it} -body {
    set lines [lassign [lanes miss_fail {a fail 0 b miss 800}] status]
    list $status [lindex $lines end]
} -result {1 {2 passed, 1 failed}}

test all-broken-and-miss {a broken file fails the run next to a listed miss} -body {
    set lines [lassign [lanes broken_miss {a miss 800 b broken 0}] status]
    list $status [lrange $lines end-2 end]
} -result {1 {{test file did not finish cleanly: b.test} {listed misses: 1} {1 passed, 1 failed}}}

test all-crash {a file that fails after its summary is not a clean finish} -body {
    set lines [lassign [lanes crash {a crash 0 b pass 0}] status]
    list $status [lrange $lines end-1 end]
} -result {1 {{test file did not finish cleanly: a.test exited with 1} {3 passed, 1 failed}}}

# ---- lanes ------------------------------------------------------------------
# Three files on two lanes: the first two overlap, and the third starts only
# when one of them has ended.
test all-two-lanes {two files run at once and the third waits for a lane} -body {
    set lines [lassign [lanes two_lanes {a pass 600 b pass 600 c pass 0}] status]
    set log [events two_lanes]
    list $status [lindex $lines end] [lsort [lrange $log 0 1]] \
         [expr {[lsearch $log {start c}] > min([lsearch $log {end a}], [lsearch $log {end b}])}]
} -result {0 {6 passed, 0 failed} {{start a} {start b}} 1}

test all-one-lane {one lane runs the files one after another} -body {
    set lines [lassign [lanes one_lane {a pass 200 b pass 0} 1] status]
    list $status [events one_lane]
} -result {0 {{start a} {end a} {start b} {end b}}}

test all-no-files {an empty folder fails} -body {
    file mkdir [file join $scratch empty]
    set status [catch {exec [info nameofexecutable] tests/all.tcl --folder [file join $scratch empty]} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split $output \n] end]
} -result {1 {0 passed, 1 failed}}

test all-bad-lanes {a lane count of zero is refused} -body {
    catch {exec [info nameofexecutable] tests/all.tcl --lanes 0 2>@1} output
    set output
} -match glob -result {all.tcl: lane count '0' is not a whole number above zero*}

cleanupTests
