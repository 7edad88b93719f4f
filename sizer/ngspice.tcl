# ============================================================================
# ngspice.tcl - run folders and ngspice batch runs
# ============================================================================

namespace eval wavefront::ngspice {
    variable errorPattern {(?i)^\s*(error\y(?!:\s*measure)|fatal)|simulation\(s\) aborted|interrupted due to error|timestep too small|unable to open|no such command|undefined parameter|singular matrix|stepping failed}
}

# ---- run folder -------------------------------------------------------------
# Every run gets its own folder with the kit's .spiceinit beside the deck,
# because ngspice reads it from the deck's folder only.
proc wavefront::ngspice::folder {path} {
    file mkdir $path
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "ngspice: no kit .spiceinit at $init"
    }
    file copy -force $init [file join $path .spiceinit]
    return $path
}

# ---- one batch run ----------------------------------------------------------
proc wavefront::ngspice::run {folder deckName} {
    variable errorPattern
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    if {![file readable [file join $folder $deckName]]} {
        error "ngspice: no deck [file join $folder $deckName]"
    }
    set command [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deckName]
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
    return [values $output]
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
