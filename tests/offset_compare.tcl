# ============================================================================
# offset_compare.tcl - offsets of two signoff sim runs, sample by sample
# ============================================================================

# spec/values.csv holds only the sigma and 3-sigma rows, so the figures are
# read from the run.log of every sample.
proc readFigures {folder} {
    set runs [glob -nocomplain -type d [file join $folder spec offset *]]
    if {![llength $runs]} {
        error "compare: no runs under [file join $folder spec offset]"
    }
    set figures {}
    foreach run $runs {
        set log [file join $run run.log]
        if {![file readable $log]} {
            error "compare: no run.log in $run"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        set values {}
        foreach name {offset_mv offset_clamped decisions} {
            if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]
                || ![string is double -strict $value]} {
                error "compare: $name missing or garbled in $log"
            }
            dict set values $name $value
        }
        dict set figures [file tail $run] $values
    }
    return $figures
}

# ---- both runs ---------------------------------------------------------------
lassign $argv oldFolder newFolder limit
if {$newFolder eq ""} {
    puts stderr "usage: tclsh tests/offset_compare.tcl OLD_SIM_OUT NEW_SIM_OUT ?LIMIT_MV?"
    exit 2
}
if {$limit eq ""} {
    set limit 0.2
}
if {![string is double -strict $limit] || $limit < 0} {
    puts stderr "compare: limit '$limit' is not a number of mV at or above zero"
    exit 2
}
set old [readFigures $oldFolder]
set new [readFigures $newFolder]
set names [lsort -dictionary [dict keys $old]]
if {$names ne [lsort -dictionary [dict keys $new]]} {
    puts "compare: the two runs hold different samples"
    exit 1
}

# ---- sample by sample ----------------------------------------------------------
# Two clamped samples agree when they clamp at the same end. A clamped sample
# never agrees with a measured one.
set largest 0.0
set largestAt ""
set misses {}
set clamps 0
set oldDecisions 0.0
set newDecisions 0.0
foreach name $names {
    set before [dict get $old $name]
    set after [dict get $new $name]
    set oldDecisions [expr {$oldDecisions + [dict get $before decisions]}]
    set newDecisions [expr {$newDecisions + [dict get $after decisions]}]
    set difference [expr {abs([dict get $after offset_mv] - [dict get $before offset_mv])}]
    set clampedBefore [expr {[dict get $before offset_clamped] != 0}]
    set clampedAfter [expr {[dict get $after offset_clamped] != 0}]
    if {$clampedBefore || $clampedAfter} {
        if {$clampedBefore && $clampedAfter && $difference == 0} {
            incr clamps
            continue
        }
        lappend misses [format "%-28s clamp %d -> %d, %.4f -> %.4f mV" $name $clampedBefore \
                            $clampedAfter [dict get $before offset_mv] [dict get $after offset_mv]]
        continue
    }
    if {$difference > $largest} {
        set largest $difference
        set largestAt $name
    }
    if {$difference > $limit} {
        lappend misses [format "%-28s %.4f -> %.4f mV" $name [dict get $before offset_mv] \
                            [dict get $after offset_mv]]
    }
}

# ---- summary -------------------------------------------------------------------
set count [llength $names]
puts [format "samples            %d" $count]
puts [format "same clamp         %d" $clamps]
puts [format "largest difference %.4f mV at %s" $largest $largestAt]
puts [format "mean decisions     %.2f -> %.2f" [expr {$oldDecisions / $count}] [expr {$newDecisions / $count}]]
puts [format "over %.2f mV        %d" $limit [llength $misses]]
foreach miss $misses {
    puts "  $miss"
}
exit [expr {[llength $misses] ? 1 : 0}]
