# ============================================================================
# bench.tcl - testbench decks for the sizer's own runs
# ============================================================================

namespace eval wavefront::bench {
    variable corners {tt ss ff}
}

# ---- deck -------------------------------------------------------------------
# The committed bench is written for signoff, which supplies the corner, the
# temperature and the row parameters. The same lines are added here, after the
# bench, so that the last definition wins as it does under signoff.
proc wavefront::bench::deck {benchPath corner temperature parameters netlistPath} {
    variable corners
    if {$corner ni $corners} {
        error "bench: corner '$corner' is not one of $corners"
    }
    if {![string is double -strict $temperature]} {
        error "bench: temperature '$temperature' is not a number"
    }
    if {![file readable $benchPath]} {
        error "bench: cannot read $benchPath"
    }
    set handle [open $benchPath]
    set lines [split [read $handle] \n]
    close $handle

    set out {}
    set libraries 0
    set includes 0
    foreach line $lines {
        if {[regexp -nocase {^\.lib\s+cornerMOSlv\.lib\s+mos_\w+\s*$} $line]} {
            lappend out ".lib cornerMOSlv.lib mos_$corner"
            incr libraries
        } elseif {[regexp -nocase {^\.include\s+\S*comparator\.spice\s*$} $line]} {
            lappend out ".include [file normalize $netlistPath]"
            incr includes
        } elseif {[regexp -nocase {^\.end\s*$} $line]} {
            continue
        } else {
            lappend out $line
        }
    }
    if {$libraries != 1 || $includes != 1} {
        error "bench: $benchPath must load cornerMOSlv.lib and comparator.spice once each"
    }
    lappend out ".temp $temperature"
    dict for {name value} $parameters {
        if {![string is double -strict $value]} {
            error "bench: parameter $name = '$value' is not a number"
        }
        lappend out ".param $name=$value"
    }
    lappend out .end
    return [join $out \n]\n
}

# ---- run --------------------------------------------------------------------
proc wavefront::bench::run {benchPath folder corner temperature parameters netlistPath} {
    wavefront::ngspice::folder $folder
    set deckName [file rootname [file tail $benchPath]].sp
    set handle [open [file join $folder $deckName] w]
    puts -nonewline $handle [deck $benchPath $corner $temperature $parameters $netlistPath]
    close $handle
    return [wavefront::ngspice::run $folder $deckName]
}
