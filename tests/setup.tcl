# ============================================================================
# setup.tcl - shared views made once before the test files
# ============================================================================
# The test files run two at a time and only read these views. Device tables
# go to the sizer's own cache, the layout and its extraction to build/.

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
lappend auto_path [file join [pwd] sizer]
package require wavefront

proc step {name script} {
    global total
    set started [clock milliseconds]
    set note [uplevel 1 $script]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set total [expr {$total + $seconds}]
    puts [string trimright [format "setup: %-11s %6.1f s  %s" $name $seconds $note]]
}

proc build {args} {
    if {[catch {exec make --no-print-directory {*}$args 2>@1} output]} {
        error "make $args failed:\n$output"
    }
}

set total 0.0
if {[catch {
    # ---- device runs ----------------------------------------------------
    # Every point of the limits for the sizer commands, and tt at 27 degC
    # alone for the noise testbench cases.
    step devices {
        set limits [wavefront::limits::read signoff/comparator.limits.toml]
        set conditions [wavefront::ratios::conditions $limits]
        lassign [wavefront::sizes::read comparator/sizes.tcl] order sizes
        set runs 0
        set cpu 0.0
        foreach points [list [wavefront::ratios::points $limits] {{tt 27}}] {
            wavefront::devices::extract $sizes $points $conditions
            incr runs $wavefront::devices::runs
            set cpu [expr {$cpu + $wavefront::devices::cpu}]
        }
        format "%d runs, %.1f CPU s" $runs $cpu
    }

    # ---- the sizer's device library -------------------------------------
    # One run a point at each input length, for the steps that
    # tests/procedure.test runs without simulating.
    step library {
        set limits [wavefront::limits::read signoff/comparator.limits.toml]
        set library [wavefront::procedure::library [wavefront::ratios::points $limits] \
                         [wavefront::ratios::conditions $limits]]
        format "%d runs, %.1f CPU s" [dict get $library runs] [dict get $library cpu]
    }

    # ---- layout and extraction ------------------------------------------
    step layout {
        build build/comparator/comparator.spice build/comparator/comparator.gds
    }
    step extraction {
        build build/extracted/comparator.spice
    }
} message]} {
    puts stderr "setup: $message"
    exit 1
}
puts [format "setup: %-11s %6.1f s" total $total]
