# ============================================================================
# ngspice.tcl - run folders and ngspice batch runs
# ============================================================================

namespace eval wavefront::ngspice {
    variable errorPattern {(?i)^\s*(error\y(?!:\s*measure)|fatal)|simulation\(s\) aborted|interrupted due to error|timestep too small|unable to open|no such command|undefined parameter|singular matrix}

    # Operating point methods in the order that ngspice 45 tries them
    variable steppingOrder {{dynamic gmin} 1 {spice3 gmin} 1 {true gmin} 2 source 3}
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
    set command [command $folder $deckName [expr {$cpuVariable ne ""}]]
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command 2>@1} output options]
    cd $here
    set code [expr {$status ? [dict get $options -errorcode] : ""}]
    if {$cpuVariable eq ""} {
        return [finish $folder $deckName $output $code]
    }
    upvar 1 $cpuVariable cpuSeconds
    return [finish $folder $deckName $output $code cpuSeconds]
}

proc wavefront::ngspice::command {folder deckName timed} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    if {![file readable [file join $folder $deckName]]} {
        error "ngspice: no deck [file join $folder $deckName]"
    }
    if {!$timed} {
        return [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deckName]
    }
    return [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 bash -c \
        {ngspice -b "$1"; status=$?; times; exit $status} timed $deckName]
}

# Keeps the output beside the deck, screens it for errors and returns the
# printed figures. code is empty for a clean exit.
proc wavefront::ngspice::finish {folder deckName output code {cpuVariable ""}} {
    variable errorPattern
    set handle [open [file join $folder [file rootname $deckName].out] w]
    puts $handle $output
    close $handle

    foreach line [split $output \n] {
        if {[regexp $errorPattern $line]} {
            error "ngspice: [string trim $line] (in $folder)"
        }
    }
    set failed [unrecovered $output]
    if {$failed ne ""} {
        error "ngspice: $failed, and no later stepping completed (in $folder)"
    }
    if {$code ne ""} {
        error "ngspice: exited with $code (in $folder)"
    }
    if {$cpuVariable ne ""} {
        upvar 1 $cpuVariable cpuSeconds
        set cpuSeconds [childSeconds $output]
    }
    return [values $output]
}

# ---- operating point --------------------------------------------------------
# ngspice warns when a gmin or source stepping fails and goes on to the next
# method. Returns the first failed stepping that no later stepping of the same
# operating point completed, or an empty string. A transient operating point
# is not taken as a recovery, because it also ends successfully on a node that
# only gmin holds, and neither are source steps fixed by srcsteps, which print
# no outcome. A failed stepping of an unknown method is returned as it stands.
# A warning can follow part of a stdout line, because stdout is buffered and
# stderr is not, so the method is matched from the end of the line.
proc wavefront::ngspice::unrecovered {output} {
    variable steppingOrder
    set methods {(dynamic gmin|spice3 gmin|true gmin|source)}
    set pending ""
    set rank 0
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {stepping\s+failed} $line]} {
            if {![regexp -nocase "\\y$methods stepping failed\$" $line warning method]} {
                return $line
            }
            set next [dict get $steppingOrder [string tolower $method]]
            if {$pending ne "" && $next <= $rank} {
                return $pending
            }
            set pending $warning
            set rank $next
        } elseif {$pending eq ""} {
            continue
        } elseif {[regexp -nocase "\\y$methods stepping completed\$" $line -> method]} {
            if {[dict get $steppingOrder [string tolower $method]] > $rank} {
                set pending ""
            }
        } elseif {[regexp -nocase {starting\s+(.*\S)\s+stepping$} $line -> method]} {
            set method [string tolower $method]
            if {![dict exists $steppingOrder $method] || [dict get $steppingOrder $method] <= $rank} {
                return $pending
            }
        } elseif {[regexp -nocase {transient op started} $line]} {
            return $pending
        }
    }
    return $pending
}

# ---- runs in parallel --------------------------------------------------------
# Runs each {folder deck} of jobs, as many at once as there are cores, one
# thread each. Returns, in the order given, {ok figures cpu-seconds} or
# {failed message} a job.
proc wavefront::ngspice::many {jobs {workers ""}} {
    variable pool
    if {$workers eq ""} {
        set workers [cores]
    }
    set pool [dict create waiting {} running 0 results {}]
    set index 0
    foreach job $jobs {
        lassign $job folder deckName
        dict lappend pool waiting [list $index $folder $deckName [command $folder $deckName 1]]
        incr index
    }
    set total $index

    while {[llength [dict get $pool waiting]] || [dict get $pool running]} {
        while {[dict get $pool running] < $workers && [llength [dict get $pool waiting]]} {
            set rest [lassign [dict get $pool waiting] next]
            dict set pool waiting $rest
            start {*}$next
        }
        vwait [namespace current]::pool
    }

    set results {}
    for {set index 0} {$index < $total} {incr index} {
        lappend results [dict get $pool results $index]
    }
    return $results
}

# The same, but the first failure is raised once every job has ended.
proc wavefront::ngspice::all {jobs {workers ""}} {
    set results [many $jobs $workers]
    set failed 0
    set first ""
    set kept {}
    foreach result $results {
        if {[lindex $result 0] ne "ok"} {
            if {!$failed} {
                set first [lindex $result 1]
            }
            incr failed
        }
        lappend kept [lrange $result 1 end]
    }
    if {$failed} {
        error "$first ($failed of [llength $results] runs failed)"
    }
    return $kept
}

proc wavefront::ngspice::start {index folder deckName command} {
    variable pool
    variable outputs
    set here [pwd]
    cd $folder
    set channel [open |[concat $command [list 2>@1]] r]
    cd $here
    fconfigure $channel -blocking 0
    set outputs($index) ""
    fileevent $channel readable [list [namespace current]::collect $channel $index $folder $deckName]
    dict incr pool running
}

proc wavefront::ngspice::collect {channel index folder deckName} {
    variable pool
    variable outputs
    append outputs($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {$code eq "NONE"} {
            set code ""
        }
    }
    set output [string trimright $outputs($index) \n]
    unset outputs($index)
    if {[catch {finish $folder $deckName $output $code cpuSeconds} figures]} {
        dict set pool results $index [list failed $figures]
    } else {
        dict set pool results $index [list ok $figures $cpuSeconds]
    }
    dict incr pool running -1
}

# GNU nproc gives OMP_NUM_THREADS when it is set, and the Makefile and CI set
# it to 1 for ngspice, so it is left out here.
proc wavefront::ngspice::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "ngspice: cannot count the cores (nproc gave '$count')"
    }
    return $count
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
