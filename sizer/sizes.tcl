# ============================================================================
# sizes.tcl - reader for comparator/sizes.tcl
# ============================================================================

namespace eval wavefront::sizes {
    variable required {M1 M2 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M17 M18}
    variable pairs    {{M1 M2} {M5 M6} {M7 M8} {M17 M18} {M9 M10} {M11 M12} {M13 M14}}
    variable limits   {nmos {wmin 0.15 lmin 0.13} pmos {wmin 0.15 lmin 0.13}}
}

# ---- read -------------------------------------------------------------------
# Each line is a comment, blank, or one device or dummy command with plain
# words. The file is parsed, never evaluated, so nothing else can run.
proc wavefront::sizes::read {path} {
    variable found
    variable order
    if {![file readable $path]} {
        error "sizes: cannot read $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set found [dict create]
    set order {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}] || [regexp {[][${}\\;"]} $line]} {
            error "sizes: $path line $lineNumber: not a plain list of words"
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        set command [lindex $words 0]
        if {$command ni {device dummy}} {
            error "sizes: $path line $lineNumber: unknown command \"$command\""
        }
        if {[catch {record $command {*}[lrange $words 1 end]} message]} {
            error "sizes: $path line $lineNumber: $message"
        }
    }
    check $path
    return [list $order $found]
}

# ---- one line ---------------------------------------------------------------
proc wavefront::sizes::record {command args} {
    variable found
    variable order
    variable limits
    if {$command eq "device"} {
        if {[llength $args] != 9} {
            error "device takes name type drain gate source bulk w l units, got [llength $args] words"
        }
        lassign $args name type drain gate source bulk width length units
        set entry [dict create kind device type $type drain $drain gate $gate \
                       source $source bulk $bulk w $width l $length units $units]
    } else {
        if {[llength $args] != 6} {
            error "dummy takes name type rail w l units, got [llength $args] words"
        }
        lassign $args name type rail width length units
        set entry [dict create kind dummy type $type drain $rail gate $rail \
                       source $rail bulk $rail w $width l $length units $units]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "bad device name '$name'"
    }
    if {[dict exists $found $name]} {
        error "device $name is given twice"
    }
    if {![dict exists $limits $type]} {
        error "$name: type '$type' is not nmos or pmos"
    }
    foreach key {w l} {
        set value [dict get $entry $key]
        if {![string is double -strict $value]} {
            error "$name: $key '$value' is not a number"
        }
        if {$value <= 0} {
            error "$name: $key $value must be above zero"
        }
    }
    if {![string is integer -strict $units] || $units < 1 || $units > 26} {
        error "$name: units '$units' is not a whole number from 1 to 26"
    }
    set kitLimits [dict get $limits $type]
    if {$width < [dict get $kitLimits wmin]} {
        error "$name: w $width is below the kit minimum [dict get $kitLimits wmin] um"
    }
    if {$length < [dict get $kitLimits lmin]} {
        error "$name: l $length is below the kit minimum [dict get $kitLimits lmin] um"
    }
    dict set found $name $entry
    lappend order $name
    return
}

# ---- whole-file checks ------------------------------------------------------
proc wavefront::sizes::check {path} {
    variable found
    variable required
    variable pairs
    foreach name $required {
        if {![dict exists $found $name]} {
            error "sizes: $path has no device $name"
        }
        if {[dict get $found $name kind] ne "device"} {
            error "sizes: $path gives $name as a dummy"
        }
    }
    foreach pair $pairs {
        lassign $pair left right
        foreach key {type w l units} {
            if {[dict get $found $left $key] != [dict get $found $right $key]} {
                error "sizes: $path: $left and $right differ in $key"
            }
        }
    }
    foreach key {w units} {
        if {[dict get $found M1 $key] != [dict get $found M5 $key]} {
            error "sizes: $path: M1 and M5 are stacked and must share $key"
        }
    }

    # M5 must pass DP through to XP with little drop, or M1 leaves saturation
    # while it integrates and the first-stage gain collapses. M5 shares M1's
    # width, so at M1's shortest length the ratio is 10 exactly, which the
    # quotient of two quotients can miss by a rounding error.
    set ratio [expr {[aspect M5] / [aspect M1]}]
    if {$ratio < 10.0 * (1.0 - 1e-9)} {
        error "sizes: $path: M5 has [format %.2f $ratio] times the W/L of M1, at least 10 is needed"
    }
}

proc wavefront::sizes::aspect {name} {
    variable found
    set entry [dict get $found $name]
    return [expr {[dict get $entry w] * [dict get $entry units] / [dict get $entry l]}]
}

# ---- helpers ----------------------------------------------------------------
proc wavefront::sizes::unitNames {name units} {
    if {$units == 1} {
        return [list $name]
    }
    set names {}
    for {set index 0} {$index < $units} {incr index} {
        lappend names $name[format %c [expr {97 + $index}]]
    }
    return $names
}
