# ============================================================================
# common.tcl - shared set-up of the test files
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set projectRoot [file dirname [file dirname [file normalize [info script]]]]
cd $projectRoot
lappend auto_path [file join $projectRoot sizer]
package require wavefront

set scratch [file join $projectRoot build tests]
file mkdir $scratch

proc readFile {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs the command line and returns {exit-status output}.
proc sizerCommand {args} {
    set status [catch {exec tclsh sizer/wavefront-sizer {*}$args 2>@1} output]
    return [list $status $output]
}

# Lists of numbers that agree within 1 % of the expected value, or 0.05 where
# it is near zero, element by element.
proc withinOnePercent {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > max(0.01 * abs($want), 0.05)} {
            return 0
        }
    }
    return 1
}
customMatch within withinOnePercent
