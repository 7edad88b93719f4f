# ============================================================================
# ngspice.tcl - run folders and ngspice batch runs
# ============================================================================

namespace eval wavefront::ngspice {
    variable errorPattern {(?i)^\s*(error\y(?!:\s*measure)|fatal)|simulation\(s\) aborted|interrupted due to error|timestep too small|unable to open|no such command|undefined parameter|singular matrix|stepping failed}
}

# ---- run folder -------------------------------------------------------------
# Every run gets its own folder with the kit's .spiceinit beside the deck,
# because ngspice reads it from the deck's folder only. ngspice starts two
# OpenMP threads whatever OMP_NUM_THREADS says, so the copy ends with a line
# that holds it to one.
proc wavefront::ngspice::folder {path} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is not set"
    }
    file mkdir $path
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "ngspice: no kit .spiceinit at $init"
    }
    set copy [file join $path .spiceinit]
    file copy -force $init $copy
    set handle [open $copy a]
    puts $handle "set num_threads=1"
    close $handle
    return $path
}

# ---- one batch run ----------------------------------------------------------
# With cpuVariable, the run goes through bash so that its builtin times gives
# the CPU seconds of ngspice, user and system together.
proc wavefront::ngspice::run {folder deckName {cpuVariable ""}} {
    variable errorPattern
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    if {![file readable [file join $folder $deckName]]} {
        error "ngspice: no deck [file join $folder $deckName]"
    }
    set command [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deckName]
    if {$cpuVariable ne ""} {
        upvar 1 $cpuVariable cpuSeconds
        set command [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 bash -c \
            {ngspice -b "$1"; status=$?; times; exit $status} timed $deckName]
    }
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command 2>@1} output options]
    cd $here

    set handle [open [file join $folder [file rootname $deckName].out] w]
    puts $handle $output
    close $handle

    foreach line [split $output \n] {
        if {[regexp $errorPattern $line]} {
            error "ngspice: [string trim $line] (in $folder)"
        }
    }
    if {$status} {
        error "ngspice: exited with [dict get $options -errorcode] (in $folder)"
    }
    if {$cpuVariable ne ""} {
        set cpuSeconds [childSeconds $output]
    }
    return [values $output]
}

# The last line of bash's times holds the children's user and system time.
proc wavefront::ngspice::childSeconds {text} {
    set lines [split [string trimright $text] \n]
    set last [string trim [lindex $lines end]]
    if {![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} $last -> userMinutes userSeconds systemMinutes systemSeconds]} {
        error "ngspice: no CPU time in the last line '$last'"
    }
    return [expr {60 * $userMinutes + $userSeconds + 60 * $systemMinutes + $systemSeconds}]
}

# ---- printed figures --------------------------------------------------------
proc wavefront::ngspice::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}
