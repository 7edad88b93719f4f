# ============================================================================
# yardstick.tcl - machine speed from a frozen ngspice deck
# ============================================================================

namespace eval yardstick {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable source  [file join $root tests cases yardstick]
    variable deck    yardstick.sp
    variable netlist comparator.spice
    variable folder  [file join $root build yardstick]

    # A fixed count, never scaled to the machine, so the CPU seconds compare
    # across machines.
    variable runs    2
    variable figures {delay_plus_ps delay_minus_ps}
}

lappend auto_path [file join $yardstick::root sizer]
package require wavefront

# ---- versions ---------------------------------------------------------------
# ngspice -v prints its banner with a line such as "** ngspice-45 : Circuit
# level simulation program".
proc yardstick::ngspiceVersion {text} {
    if {![regexp -line {^\*\* ngspice-([0-9][0-9A-Za-z.+]*) : } $text -> version]} {
        error "no ngspice version in the banner '[string trim [lindex [split [string trim $text] \n] 0]]'"
    }
    return $version
}

# The kit holds no commit or release number. The nearest are the heading of
# the newest entry of CHANGELOG.md and the revision in the header of the MOS
# corner library.
proc yardstick::changelogEntry {text} {
    if {![regexp -line {^## .*$} $text heading]} {
        error "no entry heading in the changelog"
    }
    if {![regexp {^## \[([^\]]+)\] - (\d{4}-\d{2}-\d{2})\s*$} $heading -> name date]} {
        error "changelog heading '$heading' is not '## \[name\] - date'"
    }
    return [list $name $date]
}

proc yardstick::modelRevision {text} {
    if {![regexp -line {^\*\s*Revision:(.*)$} $text -> rest]} {
        error "no Revision line in the model header"
    }
    if {![regexp {^\s*(\d+)\s*\*?\s*$} $rest -> revision]} {
        error "model revision '[string trim $rest { *}]' is not a number"
    }
    return $revision
}

proc yardstick::kitFile {path} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set full [file join $::env(PDK_ROOT) ihp-sg13g2 $path]
    if {[catch {open $full} handle]} {
        error "cannot read $full"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc yardstick::versions {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {[catch {exec ngspice -v 2>@1} banner]} {
        error "ngspice -v failed: $banner"
    }
    lassign [changelogEntry [kitFile CHANGELOG.md]] name date
    set revision [modelRevision [kitFile libs.tech/ngspice/models/cornerMOSlv.lib]]
    return [dict create ngspice [ngspiceVersion $banner] changelog "\[$name\] - $date" models $revision]
}

# ---- runs -------------------------------------------------------------------
proc yardstick::check {values} {
    variable figures
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "the run printed no $name"
        }
    }
    return $values
}

# Runs the deck count times, one after another, each in its own folder with
# its own copy of the netlist. Returns the total CPU seconds and the figures
# of the first run.
proc yardstick::measure {source folder count} {
    variable deck
    variable netlist
    if {![string is integer -strict $count] || $count < 1} {
        error "run count '$count' is not a whole number above zero"
    }
    foreach name [list $deck $netlist] {
        if {![file readable [file join $source $name]]} {
            error "cannot read [file join $source $name]"
        }
    }
    file delete -force $folder

    set total 0.0
    set first {}
    for {set index 1} {$index <= $count} {incr index} {
        set run [wavefront::ngspice::folder [file join $folder run_$index]]
        file copy [file join $source $deck] [file join $source $netlist] $run
        set values [check [wavefront::ngspice::run $run $deck seconds]]
        set total [expr {$total + $seconds}]
        if {$index == 1} {
            set first $values
        }
    }
    return [list $total $first]
}

# ---- report -----------------------------------------------------------------
proc yardstick::main {} {
    variable source
    variable folder
    variable runs
    variable deck
    set versions [versions]
    set started [clock milliseconds]
    lassign [measure $source $folder $runs] cpu first
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    puts [format "yardstick: %-9s %s" deck "tests/cases/yardstick/$deck at tt, 27 degC, $runs runs of one thread"]
    puts [format "yardstick: %-9s %s" ngspice [dict get $versions ngspice]]
    puts [format "yardstick: %-9s %s" kit "ihp-sg13g2, CHANGELOG.md [dict get $versions changelog],\
        cornerMOSlv.lib revision [dict get $versions models]"]
    puts [format "yardstick: %-9s %.1f ps" delay [dict get $first delay_plus_ps]]
    puts [format "yardstick: %-9s %.2f s" cpu $cpu]
    puts [format "yardstick: %-9s %.2f s" wall $wall]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch yardstick::main message]} {
        puts stderr "yardstick: $message"
        exit 1
    }
}
