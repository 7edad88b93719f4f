# ============================================================================
# noise.test - static noise cases, source sizes and the noise testbench
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

proc near {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance * abs($want)} {
            return 0
        }
    }
    return 1
}
proc nearTenth {expected actual} {near 0.001 $expected $actual}
customMatch near nearTenth

# ---- source sizes, hand calculation ------------------------------------------
# T_int 50 ps gives T_s = 20 ps, and the window correction 1 - 20 / 150.
#   input source   sqrt(2e-17 / 4e-11 / 0.866667)          = 0.75955 mV
#   output source  sqrt(1e-23 / 4e-11 / 0.866667)          = 0.53709 uA
#   reset charge   16 fF * sqrt(1e-6 / 2)                  = 11.3137 aC
#   first stage    sqrt(4e-17 / 1e-10)                     = 0.63246 mV
#   latch          sqrt(5e-17 / 1e-10) / 2                 = 0.35355 mV
#   reset          sqrt(1e-6) / 2                          = 0.50000 mV
#   total          sqrt(0.4 + 0.125 + 0.25) mV             = 0.88034 mV
#   level step     0.7 * total                             = 0.61624 mV
#   step time      5 + 50 * 0.8 / 1.2 + 5 ps, to 0.1 ps    = 43.3 ps
set measured {input_density 4e-17 output_density 2e-23 latch_referred 5e-17
              reset_variance 1e-6 reset_capacitance 1.6e-14}

test noise-size-sources {source sizes against a hand calculation} -body {
    set parameters [dict get [wavefront::noise::size $measured 50e-12 2.0 0.4 1.2] parameters]
    list [expr {[dict get $parameters ts_noise] * 1e12}] [expr {[dict get $parameters sigma_in] * 1e3}] \
         [expr {[dict get $parameters sigma_out] * 1e6}] [expr {[dict get $parameters charge_step] * 1e18}] \
         [expr {[dict get $parameters tstep_at] * 1e12}] [expr {[dict get $parameters level_step] * 1e3}]
} -match near -result {20.0 0.75955 0.53709 11.3137 43.3 0.61624}

test noise-size-predicted {predicted terms against a hand calculation} -body {
    set predicted [dict get [wavefront::noise::size $measured 50e-12 2.0 0.4 1.2] predicted]
    lmap term {first latch reset total} {expr {[dict get $predicted $term] * 1e3}}
} -match near -result {0.63246 0.35355 0.50000 0.88034}

test noise-size-gain {twice the gain halves the latch and reset terms} -body {
    set predicted [dict get [wavefront::noise::size $measured 50e-12 4.0 0.4 1.2] predicted]
    lmap term {first latch reset} {expr {[dict get $predicted $term] * 1e3}}
} -match near -result {0.63246 0.17678 0.25000}

test noise-size-bad-gain {a zero gain fails} -body {
    wavefront::noise::size $measured 50e-12 0 0.4 1.2
} -returnCodes error -result {noise: gain '0' is not a positive number}

test noise-size-short-sample {an integration below 2.5 ps fails} -body {
    wavefront::noise::size $measured 2e-12 2.0 0.4 1.2
} -returnCodes error -match glob -result {noise: sample interval * is below 1 ps}

# ---- sample grid ---------------------------------------------------------------------
proc clearance {sample delay} {
    set events {5e-12 55e-12 1005e-12 1055e-12 43.3e-12 44.3e-12 46.3e-12 47.3e-12}
    set least 1.0
    foreach event $events {
        set phase [expr {fmod($event - $delay + 100 * $sample, $sample)}]
        set least [expr {min($least, $phase, $sample - $phase)}]
    }
    return $least
}

test noise-grid-clear {every clock edge and step end lies 1 ps or more off the grid} -body {
    set delay [wavefront::noise::offGrid 10e-12 43.3e-12]
    list [expr {[clearance 10e-12 $delay] > 0.999e-12}] [expr {$delay >= 3e-12 && $delay < 13e-12}]
} -result {1 1}

test noise-grid-other {an 11.3 ps grid is cleared too} -body {
    set delay [wavefront::noise::offGrid 11.3e-12 41.9e-12]
    set events {5e-12 55e-12 1005e-12 1055e-12 41.9e-12 42.9e-12 44.9e-12 45.9e-12}
    set least 1.0
    foreach event $events {
        set phase [expr {fmod($event - $delay + 100 * 11.3e-12, 11.3e-12)}]
        set least [expr {min($least, $phase, 11.3e-12 - $phase)}]
    }
    expr {$least > 0.999e-12}
} -result 1

# ss and 85 degC: a 16.2 ps grid from 8 ps put a sample on the end of the
# step's rising edge at 56.6 ps.
test noise-grid-step-edge {the end of the step's rising edge stays off the grid} -body {
    set delay [wavefront::noise::offGrid 16.2e-12 55.6e-12]
    set phase [expr {fmod(56.6e-12 - $delay + 100 * 16.2e-12, 16.2e-12)}]
    list [expr {$delay != 8e-12}] [expr {min($phase, 16.2e-12 - $phase) > 0.999e-12}]
} -result {1 1}

test noise-grid-none {a 1.5 ps grid cannot be cleared} -body {
    wavefront::noise::offGrid 1.5e-12 43.3e-12
} -returnCodes error -match glob -result {noise: no sample delay keeps the clock edges off a 1.5 ps grid}

# ---- generated files -----------------------------------------------------------------
test noise-include-banner {the include names the command that wrote it} -body {
    set text [wavefront::noise::include {ts_noise 1e-11 sigma_in 1e-3} "sizer/wavefront-sizer noise-sources"]
    list [regexp {\n\* Generated by 'sizer/wavefront-sizer noise-sources'\.\n} $text] \
         [regexp {\n\.param ts_noise\s+= 1e-11\n\.param sigma_in\s+= 0\.001\n$} $text]
} -result {1 1}

test noise-deck-lines {the bench takes the point's header and the netlist under test} -body {
    set text [wavefront::noise::deck benches/comparator/noise.sp ".include /x/header.spice" \
                  comparator/comparator.spice {use_in 0}]
    list [regexp {\n\.include /x/header\.spice\n} $text] \
         [regexp "\n\\.include [file normalize comparator/comparator.spice]\n" $text] \
         [regexp {\n\.include noise_sources\.inc\n} $text] [regexp {\n\.param use_in=0\n\.end\n$} $text] \
         [regexp {cornerMOSlv} $text]
} -result {1 1 1 1 0}

test noise-deck-garbled-parameter {a parameter that is not a number fails} -body {
    wavefront::noise::deck benches/comparator/noise.sp ".include /x/header.spice" \
        comparator/comparator.spice {use_in on}
} -returnCodes error -result {bench: parameter use_in = 'on' is not a number}

test noise-deck-no-netlist-line {a bench that loads no netlist fails} -body {
    set copy [editedCopy benches/comparator/noise.sp $scratch/noise/no_include.sp \
                  [list {.include ../../comparator/comparator.spice} {* no netlist}]]
    wavefront::noise::deck $copy ".include /x/header.spice" comparator/comparator.spice
} -returnCodes error -match glob -result {bench: * must load cornerMOSlv.lib and comparator.spice once each}

test noise-header-seed {the sizer's own header fixes the seed} -body {
    list [regexp {\n\.option seed=1\n} [wavefront::noise::header tt 27 {vdd 1.2 vcm 0.7}]] \
         [catch {wavefront::noise::header tt 27 {vdd 1.2 vcm 0.7} 0} message] $message
} -result {1 1 {noise: seed '0' is not a whole number above zero}}

test noise-header-corner {a corner that the kit has not fails} -body {
    wavefront::noise::header nokit 27 {vdd 1.2 vcm 0.7}
} -returnCodes error -result {noise: corner 'nokit' is not one of tt ss ff}

# ---- command line ---------------------------------------------------------------
test noise-cli-signoff-outside {noise --signoff outside a signoff run fails} -body {
    exec env -u SIGNOFF_DIR tclsh sizer/wavefront-sizer noise --signoff
} -returnCodes error -match glob -result {wavefront-sizer: noise: SIGNOFF_DIR is not set, so this is no signoff run*}

test noise-cli-no-netlist {noise-sources on a missing netlist fails} -body {
    sizerCommand noise-sources --netlist $scratch/absent.spice --folder $scratch/noise_cli_absent
} -match glob -result [list 1 "wavefront-sizer: noise-sources: cannot read *absent.spice\n*"]

test noise-cli-garbled-params {noise with an odd parameter list fails} -body {
    sizerCommand noise --params {use_in} --folder $scratch/noise_cli_params
} -match glob -result [list 1 "wavefront-sizer: noise: --params 'use_in' is not a list of names and values\n*"]

# Without --netlist the netlist is written from the sizes file and named.
test noise-cli-sources {noise-sources sizes every point and writes its include} -body {
    lassign [sizerCommand noise-sources --folder $scratch/noise_cli_sources] status output
    set rows [regexp -all -line {^(tt|ss|ff)_-?\d+(\s+[-+0-9.e]+){10}$} $output]
    set include [readFile $scratch/noise_cli_sources/ss_85/noise_sources.inc]
    list $status $rows \
        [regexp -line {^noise-sources: simulating \S+/noise_cli_sources/comparator.spice, written from comparator/sizes.tcl$} $output] \
        [regexp {Generated by 'sizer/wavefront-sizer noise-sources --netlist \S+/noise_cli_sources/comparator.spice'} $include] \
        [string equal [readFile $scratch/noise_cli_sources/comparator.spice] [readFile comparator/comparator.spice]]
} -result {0 9 1 1 1}

test noise-cli-other-sizes {noise refuses a sizes file whose devices the netlist does not hold} -body {
    sizerCommand noise --netlist comparator/comparator.spice --sizes comparator/first_cut.tcl \
        --folder $scratch/noise_cli_other
} -match glob -result [list 1 "wavefront-sizer: netlist: comparator/comparator.spice does not hold the devices of comparator/first_cut.tcl (*"]

# Under sign-off the header is only checked for being readable before the
# device match, so any readable file stands in for it.
test noise-cli-signoff-other-sizes {under sign-off a netlist with other devices than the sizes file is refused} -body {
    exec env SIGNOFF_DIR=$scratch/noise_cli_signoff SIGNOFF_HEADER=comparator/sizes.tcl \
        SIGNOFF_NETLIST=comparator/comparator.spice SIGNOFF_PROCESS=tt SIGNOFF_TEMP=27 \
        SIGNOFF_VDD=1.2 SIGNOFF_VCM=0.7 \
        tclsh sizer/wavefront-sizer noise --signoff --sizes comparator/first_cut.tcl
} -returnCodes error -match glob -result {wavefront-sizer: netlist: comparator/comparator.spice does not hold the devices of comparator/first_cut.tcl (*}

test noise-cli-sources-other-sizes {noise-sources refuses the same pair} -body {
    sizerCommand noise-sources --netlist comparator/comparator.spice --sizes comparator/first_cut.tcl \
        --folder $scratch/noise_cli_sources_other
} -match glob -result [list 1 "wavefront-sizer: netlist: comparator/comparator.spice does not hold the devices of comparator/first_cut.tcl (*"]

# ---- estimate of the sizing equations -------------------------------------------------
# gamma = sid / (4 k T g_m), so 2 k T gamma = sid / (2 g_m) = 2e-21 exactly.
#   first  sqrt(2e-21 * 0.45 V / (20 fF * 0.4 V))     = 0.33541 mV
#   reset  sqrt(2 k T / 20 fF) / 2, at 300.15 K       = 0.32187 mV
#   total                                             = 0.46487 mV
test noise-estimate-hand {the sizing estimate against a hand calculation} -body {
    set roles {input {sid 4e-24 gm 1e-3 vth 0.25} tail {vth 0.4}}
    set estimate [wavefront::noise::estimate $roles 20e-15 2.0 0.7 300.15]
    lmap term {first reset sigma} {expr {[dict get $estimate $term] * 1e3}}
} -match near -result {0.33541 0.32187 0.46487}

# ---- static cases and the testbench on the comparator -----------------------------
# One point, tt and 27 degC, on the committed netlist. The testbench runs with
# only the reset steps and with only the output sources, both at once.
set limits [wavefront::limits::read signoff/comparator.limits.toml]
set conditions [wavefront::ratios::conditions $limits]
lassign [wavefront::sizes::read comparator/sizes.tcl] order sizes
set roles [dict get [wavefront::devices::extract $sizes {{tt 27}} $conditions] tt_27]
set header [wavefront::noise::header tt 27 $conditions]
set folder $scratch/noise_point
file delete -force $folder

set runs {}
foreach {name extra} {reset {use_in 0 use_out 0 use_reset 1} outputs {use_in 0 use_out 1 use_reset 0}} {
    dict set runs $name [wavefront::noise::prepare benches/comparator/noise.sp $folder/$name $header \
                             comparator/comparator.spice $sizes $roles $conditions noise.test $extra]
}
set phases [wavefront::bench::run benches/comparator/phases.sp $folder/phases tt 27 \
    [list vdd 1.2 vcm 0.7 vdiff 0.01 fclk 5e8 vswing [dict get $roles tail vth] vlatch [dict get $roles latchn vth]] \
    comparator/comparator.spice]
set gain [dict get $phases trip_gain]
set results [wavefront::ngspice::many [lmap name {reset outputs} {dict get $runs $name job}]]
set outcome [dict create]
foreach name {reset outputs} result $results {
    if {[lindex $result 0] eq "ok"} {
        dict set outcome $name figures [lindex $result 1]
        if {[catch {wavefront::noise::finish [dict get $runs $name]} fit]} {
            dict set outcome $name failure $fit
        } else {
            dict set outcome $name fit [dict get $fit fit]
        }
    } else {
        dict set outcome $name failure [lindex $result 1]
    }
}

proc within {percent expected actual} {
    expr {abs($actual - $expected) <= 0.01 * $percent * abs($expected)}
}

proc fitted {name} {
    global outcome
    if {[dict exists $outcome $name failure]} {
        error [dict get $outcome $name failure]
    }
    return [dict get $outcome $name fit sigma]
}

test noise-static-positive {the static cases give positive densities} -body {
    set measured [dict get $runs reset measured]
    lmap key {input_density output_density latch_referred reset_variance reset_capacitance} {
        expr {[dict get $measured $key] > 0}
    }
} -result {1 1 1 1 1}

# The drawn charges of the steps, over 448 decisions, against the CLK-low
# .noise. The two nodes draw apart, so XP minus XN has the variance of the
# drawn difference times (charge / C_X)^2.
test noise-reset-steps-charge {the drawn reset charges give the CLK-low .noise variance within 10 %} -body {
    set measured [dict get $runs reset measured]
    set parameters [dict get $runs reset sized parameters]
    set draws [dict get $outcome reset figures draw_variance]
    set injected [expr {$draws * ([dict get $parameters charge_step] / [dict get $measured reset_capacitance])**2}]
    set expected [dict get $measured reset_variance]
    list [within 10 $expected $injected] [format %.3g $injected] [format %.3g $expected]
} -match glob -result {1 *}

# The split of XP and XN read 1 ps after each reset step ends, pooled within
# the levels, against the CLK-low .noise.
test noise-reset-steps-variance {the reset steps alone give the CLK-low .noise variance within 10 %} -body {
    set injected [dict get $outcome reset figures step_variance]
    set expected [dict get $runs reset measured reset_variance]
    list [within 10 $expected $injected] [format %.3g $injected] [format %.3g $expected]
} -match glob -result {1 *}

# sqrt(2 k T / C_X) over the first-stage gain at the trip point, measured
# by the phases testbench.
test noise-reset-steps-sigma {the reset steps alone give sqrt(2 k T / C_X) over the gain within 25 %} -body {
    set capacitance [dict get $runs reset measured reset_capacitance]
    set expected [expr {sqrt(2.0 * 1.380649e-23 * 300.15 / $capacitance) / $gain * 1e3}]
    set sigma [fitted reset]
    list [within 25 $expected $sigma] [format %.3f $sigma] [format %.3f $expected]
} -match glob -result {1 *}

# The latch's density referred to XP, over the integration window and the
# first-stage gain at the trip point.
test noise-latch-sigma {the output sources alone give the latch prediction within 25 %} -body {
    set measured [dict get $runs outputs measured]
    set window [dict get $runs outputs integration]
    set expected [expr {sqrt([dict get $measured latch_referred] / (2.0 * $window)) / $gain * 1e3}]
    set sigma [fitted outputs]
    list [within 25 $expected $sigma] [format %.3f $sigma] [format %.3f $expected]
} -match glob -result {1 *}

# ---- reset-state nodesets -------------------------------------------------------
# The nodes are looked up in the schematic and in the extracted netlist of the
# layout drawn by make test-setup.
requireExtraction

proc nodesetNames {bench} {
    set text [string map [list "\n+" " "] [readFile $bench]]
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.nodeset\s} $line]} {
            foreach {whole name} [regexp -all -inline -nocase {v\(([^)]+)\)} $line] {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

proc subcktNodes {netlist} {
    set nodes {}
    set inside 0
    foreach line [split [string tolower [readFile $netlist]] \n] {
        if {[regexp {^\.subckt\s+comparator\s} $line]} {
            set inside 1
        } elseif {[regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && ![regexp {^\s*\*} $line]} {
            lappend nodes {*}[lrange [regexp -all -inline {\S+} $line] 1 end]
        }
    }
    return [lsort -unique $nodes]
}

proc missingNodes {bench} {
    set missing {}
    foreach netlist {comparator/comparator.spice build/extracted/comparator.spice} {
        set nodes [subcktNodes $netlist]
        foreach name [nodesetNames $bench] {
            if {[regexp {^xdut\.(.+)$} $name -> node] && $node ni $nodes} {
                lappend missing [list $netlist $node]
            }
        }
    }
    return $missing
}

test noise-nodeset-nodes {the reset-state nodesets name nodes of the schematic and the extracted netlist} -body {
    list [nodesetNames benches/comparator/noise.sp] [missingNodes benches/comparator/noise.sp]
} -result {{xdut.xp xdut.xn xdut.tp xdut.tn outp outn} {}}

test noise-nodeset-missing-node {a nodeset on DP is missing from both netlists} -body {
    set copy [editedCopy benches/comparator/noise.sp $scratch/noise/nodeset_dp.sp \
                  [list "+ v(outp)=0 v(outn)=0" "+ v(outp)=0 v(outn)=0 v(xdut.dp)=0"]]
    missingNodes $copy
} -result {{comparator/comparator.spice dp} {build/extracted/comparator.spice dp}}

test noise-nodeset-unit-node {a nodeset on the drain of one input unit is missing from the extracted netlist} -body {
    set copy [editedCopy benches/comparator/noise.sp $scratch/noise/nodeset_dpa.sp \
                  [list "+ v(outp)=0 v(outn)=0" "+ v(outp)=0 v(outn)=0 v(xdut.dpa)=0"]]
    missingNodes $copy
} -result {{build/extracted/comparator.spice dpa}}

test noise-window-direct-op {every window of the point reaches its operating point without stepping} -body {
    set found {}
    foreach name {reset outputs} {
        if {![dict exists $outcome $name figures]} {
            error "the $name run failed: [dict get $outcome $name failure]"
        }
        lassign [dict get $runs $name job] run deckName
        set text [readFile [file join $run [file rootname $deckName].out]]
        lappend found [regexp -all -nocase -line {stepping} $text] \
            [expr {[dict get $outcome $name figures decisions] >= 448}]
    }
    return $found
} -result {0 1 0 1}

# ---- static figure check ----------------------------------------------------
# ngspice::all is swapped for a stand-in that returns these figures, so the
# check on the static figures is reached without a simulation.
set staticFigures {
    first       {density 4e-17 transconductance 2e-4}
    latch       {density 2e-23 referred 5e-17 transconductance 6e-4}
    reset       {variance 1e-6}
    capacitance {capacitance 0}
}

proc staticStandIn {jobs {workers ""}} {
    global staticFigures
    lmap job $jobs {
        list [dict get $staticFigures [file rootname [lindex $job 1]]] 0.0
    }
}

test noise-static-not-positive {a static case that gives no XP capacitance fails} -setup {
    rename ::wavefront::ngspice::all ::wavefront::ngspice::savedAll
    proc ::wavefront::ngspice::all {jobs {workers ""}} {staticStandIn $jobs $workers}
} -body {
    wavefront::noise::measure $scratch/noise_static [wavefront::noise::header tt 27 {vdd 1.2 vcm 0.7}] \
        comparator/comparator.spice 0.8 0.4
} -cleanup {
    rename ::wavefront::ngspice::all {}
    rename ::wavefront::ngspice::savedAll ::wavefront::ngspice::all
} -returnCodes error -result {noise: static case gave reset_capacitance = 0, not a positive figure}

cleanupTests
