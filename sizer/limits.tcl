# ============================================================================
# limits.tcl - reader for the TOML limits files
# ============================================================================
# Only the part of TOML that the limits files use is read. Everything else is
# refused with the file and line, so a construct this reader does not know can
# never be read as something else.

namespace eval wavefront::limits {}

# ---- read -------------------------------------------------------------------
# Values come back as Tcl words: strings as they are, numbers as their own text
# (5e8 stays 5e8), booleans as the words true and false rather than 1 and 0, so
# that they can't be taken for numbers, arrays as lists and inline tables as
# dicts. Each [[name]] becomes a list of dicts under name.
proc wavefront::limits::read {path} {
    if {[catch {open $path} handle]} {
        error "limits: cannot read $path"
    }
    fconfigure $handle -encoding utf-8
    set status [catch {::read $handle} text]
    close $handle
    if {$status} {
        error "limits: cannot read $path"
    }

    set result     [dict create]
    set arrays     {}
    set open       ""
    set entry      [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trimright $line \r]
        if {[catch {
            set parsed [parseLine $line]
            switch -- [lindex $parsed 0] {
                header {
                    set name [lindex $parsed 1]
                    if {[dict exists $result $name] && $name ni $arrays} {
                        error "'$name' is already a key, not an array of tables"
                    }
                    if {$open ne ""} {
                        dict lappend result $open $entry
                    }
                    if {$name ni $arrays} {
                        lappend arrays $name
                        dict set result $name {}
                    }
                    set open  $name
                    set entry [dict create]
                }
                pair {
                    lassign $parsed -> key value
                    if {$open eq ""} {
                        if {[dict exists $result $key]} {
                            error "duplicate key '$key'"
                        }
                        dict set result $key $value
                    } else {
                        if {[dict exists $entry $key]} {
                            error "duplicate key '$key' in \[\[$open\]\]"
                        }
                        dict set entry $key $value
                    }
                }
            }
        } message]} {
            error "limits: $path line $lineNumber: $message"
        }
    }
    if {$open ne ""} {
        dict lappend result $open $entry
    }
    return $result
}

# ---- one line ---------------------------------------------------------------
# Returns {} for a blank or comment line, {header name} or {pair key value}.
proc wavefront::limits::parseLine {line} {
    set index 0
    skipSpace $line index
    set first [string index $line $index]
    if {$first eq "" || $first eq "#"} {
        return {}
    }

    if {[string range $line $index $index+1] eq "\[\["} {
        if {![regexp {^\[\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]\]} [string range $line $index end] header name]} {
            error "bad array-of-tables header, only \[\[name\]\] with a bare name is read"
        }
        incr index [string length $header]
        lineEnd $line $index "the header"
        return [list header $name]
    }
    if {$first eq "\["} {
        error "table headers such as \[name\] are not supported, only \[\[name\]\]"
    }

    lassign [parsePair $line index] key value
    lineEnd $line $index "the value of '$key'"
    return [list pair $key $value]
}

# ---- scanning ---------------------------------------------------------------
proc wavefront::limits::skipSpace {text indexName} {
    upvar 1 $indexName index
    while {[string index $text $index] in {" " "\t"}} {
        incr index
    }
}

proc wavefront::limits::lineEnd {text index what} {
    skipSpace $text index
    set rest [string range $text $index end]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        error "unexpected text after $what: '[string range $rest 0 19]'"
    }
}

# ---- key and value ----------------------------------------------------------
proc wavefront::limits::parsePair {text indexName} {
    upvar 1 $indexName index
    set key [parseKey $text index]
    skipSpace $text index
    if {[string index $text $index] ne "="} {
        error "expected = after key '$key'"
    }
    incr index
    skipSpace $text index
    if {[string index $text $index] in {"" "#" "," "\}" "\]"}} {
        error "missing value for key '$key'"
    }
    set value [parseValue $text index]
    return [list $key $value]
}

proc wavefront::limits::parseKey {text indexName} {
    upvar 1 $indexName index
    set rest [string range $text $index end]
    if {[string index $rest 0] in {"\"" "'"}} {
        error "quoted keys are not supported"
    }
    if {![regexp {^[A-Za-z0-9_-]+} $rest key]} {
        error "expected a key, found '[string range $rest 0 19]'"
    }
    incr index [string length $key]
    skipSpace $text index
    if {[string index $text $index] eq "."} {
        error "dotted keys are not supported"
    }
    return $key
}

# A number must match TOML's decimal form exactly. The leading-zero rule also
# keeps out words such as 010, which Tcl's expr would take as octal.
proc wavefront::limits::parseValue {text indexName} {
    upvar 1 $indexName index
    set rest [string range $text $index end]
    switch -- [string index $rest 0] {
        "\"" { return [parseString $text index] }
        "'"  { error "literal strings '...' are not supported" }
        "\[" { return [parseArray $text index] }
        "\{" { return [parseTable $text index] }
    }

    regexp {^[^ \t,\]\}#]*} $rest word
    incr index [string length $word]
    if {$word eq ""} {
        error "missing value"
    }
    if {$word in {true false}} {
        return $word
    }
    if {[regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $word]} {
        return $word
    }
    if {[regexp {^[0-9]{4}-[0-9]{2}-[0-9]{2}|^[0-9]{2}:[0-9]{2}} $word]} {
        error "dates and times are not supported: '$word'"
    }
    if {[regexp {^[+-]?0[xob]} $word]} {
        error "hex, octal and binary numbers are not supported: '$word'"
    }
    if {[regexp {^[+-]?(inf|nan)$} $word]} {
        error "inf and nan are not supported"
    }
    error "bad value '$word'"
}

# ---- strings ----------------------------------------------------------------
proc wavefront::limits::parseString {text indexName} {
    upvar 1 $indexName index
    if {[string range $text $index $index+2] eq "\"\"\""} {
        error "multi-line strings are not supported"
    }
    incr index
    set value  ""
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        incr index
        if {$char eq "\""} {
            return $value
        }
        if {$char ne "\\"} {
            append value $char
            continue
        }
        set escape [string index $text $index]
        incr index
        switch -- $escape {
            "\"" - "\\" { append value $escape }
            n           { append value \n }
            t           { append value \t }
            ""          { break }
            default     { error "unsupported escape '\\$escape' in a string" }
        }
    }
    error "unterminated string"
}

# ---- arrays and inline tables -----------------------------------------------
# Both must close on the line they open on, as every limits file writes them.
proc wavefront::limits::parseArray {text indexName} {
    upvar 1 $indexName index
    incr index
    set values {}
    while 1 {
        skipSpace $text index
        set char [string index $text $index]
        if {$char eq "\]"} {
            incr index
            return $values
        }
        if {$char in {"" "#"}} {
            error "unterminated array, an array must close on its own line"
        }
        lappend values [parseValue $text index]

        skipSpace $text index
        set char [string index $text $index]
        switch -- $char {
            ","      { incr index }
            "\]"     { incr index; return $values }
            "" - "#" { error "unterminated array, an array must close on its own line" }
            default  { error "expected , or \] in an array, found '[string range $text $index $index+19]'" }
        }
    }
}

proc wavefront::limits::parseTable {text indexName} {
    upvar 1 $indexName index
    incr index
    set table [dict create]
    skipSpace $text index
    if {[string index $text $index] eq "\}"} {
        incr index
        return $table
    }
    while 1 {
        skipSpace $text index
        if {[string index $text $index] in {"" "#"}} {
            error "unterminated inline table"
        }
        lassign [parsePair $text index] key value
        if {[dict exists $table $key]} {
            error "duplicate key '$key' in an inline table"
        }
        dict set table $key $value

        skipSpace $text index
        set char [string index $text $index]
        switch -- $char {
            ","      { incr index }
            "\}"     { incr index; return $table }
            "" - "#" { error "unterminated inline table" }
            default  { error "expected , or \} in an inline table, found '[string range $text $index $index+19]'" }
        }
    }
}

# ---- helpers for the sizer --------------------------------------------------
proc wavefront::limits::tables {limits name} {
    if {![dict exists $limits $name]} {
        error "limits: no \[\[$name\]\] tables"
    }
    return [dict get $limits $name]
}

proc wavefront::limits::rows {limits} {
    tables $limits spec
}

proc wavefront::limits::corners {limits} {
    tables $limits corner
}

proc wavefront::limits::row {limits name} {
    set found {}
    foreach row [rows $limits] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            lappend found $row
        }
    }
    switch -- [llength $found] {
        0       { error "limits: no spec row named '$name'" }
        1       { return [lindex $found 0] }
        default { error "limits: spec row '$name' is given [llength $found] times" }
    }
}
