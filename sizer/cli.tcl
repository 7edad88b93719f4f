# ============================================================================
# cli.tcl - command line of wavefront-sizer
# ============================================================================

namespace eval wavefront::cli {
    variable kits {ihp-sg13g2}
    variable usage "usage: wavefront-sizer \[--kit ihp-sg13g2\] netlist \[--sizes FILE\] \[--out FILE\]
       wavefront-sizer \[--kit ihp-sg13g2\] cost --bench FILE --netlist FILE --params LIST
                       \[--corner tt|ss|ff\] \[--temp DEGC\] \[--samples N\] \[--folder DIR\]
       wavefront-sizer \[--kit ihp-sg13g2\] mismatch
       wavefront-sizer \[--kit ihp-sg13g2\] devices \[--sizes FILE\] \[--limits FILE\]
       wavefront-sizer \[--kit ihp-sg13g2\] ratios \[--sizes FILE\] \[--limits FILE\] \[--samples N\] \[--folder DIR\]"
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
        cost {
            set values [options $argv {--bench --netlist --params --corner --temp --samples --folder}]
            foreach required {--bench --netlist --params} {
                if {![dict exists $values $required]} {
                    error "cost needs $required"
                }
            }
            set values [dict merge {--corner tt --temp 27 --samples 9 --folder build/cost} $values]
            cost $values
        }
        mismatch {
            options $argv {}
            set path [file join [wavefront::kit::models $kitName] sg13g2_moslv_mismatch.lib]
            puts [join [wavefront::kit::describe [wavefront::kit::mismatch $path]] \n]
        }
        devices {
            set values [dict merge {--sizes comparator/sizes.tcl --limits signoff/comparator.limits.toml} \
                            [options $argv {--sizes --limits}]]
            set limits [wavefront::limits::read [dict get $values --limits]]
            lassign [wavefront::sizes::read [dict get $values --sizes]] order sizes
            set table [wavefront::devices::extract $sizes [wavefront::ratios::points $limits] \
                           [wavefront::ratios::conditions $limits]]
            puts [join [wavefront::devices::describe $table] \n]
        }
        ratios {
            set values [dict merge {--sizes comparator/sizes.tcl --limits signoff/comparator.limits.toml
                                    --samples 40 --folder build/sizer/ratios} \
                            [options $argv {--sizes --limits --samples --folder}]]
            set result [wavefront::ratios::run [dict get $values --sizes] [dict get $values --limits] \
                            [dict get $values --folder] [dict get $values --samples]]
            puts "ratios: [dict get $values --sizes] against [dict get $values --limits],\
                [dict get $values --samples] offset samples a point"
            puts [join [wavefront::ratios::report $result] \n]
            lassign [wavefront::ratios::exitStatus [dict get $result rows]] status reasons
            foreach reason $reasons {
                puts "exit: $reason"
            }
            return $status
        }
        "" - help - --help {
            puts $usage
        }
        default {
            error "unknown command '$command'\n$usage"
        }
    }
    return 0
}

# ---- cost -------------------------------------------------------------------
proc wavefront::cli::cost {values} {
    set bench [dict get $values --bench]
    set netlist [dict get $values --netlist]
    set corner [dict get $values --corner]
    set temperature [dict get $values --temp]
    set parameters [dict get $values --params]
    if {[catch {dict size $parameters}]} {
        error "cost: --params '$parameters' is not a list of names and values"
    }
    if {![file readable $netlist]} {
        error "cost: cannot read $netlist"
    }
    set folder [file join [dict get $values --folder] [file rootname [file tail $bench]]_${corner}_$temperature]
    file delete -force $folder

    lassign [wavefront::bench::cost $bench $folder $corner $temperature $parameters \
                 $netlist [dict get $values --samples]] rows median
    puts "cost: $bench on $netlist at $corner, $temperature degC, one thread a run"
    puts [format "%-8s %8s  %s" sample cpu_s figures]
    foreach row $rows {
        lassign $row seed seconds figures
        set shown {}
        dict for {name value} $figures {
            lappend shown "$name=[format %.4g $value]"
        }
        puts [format "%-8d %8.2f  %s" $seed $seconds [join $shown " "]]
    }
    puts [format "median cpu_s: %.2f over %d samples" $median [llength $rows]]
}
