# ============================================================================
# search.tcl - whole-range search under the binding bounds
# ============================================================================

namespace eval wavefront::search {
    # Binding rows in the order that give-up sets and printed tables take,
    # and the order in which a design's figures are read: the offset needs
    # no rise, the delay one at the slowest point, noise and energy one at
    # the hottest, so a design past its delay bound costs one integration.
    variable rows {offset_sigma noise delay energy}
    variable reading {offset_sigma delay noise energy}
    variable cheapRows {offset_sigma delay}
    variable units {offset_sigma mV noise mV delay ps energy fJ}

    # Integration time ladder at the reference point, T = 10 ps times ratio
    # to a whole power. tests/sizing.test holds neighbouring rungs within 5 %
    # in every binding figure within the delay limit.
    variable ladderBase 10.0
    variable ratio 1.05

    # Within a group of designs that differ only in the input pair's width,
    # the delay crosses its bound and its limit once as T rises, so one
    # bisection along the group classifies every member against each.
    variable monotoneRow delay

    # Least margins and overshoots closer than this share of a limit are a
    # tie, broken by energy, then gate area, then the sizes.
    variable tolerance 1e-9
    variable frontLevels 6

    variable stageModels
    array set stageModels {}
    variable lowerCache
    array set lowerCache {}
}

# ---- bounds -------------------------------------------------------------------
# Each binding row at its fallback, with its limit.
proc wavefront::search::bounds {targets} {
    variable rows
    set bounds [dict create]
    foreach row $rows {
        if {![dict exists $targets $row]} {
            error "search: no target for the binding row $row"
        }
        dict set bounds $row [dict create bound [dict get $targets $row fallback] limit [dict get $targets $row limit]]
    }
    return $bounds
}

proc wavefront::search::share {bounds row value} {
    return [expr {($value - [dict get $bounds $row bound]) / [dict get $bounds $row limit]}]
}

# ---- choice -------------------------------------------------------------------
# The search over a list of designs. lower gives a lower bound of every
# binding figure of a design without the rise, full one figure of a design,
# and rank its tie-break after the energy, a list compared element by
# element (gate area, then the sizes); each is a command prefix that takes
# the design (and for full the row). A figure is read only where
# the design's lower bounds leave it a chance to beat the best found so far.
# Returns a dict:
#   design figures   the chosen design and its figures
#   given            the binding rows given up, empty when every bound holds
#   stage            bounds where every bound holds, limits where the rows
#                    given up still hold their limits, given where they do not
#   score            the least margin to the bounds, or less the largest
#                    overshoot of a row given up
#   evaluated        count of designs whose figures were read
#   best             for each row given up, {figure design} of the least
#                    figure that holds every other bound
#   lower full       the lower bounds of every design, and the figures read
# group, where given, returns {key T} of a design: designs of one key differ
# only in T, and the delay of a key's members crosses each threshold once as
# T rises.
proc wavefront::search::choose {designs lower full rank bounds {group ""}} {
    variable rows
    variable tolerance
    set state [dict create lower [dict create] full [dict create] order [dict create] \
        lowerCmd $lower fullCmd $full rankCmd $rank]
    groups state $designs $group
    set index 0
    foreach design $designs {
        if {[dict exists $state order $design]} {
            continue
        }
        dict set state order $design $index
        incr index
        set bound [{*}$lower $design]
        foreach row $rows {
            if {![dict exists $bound $row] || ![string is double -strict [dict get $bound $row]]} {
                error "search: the lower bounds of a design give no figure for $row"
            }
        }
        dict set state lower $design $bound
    }
    set unique [dict keys [dict get $state order]]
    if {![llength $unique]} {
        error "search: the range holds no design"
    }
    classes state $unique $bounds

    # ---- every bound held
    set chosen [best state $bounds {}]
    if {$chosen ne ""} {
        return [dict create design [lindex $chosen 0] figures [dict get $state full [lindex $chosen 0]] \
            given {} stage bounds score [lindex $chosen 1] evaluated [dict size [dict get $state full]] best {} \
            lower [dict get $state lower] full [dict get $state full] state $state]
    }

    # ---- the fewest rows given up
    # A row given up is first held within its limit, and only where no set
    # of any size allows that are rows let past their limits.
    foreach capped {1 0} {
        for {set size 1} {$size <= [llength $rows]} {incr size} {
            set found ""
            foreach set [combinations $rows $size] {
                set candidate [best state $bounds $set $capped]
                if {$candidate eq ""} {
                    continue
                }
                lappend candidate $set
                if {$found eq "" || [beats state $candidate $found]} {
                    set found $candidate
                }
            }
            if {$found ne ""} {
                lassign $found design score given
                set least [dict create]
                foreach row $given {
                    dict set least $row [leastFigure state $bounds $given $row $capped]
                }
                return [dict create design $design figures [dict get $state full $design] given $given \
                    stage [expr {$capped ? "limits" : "given"}] score $score \
                    evaluated [dict size [dict get $state full]] best $least \
                    lower [dict get $state lower] full [dict get $state full] state $state]
            }
        }
    }
    error "search: no design holds even with every binding row given up"
}

# Every subset of a list of the given size, in the list's order.
proc wavefront::search::combinations {items size} {
    if {$size == 0} {
        return [list {}]
    }
    set result {}
    for {set index 0} {$index <= [llength $items] - $size} {incr index} {
        foreach rest [combinations [lrange $items [expr {$index + 1}] end] [expr {$size - 1}]] {
            lappend result [linsert $rest 0 [lindex $items $index]]
        }
    }
    return $result
}

proc wavefront::search::figureOf {stateName design row} {
    upvar 1 $stateName state
    if {![dict exists $state full $design $row]} {
        set value [{*}[dict get $state fullCmd] $design $row]
        if {![string is double -strict $value]} {
            error "search: the evaluation of a design gives no figure for $row"
        }
        dict set state full $design $row $value
    }
    return [dict get $state full $design $row]
}

# Every figure of a design, read in the order of reading.
proc wavefront::search::figuresOf {stateName design} {
    upvar 1 $stateName state
    foreach row $wavefront::search::reading {
        figureOf state $design $row
    }
    return [dict get $state full $design]
}

# Whether every bound outside given holds, reading each figure only until
# one fails, of the rows in order where it is given.
proc wavefront::search::holdsRead {stateName design bounds given {order ""}} {
    upvar 1 $stateName state
    variable reading
    variable tolerance
    if {$order eq ""} {
        set order $reading
    }
    foreach row $order {
        if {$row ni $given && ![passes state $design $row $bounds]} {
            return 0
        }
    }
    return 1
}

# ---- monotone delay -----------------------------------------------------------
# The members of each group in the order of T, and each design's group.
proc wavefront::search::groups {stateName designs group} {
    upvar 1 $stateName state
    dict set state groupCmd $group
    dict set state groups [dict create]
    dict set state groupOf [dict create]
    if {$group eq ""} {
        return
    }
    set members [dict create]
    foreach design $designs {
        if {[dict exists $state groupOf $design]} {
            continue
        }
        lassign [{*}$group $design] key time
        dict set state groupOf $design $key
        dict lappend members $key [list $time $design]
    }
    dict for {key entries} $members {
        dict set state groups $key [lmap entry [lsort -real -index 0 $entries] {lindex $entry 1}]
    }
}

# Whether a design's figure of one row lies within its bound. For the
# monotone row the answer comes from the group's reads where they decide it,
# and otherwise from a bisection along the group between the longest T read
# within the bound and the shortest read past it.
proc wavefront::search::passes {stateName design row bounds} {
    upvar 1 $stateName state
    variable tolerance
    variable monotoneRow
    if {$row ne $monotoneRow || [dict get $state groupCmd] eq "" || [dict exists $state full $design $row]} {
        return [expr {[share $bounds $row [figureOf state $design $row]] <= $tolerance}]
    }
    set members [dict get $state groups [dict get $state groupOf $design]]
    set position [lsearch -exact $members $design]
    lassign [bracket state $members $row $bounds] low high

    while {$position > $low && $position < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[share $bounds $row [figureOf state [lindex $members $middle] $row]] <= $tolerance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$position <= $low}]
}

# The longest-T member read within the bound and the shortest read past it,
# as positions (-1 and the member count where none). A pass above a fail
# means the delay does not rise with T, and the pruning would be wrong.
proc wavefront::search::bracket {stateName members row bounds} {
    upvar 1 $stateName state
    variable tolerance
    set low -1
    set high [llength $members]
    set index 0
    foreach member $members {
        if {[dict exists $state full $member $row]} {
            if {[share $bounds $row [dict get $state full $member $row]] <= $tolerance} {
                set low [expr {max($low, $index)}]
            } elseif {$index < $high} {
                set high $index
            }
        }
        incr index
    }
    if {$low >= $high} {
        error "search: the $row of [lindex $members $low] lies within its bound at a longer T than that of\
            [lindex $members $high], so it does not rise with T along their group"
    }
    return [list $low $high]
}

# After the search, the delays read along every group must cross the bound
# and the limit once each, or the bisection's verdicts rest on a rule that
# does not hold.
proc wavefront::search::checkGroups {stateName bounds} {
    upvar 1 $stateName state
    variable monotoneRow
    set limits [dict map {row entry} $bounds {dict replace $entry bound [dict get $entry limit]}]
    dict for {key members} [dict get $state groups] {
        bracket state $members $monotoneRow $bounds
        bracket state $members $monotoneRow $limits
    }
}

# The score of a design with the rows of given left out of the bounds: the
# least margin when given is empty, otherwise less the largest overshoot of
# a given-up row. Every share is of the row's limit.
proc wavefront::search::score {bounds figures given} {
    variable rows
    set score ""
    foreach row [expr {[llength $given] ? $given : $rows}] {
        set value [expr {-[share $bounds $row [dict get $figures $row]]}]
        if {$score eq "" || $value < $score} {
            set score $value
        }
    }
    return $score
}

# Whether candidate a {design score} beats b: the higher score, then the
# lower energy, then the lower rank.
proc wavefront::search::beats {stateName a b} {
    upvar 1 $stateName state
    variable tolerance
    lassign $a designA scoreA
    lassign $b designB scoreB
    if {$scoreA > $scoreB + $tolerance} {
        return 1
    }
    if {$scoreA < $scoreB - $tolerance} {
        return 0
    }
    set energyA [figureOf state $designA energy]
    set energyB [figureOf state $designB energy]
    if {$energyA != $energyB} {
        return [expr {$energyA < $energyB}]
    }
    return [ranksBelow state $designA $designB]
}

proc wavefront::search::ranksBelow {stateName designA designB} {
    upvar 1 $stateName state
    foreach first [{*}[dict get $state rankCmd] $designA] second [{*}[dict get $state rankCmd] $designB] {
        if {$first != $second} {
            return [expr {$first < $second}]
        }
    }
    return 0
}

# The designs sorted by the rows whose lower bounds already lie past their
# bound and past their limit, as two bit masks in the order of rows, so
# that each set of rows given up takes its candidates by class.
proc wavefront::search::classes {stateName designs bounds} {
    upvar 1 $stateName state
    variable rows
    variable tolerance
    set classes [dict create]
    foreach design $designs {
        set lower [dict get $state lower $design]
        set pastBound 0
        set pastLimit 0
        set bit 1
        foreach row $rows {
            set value [dict get $lower $row]
            if {[share $bounds $row $value] > $tolerance} {
                set pastBound [expr {$pastBound | $bit}]
            }
            if {($value - [dict get $bounds $row limit]) / [dict get $bounds $row limit] > $tolerance} {
                set pastLimit [expr {$pastLimit | $bit}]
            }
            set bit [expr {$bit << 1}]
        }
        dict lappend classes [list $pastBound $pastLimit] $design
    }
    dict set state classes $classes
}

proc wavefront::search::mask {names} {
    variable rows
    set mask 0
    foreach name $names {
        set mask [expr {$mask | (1 << [lsearch -exact $rows $name])}]
    }
    return $mask
}

# The designs whose lower bounds hold every bound outside given, and where
# capped every limit of given, class by class.
proc wavefront::search::eligible {stateName given capped} {
    upvar 1 $stateName state
    variable rows
    set boundMask [expr {[mask $rows] & ~[mask $given]}]
    set limitMask [expr {$capped ? [mask $given] : 0}]
    set chosen {}
    dict for {key designs} [dict get $state classes] {
        lassign $key pastBound pastLimit
        if {($pastBound & $boundMask) == 0 && ($pastLimit & $limitMask) == 0} {
            lappend chosen {*}$designs
        }
    }
    return $chosen
}

# The thresholds that a design must hold with the rows of given left out,
# and the rows exempt from them: where capped, the rows given up are held
# at their limits instead.
proc wavefront::search::holding {bounds given capped} {
    if {!$capped} {
        return [list $bounds $given]
    }
    foreach row $given {
        dict set bounds $row bound [dict get $bounds $row limit]
    }
    return [list $bounds {}]
}

# The best design with the rows of given left out of the bounds, as {design
# score}, or "" when none holds every other bound. The designs are taken in
# the order of the highest score that their lower bounds allow, and the loop
# stops where that allowance falls below the best found.
proc wavefront::search::best {stateName bounds given {capped 0}} {
    upvar 1 $stateName state
    variable rows
    variable tolerance
    variable cheapRows
    set feasible [expr {![llength $given]}]
    lassign [holding $bounds $given $capped] holding exempt
    set ranked {}
    foreach design [eligible state $given $capped] {
        set lower [dict get $state lower $design]
        set allowed [score $bounds $lower $given]
        if {$feasible && $allowed < -$tolerance} {
            continue
        }
        lappend ranked [list $allowed $design]
    }
    set found ""
    foreach entry [lsort -real -decreasing -index 0 $ranked] {
        lassign $entry allowed design
        if {$found ne "" && $allowed < [lindex $found 1] - $tolerance} {
            break
        }
        # The bounds with cheap verdicts go first (the offset needs no rise,
        # the delay comes from its group's bisection), then the rows given
        # up, whose overshoot alone may leave the design no chance against
        # the best found, and last the bounds that need the hottest point.
        if {![holdsRead state $design $holding $exempt $cheapRows]} {
            continue
        }
        if {$found ne "" && [llength $given]} {
            set partial [dict create]
            foreach row $given {
                dict set partial $row [figureOf state $design $row]
            }
            if {[score $bounds $partial $given] < [lindex $found 1] - $tolerance} {
                continue
            }
        }
        if {![holdsRead state $design $holding $exempt]} {
            continue
        }
        set candidate [list $design [score $bounds [figuresOf state $design] $given]]
        if {$feasible && [lindex $candidate 1] < -$tolerance} {
            continue
        }
        if {$found eq "" || [beats state $candidate $found]} {
            set found $candidate
        }
    }
    return $found
}

# The least figure of one given-up row over the designs that hold every
# bound outside given, and where capped every limit of given, as {figure
# design}.
proc wavefront::search::leastFigure {stateName bounds given row {capped 0}} {
    upvar 1 $stateName state
    lassign [holding $bounds $given $capped] holding exempt
    set ranked {}
    foreach design [eligible state $given $capped] {
        lappend ranked [list [dict get $state lower $design $row] $design]
    }
    set found ""
    foreach entry [lsort -real -increasing -index 0 $ranked] {
        lassign $entry allowed design
        if {$found ne "" && $allowed > [lindex $found 0]} {
            break
        }
        if {[holdsRead state $design $holding $exempt]} {
            set value [figureOf state $design $row]
            if {$found eq "" || $value < [lindex $found 0]
                    || ($value == [lindex $found 0] && [ranksBelow state $design [lindex $found 1]])} {
                set found [list $value $design]
            }
        }
    }
    return $found
}

# ---- range --------------------------------------------------------------------
# C_X and the clock charge of a second stage grow linearly with the input
# pair's total width W a side and with the width of M7, and the current
# factor with W, so three designs at each point give them for every width,
# and T = R C_X / W. Returns a dict of point to {cx clock R cout ct vlatch
# clock_wire gain} with cx and clock as {base perW perW7}.
proc wavefront::search::stageModel {context stage} {
    variable stageModels
    set key [list [dict get $context id] $stage]
    if {[info exists stageModels($key)]} {
        return $stageModels($key)
    }
    set corners [list [dict merge $stage {w1 1.20 n1 2 w7 0.30}] [dict merge $stage {w1 4.00 n1 4 w7 0.30}] \
        [dict merge $stage {w1 1.20 n1 2 w7 2.00}]]
    set model [dict create]
    foreach point [lsort -unique [dict values [dict get $context points]]] {
        lassign [lmap design $corners {dict get [wavefront::procedure::cheap $context $design $point] statics}] \
            narrow wide wider
        set entry [dict create R [expr {[dict get $narrow integration] * 2.4 / [dict get $narrow cx]}]]
        foreach name {cx clock} {
            set base [dict get $narrow $name]
            set perW [expr {([dict get $wide $name] - $base) / (16.0 - 2.4)}]
            set perW7 [expr {([dict get $wider $name] - $base) / (2.00 - 0.30)}]
            dict set entry $name [list [expr {$base - $perW * 2.4 - $perW7 * 0.30}] $perW $perW7]
        }
        foreach name {cout ct vlatch clock_wire gain} {
            dict set entry $name [dict get $narrow $name]
        }
        dict set model $point $entry
    }
    set stageModels($key) $model
    return $model
}

proc wavefront::search::affine {coefficients width w7} {
    lassign $coefficients base perW perW7
    return [expr {$base + $perW * $width + $perW7 * $w7}]
}

# The statics of the lower bounds of one design at one point, from the
# stage's model.
proc wavefront::search::staticsAt {model point design} {
    set entry [dict get $model $point]
    set width [expr {[dict get $design w1] * [dict get $design n1]}]
    set w7 [dict get $design w7]
    set cx [affine [dict get $entry cx] $width $w7]
    set statics [dict create cx $cx clock [affine [dict get $entry clock] $width $w7] \
        integration [expr {[dict get $entry R] * $cx / $width}]]
    foreach name {cout ct vlatch clock_wire gain} {
        dict set statics $name [dict get $entry $name]
    }
    return $statics
}

# The input pair's width a side that gives T at the reference point, with
# the second stage and length of stage and M7 by rule. Returns the design,
# or "" when T lies outside the widths of the range.
proc wavefront::search::widthFor {context stage time} {
    set reference [dict get $context points reference]
    set entry [dict get [stageModel $context $stage] $reference]
    lassign [dict get $entry cx] base perW perW7
    set R [dict get $entry R]
    set design [dict merge $stage {w1 2.00 n1 2 w7 0.30}]
    for {set round 0} {$round < 4} {incr round} {
        set w7 [dict get $design w7]
        # T = R (base + perW W + perW7 w7) / W, solved for W.
        set denominator [expr {$time * 1e-12 - $R * $perW}]
        if {$denominator <= 0} {
            return ""
        }
        set width [expr {$R * ($base + $perW7 * $w7) / $denominator}]
        set n1 [expr {$width / 2.0 > 4.0 ? 4 : 2}]
        set w1 [wavefront::procedure::grid [expr {$width / $n1}] 0.01]
        if {$w1 < 1.20 || $w1 > 4.00} {
            return ""
        }
        dict set design w1 $w1
        dict set design n1 $n1
        set next [precharge $context $design]
        if {$next == $w7} {
            return $design
        }
        dict set design w7 $next
    }
    return $design
}

# M7 by rule for a design, C_X at the slowest point from the stage's model.
proc wavefront::search::precharge {context design} {
    set statics [staticsAt [stageModel $context [stageOf $design]] [dict get $context points slowest] $design]
    return [wavefront::procedure::prechargeWidth $context [dict get $design l1] [dict get $statics cx]]
}

proc wavefront::search::stageOf {design} {
    return [dict create l1 [dict get $design l1] m [dict get $design m] n13 [dict get $design n13] \
        n11 [dict get $design n11] l13 [dict get $design l13]]
}

# T in ps at the reference point from the stage's model.
proc wavefront::search::timeOf {context design} {
    set statics [staticsAt [stageModel $context [stageOf $design]] [dict get $context points reference] $design]
    return [expr {[dict get $statics integration] * 1e12}]
}

# Every design of the range: each input length and second stage, on the
# rungs of the ladder between the narrowest and the widest input pair, and
# at both ends. Returns the designs in a fixed order, each once.
proc wavefront::search::range {context {lengths ""} {counts ""}} {
    variable ladderBase
    variable ratio
    if {$lengths eq ""} {
        set lengths $wavefront::procedure::lengths1
    }
    if {$counts eq ""} {
        lassign $wavefront::procedure::mRange low high
        set counts [dict create m [seq $low $high] n13 [seq {*}$wavefront::procedure::nRange] \
            n11 [seq {*}$wavefront::procedure::nRange]]
    }
    set designs [dict create]
    foreach l1 $lengths {
        foreach m [dict get $counts m] {
            foreach n13 [dict get $counts n13] {
                foreach n11 [dict get $counts n11] {
                    set stage [dict create l1 $l1 m $m n13 $n13 n11 $n11 l13 0.20]
                    set narrow [endDesign $context $stage 1.20 2]
                    set wide [endDesign $context $stage 4.00 4]
                    set longest [timeOf $context $narrow]
                    set shortest [timeOf $context $wide]
                    dict set designs [canonical $narrow] 1
                    set first [expr {int(ceil(log($shortest / $ladderBase) / log($ratio)))}]
                    set last [expr {int(floor(log($longest / $ladderBase) / log($ratio)))}]
                    for {set rung $last} {$rung >= $first} {incr rung -1} {
                        set design [widthFor $context $stage [expr {$ladderBase * $ratio ** $rung}]]
                        if {$design ne ""} {
                            dict set designs [canonical $design] 1
                        }
                    }
                    dict set designs [canonical $wide] 1
                }
            }
        }
    }
    return [dict keys $designs]
}

proc wavefront::search::seq {low high} {
    set values {}
    for {set value $low} {$value <= $high} {incr value} {
        lappend values $value
    }
    return $values
}

# A design at a given input width a side and unit count, M7 by rule.
proc wavefront::search::endDesign {context stage w1 n1} {
    set design [dict merge $stage [dict create w1 [format %.2f $w1] n1 $n1 w7 0.30]]
    for {set round 0} {$round < 4} {incr round} {
        set w7 [precharge $context $design]
        if {$w7 == [dict get $design w7]} {
            break
        }
        dict set design w7 $w7
    }
    return $design
}

# The design dict in the key order that sizesOf and brief read, so one
# design has one spelling.
proc wavefront::search::canonical {design} {
    return [wavefront::procedure::canonicalDesign $design]
}

# The tie-break after the energy: gate area of both sides in um2, then the
# free sizes in the order of the design dict.
proc wavefront::search::rank {design} {
    lassign [wavefront::procedure::sizesOf $design] order sizes
    set area 0.0
    dict for {name entry} $sizes {
        if {[dict get $entry kind] eq "device"} {
            set area [expr {$area + [dict get $entry w] * [dict get $entry l] * [dict get $entry units]}]
        }
    }
    return [concat $area [dict values [canonical $design]]]
}

# ---- front --------------------------------------------------------------------
# At the delay bound, the least energy for each offset sigma from the least
# reachable to the limit, with the noise of that design. Returns rows of
# {level design figures}, from the same lower bounds and evaluations.
proc wavefront::search::front {stateName designs bounds levels} {
    upvar 1 $stateName state
    set delayBound [dict get $bounds delay bound]
    set least ""
    foreach entry [lsort -real -increasing -index 0 [lmap design $designs {
            list [dict get $state lower $design offset_sigma] $design}]] {
        lassign $entry offset design
        if {[dict get $state lower $design delay] > $delayBound} {
            continue
        }
        if {[passes state $design delay $bounds]} {
            set least $offset
            break
        }
    }
    if {$least eq ""} {
        return {}
    }
    set limit [dict get $bounds offset_sigma limit]
    set rows {}
    for {set index 0} {$index < $levels} {incr index} {
        set level [expr {$levels > 1 ? $least + ($limit - $least) * $index / ($levels - 1.0) : $limit}]
        set ranked {}
        foreach design $designs {
            set lower [dict get $state lower $design]
            if {[dict get $lower offset_sigma] <= $level && [dict get $lower delay] <= $delayBound} {
                lappend ranked [list [dict get $lower energy] $design]
            }
        }
        set found ""
        foreach entry [lsort -real -increasing -index 0 $ranked] {
            lassign $entry energy design
            if {$found ne "" && $energy > [figureOf state $found energy]} {
                break
            }
            if {[figureOf state $design offset_sigma] <= $level && [passes state $design delay $bounds]} {
                set energy [figureOf state $design energy]
                if {$found eq "" || $energy < [figureOf state $found energy]
                        || ($energy == [figureOf state $found energy] && [ranksBelow state $design $found])} {
                    set found $design
                }
            }
        }
        if {$found ne ""} {
            lappend rows [list $level $found [figuresOf state $found]]
        }
    }
    return $rows
}

# ---- whole search -------------------------------------------------------------
# Searches the range of the context with the models and returns the choice
# of choose with the range's size, the CPU seconds, the front and the log.
proc wavefront::search::run {context {lengths ""} {counts ""} {pruned 1}} {
    variable frontLevels
    set started [cpu]
    set rises $wavefront::procedure::rises
    set riseSeconds $wavefront::procedure::riseSeconds
    set bounds [bounds [dict get $context targets]]
    set designs [range $context $lengths $counts]
    set lower [list wavefront::search::lowerOf $context]
    if {!$pruned} {
        set lower [list wavefront::search::noBound]
    }
    set full [list wavefront::search::fullOf $context]
    set group [list wavefront::search::groupOf $context]
    if {!$pruned} {
        set group ""
    }
    set choice [choose $designs $lower $full wavefront::search::rank $bounds $group]

    # The front reuses the lower bounds, groups and evaluations of the choice.
    set state [dict get $choice state]
    set frontRows [front state [dict keys [dict get $choice lower]] $bounds $frontLevels]
    if {$pruned} {
        checkGroups state $bounds
    }
    dict unset choice state
    dict set choice front $frontRows
    dict set choice range [dict size [dict get $choice lower]]
    dict set choice evaluated [dict size [dict get $state full]]
    dict set choice rises [expr {$wavefront::procedure::rises - $rises}]
    dict set choice rise_cpu [expr {$wavefront::procedure::riseSeconds - $riseSeconds}]
    dict set choice cpu [expr {[cpu] - $started}]
    dict set choice bounds $bounds
    return $choice
}

# The lower bounds of procedure::lowerBounds, with the statics of the
# stage's model in place of a run of the models on each design.
proc wavefront::search::lowerOf {context design} {
    variable lowerCache
    set key [list [dict get $context id] $design]
    if {![info exists lowerCache($key)]} {
        set model [stageModel $context [stageOf $design]]
        set lowerCache($key) [wavefront::procedure::boundsFrom $context $design \
            [list wavefront::search::staticsOf $model $design]]
    }
    return $lowerCache($key)
}

proc wavefront::search::staticsOf {model design point} {
    return [staticsAt $model $point $design]
}

proc wavefront::search::groupOf {context design} {
    return [list [stageOf $design] [timeOf $context $design]]
}

proc wavefront::search::noBound {design} {
    return {offset_sigma -1e300 noise -1e300 delay -1e300 energy -1e300}
}

# The offset needs no rise, so its lower bound is its figure.
proc wavefront::search::fullOf {context design row} {
    if {$row eq "offset_sigma"} {
        return [dict get [lowerOf $context $design] offset_sigma]
    }
    return [wavefront::procedure::figureOf $context $design $row]
}

# CPU seconds of this process, user and system, from /proc, whose times
# are in clock ticks of getconf CLK_TCK.
proc wavefront::search::cpu {} {
    variable ticks
    if {![info exists ticks]} {
        set ticks [exec getconf CLK_TCK]
    }
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    # The process name in the second field may hold spaces, so the fields
    # are counted from its closing parenthesis.
    set fields [split [string range $text [string last ")" $text]+2 end]]
    if {[llength $fields] < 13 || ![string is integer -strict [lindex $fields 11]]
            || ![string is integer -strict [lindex $fields 12]]} {
        error "search: /proc/self/stat holds no CPU times"
    }
    return [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}]
}

# ---- printed report -----------------------------------------------------------
proc wavefront::search::report {context choice} {
    variable rows
    variable units
    set bounds [dict get $choice bounds]
    set targets [dict get $context targets]
    set lines [list [format "search: %d designs in range, %d read in full, %d rise integrations, %.1f CPU s" \
        [dict get $choice range] [dict get $choice evaluated] [dict get $choice rises] [dict get $choice cpu]]]
    if {[dict get $choice rises]} {
        lappend lines [format "search: one evaluation of one design at one point %.1f ms of wall time, the mean of %d" \
            [expr {[dict get $choice rise_cpu] / [dict get $choice rises] * 1e3}] [dict get $choice rises]]
    }
    lappend lines "search: chosen [wavefront::procedure::brief $context [dict get $choice design]]"
    lappend lines [format "%-13s %10s %10s %10s %10s %10s  %s" row figure target bound limit margin note]
    set figures [dict get $choice figures]
    foreach row $rows {
        set value [dict get $figures $row]
        set margin [expr {-[share $bounds $row $value] * 100.0}]
        set target [dict get $targets $row target]
        set note [expr {$value <= $target ? "target met" : [format "target missed by %.1f %%" \
            [expr {($value - $target) / [dict get $bounds $row limit] * 100.0}]]}]
        if {$row in [dict get $choice given]} {
            set note "given up"
        }
        lappend lines [format "%-13s %10.3f %10.3f %10.3f %10.3f %9.1f%%  %s %s" $row $value $target \
            [dict get $bounds $row bound] [dict get $bounds $row limit] $margin $note [dict get $units $row]]
    }
    if {[dict get $choice stage] eq "bounds"} {
        lappend lines [format "search: every binding bound holds, least margin %.1f %% of its limit" \
            [expr {[dict get $choice score] * 100.0}]]
    } elseif {[dict get $choice stage] eq "limits"} {
        lappend lines "search: no design holds every bound; the rows given up hold their limits"
    } else {
        lappend lines "search: no design holds every bound, nor the limits of the rows given up"
    }
    set held [expr {[dict get $choice stage] eq "limits" ? "every other bound and the limits of the rows given up"
                                                           : "every other bound"}]
    foreach row [dict get $choice given] {
        lassign [dict get $choice best $row] value design
        lappend lines [format "conflict: %s given up, %.3f %s against its bound %.3f (limit %.3f); the least that\
            holds %s is %.3f %s, at %s" $row [dict get $figures $row] [dict get $units $row] \
            [dict get $bounds $row bound] [dict get $bounds $row limit] $held $value [dict get $units $row] \
            [wavefront::procedure::sizesBrief $design]]
    }
    lappend lines "search: kickback and area are stretch rows and never bounds; the ratio table prints the kick\
        of the simulated design against its limit, and signoff measures the area of the drawn layout"
    lappend lines [format "front at the delay bound of %.1f ps: least energy for each offset sigma" \
        [dict get $bounds delay bound]]
    lappend lines [format "%10s %10s %10s %10s %10s  %s" level_mV energy_fJ delay_ps noise_mV offset_mV design]
    foreach entry [dict get $choice front] {
        lassign $entry level design values
        lappend lines [format "%10.3f %10.2f %10.1f %10.3f %10.3f  %s" $level [dict get $values energy] \
            [dict get $values delay] [dict get $values noise] [dict get $values offset_sigma] \
            [wavefront::procedure::sizesBrief $design]]
    }
    return $lines
}
