# ============================================================================
# kit.tcl - PDK model folder and mismatch coefficients
# ============================================================================

namespace eval wavefront::kit {
    variable kits {ihp-sg13g2}

    # coefficient  kit suffix  scale from the kit's unit
    variable coefficients {
        avt    delvto_mm  1.0
        abeta  factuo_mm  1.0
        dw     dw_mm      1e6
        dl     dl_mm      1e6
    }

    # coefficient  scale for printing  unit printed
    variable printed {
        avt    1e3  {mV um}
        abeta  1e2  {% um}
        dw     1e3  {nm}
        dl     1e3  {nm}
    }
}

# ---- model folder -----------------------------------------------------------
proc wavefront::kit::models {kit} {
    variable kits
    if {$kit ni $kits} {
        error "kit: '$kit' is not supported, only: [join $kits {, }]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit $kit: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
    if {![file isdirectory $folder]} {
        error "kit $kit: no model folder at $folder"
    }
    return $folder
}

# ---- mismatch coefficients --------------------------------------------------
# Returns {nmos {avt A abeta B dw W dl L source {avt {file F line N parameter P}
# ...}} pmos {...}}. avt is in V um, abeta is relative in um, dw and dl are in
# um. The kit applies avt and abeta as one sigma per device divided by the
# square root of the gate area in um2, and dw and dl as absolute sigmas.
proc wavefront::kit::mismatch {path} {
    variable coefficients
    if {[catch {open $path} handle]} {
        error "kit: cannot read $path"
    }
    set status [catch {read $handle} text]
    close $handle
    if {$status} {
        error "kit: cannot read $path"
    }

    # parameter names
    set wanted [dict create]
    foreach type {nmos pmos} {
        foreach {key suffix scale} $coefficients {
            dict set wanted sg13g2_lv_${type}_$suffix [list $type $key $scale]
        }
    }
    set alternatives [join [dict keys $wanted] |]

    set values     [dict create]
    set sources    [dict create]
    set previous   ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }

        # A continuation line would change the value read just above it, so
        # it is refused rather than silently dropped.
        if {[string index $line 0] eq "+" && $previous ne ""} {
            error "kit: $path line $lineNumber: continues the value of $previous"
        }
        set previous ""

        if {![regexp -nocase "\\y($alternatives)\\y\\s*=" $line -> name]} {
            continue
        }
        set name [string tolower $name]
        if {![regexp -nocase {^\.param\s+(\S+?)\s*=\s*(.*)$} $line -> first value]
                || [string tolower $first] ne $name} {
            error "kit: $path line $lineNumber: $name is not set by a plain .param line"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "kit: $path line $lineNumber: $name = '$value' is not a plain number"
        }
        if {$value < 0} {
            error "kit: $path line $lineNumber: $name = $value is negative"
        }

        lassign [dict get $wanted $name] type key scale
        if {[dict exists $sources $type $key]} {
            set earlier [dict get $sources $type $key line]
            error "kit: $path line $lineNumber: $name is given again, first at line $earlier"
        }
        dict set values $type $key [expr {$value * $scale}]
        dict set sources $type $key [dict create file $path line $lineNumber parameter $name]
        set previous $name
    }

    # every coefficient present
    dict for {name place} $wanted {
        lassign $place type key
        if {![dict exists $sources $type $key]} {
            error "kit: $path has no $name"
        }
    }

    set result [dict create]
    foreach type {nmos pmos} {
        foreach {key suffix scale} $coefficients {
            dict set result $type $key [dict get $values $type $key]
        }
        dict set result $type source [dict get $sources $type]
    }
    return $result
}

# ---- printable table --------------------------------------------------------
proc wavefront::kit::describe {mismatch} {
    variable printed
    set rows [list {type coefficient value source}]
    foreach type {nmos pmos} {
        foreach {key scale unit} $printed {
            set value  [format %.4g [expr {[dict get $mismatch $type $key] * $scale}]]
            set source [dict get $mismatch $type source $key]
            lappend rows [list $type $key "$value $unit" \
                              "[dict get $source file]:[dict get $source line]"]
        }
    }

    # column widths
    set widths {0 0 0}
    foreach row $rows {
        foreach column {0 1 2} {
            set length [string length [lindex $row $column]]
            if {$length > [lindex $widths $column]} {
                lset widths $column $length
            }
        }
    }

    set lines {}
    foreach row $rows {
        lassign $row type key value source
        lappend lines [format "%-*s  %-*s  %-*s  %s" [lindex $widths 0] $type \
                           [lindex $widths 1] $key [lindex $widths 2] $value $source]
    }
    return $lines
}
