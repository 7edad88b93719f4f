# ============================================================================
# common.tcl - shared set-up of the test files
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set projectRoot [file dirname [file dirname [file normalize [info script]]]]
cd $projectRoot
lappend auto_path [file join $projectRoot sizer]
package require wavefront

# Every test file has its own scratch folder, because two files run at once.
set scratch [file join $projectRoot build tests [file rootname [file tail $::argv0]]]
file delete -force $scratch
file mkdir $scratch

proc readFile {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Writes a copy of a text file with each "from to" pair of changes applied. A
# change that finds nothing to replace is an error, so a stale case can't pass.
proc editedCopy {source destination changes} {
    set text [readFile $source]
    foreach {from to} $changes {
        set changed [string map [list $from $to] $text]
        if {$changed eq $text} {
            error "editedCopy: '$from' is not in $source"
        }
        set text $changed
    }
    file mkdir [file dirname $destination]
    set handle [open $destination w]
    puts -nonewline $handle $text
    close $handle
    return $destination
}

# Runs a committed testbench at tt and 27 degC on the given netlist and returns
# the named figures to two decimals.
proc benchFigures {bench name parameters netlist keys} {
    global scratch
    set values [wavefront::bench::run $bench $scratch/$name tt 27 $parameters $netlist]
    set result {}
    foreach key $keys {
        lappend result [format %.2f [dict get $values $key]]
    }
    return $result
}

# make test-setup draws and extracts the layout before the files start. A
# file only checks that the extracted netlist is newer than every source it
# comes from, and never rebuilds it, because another file may be reading it.
proc requireExtraction {} {
    set views {build/comparator/comparator.spice build/comparator/comparator.gds build/extracted/comparator.spice}
    if {[catch {exec make -q {*}$views} message]} {
        error "build/extracted/comparator.spice is missing or stale, run make test-setup first"
    }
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
