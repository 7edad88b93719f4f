# ============================================================================
# wiring.tcl - extracted wiring capacitance of the internal nodes
# ============================================================================

namespace eval wavefront::wiring {
    variable nodes    {XP XN DP DN TP TN OUTP OUTN}
    variable ports    {INP INN CLK OUTP OUTN VDD VSS}
    variable nets     {XP XN DP DN TP TN OUTP OUTN INP INN CLK VDD VSS}

    # A node has moved past the larger of these from its table figure. DP and
    # DN carry almost no wiring, so a relative bound alone would fire on any
    # change there.
    variable relative 0.2
    variable absolute 0.5
    variable scales   {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# ---- files --------------------------------------------------------------------
proc wavefront::wiring::fileText {path} {
    if {![file readable $path]} {
        error "wiring: cannot read $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

# ---- numbers ------------------------------------------------------------------
proc wavefront::wiring::number {text} {
    variable scales
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])[a-z]*$} $text -> mantissa scale]} {
        error "not a number"
    }
    return [expr {$mantissa * [dict get $scales $scale]}]
}

# ---- extracted netlist ----------------------------------------------------------
# Returns the lines of the comparator subcircuit with continuations joined.
proc wavefront::wiring::netlistLines {path} {
    set text [fileText $path]

    set lines {}
    set numbers {}
    set inside 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+comparator\s} $line]} {
            set inside 1
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 2
            break
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "wiring: $path line $lineNumber: continuation with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        lappend numbers $lineNumber
    }
    if {$inside != 2} {
        error "wiring: $path holds no whole subcircuit comparator"
    }
    return [list $lines $numbers]
}

# Every piece of a net that resistance extraction splits keeps its net's
# name before a double underscore (xp__a_n757_2809t2 is a piece of xp).
proc wavefront::wiring::netOf {piece} {
    set index [string first __ $piece]
    if {$index > 0} {
        set piece [string range $piece 0 [expr {$index - 1}]]
    }
    return [string toupper $piece]
}

# DP and DN are the unlabelled diffusions between M1 and M5 (M2 and M6), so
# they are found as the nets that a device gated by INP (INN) shares with a
# device gated by CLK.
proc wavefront::wiring::stackNets {devices} {
    set found [dict create]
    foreach {node input} {DP INP DN INN} {
        set inputNets {}
        set clockNets {}
        foreach device $devices {
            lassign $device drain gate source
            if {$gate eq $input} {
                lappend inputNets $drain $source
            } elseif {$gate eq "CLK"} {
                lappend clockNets $drain $source
            }
        }
        foreach net [lsort -unique $inputNets] {
            if {$net ni {VSS VDD} && $net in $clockNets} {
                dict set found $net $node
            }
        }
    }
    return $found
}

# Sums the capacitors of the extracted netlist from each internal node to
# every other net, in F. Capacitors inside one net are left out.
proc wavefront::wiring::extract {path} {
    variable nodes
    variable nets
    lassign [netlistLines $path] lines numbers

    set devices {}
    set capacitors {}
    foreach line $lines lineNumber $numbers {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string toupper [string index $line 0]] {
            X {
                if {[llength $words] < 6} {
                    error "wiring: $path line $lineNumber: garbled device '$line'"
                }
                lappend devices [lmap piece [lrange $words 1 3] {netOf $piece}]
            }
            C {
                if {[llength $words] != 4 || [catch {number [lindex $words 3]} value] || $value < 0} {
                    error "wiring: $path line $lineNumber: garbled capacitor '$line'"
                }
                lappend capacitors [list [netOf [lindex $words 1]] [netOf [lindex $words 2]] $value]
            }
        }
    }

    set stacks [stackNets $devices]
    set named [dict create]
    foreach net $nets {
        dict set named $net $net
    }
    set table [dict create]
    set seen [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        set ends {}
        foreach net [list $first $second] {
            if {[dict exists $stacks $net]} {
                lappend ends [dict get $stacks $net]
            } elseif {[dict exists $named $net]} {
                lappend ends $net
            } else {
                error "wiring: $path: capacitor on net $net, which is no port or internal node"
            }
        }
        lassign $ends first second
        dict set seen $first 1
        dict set seen $second 1
        if {$first eq $second} {
            continue
        }
        foreach {node net} [list $first $second $second $first] {
            if {$node in $nodes} {
                dict set table $node $net [expr {[dictValue $table $node $net] + $value}]
            }
        }
    }
    foreach node $nodes {
        if {![dict exists $seen $node]} {
            error "wiring: $path has no capacitor on node $node"
        }
        if {![dict exists $table $node]} {
            dict set table $node {}
        }
    }
    return $table
}

proc wavefront::wiring::dictValue {table args} {
    if {[dict exists $table {*}$args]} {
        return [dict get $table {*}$args]
    }
    return 0.0
}

# ---- table file ---------------------------------------------------------------
# Figures are written in fF to three decimals, so a rebuilt table compares
# equal as text.
proc wavefront::wiring::tableText {table sizes order source} {
    variable nodes
    variable nets
    set lines [list "# [string repeat = 76]" \
        "# wiring.tcl - extracted wiring capacitance of the comparator nodes" \
        "# [string repeat = 76]" \
        "# Generated by 'sizer/wavefront-sizer wiring' from $source." "" \
        "# ---- sizes extracted [string repeat - 56]" \
        [format "#%-7s %-5s %-5s %-6s %-6s %s" "" name type w l units]]
    foreach name $order {
        set entry [dict get $sizes $name]
        lappend lines [format "%-8s %-5s %-5s %-6.2f %-6.2f %d" sizes $name [dict get $entry type] \
            [dict get $entry w] [dict get $entry l] [dict get $entry units]]
    }
    lappend lines "" "# ---- capacitance to each net, fF [string repeat - 44]" \
        [format "#%-7s %-5s %-5s %s" "" node net fF]
    foreach node $nodes {
        foreach net $nets {
            if {[dict exists $table $node $net]} {
                lappend lines [format "%-8s %-5s %-5s %.3f" wire $node $net \
                    [expr {[dict get $table $node $net] * 1e15}]]
            }
        }
    }
    return [join $lines \n]\n
}

proc wavefront::wiring::write {netlistPath sizesPath outPath} {
    set table [extract $netlistPath]
    lassign [wavefront::sizes::read $sizesPath] order sizes
    file mkdir [file dirname $outPath]
    set handle [open $outPath w]
    puts -nonewline $handle [tableText $table $sizes $order $netlistPath]
    close $handle
    return $table
}

# Reads a table file. Returns a dict with the sizes it records and the
# capacitance of each node to each net, in F.
proc wavefront::wiring::read {path} {
    variable nodes
    variable nets
    set text [fileText $path]

    set sizes [dict create]
    set table [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            sizes {
                lassign $words -> name type width length units
                if {[llength $words] != 6 || ![string is double -strict $width] || ![string is double -strict $length]
                        || ![string is integer -strict $units]} {
                    error "wiring: $path line $lineNumber: garbled sizes line"
                }
                dict set sizes $name [dict create type $type w $width l $length units $units]
            }
            wire {
                lassign $words -> node net value
                if {[llength $words] != 4 || ![string is double -strict $value] || $value < 0} {
                    error "wiring: $path line $lineNumber: garbled wire line"
                }
                if {$node ni $nodes || $net ni $nets || $node eq $net} {
                    error "wiring: $path line $lineNumber: no wire from $node to $net"
                }
                if {[dict exists $table $node $net]} {
                    error "wiring: $path line $lineNumber: $node to $net is given twice"
                }
                dict set table $node $net [expr {$value * 1e-15}]
            }
            default {
                error "wiring: $path line $lineNumber: unknown line '[lindex $words 0]'"
            }
        }
    }
    foreach node $nodes {
        if {![dict exists $table $node]} {
            error "wiring: $path gives no wire on node $node"
        }
    }
    return [dict create sizes $sizes wires $table]
}

# ---- figures --------------------------------------------------------------------
proc wavefront::wiring::total {wiring node} {
    set sum 0.0
    if {[dict exists $wiring wires $node]} {
        dict for {net value} [dict get $wiring wires $node] {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

# Whether the recorded sizes are those of a sizes dict, device by device.
proc wavefront::wiring::sameSizes {wiring sizes} {
    set recorded [dict get $wiring sizes]
    if {[lsort [dict keys $recorded]] ne [lsort [dict keys $sizes]]} {
        return 0
    }
    dict for {name entry} $sizes {
        foreach key {type w l units} {
            set old [dict get $recorded $name $key]
            set new [dict get $entry $key]
            if {$key eq "type" ? $old ne $new : abs($old - $new) > 1e-9} {
                return 0
            }
        }
    }
    return 1
}

# The nodes whose total moved by more than the larger of 20 % and 0.5 fF of
# its figure in the old table.
proc wavefront::wiring::moved {old new} {
    variable nodes
    variable relative
    variable absolute
    set moves {}
    foreach node $nodes {
        set before [total $old $node]
        set after [total $new $node]
        set bound [expr {max($relative * $before, $absolute * 1e-15)}]
        if {abs($after - $before) > $bound * (1.0 + 1e-9)} {
            lappend moves $node
        }
    }
    return $moves
}

# ---- testbench lines --------------------------------------------------------------
# The wiring as a testbench adds it to a netlist of the given sizes, whose
# stacks have one DP and one DN net a unit.
proc wavefront::wiring::forSizes {wiring sizes} {
    dict set wiring units [dict create DP [dict get $sizes M1 units] DN [dict get $sizes M2 units]]
    return $wiring
}

# Each capacitor goes once between two hierarchical or port nodes of the
# instance line given. DP and DN are split evenly over their unit nets.
proc wavefront::wiring::lines {wiring instanceLine} {
    variable nodes
    variable ports
    if {![dict exists $wiring units]} {
        error "wiring: the table is not bound to the sizes of a netlist"
    }
    set words [regexp -all -inline {\S+} $instanceLine]
    if {[llength $words] != [llength $ports] + 2} {
        error "wiring: instance line '$instanceLine' does not give the comparator's [llength $ports] ports"
    }
    set instance [string tolower [lindex $words 0]]
    set mapped [dict create]
    foreach port $ports node [lrange $words 1 end-1] {
        dict set mapped $port [list $node]
    }
    foreach node $nodes {
        if {$node in $ports} {
            continue
        }
        set names [list $instance.[string tolower $node]]
        if {[dict exists $wiring units $node]} {
            set units [dict get $wiring units $node]
            set names {}
            foreach unit [wavefront::sizes::unitNames $node $units] {
                lappend names $instance.[string tolower $unit]
            }
        }
        dict set mapped $node $names
    }

    set out [list "* ---- extracted wiring [string repeat - 54]"]
    set count 0
    set done {}
    foreach node $nodes {
        dict for {net value} [dict get $wiring wires $node] {
            if {[list $net $node] in $done || $value <= 0} {
                continue
            }
            lappend done [list $node $net]
            set from [dict get $mapped $node]
            set to [dict get $mapped $net]
            set share [expr {$value / ([llength $from] * [llength $to])}]
            foreach first $from {
                foreach second $to {
                    lappend out [format "CW%-4d %-12s %-12s %.6g" [incr count] $first $second $share]
                }
            }
        }
    }
    return $out
}

# ---- netlist for the wiring ---------------------------------------------------
# Reads a table, binds it to the sizes of the netlist under test, and writes
# the copy of that netlist which takes it. Returns the table and the copy.
proc wavefront::wiring::attach {wiringPath sizes netlistPath outPath} {
    set wiring [forSizes [read $wiringPath] $sizes]
    return [list $wiring [layoutCopy $netlistPath $outPath]]
}

# The kit's models add an estimate of the gate fringe and a longer overlap
# unless pre_layout=0, and the extracted wiring already holds both, so the
# schematic copy that takes the wiring turns the estimate off on every card.
proc wavefront::wiring::layoutCopy {netlistPath outPath} {
    set lines [split [fileText $netlistPath] \n]
    set out {}
    set cards 0
    foreach line $lines {
        if {[regexp -nocase {^X\S*\s.*\ssg13_lv_[np]mos\s} $line]} {
            if {[regexp -nocase {\ypre_layout\s*=} $line]} {
                error "wiring: $netlistPath already sets pre_layout on '[lindex $line 0]'"
            }
            append line " pre_layout=0"
            incr cards
        }
        lappend out $line
    }
    if {!$cards} {
        error "wiring: $netlistPath holds no sg13_lv_nmos or sg13_lv_pmos card"
    }
    file mkdir [file dirname $outPath]
    set handle [open $outPath w]
    puts -nonewline $handle [join $out \n]
    close $handle
    return $outPath
}
