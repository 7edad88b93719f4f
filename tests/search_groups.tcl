# ============================================================================
# search_groups.tcl - delay along every group of the whole range
# ============================================================================
# Reads the delay of every design of the sizer's range at the slowest point,
# with the calibration and wiring table of tests/cases/sizing, and counts the
# groups whose delay crosses the delay bound or limit more than once as T
# rises, and the steps along a group where the delay falls. The search's
# bisection rests on one crossing of each. It also gives the largest change
# of a binding figure between neighbouring rungs, within the delay limit and
# past it. It simulates nothing and takes some minutes, so CI does not
# run it: tclsh tests/search_groups.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root sizer]
package require wavefront

set limits [wavefront::limits::read signoff/comparator.limits.toml]
set library [wavefront::procedure::library [wavefront::ratios::points $limits] [wavefront::ratios::conditions $limits]]
set context [wavefront::procedure::context $limits [wavefront::wiring::read tests/cases/sizing/wiring.tcl] \
                 [wavefront::procedure::readCalibration tests/cases/sizing/calibration.tcl] $library]
set bounds [wavefront::search::bounds [dict get $context targets]]
set started [wavefront::search::cpu]
set groups [dict create]
foreach design [wavefront::search::range $context] {
    lassign [wavefront::search::groupOf $context $design] key time
    dict lappend groups $key [list $time [wavefront::procedure::figureOf $context $design delay] $design \
        [wavefront::procedure::figures $context $design]]
}

set designs 0
set falls 0
set crossings [dict create bound 0 limit 0]
set worst ""
set ladder [dict create within {0.0 {}} past {0.0 {}}]
dict for {key entries} $groups {
    set entries [lsort -real -index 0 $entries]
    incr designs [llength $entries]
    foreach first [lrange $entries 0 end-1] second [lrange $entries 1 end] {
        set a [lindex $first 3]
        set b [lindex $second 3]
        set side [expr {[dict get $a delay] <= [dict get $bounds delay limit]
                        && [dict get $b delay] <= [dict get $bounds delay limit] ? "within" : "past"}]
        foreach row {offset_sigma noise delay energy} {
            set change [expr {abs([dict get $b $row] / [dict get $a $row] - 1.0)}]
            if {$change > [lindex [dict get $ladder $side] 0]} {
                dict set ladder $side [list $change "$row at [wavefront::procedure::sizesBrief [lindex $second 2]]"]
            }
        }
    }
    set previous ""
    foreach entry $entries {
        lassign $entry time delay design
        if {$previous ne "" && $delay < $previous} {
            incr falls
            if {$worst eq "" || $previous - $delay > [lindex $worst 0]} {
                set worst [list [expr {$previous - $delay}] $delay $design]
            }
        }
        set previous $delay
    }
    foreach {name value} [list bound [dict get $bounds delay bound] limit [dict get $bounds delay limit]] {
        set verdicts [lmap entry $entries {expr {[lindex $entry 1] <= $value}}]
        if {[string first "01" [join $verdicts ""]] >= 0} {
            dict incr crossings $name
        }
    }
}
puts [format "search_groups: %d designs in %d groups, %.0f CPU s" $designs [dict size $groups] \
    [expr {[wavefront::search::cpu] - $started}]]
puts "search_groups: groups whose delay comes back within the bound after passing it: [dict get $crossings bound]"
puts "search_groups: groups whose delay comes back within the limit after passing it: [dict get $crossings limit]"
puts "search_groups: steps along a group where the delay falls as T rises: $falls"
if {$worst ne ""} {
    lassign $worst drop delay design
    puts [format "search_groups: largest fall %.2f ps, to %.1f ps, at %s" $drop $delay \
        [wavefront::procedure::sizesBrief $design]]
}
foreach side {within past} {
    lassign [dict get $ladder $side] change where
    puts [format "search_groups: largest change between neighbouring rungs %s the delay limit %.1f %%, %s" \
        $side [expr {$change * 100.0}] $where]
}
