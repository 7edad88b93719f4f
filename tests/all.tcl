# ============================================================================
# all.tcl - test driver, two test files at a time
# ============================================================================
# Each *.test file runs in its own tclsh and keeps its own scratch folder. A
# failure named in the misses file is a listed miss: it is printed and
# counted, and it does not fail the run. The output of each file is held
# until the file ends and printed whole, in the order of the file names.

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

# ---- options ----------------------------------------------------------------
set options [dict create --folder $here --misses [file join $here misses] --lanes 2]
foreach {option value} $argv {
    if {![dict exists $options $option] || $value eq ""} {
        puts stderr "usage: tclsh tests/all.tcl \[--folder DIR\] \[--misses FILE\] \[--lanes N\]"
        exit 2
    }
    dict set options $option $value
}
set lanes [dict get $options --lanes]
if {![string is integer -strict $lanes] || $lanes < 1} {
    puts stderr "all.tcl: lane count '$lanes' is not a whole number above zero"
    exit 2
}

# The longest files start first, longest first, so that only short files are
# left for the end and the lanes finish close together. The printed order
# stays that of the names.
set longest {noise.test sizing.test ratios.test procedure.test offset.test wiring.test noise_rc.test devices.test all.test layout.test}

# ---- listed misses ----------------------------------------------------------
set misses {}
set missFile [dict get $options --misses]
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

# ---- lanes ------------------------------------------------------------------
proc start {index} {
    global files outputs started
    set channel [open |[list [info nameofexecutable] [lindex $files $index] 2>@1] r]
    fconfigure $channel -blocking 0
    set outputs($index) ""
    set started($index) [clock milliseconds]
    fileevent $channel readable [list collect $channel $index]
}

proc collect {channel index} {
    global outputs started seconds codes running
    append outputs($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message details]} {
        set code [lindex [dict get $details -errorcode] end]
    }
    set codes($index) $code
    set seconds($index) [expr {([clock milliseconds] - $started($index)) / 1000.0}]
    incr running -1
}

# ---- one file's result ------------------------------------------------------
set passed 0
set failed 0
set missed 0
set broken {}

proc judge {index} {
    global files outputs seconds codes misses passed failed missed broken
    set name [file tail [lindex $files $index]]
    set output [string trimright $outputs($index) \n]
    puts $output
    puts [format "time: %s %.1f s" $name $seconds($index)]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        return
    }
    if {$skip > 0} {
        lappend broken "$name skipped $skip"
    }
    if {$codes($index) ne "0"} {
        lappend broken "$name exited with $codes($index)"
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

# ---- run each file ----------------------------------------------------------
set files [lsort [glob -nocomplain -directory [dict get $options --folder] *.test]]
if {![llength $files]} {
    puts "no test files in [dict get $options --folder]"
    puts "0 passed, 1 failed"
    exit 1
}
set waiting {}
foreach name $longest {
    set index [lsearch -exact [lmap file $files {file tail $file}] $name]
    if {$index >= 0} {
        lappend waiting $index
    }
}
for {set index 0} {$index < [llength $files]} {incr index} {
    if {$index ni $waiting} {
        lappend waiting $index
    }
}

set running 0
set printed 0
while {$printed < [llength $files]} {
    while {$running < $lanes && [llength $waiting]} {
        set waiting [lassign $waiting next]
        start $next
        incr running
    }
    vwait running
    while {$printed < [llength $files] && [info exists codes($printed)]} {
        judge $printed
        incr printed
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
