# ============================================================================
# search_unpruned.tcl - whole-range search with and without pruning
# ============================================================================
# Searches the whole range for a specification twice, without lower bounds
# and without the bisection along the groups and then with both, and prints
# the counts of each and whether they chose the same design and rows. It
# simulates nothing and takes some minutes, so CI does not run it:
# tclsh tests/search_unpruned.tcl [LIMITS]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root sizer]
package require wavefront

set limitsPath [lindex [concat $argv tests/cases/sizing/offset.limits.toml] 0]
set locked [wavefront::limits::read signoff/comparator.limits.toml]
set library [wavefront::procedure::library [wavefront::ratios::points $locked] [wavefront::ratios::conditions $locked]]
set context [wavefront::procedure::context $locked [wavefront::wiring::read comparator/wiring.tcl] \
                 [wavefront::procedure::readCalibration comparator/calibration.tcl] $library]
set context [dict replace $context targets [wavefront::procedure::targets [wavefront::limits::read $limitsPath]]]
set unpruned [wavefront::search::run $context "" "" 0]
puts "search_unpruned: without pruning, [lindex [wavefront::search::report $context $unpruned] 0]"
set pruned [wavefront::search::run $context]
puts "search_unpruned: with pruning, [lindex [wavefront::search::report $context $pruned] 0]"
puts "search_unpruned: $limitsPath, the same design [expr {[dict get $pruned design] eq [dict get $unpruned design] ? "yes" : "no"}],\
    the same rows given up [expr {[dict get $pruned given] eq [dict get $unpruned given] ? "yes" : "no"}]\
    ([dict get $pruned given])"
