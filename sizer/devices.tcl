# ============================================================================
# devices.tcl - device parameters from single-device ngspice runs
# ============================================================================

namespace eval wavefront::devices {
    # Node voltages of each role's unit device where the models use it. vdd
    # and vcm are deck parameters. XP sits at 0.8 V when M17 starts to
    # conduct, DP near 0.75 V while M5 carries the integration current, and
    # the latch is taken at its metastable point with TP at the supply.
    #       role       device  type  drain  gate  source  bulk
    variable roles {
        input      M1   nmos  0.75   vcm   0       0
        clocked    M5   nmos  1.0    vdd   0.75    0
        precharge  M7   pmos  1.0    vdd   vdd     vdd
        tail       M17  pmos  0.6    0.8   vdd     vdd
        latchp     M9   pmos  0.6    0.6   vdd     vdd
        latchn     M11  nmos  0.6    0.6   0       0
        reset      M13  nmos  0.6    0.8   0       0
    }
    variable quantities {ids vth vgt gm gds cgg cjd cjs lp_cgovd lp_cfrd lp_cox sid}

    # Drain-current grid of the roles that the rise of the outputs runs on,
    # one unit each, gate and drain magnitudes from 0 to vdd.
    variable curveRoles {tail latchp latchn reset}
    variable curveStep 0.05
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable sources [file dirname [file normalize [info script]]]
    variable runs 0
    variable cpu 0.0
}

# ---- role of each device ----------------------------------------------------
proc wavefront::devices::roleOf {device} {
    variable roles
    set partners {M2 M1 M6 M5 M8 M7 M18 M17 M10 M9 M12 M11 M14 M13}
    if {[dict exists $partners $device]} {
        set device [dict get $partners $device]
    }
    foreach {role name type drain gate source bulk} $roles {
        if {$name eq $device} {
            return $role
        }
    }
    error "devices: $device has no role"
}

# ---- deck -------------------------------------------------------------------
# One deck a point. Each role is its own unit device with its own sources, so
# the devices do not load one another.
proc wavefront::devices::deck {sizes corner temperature conditions} {
    variable roles
    variable quantities
    variable models
    set lines [list "device parameters at $corner, $temperature degC" \
                   ".lib cornerMOSlv.lib mos_$corner" \
                   ".temp $temperature" \
                   ".param vdd=[dict get $conditions vdd] vcm=[dict get $conditions vcm]" ""]
    set prints {}
    foreach {role name type drain gate source bulk} $roles {
        set entry [dict get $sizes $name]
        if {[dict get $entry type] ne $type} {
            error "devices: $name is [dict get $entry type], the $role role needs $type"
        }
        foreach terminal {drain gate source bulk} {
            lappend lines [format "V%s_%-7s %s_%s 0 {%s}" $role $terminal $role $terminal [set $terminal]]
        }
        lappend lines [format "X%s %s_drain %s_gate %s_source %s_bulk %s w=%gu l=%gu" \
                           $role $role $role $role $role [dict get $models $type] \
                           [dict get $entry w] [dict get $entry l]] ""
        foreach quantity $quantities {
            lappend prints "let ${role}_$quantity = @n.x$role.n[dict get $models $type]\[$quantity\]"
            lappend prints "print ${role}_$quantity"
        }
    }

    # ---- current grid
    variable curveRoles
    variable curveStep
    set vdd [dict get $conditions vdd]
    lappend lines "VCV   curve_vdd 0 {vdd}" "VCG   curve_g  0 0" "VCD   curve_d  0 0" \
        "ECGP  curve_gp 0 curve_vdd curve_g 1" "ECDP  curve_dp 0 curve_vdd curve_d 1"
    set deviceOf [dict create]
    foreach {role name type drain gate source bulk} $roles {
        dict set deviceOf $role $name
    }
    set vectors {}
    foreach role $curveRoles {
        set name [dict get $deviceOf $role]
        set type [dict get $sizes $name type]
        set size "w=[dict get $sizes $name w]u l=[dict get $sizes $name l]u"
        if {$type eq "nmos"} {
            lappend lines "VM_$role curve_d curve_$role 0" \
                "XC_$role curve_$role curve_g 0 0 [dict get $models $type] $size"
        } else {
            lappend lines "VM_$role curve_$role curve_dp 0" \
                "XC_$role curve_$role curve_gp curve_vdd curve_vdd [dict get $models $type] $size"
        }
        lappend vectors "i(VM_$role)"
    }
    lappend prints "dc VCD 0 $vdd $curveStep VCG 0 $vdd $curveStep" "wrdata curves.txt [join $vectors]"
    lappend lines .control op {*}$prints .endc .end
    return [join $lines \n]\n
}

# Reads the grid that the deck wrote. Each row holds the drain voltage and the
# current of every role, the drain sweep inner.
proc wavefront::devices::curves {path vdd} {
    variable curveRoles
    variable curveStep
    set count [expr {round($vdd / $curveStep) + 1}]
    if {abs(($count - 1) * $curveStep - $vdd) > 1e-9} {
        error "devices: vdd $vdd is not a whole number of $curveStep V steps"
    }
    if {![file readable $path]} {
        error "devices: no current grid at $path"
    }
    set handle [open $path]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $rows] != $count * $count} {
        error "devices: $path holds [llength $rows] rows, not [expr {$count * $count}]"
    }
    set grids [dict create]
    foreach role $curveRoles {
        dict set grids $role {}
    }
    set index 0
    foreach row $rows {
        set words [regexp -all -inline {\S+} $row]
        if {[llength $words] != 2 * [llength $curveRoles]} {
            error "devices: $path has a row of [llength $words] words: $row"
        }
        set drain [expr {($index % $count) * $curveStep}]
        foreach role $curveRoles {x value} $words {
            if {![string is double -strict $x] || ![string is double -strict $value]} {
                error "devices: $path has a figure that is not a number: $row"
            }
            if {abs($x - $drain) > 1e-6} {
                error "devices: $path row [expr {$index + 1}] is at $x V, not at a drain voltage of $drain V"
            }
            dict lappend grids $role [expr {abs($value)}]
        }
        incr index
    }
    return [list $curveStep $count $grids]
}

# ---- derived figures --------------------------------------------------------
# Currents and capacitances are for one unit. The current factor is
# 2 I_D / V_gt^2 of the unit, so a square law through this bias point gives
# its current back. Capacitances are per um of drawn width, and the oxide
# capacitance per um2 of drawn area. The gate figure is the intrinsic cgg of
# the bias point and holds no overlap.
proc wavefront::devices::derive {raw sizes} {
    variable roles
    set table [dict create]
    foreach {role name type drain gate source bulk} $roles {
        set width [dict get $sizes $name w]
        set length [dict get $sizes $name l]
        foreach quantity {ids vth vgt gm gds cgg cjd cjs lp_cgovd lp_cfrd lp_cox sid} {
            set key ${role}_$quantity
            if {![dict exists $raw $key]} {
                error "devices: no $key in the run"
            }
            set $quantity [expr {abs([dict get $raw $key])}]
        }
        if {$ids <= 0} {
            error "devices: $role carries no current"
        }
        set entry [dict create device $name type $type w $width l $length \
            vth $vth vgt [dict get $raw ${role}_vgt] ids $ids gm $gm gds $gds \
            gm_id [expr {$gm / $ids}] \
            gate_per_um [expr {$cgg / $width}] \
            oxide_per_um2 [expr {$lp_cox / ($width * $length)}] \
            overlap_per_um [expr {($lp_cgovd + $lp_cfrd) / $width}] \
            drain_junction_per_um [expr {$cjd / $width}] \
            source_junction_per_um [expr {$cjs / $width}] \
            sid $sid]
        set gateTurn [dict get $raw ${role}_vgt]
        if {$gateTurn > 0.05} {
            dict set entry beta [expr {2.0 * $ids / ($gateTurn * $gateTurn)}]
        } else {
            dict set entry beta ""
        }
        dict set table $role $entry
    }
    return $table
}

# ---- extraction over points -------------------------------------------------
# Returns a dict of point name (tt_27) to the role table of that point. The
# result is cached in build/sizer/devices under a key of the kit path, the
# sizer's sources, the unit sizes and the conditions. runs and cpu hold the
# count and CPU seconds of the last extraction, zero when it came from the
# cache.
proc wavefront::devices::extract {sizes points conditions {cacheRoot build/sizer/devices}} {
    variable runs
    variable cpu
    set runs 0
    set cpu 0.0
    set key [cacheKey $sizes $points $conditions]
    set cached [file join $cacheRoot $key.dict]
    if {[file readable $cached]} {
        set handle [open $cached]
        set text [read $handle]
        close $handle
        if {[catch {dict size $text}] || ![dict exists $text key] || [dict get $text key] ne $key} {
            error "devices: $cached is not a device table of this key"
        }
        return [dict get $text points]
    }

    # Each process runs in a folder of its own and renames its finished table
    # into place, so sizer commands started together do not share a deck.
    set jobs {}
    foreach point $points {
        lassign $point corner temperature
        set folder [wavefront::ngspice::folder [file join $cacheRoot $key.[pid] ${corner}_$temperature]]
        set handle [open [file join $folder devices.sp] w]
        puts -nonewline $handle [deck $sizes $corner $temperature $conditions]
        close $handle
        lappend jobs [list $folder devices.sp]
    }
    set results [wavefront::ngspice::all $jobs]

    set table [dict create]
    foreach point $points result $results job $jobs {
        lassign $point corner temperature
        set roles [derive [lindex $result 0] $sizes]
        lassign [curves [file join [lindex $job 0] curves.txt] [dict get $conditions vdd]] step count grids
        dict for {role grid} $grids {
            dict set roles $role curve [dict create step $step count $count current $grid]
        }
        dict set table ${corner}_$temperature $roles
        set cpu [expr {$cpu + [lindex $result 1]}]
    }
    set runs [llength $points]
    set handle [open $cached.[pid].tmp w]
    puts $handle [list key $key points $table]
    close $handle
    file rename -force $cached.[pid].tmp $cached
    return $table
}

proc wavefront::devices::cacheKey {sizes points conditions} {
    variable roles
    variable sources
    set text [list kit [file normalize [file join $::env(PDK_ROOT) ihp-sg13g2]] \
                  roles $roles points $points conditions $conditions]
    foreach {role name type drain gate source bulk} $roles {
        lappend text $name [dict get $sizes $name]
    }
    foreach file [lsort [glob -directory $sources *.tcl]] {
        set handle [open $file]
        lappend text [read $handle]
        close $handle
    }
    return [lindex [exec sha1sum << $text] 0]
}

# ---- printed table ----------------------------------------------------------
proc wavefront::devices::describe {table} {
    set lines [list [format "%-9s %-10s %-6s %8s %9s %8s %9s %8s %8s %8s" \
        point role device vth_mV beta_uA/V2 gm/id gds_uS cg_fF/um cov_fF/um cj_fF/um]]
    dict for {point roles} $table {
        dict for {role entry} $roles {
            set beta [dict get $entry beta]
            set betaText [expr {$beta eq "" ? "weak" : [format %.1f [expr {$beta * 1e6}]]}]
            lappend lines [format "%-9s %-10s %-6s %8.1f %9s %8.2f %9.3f %8.3f %8.3f %8.3f" \
                $point $role [dict get $entry device] [expr {[dict get $entry vth] * 1e3}] $betaText \
                [dict get $entry gm_id] [expr {[dict get $entry gds] * 1e6}] \
                [expr {[dict get $entry gate_per_um] * 1e15}] \
                [expr {[dict get $entry overlap_per_um] * 1e15}] \
                [expr {[dict get $entry drain_junction_per_um] * 1e15}]]
        }
    }
    return $lines
}
