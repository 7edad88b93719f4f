# ============================================================================
# sources.tcl - held random sources for transient noise
# ============================================================================

namespace eval wavefront::sources {
    variable boltzmann 1.380649e-23
}

# ---- checks -----------------------------------------------------------------
proc wavefront::sources::positive {what value} {
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        error "sources: $what '$value' is not a number above zero"
    }
    return $value
}

# ---- thermal figures --------------------------------------------------------
proc wavefront::sources::thermal {kelvin} {
    variable boltzmann
    return [expr {$boltzmann * [positive temperature $kelvin]}]
}

proc wavefront::sources::ktc {kelvin capacitance} {
    return [expr {[thermal $kelvin] / [positive capacitance $capacitance]}]
}

# One-sided density 4kTR in V^2/Hz.
proc wavefront::sources::resistor {kelvin resistance} {
    return [expr {4.0 * [thermal $kelvin] * [positive resistance $resistance]}]
}

# ---- held source ------------------------------------------------------------
# A value held for the sample interval has the one-sided density
# 2 sigma^2 sample at low frequency. With a window, the sigma also matches the
# variance of the window average, S / (2 window), for a window that starts at a
# random phase of the samples. A window locked to the sample edges needs no
# correction, so the phase of the clock against the samples must walk.
proc wavefront::sources::heldSigma {density sample {window ""}} {
    positive density $density
    positive "sample interval" $sample
    set variance [expr {$density / (2.0 * $sample)}]
    if {$window ne ""} {
        positive window $window
        if {$sample > $window} {
            error "sources: sample interval $sample is longer than the window $window"
        }
        set variance [expr {$variance / (1.0 - $sample / (3.0 * $window))}]
    }
    return [expr {sqrt($variance)}]
}

# ---- source line ------------------------------------------------------------
# Type 2 of trrandom is the Gaussian one (type 1 is uniform). In ngspice 45 a
# current source with trrandom never starts when given a delay, and it freezes
# at one value when a voltage trrandom has breakpoints on its sample edges. A
# delayed current source is therefore refused, and current noise next to held
# voltage sources is better made by a G source driven from a held voltage.
proc wavefront::sources::trrandom {name plus minus sigma sample delay} {
    if {![regexp {^[VvIi]\S+$} $name]} {
        error "sources: source name '$name' must start with V or I"
    }
    foreach node [list $plus $minus] {
        if {![regexp {^\S+$} $node]} {
            error "sources: node name '$node' is empty or holds a space"
        }
    }
    positive sigma $sigma
    positive "sample interval" $sample
    if {![string is double -strict $delay] || !($delay >= 0 && $delay < Inf)} {
        error "sources: delay '$delay' is not a number of zero or more"
    }
    if {[string match -nocase i* $name] && $delay > 0} {
        error "sources: current source $name must have no delay, because ngspice 45 never starts it"
    }
    return [format {%s %s %s dc 0 trrandom(2 %.6g %.6g %.6g 0)} $name $plus $minus $sample $delay $sigma]
}
