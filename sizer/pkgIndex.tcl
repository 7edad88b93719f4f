# ============================================================================
# pkgIndex.tcl - package index for wavefront
# ============================================================================

package ifneeded wavefront 0.1 [list apply {{dir} {
    foreach file {sizes.tcl netlist.tcl ngspice.tcl bench.tcl limits.tcl kit.tcl devices.tcl models.tcl ratios.tcl probit.tcl sources.tcl noise.tcl wiring.tcl search.tcl procedure.tcl cli.tcl} {
        source [file join $dir $file]
    }
    package provide wavefront 0.1
}} $dir]
