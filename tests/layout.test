# ============================================================================
# layout.test - layout script refusals and its written view
# ============================================================================
# The script runs from a copy of sizer/ and comparator/ in the scratch folder,
# so a changed sizes file never touches the project's own.

source [file join [file dirname [info script]] common.tcl]

set inputRows {
    "M1    nmos  DP     INP   VSS     VSS   2.00  1.30  2"
    "M2    nmos  DN     INN   VSS     VSS   2.00  1.30  2"
    "M5    nmos  XP     CLK   DP      VSS   2.00  0.13  2"
    "M6    nmos  XN     CLK   DN      VSS   2.00  0.13  2"
}

proc layoutRun {name changes} {
    global scratch
    set copy $scratch/layout_$name
    file delete -force $copy
    file mkdir $copy
    file copy sizer comparator $copy
    if {[llength $changes]} {
        editedCopy comparator/sizes.tcl $copy/comparator/sizes.tcl $changes
    }

    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $copy
    set status [catch {exec magic -dnull -noconsole -rcfile $rc comparator/layout.tcl < /dev/null 2>@1} output]
    cd $here
    return [list $status [file exists $copy/build/comparator/comparator.gds] $output]
}

# Replaces a field in each row of the input pair and its stacked devices.
proc inputChanges {from to} {
    global inputRows
    set changes {}
    foreach row $inputRows {
        lappend changes $row [string map [list $from $to] $row]
    }
    return $changes
}

test layout-builds {the committed sizes give a GDS} -body {
    lrange [layoutRun plain {}] 0 1
} -result {0 1}

test layout-odd-units {three units a side can't be a common centroid and are refused} -body {
    lassign [layoutRun odd [inputChanges "  2" "  3"]] status written output
    list $status $written [string match {*need an even number of units*} $output]
} -result {1 0 1}

test layout-narrow-input {an input pair too narrow for its three tracks is refused} -body {
    lassign [layoutRun narrow [inputChanges "2.00" "1.10"]] status written output
    list $status $written [string match {*needs w of 1.15 um or more*} $output]
} -result {1 0 1}

test layout-four-units {four units a side are drawn} -body {
    lrange [layoutRun four [inputChanges "  2" "  4"]] 0 1
} -result {0 1}

cleanupTests
