# ============================================================================
# cli.tcl - command line of wavefront-sizer
# ============================================================================

namespace eval wavefront::cli {
    variable kits {ihp-sg13g2}
    variable usage {usage: wavefront-sizer [--kit ihp-sg13g2] netlist [--sizes FILE] [--out FILE]}
}

# ---- kit --------------------------------------------------------------------
proc wavefront::cli::kit {name} {
    variable kits
    if {$name ni $kits} {
        error "kit '$name' is not supported, only: [join $kits {, }]"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "kit $name: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) $name libs.tech ngspice models cornerMOSlv.lib]
    if {![file readable $library]} {
        error "kit $name: no model library at $library"
    }
    return $name
}

# ---- options ----------------------------------------------------------------
proc wavefront::cli::options {words allowed} {
    set values [dict create]
    while {[llength $words]} {
        set words [lassign $words option]
        if {$option ni $allowed} {
            error "unknown option '$option'"
        }
        if {![llength $words]} {
            error "option $option needs a value"
        }
        set words [lassign $words value]
        dict set values $option $value
    }
    return $values
}

# ---- main -------------------------------------------------------------------
proc wavefront::cli::main {argv} {
    variable usage
    set kitName ihp-sg13g2
    if {[lindex $argv 0] eq "--kit"} {
        if {[llength $argv] < 2} {
            error "option --kit needs a value"
        }
        set kitName [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    kit $kitName

    set argv [lassign $argv command]
    switch -- $command {
        netlist {
            set values [options $argv {--sizes --out}]
            set values [dict merge {--sizes comparator/sizes.tcl --out comparator/comparator.spice} $values]
            set sizesPath [dict get $values --sizes]
            set outPath [dict get $values --out]
            wavefront::netlist::write $sizesPath $outPath
            puts "netlist: wrote $outPath"
        }
        "" - help - --help {
            puts $usage
        }
        default {
            error "unknown command '$command'\n$usage"
        }
    }
}
