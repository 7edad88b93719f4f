# ============================================================================
# sizing.test - whole-range search under the binding bounds
# ============================================================================
# The real-model cases search a reduced range with the committed calibration
# of tests/cases/sizing, its frozen wiring table and the device tables that
# make test-setup leaves in the cache, so they simulate nothing.

source [file join [file dirname [info script]] common.tcl]

set locked signoff/comparator.limits.toml
set calibration tests/cases/sizing/calibration.tcl
set wiringPath tests/cases/sizing/wiring.tcl
set rows {offset_sigma noise delay energy}

# ---- stand-in model -----------------------------------------------------------
# Designs are names, their figures come from a table, and every lower bound
# is the figure less a fixed slack, so the answer follows from the table.
set standBounds {offset_sigma {bound 4.0 limit 5.0} noise {bound 0.9 limit 1.0}
                 delay {bound 475.0 limit 500.0} energy {bound 190.0 limit 200.0}}

proc standFull {table design row} {
    return [dict get $table $design $row]
}

proc standLower {table design} {
    set figures [dict get $table $design]
    return [dict create offset_sigma [expr {[dict get $figures offset_sigma] - 0.5}] \
        noise [expr {[dict get $figures noise] - 0.05}] delay [expr {[dict get $figures delay] - 40.0}] \
        energy [expr {[dict get $figures energy] - 5.0}]]
}

proc standRank {table design} {
    return [list [dict get $table $design area] $design]
}

proc standChoose {table order {lower standLower}} {
    set choice [wavefront::search::choose $order [list $lower $table] [list standFull $table] \
        [list standRank $table] $::standBounds]
    return [list [dict get $choice design] [dict get $choice given]]
}

proc figuresRow {offset noise delay energy {area 10.0}} {
    return [dict create offset_sigma $offset noise $noise delay $delay energy $energy area $area]
}

# Hand figures: A's least margin is 0.05 (delay and energy), B's 0.02
# (offset), C misses the delay bound.
test sizing-stand-feasible {the feasible design of greatest least margin is taken, in either order} -body {
    set table [dict create A [figuresRow 3.0 0.8 450 180] B [figuresRow 3.9 0.85 400 170] \
        C [figuresRow 2.0 0.5 480 150]]
    list [standChoose $table {A B C}] [standChoose $table {C B A}]
} -result {{A {}} {A {}}}

test sizing-stand-tie-energy {at equal least margins the lower energy wins, in either order} -body {
    set table [dict create A [figuresRow 3.0 0.8 450 180] B [figuresRow 3.0 0.8 450 179]]
    list [standChoose $table {A B}] [standChoose $table {B A}]
} -result {{B {}} {B {}}}

test sizing-stand-tie-area {at equal margins and energy the smaller area wins, in either order} -body {
    set table [dict create A [figuresRow 3.0 0.8 450 180 12.0] B [figuresRow 3.0 0.8 450 180 11.0]]
    list [standChoose $table {A B}] [standChoose $table {B A}]
} -result {{B {}} {B {}}}

# Hand figures: no design holds every bound. Giving up the offset leaves L1
# 0.04 of its limit past its bound and within its limit, giving up the
# delay leaves L2 0.03 past, and L3 passes the energy limit, so it cannot be
# taken while a row given up can still hold its limit.
test sizing-stand-capped {a row given up is held within its limit where a design allows} -body {
    set table [dict create L1 [figuresRow 4.2 0.8 450 180] L2 [figuresRow 3.0 0.8 490 180] \
        L3 [figuresRow 3.0 0.5 400 205]]
    set choice [wavefront::search::choose {L3 L1 L2} [list standLower $table] [list standFull $table] \
        [list standRank $table] $standBounds]
    list [standChoose $table {L1 L2 L3}] [standChoose $table {L3 L2 L1}] [dict get $choice stage] \
        [format %.3f [dict get $choice score]]
} -result {{L2 delay} {L2 delay} limits -0.030}

# A row is never given up while a design meets it with every other bound:
# J1 misses the offset bound by 0.002 of its limit and the energy bound by
# 0.0025, J2 only the energy bound, by 0.045, so the energy alone goes.
test sizing-stand-needless {no row is given up that a design holds with every other bound} -body {
    set table [dict create J1 [figuresRow 4.01 0.8 450 190.5] J2 [figuresRow 3.0 0.8 450 199]]
    list [standChoose $table {J1 J2}] [standChoose $table {J2 J1}]
} -result {{J2 energy} {J2 energy}}

# Hand figures: no design holds every limit. Giving up the offset alone
# leaves D1 at an overshoot of 0.30 of its limit past its bound, giving up
# the noise leaves D3 at 0.15, and D2 passes two limits.
test sizing-stand-one-row {one row is given up, the one of least overshoot, in either order} -body {
    set table [dict create D1 [figuresRow 5.5 0.8 450 180] D2 [figuresRow 5.2 0.8 510 180] \
        D3 [figuresRow 3.0 1.05 450 180]]
    list [standChoose $table {D1 D2 D3}] [standChoose $table {D3 D2 D1}]
} -result {{D3 noise} {D3 noise}}

# Hand figures: every design passes two limits. E1 overshoots its offset
# bound by 0.30 and its delay bound by 0.07, E2 noise by 0.12 and energy by
# 0.075.
test sizing-stand-two-rows {a pair is given up when no single row will do} -body {
    set table [dict create E1 [figuresRow 5.5 0.8 510 180] E2 [figuresRow 3.0 1.02 450 205]]
    list [standChoose $table {E1 E2}] [standChoose $table {E2 E1}]
} -result {{E2 {noise energy}} {E2 {noise energy}}}

test sizing-stand-all-rows {every row is given up when each design passes all four limits} -body {
    set table [dict create F1 [figuresRow 5.5 1.05 510 205] F2 [figuresRow 5.2 1.01 505 201]]
    list [standChoose $table {F1 F2}] [standChoose $table {F2 F1}]
} -result {{F2 {offset_sigma noise delay energy}} {F2 {offset_sigma noise delay energy}}}

# A row is never given up while a design meets it with every other bound:
# H1 passes the offset and energy limits by little, H2 only the energy
# limit, by 0.125 of it past its bound, so the energy alone goes and the
# offset stays a bound.
test sizing-stand-fewest {the fewest rows are given up before the least overshoot counts} -body {
    set table [dict create H1 [figuresRow 5.05 0.8 450 201] H2 [figuresRow 3.0 0.8 450 215]]
    list [standChoose $table {H1 H2}] [standChoose $table {H2 H1}]
} -result {{H2 energy} {H2 energy}}

proc noLower {table design} {
    return {offset_sigma -1e300 noise -1e300 delay -1e300 energy -1e300}
}

test sizing-stand-unpruned {the search without lower bounds gives the pruned answer} -body {
    set table [dict create A [figuresRow 3.0 0.8 450 180] B [figuresRow 3.9 0.85 400 170] \
        D1 [figuresRow 4.5 0.8 450 180] D3 [figuresRow 3.0 0.95 450 180]]
    expr {[standChoose $table {A B D1 D3}] eq [standChoose $table {A B D1 D3} noLower]}
} -result 1

# ---- monotone delay along a group ---------------------------------------------
# Group H holds one design a rung, the delay rising with T past the bound
# of 475 ps between H4 and H5. The bisection reads H4, H6 and H5 to decide
# H5, and then decides H1 and H7 from those reads alone.
proc standGroup {table design} {
    return [list [string index $design 0] [dict get $table $design T]]
}

proc countingFull {table design row} {
    global reads
    lappend reads [list $design $row]
    return [dict get $table $design $row]
}

test sizing-group-bisection {the group's delay reads decide the bound by bisection} -body {
    set table [dict create]
    foreach index {1 2 3 4 5 6 7} delay {420 440 460 470 480 490 500} {
        dict set table H$index [figuresRow 3.0 0.8 $delay 180]
        dict set table H$index T $index
    }
    set state [dict create lower {} full {} fullCmd [list countingFull $table] rankCmd [list standRank $table]]
    wavefront::search::groups state [dict keys $table] [list standGroup $table]
    set ::reads {}
    set verdict [wavefront::search::passes state H5 delay $standBounds]
    set first [lsort [lmap read $::reads {lindex $read 0}]]
    set ::reads {}
    set ends [list [wavefront::search::passes state H1 delay $standBounds] \
                  [wavefront::search::passes state H7 delay $standBounds]]
    list $verdict $first $ends [llength $::reads]
} -result {0 {H4 H5 H6} {1 0} 0}

test sizing-group-not-monotone {a group whose delay falls with T stops the search} -body {
    set table [dict create]
    foreach index {1 2 3} delay {480 470 460} {
        dict set table K$index [figuresRow 3.0 0.8 $delay 180]
        dict set table K$index T $index
    }
    set state [dict create lower {} full {} fullCmd [list standFull $table] rankCmd [list standRank $table]]
    wavefront::search::groups state [dict keys $table] [list standGroup $table]
    foreach design {K1 K3} {
        wavefront::search::figureOf state $design delay
    }
    wavefront::search::passes state K2 delay $standBounds
} -returnCodes error -match glob -result {search: the delay of K3 lies within its bound at a longer T than that of K1*}

test sizing-lower-missing {lower bounds that lack a row are refused} -body {
    wavefront::search::choose {A} [list apply {{design} {return {offset_sigma 1 noise 1 delay 1}}}] \
        [list apply {{design row} {return 1.0}}] [list apply {{design} {return 0}}] $standBounds
} -returnCodes error -result {search: the lower bounds of a design give no figure for energy}

test sizing-full-garbled {an evaluation that gives no number is refused} -body {
    wavefront::search::choose {A} [list apply {{design} {return {offset_sigma 1 noise 0.1 delay 1 energy 1}}}] \
        [list apply {{design row} {return ""}}] [list apply {{design} {return 0}}] $standBounds
} -returnCodes error -result {search: the evaluation of a design gives no figure for offset_sigma}

test sizing-combinations {give-up sets run from singles to all four in the rows' order} -body {
    lmap size {1 2 3 4} {llength [wavefront::search::combinations $rows $size]}
} -result {4 6 4 1}

# ---- real models on a reduced range -------------------------------------------
set limits [wavefront::limits::read $locked]
set library [wavefront::procedure::library [wavefront::ratios::points $limits] [wavefront::ratios::conditions $limits]]
set context [wavefront::procedure::context $limits [wavefront::wiring::read $wiringPath] \
                 [wavefront::procedure::readCalibration $calibration] $library]
set lengths {1.30 2.00}
set counts {m {1 2 3} n13 {1 2} n11 {1 2}}
set designs [wavefront::search::range $context $lengths $counts]
set everything [dict create]
foreach design $designs {
    dict set everything $design [wavefront::procedure::figures $context $design]
}

test sizing-library-cached {the reduced range made no device run} -body {
    dict get $library runs
} -result 0

# The faster rise loop against the reference written by the slower one.
test sizing-evaluation-reference {every figure of three designs lies within 1 % of the reference} -body {
    set far {}
    set count 0
    foreach line [split [readFile tests/cases/sizing/evaluation_reference.tcl] \n] {
        if {[regexp {^design (\S+) \{(.*)\}$} $line -> name design]} {
            dict set named $name $design
        }
        if {[regexp {^figures (\S+) (\S+) \{(.*)\}$} $line -> name point figures]} {
            set result [wavefront::procedure::evaluate $context [dict get $named $name] $point]
            dict for {key value} $figures {
                incr count
                if {![dict exists $result $key] || abs([dict get $result $key] / $value - 1.0) > 0.01} {
                    lappend far "$name $point $key"
                }
            }
        }
    }
    list $count $far
} -result {183 {}}

test sizing-lower-bounds {no lower bound lies above its figure, and the offset's is the figure} -body {
    set above {}
    foreach design $designs {
        set lower [wavefront::search::lowerOf $context $design]
        foreach row $rows {
            if {[dict get $lower $row] > [dict get $everything $design $row] * (1.0 + 1e-12)} {
                lappend above $row
            }
        }
        if {abs([dict get $lower offset_sigma] / [dict get $everything $design offset_sigma] - 1.0) > 1e-9} {
            lappend above offset_equal
        }
    }
    list [llength $designs] [lsort -unique $above]
} -match glob -result {* {}}

# A second calculation: the search's lower bounds and T come from three
# designs a second stage, and procedure::lowerBounds and cheap run the
# models on each design.
test sizing-stage-model {the stage model gives the lower bounds and T of each design within 1e-9} -body {
    set far {}
    foreach design $designs {
        set fast [wavefront::search::lowerOf $context $design]
        set exact [wavefront::procedure::lowerBounds $context $design]
        foreach row $rows {
            if {abs([dict get $fast $row] / [dict get $exact $row] - 1.0) > 1e-9} {
                lappend far $row
            }
        }
        set time [dict get [wavefront::procedure::cheap $context $design [dict get $context points reference]] T]
        if {abs([wavefront::search::timeOf $context $design] / $time - 1.0) > 1e-9} {
            lappend far T
        }
    }
    lsort -unique $far
} -result {}

proc groupsOf {context designs} {
    set groups [dict create]
    foreach design $designs {
        lassign [wavefront::search::groupOf $context $design] key time
        dict lappend groups $key [list $time $design]
    }
    return [dict map {key entries} $groups {lmap entry [lsort -real -index 0 $entries] {lindex $entry 1}}]
}

test sizing-delay-rises-with-T {along every group of the reduced range the delay rises with T} -body {
    set falls 0
    dict for {key members} [groupsOf $context $designs] {
        set previous ""
        foreach design $members {
            set delay [dict get $everything $design delay]
            if {$previous ne "" && $delay < $previous} {
                incr falls
            }
            set previous $delay
        }
    }
    list [dict size [groupsOf $context $designs]] $falls
} -result {24 0}

# Past the delay limit the weights are read far beyond the T of their fit,
# so the ladder is held where a design can be chosen.
test sizing-ladder {neighbouring rungs differ by less than 5 % in every binding figure} -body {
    set worst 0.0
    dict for {key members} [groupsOf $context $designs] {
        foreach first [lrange $members 0 end-1] second [lrange $members 1 end] {
            set a [dict get $everything $first]
            set b [dict get $everything $second]
            if {[dict get $a delay] > 500 || [dict get $b delay] > 500} {
                continue
            }
            foreach row $rows {
                set worst [expr {max($worst, abs([dict get $b $row] / [dict get $a $row] - 1.0))}]
            }
        }
    }
    expr {$worst < 0.05 ? "within" : "worst $worst"}
} -result within

# A second implementation of the choice, on every figure of the range:
# every bound, then the fewest rows given up with each held within its
# limit, then the fewest rows given up past their limits.
proc referenceChoice {everything bounds} {
    global rows
    set stages [list 0 0]
    foreach capped {1 0} {
        foreach size {1 2 3 4} {
            lappend stages $size $capped
        }
    }
    foreach {size capped} $stages {
        set best ""
        foreach given [wavefront::search::combinations $rows $size] {
            dict for {design figures} $everything {
                set holds 1
                foreach row $rows {
                    set key [expr {$row in $given ? "limit" : "bound"}]
                    if {($row ni $given || $capped) && [dict get $figures $row] > [dict get $bounds $row $key] + 1e-9} {
                        set holds 0
                    }
                }
                if {!$holds} {
                    continue
                }
                set score 1e300
                foreach row [expr {$size ? $given : $rows}] {
                    set score [expr {min($score, ([dict get $bounds $row bound] - [dict get $figures $row]) \
                                                 / [dict get $bounds $row limit])}]
                }
                if {$size == 0 && $score < -1e-9} {
                    continue
                }
                if {$best eq "" || $score > [lindex $best 0] + 1e-9 || (abs($score - [lindex $best 0]) <= 1e-9
                        && [dict get $figures energy] < [dict get $everything [lindex $best 1] energy])} {
                    set best [list $score $design $given]
                }
            }
        }
        if {$best ne ""} {
            return [lrange $best 1 2]
        }
    }
    return ""
}

proc specContext {name} {
    global context
    if {$name eq "locked"} {
        set path signoff/comparator.limits.toml
    } else {
        set path tests/cases/sizing/$name.limits.toml
    }
    return [dict replace $context targets [wavefront::procedure::targets [wavefront::limits::read $path]]]
}

foreach name {locked offset delay noise offset_delay} {
    set specContext [specContext $name]
    set choice [wavefront::search::run $specContext $lengths $counts]
    set bounds [wavefront::search::bounds [dict get $specContext targets]]
    dict set searched $name [list $choice $bounds [wavefront::search::report $specContext $choice]]
}

foreach name {locked offset delay noise offset_delay} {
    test sizing-spec-$name-reference "the search for $name meets the choice made on every figure" -body {
        lassign [dict get $searched $name] choice bounds
        expr {[list [dict get $choice design] [dict get $choice given]] eq [referenceChoice $everything $bounds]}
    } -result 1

    test sizing-spec-$name-bounds "every bound outside the rows given up holds for $name" -body {
        lassign [dict get $searched $name] choice bounds
        set missed {}
        foreach row $rows {
            set over [expr {[dict get $choice figures $row] > [dict get $bounds $row bound] + 1e-9}]
            if {$over != ($row in [dict get $choice given])} {
                lappend missed $row
            }
            if {[dict get $choice stage] eq "limits"
                    && [dict get $choice figures $row] > [dict get $bounds $row limit] + 1e-9} {
                lappend missed "$row past its limit"
            }
        }
        set missed
    } -result {}

    # No row given up can be met by any design with every other bound, and,
    # where the rows given up hold their limits, with the limits of the
    # other rows given up.
    test sizing-spec-$name-needed "each row given up for $name is out of reach with the others" -body {
        lassign [dict get $searched $name] choice bounds
        set capped [expr {[dict get $choice stage] eq "limits"}]
        set reachable {}
        foreach row [dict get $choice given] {
            set others [lsearch -all -inline -not -exact [dict get $choice given] $row]
            dict for {design figures} $everything {
                set holds 1
                foreach other $rows {
                    set key [expr {$other in $others ? "limit" : "bound"}]
                    if {($other ni $others || $capped) && [dict get $figures $other] > [dict get $bounds $other $key] + 1e-9} {
                        set holds 0
                    }
                }
                if {$holds} {
                    lappend reachable $row
                    break
                }
            }
        }
        set reachable
    } -result {}

    test sizing-spec-$name-print "the conflict print for $name names exactly the rows given up" -body {
        lassign [dict get $searched $name] choice bounds lines
        set named {}
        foreach line $lines {
            if {[regexp {^conflict: (\S+) given up} $line -> row]} {
                lappend named $row
            }
        }
        expr {$named eq [dict get $choice given]}
    } -result 1
}

test sizing-specs-differ {the tightened specifications do not all give the locked design} -body {
    set locked [dict get [lindex [dict get $searched locked] 0] design]
    set same 0
    foreach name {offset delay noise offset_delay} {
        if {[dict get [lindex [dict get $searched $name] 0] design] eq $locked} {
            incr same
        }
    }
    expr {$same < 4}
} -result 1

test sizing-unpruned {the search without pruning gives the pruned answer on the offset specification} -body {
    set specContext [specContext offset]
    set unpruned [wavefront::search::run $specContext $lengths $counts 0]
    set pruned [lindex [dict get $searched offset] 0]
    list [expr {[dict get $unpruned design] eq [dict get $pruned design]}] \
        [expr {[dict get $unpruned given] eq [dict get $pruned given]}] \
        [expr {[dict get $unpruned evaluated] == [llength $designs]}] \
        [expr {[dict get $pruned evaluated] < [dict get $unpruned evaluated]}]
} -result {1 1 1 1}

test sizing-report-counts {the report gives the range, the designs read and the CPU time} -body {
    regexp {^search: \d+ designs in range, \d+ read in full, \d+ rise integrations, [0-9.]+ CPU s$} \
        [lindex [dict get $searched locked] 2 0]
} -result 1

cleanupTests
