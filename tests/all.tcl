# ============================================================================
# all.tcl - test driver, one tclsh a test file
# ============================================================================
# Each *.test file runs in its own tclsh. A failure named in tests/misses is a
# listed miss: it is printed and counted, and it does not fail the run.

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# ---- listed misses ----------------------------------------------------------
set misses {}
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $handle
}

# ---- run each file ----------------------------------------------------------
set passed 0
set failed 0
set missed 0
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    if {$skip > 0} {
        lappend broken "$name skipped $skip"
    }
    incr passed $pass
    set closing [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    foreach {-> test} $closing {
        if {$test in $misses} {
            incr missed
            puts "listed miss: $test"
        } else {
            incr failed
        }
    }
    if {$fail != [llength $closing] / 2} {
        lappend broken "$name failure count unclear"
    }
}

# ---- summary ----------------------------------------------------------------
foreach problem $broken {
    puts "test file did not finish cleanly: $problem"
    incr failed
}
if {$missed} {
    puts "listed misses: $missed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
