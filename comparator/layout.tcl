# ============================================================================
# layout.tcl - comparator layout drawn from sizes.tcl
# ============================================================================

namespace eval layout {
    variable sizes
    variable order
    variable swap
    variable rule

    # ---- rules and pitches, nm -----------------------------------------------
    array set rule {
        cut          160
        cutToGate    110
        diffOverCut   70
        endcap       180
        diffSpace    210
        stackGap     180
        strapEnd      50
        trackPitch   410
        trunkWidth   210
        trunkPitch   430
        m1Space      180
        ringWidth    300
        wellOverTap  240
        wellToTap    240
        pmosToRing   440
        ringClear   1315
        clockRegion 1020
        inputRegion 2460
        lowClock    1020
        lowInput    1500
        barLow       405
        barHigh      615
        levelPitch   480
        padHalf      150
        barEndVia    250
    }
}

# ============================================================================
# Drawing primitives
# ============================================================================

proc layout::um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc layout::paintRect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Sizes are read in um and drawn on the 5 nm grid; widths must halve onto it.
proc layout::size {name key} {
    variable sizes
    variable order
    set value [expr {round([dict get $sizes $name $key] * 1000)}]
    set step [expr {$key eq "w" ? 10 : 5}]
    if {$value % $step} {
        error "layout: $name $key [dict get $sizes $name $key] um is off the [expr {$step / 1000.0}] um grid"
    }
    return $value
}

proc layout::units {name} {
    variable sizes
    variable order
    return [dict get $sizes $name units]
}

proc layout::via {x y} {
    paintRect via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

# Via onto a contact strap, with the strap widened for the via's enclosure.
proc layout::strapVia {contact y} {
    lassign $contact x1 x2
    set x [expr {($x1 + $x2) / 2}]
    paintRect metal1 [expr {$x - 105}] [expr {$y - 145}] [expr {$x + 105}] [expr {$y + 145}]
    via $x $y
    return $x
}

proc layout::m2Track {x1 x2 y} {
    paintRect metal2 [expr {min($x1, $x2) - 145}] [expr {$y - 100}] [expr {max($x1, $x2) + 145}] [expr {$y + 100}]
}

proc layout::m2Riser {x y1 y2} {
    paintRect metal2 [expr {$x - 100}] [expr {min($y1, $y2) - 145}] [expr {$x + 100}] [expr {max($y1, $y2) + 145}]
}

proc layout::m1Bar {x1 x2 band} {
    lassign $band y1 y2
    paintRect metal1 $x1 $y1 $x2 $y2
}

proc layout::mid {band} {
    lassign $band y1 y2
    return [expr {($y1 + $y2) / 2}]
}

# ---- diffusion island --------------------------------------------------------
# Items run left to right: {c NET}, {g DEVICE NET L} or {d} for an uncontacted
# node between two gates. Returns the contacts and gates with their x ranges.
proc layout::island {type x0 yc w items} {
    variable rule
    set diffusion [expr {$type eq "nmos" ? "ndiff" : "pdiff"}]
    set contact   [expr {$type eq "nmos" ? "ndc" : "pdc"}]
    set y1 [expr {$yc - $w / 2}]
    set y2 [expr {$yc + $w / 2}]

    set x $x0
    set contacts {}
    set gates {}
    set last [expr {[llength $items] - 1}]
    set index 0
    foreach item $items {
        switch -- [lindex $item 0] {
            c {
                set cx [expr {$index == 0 ? $x + $rule(diffOverCut) : $x + $rule(cutToGate)}]
                lappend contacts [list $cx [expr {$cx + $rule(cut)}] [lindex $item 1]]
                set x [expr {$index == $last ? $cx + $rule(cut) + $rule(diffOverCut) \
                                             : $cx + $rule(cut) + $rule(cutToGate)}]
            }
            g {
                lassign $item - device net length
                lappend gates [list $x [expr {$x + $length}] $device $net]
                set x [expr {$x + $length}]
            }
            d {
                set x [expr {$x + $rule(stackGap)}]
            }
        }
        incr index
    }

    paintRect $diffusion $x0 $y1 $x $y2
    foreach gate $gates {
        lassign $gate gx1 gx2
        paintRect poly $gx1 [expr {$y1 - $rule(endcap)}] $gx2 [expr {$y2 + $rule(endcap)}]
    }
    foreach cont $contacts {
        lassign $cont cx1 cx2
        paintRect metal1 $cx1 [expr {$y1 + $rule(diffOverCut) - $rule(strapEnd)}] \
            $cx2 [expr {$y2 - $rule(diffOverCut) + $rule(strapEnd)}]
        paintRect $contact $cx1 [expr {$y1 + $rule(diffOverCut)}] $cx2 [expr {$y2 - $rule(diffOverCut)}]
    }
    return [dict create x1 $x0 x2 $x y1 $y1 y2 $y2 contacts $contacts gates $gates]
}

proc layout::islandLength {items} {
    variable rule
    set length 0
    set last [expr {[llength $items] - 1}]
    set index 0
    foreach item $items {
        switch -- [lindex $item 0] {
            c {
                incr length [expr {$index == 0 || $index == $last ? $rule(diffOverCut) + $rule(cut) + $rule(cutToGate)
                                                                   : $rule(cut) + 2 * $rule(cutToGate)}]
            }
            g { incr length [lindex $item 3] }
            d { incr length $rule(stackGap) }
        }
        incr index
    }
    return $length
}

# Islands left to right with the diffusion spacing between them, centred on x=0.
proc layout::row {type yc islands} {
    variable rule
    set total [expr {$rule(diffSpace) * ([llength $islands] - 1)}]
    foreach island $islands {
        lassign $island w items
        incr total [islandLength $items]
    }
    set x [expr {-$total / 2}]
    set drawn {}
    foreach island $islands {
        lassign $island w items
        set one [island $type $x $yc $w $items]
        lappend drawn $one
        set x [expr {[dict get $one x2] + $rule(diffSpace)}]
    }
    return $drawn
}

proc layout::rowHalf {islands} {
    variable rule
    set total [expr {$rule(diffSpace) * ([llength $islands] - 1)}]
    foreach island $islands {
        incr total [islandLength [lindex $island 1]]
    }
    return [expr {$total / 2}]
}

# ---- gate pads ---------------------------------------------------------------
# A pad sits on band LEVEL counted from the row edge, in direction DIR. Level 0
# is the dummy tie, measured from the gate's own island edge. SHIFT moves the
# pad off the gate centre. Returns the pad's x and its metal1 band.
proc layout::gatePad {gate islandEdge rowEdge dir level {shift 0}} {
    variable rule
    lassign $gate gx1 gx2
    set x [expr {(($gx1 + $gx2) / 2 + $shift) / 5 * 5}]
    if {$level == 0} {
        set base $islandEdge
        lassign {70 370 140 300 115 325} poly1 poly2 cut1 cut2 bar1 bar2
    } else {
        set base $rowEdge
        set step [expr {$rule(levelPitch) * ($level - 1)}]
        set bar1 [expr {$rule(barLow) + $step}]
        set bar2 [expr {$rule(barHigh) + $step}]
        set cut1 [expr {$bar1 + 25}]
        set cut2 [expr {$bar2 - 25}]
        set poly1 [expr {$bar1 - 45}]
        set poly2 [expr {$bar2 + 45}]
    }
    set at [list [expr {$base + $dir * $poly1}] [expr {$base + $dir * $poly2}]]
    paintRect poly $gx1 $islandEdge $gx2 [lindex $at 1]
    paintRect poly [expr {min($gx1, $x - $rule(padHalf))}] [lindex $at 0] \
        [expr {max($gx2, $x + $rule(padHalf))}] [lindex $at 1]
    paintRect pc [expr {$x - 80}] [expr {$base + $dir * $cut1}] [expr {$x + 80}] [expr {$base + $dir * $cut2}]
    set band [lsort -integer [list [expr {$base + $dir * $bar1}] [expr {$base + $dir * $bar2}]]]
    paintRect metal1 [expr {$x - 130}] [lindex $band 0] [expr {$x + 130}] [lindex $band 1]
    return [list $x $band]
}

proc layout::band {rowEdge dir level} {
    variable rule
    set step [expr {$rule(levelPitch) * ($level - 1)}]
    return [lsort -integer [list [expr {$rowEdge + $dir * ($rule(barLow) + $step)}] \
                                 [expr {$rowEdge + $dir * ($rule(barHigh) + $step)}]]]
}

# Ties a dummy's gate and both contacts together on its tie band.
proc layout::tieDummy {dummy dir} {
    set edge [expr {$dir > 0 ? [dict get $dummy y2] : [dict get $dummy y1]}]
    lassign [gatePad [lindex [dict get $dummy gates] 0] $edge $edge $dir 0] x band
    lassign [dict get $dummy contacts] left right
    set far [expr {$dir > 0 ? [lindex $band 1] : [lindex $band 0]}]
    set inside [expr {$edge - $dir * 70}]
    paintRect metal1 [lindex $left 0] $inside [lindex $left 1] $far
    paintRect metal1 [lindex $right 0] $inside [lindex $right 1] $far
    m1Bar [lindex $left 0] [lindex $right 1] $band
    return $band
}

proc layout::contactsOn {islands net} {
    set found {}
    foreach island $islands {
        foreach contact [dict get $island contacts] {
            if {[lindex $contact 2] eq $net} { lappend found $contact }
        }
    }
    return $found
}

proc layout::gatesOf {islands device} {
    set found {}
    foreach island $islands {
        foreach gate [dict get $island gates] {
            if {[lindex $gate 2] eq $device} { lappend found [list {*}$gate $island] }
        }
    }
    return $found
}

proc layout::edgeOf {island dir} {
    return [expr {$dir > 0 ? [dict get $island y2] : [dict get $island y1]}]
}

proc layout::swapped {name} {
    variable swap
    return [expr {[dict exists $swap $name] ? [dict get $swap $name] : $name}]
}

proc layout::mirrorItems {items} {
    set mirrored {}
    foreach item [lreverse $items] {
        switch -- [lindex $item 0] {
            c { set item [list c [swapped [lindex $item 1]]] }
            g {
                lassign $item - device net length
                set item [list g [swapped $device] [swapped $net] $length]
            }
        }
        lappend mirrored $item
    }
    return $mirrored
}

# ---- device chains -----------------------------------------------------------
# Units of the devices, from the row centre outwards, as islands listed centre
# first. A device shares its first contact with the one before when widths and
# nets allow.
proc layout::chain {startNet devices} {
    variable sizes
    variable order
    set islands {}
    set items [list [list c $startNet]]
    set net $startNet
    set width ""
    foreach device $devices {
        set w [size $device w]
        set l [size $device l]
        set drain [dict get $sizes $device drain]
        set source [dict get $sizes $device source]
        set gate [dict get $sizes $device gate]
        if {$width ne "" && ($w != $width || $net ni [list $drain $source])} {
            lappend islands [list $width $items]
            if {$net ni [list $drain $source]} { set net $source }
            set items [list [list c $net]]
        }
        set width $w
        for {set unit 0} {$unit < [units $device]} {incr unit} {
            set net [expr {$net eq $drain ? $source : $drain}]
            lappend items [list g $device $gate $l] [list c $net]
        }
    }
    lappend islands [list $width $items]
    return $islands
}

proc layout::dummyIsland {name w l rail} {
    return [list $w [list [list c $rail] [list g $name $rail $l] [list c $rail]]]
}

# Each dummy copies the device beside it. sizes.tcl lists the dummies for the
# netlist, and LVS drops shorted dummies, so a stale line there stops the build.
proc layout::checkDummy {name type rail w l count} {
    variable sizes
    variable order
    set want [format "dummy   %-4s  %s  %s   %.2f  %.2f  %d" $name $type $rail [expr {$w / 1000.0}] [expr {$l / 1000.0}] $count]
    if {![dict exists $sizes $name]} {
        error "layout: sizes.tcl lacks the line '$want'"
    }
    set entry [dict get $sizes $name]
    if {[dict get $entry kind] ne "dummy" || [dict get $entry type] ne $type || [dict get $entry drain] ne $rail
        || [size $name w] != $w || [size $name l] != $l || [dict get $entry units] != $count} {
        error "layout: sizes.tcl should read '$want'"
    }
}

# ---- routing helpers ---------------------------------------------------------
# A supply track landing on both sides of the substrate ring.
proc layout::ringTie {y} {
    variable outerX
    variable ringMid
    variable rule
    foreach side {-1 1} {
        via [expr {$side * $ringMid}] $y
        paintRect metal1 [expr {$side * $outerX}] [expr {$y - 155}] \
            [expr {$side * ($outerX - $rule(ringWidth))}] [expr {$y + 155}]
    }
    m2Track [expr {-$ringMid}] $ringMid $y
}

# An output track from its contacts to the spine on its side of the centre.
proc layout::toSpine {xs side y} {
    variable spineX
    if {$side < 0} {
        paintRect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 145}] [expr {$y - 100}] [expr {100 - $spineX}] [expr {$y + 100}]
    } else {
        paintRect metal2 [expr {$spineX - 100}] [expr {$y - 100}] [expr {[tcl::mathfunc::max {*}$xs] + 145}] [expr {$y + 100}]
    }
}

proc layout::portLabel {name index layer x y} {
    box values [um [expr {$x - 50}]] [um [expr {$y - 50}]] [um [expr {$x + 50}]] [um [expr {$y + 50}]]
    label $name c $layer
    port make $index
}

# ============================================================================
# Rings
# ============================================================================

proc layout::frame {layer outer width} {
    lassign $outer x1 y1 x2 y2
    paintRect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paintRect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paintRect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paintRect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc layout::ring {diffusion contact outer} {
    variable rule
    lassign $outer x1 y1 x2 y2
    set inset $rule(diffOverCut)
    frame $diffusion $outer $rule(ringWidth)
    frame metal1 $outer $rule(ringWidth)
    frame $contact [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]] $rule(cut)
}

# Both rings come from the one call below, so dropping that call leaves the
# substrate and the well untied.
proc layout::rings {substrate well} {
    ring psd psc $substrate
    ring nsd nsc $well
}

# ============================================================================
# Floorplan
# ============================================================================

# Magic carries on after a script error, so a failed build exits here.
if {[catch {
source sizer/sizes.tcl
namespace eval layout {
    lassign [wavefront::sizes::read comparator/sizes.tcl] order sizes
    drc off
    load comparator
    box values 0 0 0 0

    # ---- devices -------------------------------------------------------------
    set inputW   [size M1 w]
    set inputL   [size M1 l]
    set clockL   [size M5 l]
    set rows     2
    set spineX   210
    if {[units M1] % 2} {
        error "layout: M1 and M2 need an even number of units for the common centroid"
    }
    if {$inputW < 1150} {
        error "layout: the input pair needs w of 1.15 um or more for three tracks over it"
    }
    foreach device {M9 M11 M13 M17} {
        if {[size $device w] < 740} {
            error "layout: $device needs w of 0.74 um or more for the two tracks over it"
        }
    }
    if {[size M7 w] < 300} {
        error "layout: M7 needs w of 0.30 um or more for its contacts"
    }

    # ---- input rows ----------------------------------------------------------
    # A B over B A: row 1 has the M1/M5 units left of the shared VSS contact and
    # the M2/M6 units right of it, row 2 the reverse. Each half is a chain out
    # from that contact, so XP and XN end up with the same drain diffusion. Each
    # unit stacks M1 under M5 on one diffusion, DP left uncontacted between the
    # two gates.
    proc inputChain {} {
        variable inputL
        variable clockL
        set items {{c VSS}}
        set net VSS
        for {set unit 0} {$unit < [units M1] / 2} {incr unit} {
            if {$net eq "VSS"} {
                lappend items [list g M1 INP $inputL] {d} [list g M5 CLK $clockL] {c XP}
                set net XP
            } else {
                lappend items [list g M5 CLK $clockL] {d} [list g M1 INP $inputL] {c VSS}
                set net VSS
            }
        }
        return [lreverse $items]
    }

    proc inputIslands {k} {
        variable inputW
        set left [inputChain]
        set main [concat $left [lrange [mirrorItems $left] 1 end]]
        if {$k % 2 == 0} { set main [lreverse $main] }
        set dummy [dummyIsland MDI $inputW [lindex $left 1 3] VSS]
        return [list $dummy [list $inputW $main] $dummy]
    }

    # ---- second-stage rows ---------------------------------------------------
    # Built from the centre out, then mirrored with P and N swapped.
    set swap {
        M9   M10   M10  M9    M11  M12   M12  M11   M13  M14   M14  M13
        M17  M18   M18  M17   M7   M8    M8   M7    TP   TN    TN   TP
        OUTP OUTN  OUTN OUTP  XP   XN    XN   XP    M1   M2    M2   M1
        M5   M6    M6   M5    INP  INN   INN  INP
    }

    proc halfRow {islands dummyName rail} {
        set outer [lindex $islands end]
        set gate [lindex [lindex $outer 1] end-1]
        lappend islands [dummyIsland $dummyName [lindex $outer 0] [lindex $gate 3] $rail]
        set left {}
        foreach island [lreverse $islands] {
            lassign $island w items
            lappend left [list $w [lreverse $items]]
        }
        return $left
    }

    proc mirrorRow {left shared} {
        set right {}
        foreach island [lreverse $left] {
            lassign $island w items
            lappend right [list $w [mirrorItems $items]]
        }
        if {!$shared} {
            return [concat $left $right]
        }
        set inner [lindex $left end]
        set joined [list [lindex $inner 0] [concat [lindex $inner 1] [lrange [lindex $right 0 1] 1 end]]]
        return [concat [lrange $left 0 end-1] [list $joined] [lrange $right 1 end]]
    }

    set nmosLeft [halfRow [chain VSS {M11 M13}] MDN VSS]
    set nmosIslands [mirrorRow $nmosLeft 1]

    # M7 keeps an island of its own with XP on the inner side, next to the M17
    # gates that XP drives.
    set precharge [list [size M7 w] [list [list c XP] [list g M7 CLK [size M7 l]] [list c VDD]]]
    set pmosLeft [halfRow [concat [chain TP {M9 M17}] [list $precharge]] MDP VDD]
    set pmosIslands [mirrorRow $pmosLeft 0]

    set inputHalf [rowHalf [inputIslands 1]]
    set nmosHalf  [rowHalf $nmosIslands]
    set pmosHalf  [rowHalf $pmosIslands]
    set nmosW [tcl::mathfunc::max {*}[lmap island $nmosIslands {lindex $island 0}]]
    set pmosW [tcl::mathfunc::max {*}[lmap island $pmosIslands {lindex $island 0}]]

    checkDummy MDI nmos VSS $inputW [lindex [inputChain] 1 3] [expr {2 * $rows}]
    checkDummy MDN nmos VSS [lindex $nmosLeft 0 0] [lindex $nmosLeft 0 1 1 3] 2
    checkDummy MDP pmos VDD [lindex $pmosLeft 0 0] [lindex $pmosLeft 0 1 1 3] 2

    # ---- trunks and ring extents ---------------------------------------------
    set trunkNets {X CLK IN}
    # The dummies' outer straps carry via pads 25 nm wider than the strap. The
    # trunks also stay clear of M7 and M8, whose bands they feed.
    set prechargeEdge [expr {$pmosHalf - [islandLength [lindex $pmosLeft 0 1]] - $rule(diffSpace)}]
    set channel [expr {max($inputHalf, $nmosHalf, $prechargeEdge) - $rule(diffOverCut) + 25 + $rule(m1Space)}]
    foreach net $trunkNets index {0 1 2} {
        set trunkX($net) [expr {$channel + $rule(trunkWidth) / 2 + $rule(trunkPitch) * $index}]
    }
    set lastTrunk [expr {$trunkX([lindex $trunkNets end]) + $rule(trunkWidth) / 2}]
    set outerX [expr {max($lastTrunk + $rule(m1Space) + $rule(ringWidth),
                          $trunkX(CLK) + $rule(trunkWidth) / 2 + $rule(m1Space) + $rule(ringWidth) + $rule(wellOverTap) + 100,
                          $pmosHalf + 400 + $rule(ringWidth) + $rule(wellOverTap))}]
    set ringMid [expr {$outerX - $rule(ringWidth) / 2}]

    # ---- heights -------------------------------------------------------------
    set rowY {}
    set y [expr {$rule(ringWidth) + $rule(ringClear)}]
    for {set k 1} {$k <= $rows} {incr k} {
        lappend rowY $y
        incr y $inputW
        if {$k < $rows} {
            incr y [expr {$k % 2 ? $rule(clockRegion) : $rule(inputRegion)}]
        }
    }
    set inputTop $y
    set nmosBottom [expr {$inputTop + ($rows % 2 ? $rule(lowClock) : $rule(lowInput))}]
    set nmosY [expr {$nmosBottom + $nmosW / 2}]
    set nmosTop [expr {$nmosBottom + $nmosW}]
    set pringTop [expr {$nmosTop + $rule(ringClear) + $rule(ringWidth)}]
    set wellBottom [expr {$pringTop + $rule(wellToTap)}]
    set nringBottom [expr {$wellBottom + $rule(wellOverTap)}]
    set pmosBottom [expr {$nringBottom + $rule(ringWidth) + $rule(ringClear)}]
    set pmosY [expr {$pmosBottom + $pmosW / 2}]
    set pmosTop [expr {$pmosBottom + $pmosW}]
    set nringTop [expr {$pmosTop + $rule(pmosToRing) + $rule(ringWidth)}]
    set wellTop [expr {$nringTop + $rule(wellOverTap)}]

    # ==========================================================================
    # Input pair rows
    # ==========================================================================

    set inputRows {}
    for {set k 1} {$k <= $rows} {incr k} {
        set y0 [lindex $rowY [expr {$k - 1}]]
        set flipped [expr {$k % 2 == 0}]
        lappend inputRows [list $k $y0 $flipped [row nmos [expr {$y0 + $inputW / 2}] [inputIslands $k]]]
    }

    # ---- tracks over the diffusion -------------------------------------------
    # Row 2 has each drain on the far side from its trunk, so both drain tracks
    # run the whole row in both rows. XP takes the track nearer the clock in row
    # 1 and the farther one in row 2, XN the other way round, so each sees the
    # clock bar and the input bands alike.
    foreach entry $inputRows {
        lassign $entry k y0 flipped islands
        set s [expr {$flipped ? -1 : 1}]
        set yc [expr {$y0 + $inputW / 2}]
        set main [list [lindex $islands 1]]
        set reach [tcl::mathfunc::max {*}[lmap contact [concat [contactsOn $main XP] [contactsOn $main XN]] {
            expr {abs([lindex $contact 0] + [lindex $contact 1]) / 2}
        }]]
        foreach net {XP XN} side {-1 1} {
            set near [expr {($net eq "XP") == ($k % 2 == 1)}]
            set y [expr {$near ? $yc + $s * $rule(trackPitch) : $yc - $s * $rule(trackPitch)}]
            foreach contact [contactsOn $main $net] { strapVia $contact $y }
            set trunk [expr {$side * $trunkX(X)}]
            via $trunk $y
            m2Track $trunk [expr {-$side * $reach}] $y
            lappend trunkVias(X$side) $y
        }

        foreach contact [contactsOn $main VSS] { strapVia $contact $yc }
        foreach dummy [list [lindex $islands 0] [lindex $islands 2]] {
            foreach contact [dict get $dummy contacts] { strapVia $contact $yc }
        }
        ringTie $yc
    }

    # ---- clock bands ---------------------------------------------------------
    # Rows k and k+1 face each other with their M5/M6 gates on one poly line and
    # one pad between them.
    set clockBars {}
    foreach entry $inputRows {
        lassign $entry k y0 flipped islands
        set dir [expr {$flipped ? -1 : 1}]
        foreach dummy [list [lindex $islands 0] [lindex $islands 2]] { tieDummy $dummy $dir }
        if {$flipped} continue
        set edge [expr {$y0 + $inputW}]
        set pads {}
        foreach gate [dict get [lindex $islands 1] gates] {
            if {[lindex $gate 3] ne "CLK"} continue
            lassign [gatePad $gate $edge $edge 1 1] x band
            lappend pads $x
            if {$k < $rows} {
                paintRect poly [lindex $gate 0] $edge [lindex $gate 1] [expr {$edge + $rule(clockRegion)}]
            }
        }
        set left [expr {[lindex $pads 0] - $rule(barEndVia)}]
        set right [expr {[lindex $pads end] + $rule(barEndVia)}]
        m1Bar [expr {$left - 145}] [expr {$right + 145}] $band
        foreach x [list $left $right] side {-1 1} {
            set trunk [expr {$side * $trunkX(CLK)}]
            via $x [mid $band]
            via $trunk [mid $band]
            m2Track $x $trunk [mid $band]
            lappend trunkVias(CLK$side) [mid $band]
        }
        lappend clockBars [list $left $right $band]
    }

    # ---- input gate bands ----------------------------------------------------
    # INP goes out to the left trunk and INN to the right one. In row 2 both
    # cross the middle: INN on the near band, INP on the far band, each via
    # dropping onto metal2 on the trunk side of its own pads.
    set inputPads {}
    foreach entry $inputRows {
        lassign $entry k y0 flipped islands
        set dir [expr {$flipped ? 1 : -1}]
        set edge [expr {$flipped ? $y0 + $inputW : $y0}]
        foreach net {INP INN} side {-1 1} {
            set gates [lmap gate [dict get [lindex $islands 1] gates] {
                if {[lindex $gate 3] ne $net} continue
                set gate
            }]
            set home [expr {$side * [lindex $gates 0 0] > 0}]
            set level [expr {$home || $net eq "INN" ? 1 : 2}]
            set xs [lmap gate $gates {
                lassign [gatePad $gate $edge $edge $dir $level] x band
                set x
            }]
            set end [expr {$side < 0 ? [tcl::mathfunc::min {*}$xs] - $rule(barEndVia)
                                     : [tcl::mathfunc::max {*}$xs] + $rule(barEndVia)}]
            set trunk [expr {$side * $trunkX(IN)}]
            m1Bar [expr {min($end - 145, [tcl::mathfunc::min {*}$xs] - 130)}] \
                [expr {max($end + 145, [tcl::mathfunc::max {*}$xs] + 130)}] $band
            via $end [mid $band]
            via $trunk [mid $band]
            m2Track $end $trunk [mid $band]
            lappend trunkVias(IN$side) [mid $band]
            if {$k == 1} { dict set inputPads $net [list [lindex $xs 0] [mid $band]] }
        }
    }

    # ==========================================================================
    # Second-stage nmos row
    # ==========================================================================

    set nmos [row nmos $nmosY $nmosIslands]
    set vssY [expr {$nmosY - $rule(trackPitch) / 2}]
    set outY [expr {$nmosY + $rule(trackPitch) / 2}]

    # ---- tracks --------------------------------------------------------------
    foreach contact [contactsOn $nmos VSS] { strapVia $contact $vssY }
    ringTie $vssY
    foreach net {OUTP OUTN} side {-1 1} {
        toSpine [lmap contact [contactsOn $nmos $net] { strapVia $contact $outY }] $side $outY
    }

    # ---- gate bands ----------------------------------------------------------
    foreach island $nmos {
        if {[lindex [dict get $island gates] 0 2] eq "MDN"} { tieDummy $island 1 }
    }
    foreach device {M12 M11} net {OUTP OUTN} level {1 2} side {-1 1} {
        set xs {}
        foreach gate [gatesOf $nmos $device] {
            lassign [gatePad $gate [edgeOf [lindex $gate end] 1] $nmosTop 1 $level] x band
            lappend xs $x
        }
        set spine [expr {$side * $spineX}]
        m1Bar [expr {min($spine - 145, [tcl::mathfunc::min {*}$xs] - 130)}] \
            [expr {max($spine + 145, [tcl::mathfunc::max {*}$xs] + 130)}] $band
        via $spine [mid $band]
        set outBand($net) $band
    }
    foreach device {M13 M14} side {-1 1} {
        set xs {}
        foreach gate [gatesOf $nmos $device] {
            lassign [gatePad $gate [edgeOf [lindex $gate end] 1] $nmosTop 1 2] x band
            lappend xs $x
        }
        set trunk [expr {$side * $trunkX(X)}]
        m1Bar [expr {min($trunk - 105, [tcl::mathfunc::min {*}$xs] - 130)}] \
            [expr {max($trunk + 105, [tcl::mathfunc::max {*}$xs] + 130)}] $band
        lappend trunkEnds(X$side) [lindex $band 1]
    }
    set hopFrom [mid [band $nmosTop 1 1]]

    # ==========================================================================
    # Pmos row
    # ==========================================================================

    set pmos  [row pmos $pmosY $pmosIslands]
    set tpY   [expr {$pmosY + $rule(trackPitch) / 2}]
    set poutY [expr {$pmosY - $rule(trackPitch) / 2}]

    # ---- supply straps -------------------------------------------------------
    foreach island $pmos {
        foreach contact [contactsOn [list $island] VDD] {
            paintRect metal1 [lindex $contact 0] [expr {[dict get $island y2] - 70}] [lindex $contact 1] $nringTop
        }
        if {[lindex [dict get $island gates] 0 2] eq "MDP"} {
            # Fill up to the ring; a gap under it would be an M1.b notch.
            tieDummy $island 1
            lassign [dict get $island contacts] left right
            paintRect metal1 [lindex $left 0] [dict get $island y2] [lindex $right 1] $nringTop
        }
    }
    set vddStrap [lindex [contactsOn [list [lindex [gatesOf $pmos M17] 0 end]] VDD] 0]

    # ---- tracks --------------------------------------------------------------
    foreach net {TP TN} {
        set xs [lmap contact [contactsOn $pmos $net] { strapVia $contact $tpY }]
        m2Track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $tpY
    }
    foreach net {OUTP OUTN} side {-1 1} {
        toSpine [lmap contact [contactsOn $pmos $net] { strapVia $contact $poutY }] $side $poutY
    }

    # ---- gate bands ----------------------------------------------------------
    # OUTN gates take the near band here and OUTP gates the far one, the other
    # way round from the nmos row, so both outputs come to the same length.
    foreach device {M9 M10} level {1 2} side {-1 1} {
        set xs {}
        foreach gate [gatesOf $pmos $device] {
            lassign [gatePad $gate [edgeOf [lindex $gate end] -1] $pmosBottom -1 $level] x band
            lappend xs $x
        }
        set spine [expr {-$side * $spineX}]
        m1Bar [expr {min($spine - 145, [tcl::mathfunc::min {*}$xs] - 130)}] \
            [expr {max($spine + 145, [tcl::mathfunc::max {*}$xs] + 130)}] $band
        via $spine [mid $band]
    }

    # M7's XP contact drops a strap to the far band, where XP arrives from the
    # trunk; the M17 gates join it on the near band.
    set near [band $pmosBottom -1 1]
    set far  [band $pmosBottom -1 2]
    foreach precharge {M7 M8} tail {M17 M18} xNet {XP XN} side {-1 1} {
        set clockGate [lindex [gatesOf $pmos $precharge] 0]
        set island [lindex $clockGate end]
        lassign [lindex [contactsOn [list $island] $xNet] 0] sx1 sx2
        set edge [edgeOf $island -1]

        # The clock pad moves off the strap beside it.
        set strapEdge [expr {$side < 0 ? $sx1 : $sx2}]
        set gateMid [expr {([lindex $clockGate 0] + [lindex $clockGate 1]) / 2}]
        set room [expr {130 + $rule(m1Space) - abs($strapEdge - $gateMid)}]
        set shift [expr {$room > 0 ? $side * $room : 0}]
        set clockX [lindex [gatePad $clockGate $edge $pmosBottom -1 1 $shift] 0]
        set trunk [expr {$side * $trunkX(CLK)}]
        if {$side < 0} {
            m1Bar [expr {$trunk - 145}] [expr {$clockX + 130}] $near
        } else {
            m1Bar [expr {$clockX - 130}] [expr {$trunk + 145}] $near
        }
        via $trunk [mid $near]
        set hopTo(CLK$side) [mid $near]

        paintRect metal1 $sx1 [expr {$edge + 70}] $sx2 [lindex $far 0]
        set xs {}
        foreach gate [gatesOf $pmos $tail] {
            lappend xs [lindex [gatePad $gate [edgeOf [lindex $gate end] -1] $pmosBottom -1 1] 0]
        }
        if {$side < 0} {
            m1Bar $sx1 [expr {[tcl::mathfunc::max {*}$xs] + 130}] $near
        } else {
            m1Bar [expr {[tcl::mathfunc::min {*}$xs] - 130}] $sx2 $near
        }
        set trunk [expr {$side * $trunkX(X)}]
        m1Bar [expr {min($trunk - 145, $sx1)}] [expr {max($trunk + 145, $sx2)}] $far
        via $trunk [mid $far]
        set hopTo(X$side) [mid $far]
    }

    # ==========================================================================
    # Trunks, hops over the rings and output spines
    # ==========================================================================

    foreach side {-1 1} {
        foreach net {X CLK} {
            lappend trunkVias($net$side) $hopFrom
            via [expr {$side * $trunkX($net)}] $hopFrom
            m2Riser [expr {$side * $trunkX($net)}] $hopFrom $hopTo($net$side)
        }
    }

    # The two trunks of a net span the same heights, whatever their vias.
    foreach net {X CLK IN} {
        set ys [concat $trunkVias(${net}-1) $trunkVias(${net}1)]
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 145}]
        set top [expr {[tcl::mathfunc::max {*}$ys] + 145}]
        foreach side {-1 1} {
            if {[info exists trunkEnds($net$side)]} {
                set top [tcl::mathfunc::max $top {*}$trunkEnds($net$side)]
            }
        }
        foreach side {-1 1} {
            set x [expr {$side * $trunkX($net)}]
            paintRect metal1 [expr {$x - 105}] $bottom [expr {$x + 105}] $top
        }
    }
    foreach side {-1 1} {
        paintRect metal2 [expr {$side * $spineX - 100}] [expr {$outY - 100}] [expr {$side * $spineX + 100}] [expr {$poutY + 100}]
    }

    # ---- wells and rings -----------------------------------------------------
    paintRect nwell [expr {-$outerX}] $wellBottom $outerX $wellTop
    set wellRingX [expr {$outerX - $rule(wellOverTap)}]
    rings [list [expr {-$outerX}] 0 $outerX $pringTop] [list [expr {-$wellRingX}] $nringBottom $wellRingX $nringTop]

    # ---- ports ---------------------------------------------------------------
    portLabel INP  1 metal1 {*}[dict get $inputPads INP]
    portLabel INN  2 metal1 {*}[dict get $inputPads INN]
    portLabel CLK  3 metal1 0 [mid [lindex $clockBars 0 2]]
    portLabel OUTP 4 metal1 0 [mid $outBand(OUTP)]
    portLabel OUTN 5 metal1 0 [mid $outBand(OUTN)]
    portLabel VDD  6 metal1 [expr {([lindex $vddStrap 0] + [lindex $vddStrap 1]) / 2}] [expr {$pmosTop + 200}]
    portLabel VSS  7 metal2 [expr {300 - $ringMid}] $vssY

    # ---- write ---------------------------------------------------------------
    select clear
    file mkdir build/comparator
    cd build/comparator
    save comparator
    gds write comparator.gds
    cd ../..
}
} message]} {
    puts stderr $message
    exit 1
}

quit -noprompt
