# ============================================================================
# layout.test - layout script refusals and its written view
# ============================================================================
# The script runs from a copy of sizer/ and comparator/ in the scratch folder,
# so a changed sizes file never touches the project's own. Changed sizes are
# edits of the first cut (comparator/first_cut.tcl).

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
        editedCopy comparator/first_cut.tcl $copy/comparator/sizes.tcl $changes
    }

    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $copy
    set status [catch {exec magic -dnull -noconsole -rcfile $rc comparator/layout.tcl < /dev/null 2>@1} output]
    cd $here
    return [list $status [file exists $copy/build/comparator/comparator.gds] $output]
}

# Replaces the width (field 7) or the unit count (field 9) in each row of the
# input pair and its stacked devices.
proc inputChanges {field value} {
    global inputRows
    set skip [dict get {w 6 units 8} $field]
    set changes {}
    foreach row $inputRows {
        regsub "^((?:\\S+\\s+){$skip})\\S+" $row "\\1$value" changed
        lappend changes $row $changed
    }
    return $changes
}

test layout-builds {the committed sizes give a GDS} -body {
    lrange [layoutRun plain {}] 0 1
} -result {0 1}

test layout-odd-units {three units a side can't be a common centroid and are refused} -body {
    lassign [layoutRun odd [inputChanges units 3]] status written output
    list $status $written [string match {*need an even number of units*} $output]
} -result {1 0 1}

test layout-narrow-input {an input pair too narrow for its three tracks is refused} -body {
    lassign [layoutRun narrow [inputChanges w 1.10]] status written output
    list $status $written [string match {*needs w of 1.15 um or more*} $output]
} -result {1 0 1}

# The outer gate of a four-unit chain is M1, so MDI takes its length.
test layout-four-units {four units a side are drawn} -body {
    set changes [inputChanges units 4]
    lappend changes "dummy   MDI   nmos  VSS   2.00  0.13  4" "dummy   MDI   nmos  VSS   2.00  1.30  4"
    lrange [layoutRun four $changes] 0 1
} -result {0 1}

# ---- range of the sizer ------------------------------------------------------
# The smallest and the largest sizes that wavefront-sizer size can write
# (wavefront::procedure smallest and largest, stated in README.md) are drawn.
proc cornerRun {corner} {
    global scratch
    set design [set wavefront::procedure::$corner]
    set path [wavefront::procedure::writeFile $scratch/corner_$corner.tcl \
        [wavefront::procedure::sizesText $design "sizer/wavefront-sizer size" signoff/comparator.limits.toml]]
    set copy $scratch/layout_$corner
    file delete -force $copy
    file mkdir $copy
    file copy sizer comparator $copy
    file copy -force $path $copy/comparator/sizes.tcl
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $copy
    set status [catch {exec magic -dnull -noconsole -rcfile $rc comparator/layout.tcl < /dev/null 2>@1} output]
    cd $here
    return [list $status [file exists $copy/build/comparator/comparator.gds]]
}

test layout-smallest-sizes {the smallest sizes the sizer can write are drawn} -body {
    cornerRun smallest
} -result {0 1}

test layout-largest-sizes {the largest sizes the sizer can write are drawn} -body {
    cornerRun largest
} -result {0 1}

# ---- dummy lines ------------------------------------------------------------
# The message that stopped the script is the last line Magic prints. Matching
# anywhere in the log would also pass a warning followed by some other error.
proc lastLine {output} {
    regsub {\nchild process exited abnormally$} $output {} output
    lindex [split [string trimright $output] \n] end
}

test layout-stale-dummy {a dummy line that differs from the drawn dummy stops the build} -body {
    lassign [layoutRun stale_dummy {"dummy   MDI   nmos  VSS   2.00" "dummy   MDI   nmos  VSS   2.50"}] status written output
    list $status $written [lastLine $output]
} -result {1 0 {layout: sizes.tcl should read 'dummy   MDI   nmos  VSS   2.00  0.13  4'}}

test layout-missing-dummy {a drawn dummy without its line stops the build} -body {
    lassign [layoutRun missing_dummy {"dummy   MDN   nmos  VSS   1.50  0.20  2\n" ""}] status written output
    list $status $written [lastLine $output]
} -result {1 0 {layout: sizes.tcl lacks the line 'dummy   MDN   nmos  VSS   1.50  0.20  2'}}

cleanupTests
