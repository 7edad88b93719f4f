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
# With a seed, the corner's mismatch section is loaded and the seed set, as
# for one Monte Carlo sample. A wiring table bound to the netlist's sizes adds
# its capacitors on the nodes of the comparator instance.
proc wavefront::bench::deck {benchPath corner temperature parameters netlistPath {seed ""} {wiring ""}} {
    variable corners
    if {$corner ni $corners} {
        error "bench: corner '$corner' is not one of $corners"
    }
    if {![string is double -strict $temperature]} {
        error "bench: temperature '$temperature' is not a number"
    }
    set section mos_$corner
    if {$seed ne ""} {
        if {![string is integer -strict $seed] || $seed < 1} {
            error "bench: seed '$seed' is not a whole number above zero"
        }
        append section _mismatch
    }
    set out [body $benchPath ".lib cornerMOSlv.lib $section" $netlistPath $wiring]
    lappend out ".temp $temperature"
    if {$seed ne ""} {
        lappend out ".option seed=$seed"
    }
    lappend out {*}[parameterLines $parameters] .end
    return [join $out \n]\n
}

# Each parameter as a .param line after the bench, so that it wins over the
# bench's own definition.
proc wavefront::bench::parameterLines {parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {![string is double -strict $value]} {
            error "bench: parameter $name = '$value' is not a number"
        }
        lappend lines ".param $name=$value"
    }
    return $lines
}

# The bench's lines with its model line and netlist include replaced, and
# without its .end, so that lines can follow.
proc wavefront::bench::body {benchPath modelLines netlistPath {wiring ""}} {
    if {![file readable $benchPath]} {
        error "bench: cannot read $benchPath"
    }
    set handle [open $benchPath]
    set lines [split [read $handle] \n]
    close $handle

    set out {}
    set libraries 0
    set includes 0
    set instances {}
    foreach line $lines {
        if {[regexp -nocase {^X\S*\s.*\scomparator\s*$} $line]} {
            lappend instances $line
        }
        if {[regexp -nocase {^\.lib\s+cornerMOSlv\.lib\s+mos_\w+\s*$} $line]} {
            lappend out $modelLines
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
    if {$wiring ne ""} {
        if {[llength $instances] != 1} {
            error "bench: $benchPath must hold one comparator instance to take the wiring"
        }
        lappend out {*}[wavefront::wiring::lines $wiring [lindex $instances 0]]
    }
    return $out
}

# ---- run --------------------------------------------------------------------
# With cpuVariable, the CPU seconds of the run are set in the caller's
# variable of that name.
proc wavefront::bench::run {benchPath folder corner temperature parameters netlistPath {seed ""} {cpuVariable ""}} {
    wavefront::ngspice::folder $folder
    set deckName [file rootname [file tail $benchPath]].sp
    set handle [open [file join $folder $deckName] w]
    puts -nonewline $handle [deck $benchPath $corner $temperature $parameters $netlistPath $seed]
    close $handle
    if {$cpuVariable eq ""} {
        return [wavefront::ngspice::run $folder $deckName]
    }
    upvar 1 $cpuVariable cpuSeconds
    return [wavefront::ngspice::run $folder $deckName cpuSeconds]
}

# ---- cost --------------------------------------------------------------------
# Runs a bench on mismatch samples 1 to samples, one after another, and returns
# a list of {seed cpu-seconds figures} and the median CPU seconds.
proc wavefront::bench::cost {benchPath folder corner temperature parameters netlistPath samples} {
    if {![string is integer -strict $samples] || $samples < 1} {
        error "bench: sample count '$samples' is not a whole number above zero"
    }
    set rows {}
    set times {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set figures [run $benchPath [file join $folder sample_$seed] $corner $temperature \
                         $parameters $netlistPath $seed cpuSeconds]
        lappend rows [list $seed $cpuSeconds $figures]
        lappend times $cpuSeconds
    }
    return [list $rows [median $times]]
}

proc wavefront::bench::median {values} {
    if {![llength $values]} {
        error "bench: no values for a median"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}
