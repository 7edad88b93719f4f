# ============================================================================
# cli.tcl - command line of wavefront-sizer
# ============================================================================

namespace eval wavefront::cli {
    variable kits {ihp-sg13g2}
    variable usage "usage: wavefront-sizer \[--kit ihp-sg13g2\] netlist \[--sizes FILE\] \[--out FILE\]
       wavefront-sizer \[--kit ihp-sg13g2\] cost --bench FILE --netlist FILE --params LIST
                       \[--corner tt|ss|ff\] \[--temp DEGC\] \[--samples N\] \[--folder DIR\]
       wavefront-sizer \[--kit ihp-sg13g2\] wiring --netlist FILE \[--sizes FILE\] \[--out FILE\] \[--against FILE\]
       wavefront-sizer \[--kit ihp-sg13g2\] mismatch
       wavefront-sizer \[--kit ihp-sg13g2\] devices \[--sizes FILE\] \[--limits FILE\]
       wavefront-sizer \[--kit ihp-sg13g2\] ratios \[--sizes FILE\] \[--wiring FILE|none\] \[--limits FILE\] \[--samples N\]
                       \[--folder DIR\] \[--fit FILE\]
       wavefront-sizer \[--kit ihp-sg13g2\] noise-sources \[--netlist FILE\] \[--sizes FILE\] \[--limits FILE\] \[--folder DIR\]
       wavefront-sizer \[--kit ihp-sg13g2\] noise \[--netlist FILE\] \[--corner tt|ss|ff\] \[--temp DEGC\] \[--sizes FILE\]
                       \[--limits FILE\] \[--folder DIR\] \[--params LIST\] \[--wiring FILE|none\] \[--seed N\]
       wavefront-sizer \[--kit ihp-sg13g2\] noise --signoff \[--sizes FILE\] \[--limits FILE\]
       (noise-sources and noise write the netlist from the sizes file into the folder when no --netlist is given,
        and refuse a --netlist or signoff netlist whose devices differ from the sizes file)
       wavefront-sizer \[--kit ihp-sg13g2\] size \[--limits FILE\] \[--wiring FILE\] \[--calibration FILE\]
                       \[--out FILE\] \[--wiring-out FILE\] \[--folder DIR\] \[--samples N\]
       wavefront-sizer \[--kit ihp-sg13g2\] size --search-only FILE \[--limits FILE\] \[--wiring FILE\] \[--out FILE\]
       wavefront-sizer \[--kit ihp-sg13g2\] calibrate \[--limits FILE\] \[--wiring FILE\] \[--seed FILE\] \[--out FILE\]
                       \[--folder DIR\] \[--samples N\]
       wavefront-sizer \[--kit ihp-sg13g2\] seed \[--sizes FILE\] \[--wiring FILE\] \[--limits FILE\] \[--out FILE\]
                       \[--folder DIR\] \[--samples N\]"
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
        wiring {
            set values [dict merge {--sizes comparator/sizes.tcl --out comparator/wiring.tcl --against ""} \
                            [options $argv {--netlist --sizes --out --against}]]
            if {![dict exists $values --netlist]} {
                error "wiring needs --netlist"
            }
            wiring $values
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
                                    --samples 40 --folder build/sizer/ratios --wiring comparator/wiring.tcl
                                    --fit ""} \
                            [options $argv {--sizes --limits --samples --folder --wiring --fit}]]
            set wiringPath [dict get $values --wiring]
            if {$wiringPath eq "none"} {
                set wiringPath ""
            }
            set result [wavefront::ratios::run [dict get $values --sizes] [dict get $values --limits] \
                            [dict get $values --folder] [dict get $values --samples] $wiringPath [dict get $values --fit]]
            puts "ratios: [dict get $values --sizes] against [dict get $values --limits],\
                [dict get $values --samples] offset samples a point"
            puts [join [wavefront::ratios::report $result] \n]
            set fitPath [wavefront::ratios::writeFit [file join [dict get $values --folder] fit.tcl] \
                             [dict get $result fits] [dict get $values --sizes] $wiringPath]
            puts "ratios: wrote $fitPath"
            lassign [wavefront::ratios::exitStatus [dict get $result rows] [dict get $result failures]] status reasons
            foreach reason $reasons {
                puts "exit: $reason"
            }
            return $status
        }
        noise-sources {
            set values [dict merge {--sizes comparator/sizes.tcl
                                    --limits signoff/comparator.limits.toml --folder build/noise} \
                            [options $argv {--netlist --sizes --limits --folder}]]
            noiseSources $values
        }
        noise {
            if {[lindex $argv 0] eq "--signoff"} {
                set values [dict merge {--sizes comparator/sizes.tcl --limits signoff/comparator.limits.toml} \
                                [options [lrange $argv 1 end] {--sizes --limits}]]
                return [noiseSignoff $values]
            }
            set values [dict merge {--corner tt --temp 27
                                    --sizes comparator/sizes.tcl --limits signoff/comparator.limits.toml
                                    --folder build/noise/point --params {} --wiring none --seed 1} \
                            [options $argv {--netlist --corner --temp --sizes --limits --folder --params --wiring --seed}]]
            return [noisePoint $values]
        }
        size {
            set values [dict merge {--limits signoff/comparator.limits.toml --wiring comparator/wiring.tcl
                                    --calibration comparator/calibration.tcl --out build/comparator/sizes.tcl
                                    --folder build/sizer/size --samples 40} \
                            [options $argv {--limits --wiring --calibration --out --wiring-out --folder --samples
                                            --search-only}]]
            if {[dict exists $values --search-only]} {
                return [searchOnly $values]
            }
            set chosen [dict create limits [dict get $values --limits] wiring [dict get $values --wiring] \
                calibration [dict get $values --calibration] folder [dict get $values --folder] \
                out [dict get $values --out] samples [dict get $values --samples] command "sizer/wavefront-sizer size"]
            if {[dict exists $values --wiring-out]} {
                dict set chosen wiring_out [dict get $values --wiring-out]
            }
            return [wavefront::procedure::size $chosen]
        }
        calibrate {
            set values [dict merge {--limits signoff/comparator.limits.toml --wiring comparator/wiring.tcl
                                    --seed comparator/seed.tcl --out comparator/calibration.tcl
                                    --folder build/sizer/calibrate --samples 40} \
                            [options $argv {--limits --wiring --seed --out --folder --samples}]]
            return [wavefront::procedure::calibrateRounds [dict create limits [dict get $values --limits] \
                wiring [dict get $values --wiring] seed [dict get $values --seed] out [dict get $values --out] \
                folder [dict get $values --folder] samples [dict get $values --samples] \
                command "sizer/wavefront-sizer calibrate"]]
        }
        seed {
            set values [dict merge {--sizes comparator/first_cut.tcl --wiring comparator/first_cut_wiring.tcl
                                    --limits signoff/comparator.limits.toml --out comparator/seed.tcl
                                    --folder build/sizer/seed --samples 40} \
                            [options $argv {--sizes --wiring --limits --out --folder --samples}]]
            return [seed $values]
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

# ---- wiring -----------------------------------------------------------------
proc wavefront::cli::wiring {values} {
    set against [dict get $values --against]
    set old ""
    if {$against ne ""} {
        set old [wavefront::wiring::read $against]
    }
    set outPath [dict get $values --out]
    wavefront::wiring::write [dict get $values --netlist] [dict get $values --sizes] $outPath
    set new [wavefront::wiring::read $outPath]

    puts "wiring: [dict get $values --netlist], capacitance of each node to every other net"
    puts [format "%-6s %9s %9s" node total_fF table_fF]
    foreach node $wavefront::wiring::nodes {
        set shown -
        if {$old ne ""} {
            set shown [format %.3f [expr {[wavefront::wiring::total $old $node] * 1e15}]]
        }
        puts [format "%-6s %9.3f %9s" $node [expr {[wavefront::wiring::total $new $node] * 1e15}] $shown]
    }
    if {$old ne ""} {
        set moves [wavefront::wiring::moved $old $new]
        if {[llength $moves]} {
            puts "wiring: moved from $against past the larger of 20 % and 0.5 fF: [join $moves {, }]"
        } else {
            puts "wiring: no node moved from $against past the larger of 20 % and 0.5 fF"
        }
    }
    puts "wiring: wrote $outPath"
}

# ---- noise ------------------------------------------------------------------
proc wavefront::cli::noiseSetup {values points} {
    set limits [wavefront::limits::read [dict get $values --limits]]
    set conditions [wavefront::ratios::conditions $limits]
    lassign [wavefront::sizes::read [dict get $values --sizes]] order sizes
    set devices [wavefront::devices::extract $sizes $points $conditions]
    return [list $conditions $sizes $devices]
}

proc wavefront::cli::noiseSources {values} {
    set folder [dict get $values --folder]
    file delete -force $folder
    set netlist [noiseNetlist $values noise-sources]
    set limits [wavefront::limits::read [dict get $values --limits]]
    set points [wavefront::ratios::points $limits]
    lassign [noiseSetup $values $points] conditions sizes devices
    set command "sizer/wavefront-sizer noise-sources --netlist $netlist"

    puts "noise-sources: $netlist, densities from 100 MHz to 10 GHz"
    puts [wavefront::noise::sourceHeading]
    foreach point $points {
        lassign $point corner temperature
        set name ${corner}_$temperature
        set roles [dict get $devices $name]
        set header [wavefront::noise::header $corner $temperature $conditions]
        set vdd [dict get $conditions vdd]
        set measured [wavefront::noise::measure [file join $folder $name static] $header $netlist \
                          [expr {$vdd - [dict get $roles tail vth]}] [dict get $roles latchn vth]]
        set prediction [wavefront::ratios::predict $sizes $roles $conditions]
        set sized [wavefront::noise::size $measured [dict get $prediction delay integration] \
                       [dict get $prediction gain] [dict get $roles precharge vth] $vdd]
        set handle [open [file join $folder $name noise_sources.inc] w]
        puts -nonewline $handle [wavefront::noise::include [dict get $sized parameters] $command]
        close $handle
        puts [wavefront::noise::sourceLine $name $measured $sized]
    }
    puts "noise-sources: wrote $folder/<point>/noise_sources.inc"
}

# The netlist that noise and noise-sources simulate. Without --netlist it is
# written from --sizes into the folder, so the sources are always sized for
# the devices simulated. A given netlist must hold the devices of --sizes.
proc wavefront::cli::noiseNetlist {values command} {
    set sizesPath [dict get $values --sizes]
    if {![dict exists $values --netlist]} {
        set netlist [file join [dict get $values --folder] comparator.spice]
        wavefront::netlist::write $sizesPath $netlist
        puts "$command: simulating $netlist, written from $sizesPath"
        return $netlist
    }
    set netlist [dict get $values --netlist]
    if {![file readable $netlist]} {
        error "$command: cannot read $netlist"
    }
    wavefront::netlist::match $sizesPath $netlist
    return $netlist
}

proc wavefront::cli::noiseReport {result} {
    puts [join [wavefront::noise::reportLines $result] \n]
}

proc wavefront::cli::noisePoint {values} {
    set extra [dict get $values --params]
    if {[catch {dict size $extra}]} {
        error "noise: --params '$extra' is not a list of names and values"
    }
    set folder [dict get $values --folder]
    file delete -force $folder
    set netlist [noiseNetlist $values noise]
    set corner [dict get $values --corner]
    set temperature [dict get $values --temp]
    lassign [noiseSetup $values [list [list $corner $temperature]]] conditions sizes devices
    set seed [dict get $values --seed]
    set header [wavefront::noise::header $corner $temperature $conditions $seed]
    set command "sizer/wavefront-sizer noise --netlist $netlist --corner $corner --temp $temperature --seed $seed"
    set wiring ""
    if {[dict get $values --wiring] ne "none"} {
        lassign [wavefront::wiring::attach [dict get $values --wiring] $sizes $netlist \
                     [file join $folder comparator_wired.spice]] wiring netlist
        append command " --wiring [dict get $values --wiring]"
    }
    set result [wavefront::noise::point benches/comparator/noise.sp $folder $header $netlist $sizes \
        [dict get $devices ${corner}_$temperature] $conditions $command $extra $wiring]
    noiseReport $result
    return 0
}

# Under signoff the command runs once a point, with the corner in the
# environment and the models and netlist in the files that signoff names.
proc wavefront::cli::noiseSignoff {values} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_VCM} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "noise: $name is not set, so this is no signoff run"
        }
    }
    set corner $::env(SIGNOFF_PROCESS)
    set temperature $::env(SIGNOFF_TEMP)
    set netlist $::env(SIGNOFF_NETLIST)
    if {![file readable $::env(SIGNOFF_HEADER)] || ![file readable $netlist]} {
        error "noise: cannot read the header or netlist that signoff names"
    }
    wavefront::netlist::match [dict get $values --sizes] $netlist
    lassign [noiseSetup $values [list [list $corner $temperature]]] conditions sizes devices
    if {$::env(SIGNOFF_VDD) != [dict get $conditions vdd] || $::env(SIGNOFF_VCM) != [dict get $conditions vcm]} {
        error "noise: signoff's vdd or vcm differs from the limits"
    }
    set header ".include [file normalize $::env(SIGNOFF_HEADER)]"
    set result [wavefront::noise::point benches/comparator/noise.sp [file join $::env(SIGNOFF_DIR) noise] \
        $header $netlist $sizes [dict get $devices ${corner}_$temperature] $conditions \
        "sizer/wavefront-sizer noise --signoff, $corner $temperature degC"]
    noiseReport $result
    return 0
}

# ---- sizing -------------------------------------------------------------------
proc wavefront::cli::searchOnly {values} {
    lassign [wavefront::procedure::searchOnly [dict get $values --limits] [dict get $values --wiring] \
                 [dict get $values --search-only]] choice context runs
    puts "size: search alone for [dict get $values --limits], calibration [dict get $values --search-only],\
        wiring [dict get $values --wiring], $runs device runs"
    puts "size: points [join [lmap {key value} [dict get $context points] {string cat $key " " $value}] {, }]"
    foreach line [wavefront::search::report $context $choice] {
        puts "  $line"
    }
    set path [wavefront::procedure::writeFile [dict get $values --out] \
        [wavefront::procedure::sizesText [dict get $choice design] "sizer/wavefront-sizer size --search-only" \
             [dict get $values --limits]]]
    puts "size: wrote $path"
    return 0
}

# The calibration of a simulated design with every factor at 1, the seed of
# the first pass.
proc wavefront::cli::seed {values} {
    set sizesPath [dict get $values --sizes]
    lassign [wavefront::sizes::read $sizesPath] order sizes
    set result [wavefront::procedure::simulate $sizesPath [dict get $values --limits] [dict get $values --folder] \
                    [dict get $values --samples] [dict get $values --wiring]]
    if {$result eq ""} {
        return 1
    }
    set calibration [dict create factors [dict create] fit [dict get $result fits] latch [dict create]]
    foreach model $wavefront::procedure::models {
        dict set calibration factors $model 1.0
    }
    dict for {point figures} [dict get $result latch] {
        dict set calibration latch $point [dict merge $figures [dict create m [dict get $sizes M17 units] \
            n13 [dict get $sizes M13 units] l13 [dict get $sizes M13 l]]]
    }
    set path [wavefront::procedure::writeFile [dict get $values --out] [wavefront::procedure::calibrationText \
        $calibration "seed.tcl - weights and latch figures of the first cut, the seed of the first pass" \
        "Generated by 'sizer/wavefront-sizer seed' from $sizesPath with the wiring of [dict get $values --wiring]."]]
    puts "seed: wrote $path"
    return 0
}
