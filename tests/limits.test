# ============================================================================
# limits.test - limits file reader and its refusals
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/limits

proc caseRead {name} {
    global cases
    wavefront::limits::read $cases/$name.toml
}

# Each row as {name min max}, with - for a bound the row does not give.
proc bounds {limits} {
    set result {}
    foreach row [wavefront::limits::rows $limits] {
        set line [list [dict get $row name]]
        foreach key {min max} {
            if {[dict exists $row $key]} {
                lappend line [dict get $row $key]
            } else {
                lappend line -
            }
        }
        lappend result $line
    }
    return $result
}

# ---- comparator limits ------------------------------------------------------
set comparator [wavefront::limits::read signoff/comparator.limits.toml]

test limits-comparator-keys {top-level keys come first, then each array of tables} -body {
    list [dict keys $comparator] [dict get $comparator kind] [dict get $comparator kit]
} -result {{kind kit corner spec} analog ihp-sg13g2}

test limits-comparator-corners {every corner with its process, temperature and vcm} -body {
    set result {}
    foreach corner [wavefront::limits::corners $comparator] {
        lappend result [dict get $corner name] [dict get $corner process] \
            [dict get $corner temp] [dict get $corner params]
    }
    set result
} -result {tt tt 27 {vcm 0.7} ss ss 85 {vcm 0.7} ff ff -40 {vcm 0.7}}

test limits-comparator-bounds {every spec row with its min and max} -body {
    bounds $comparator
} -result {{offset_sigma - 5.0} {offset_band -15.0 15.0} {noise - 1.0} {delay - 500} {energy - 200} {kickback - 15} {area - 400}}

test limits-comparator-stretch {only kickback and area are stretch rows, as the word true} -body {
    set result {}
    foreach row [wavefront::limits::rows $comparator] {
        if {[dict exists $row stretch]} {
            lappend result [dict get $row name] [dict get $row stretch]
        }
    }
    set result
} -result {kickback true area true}

test limits-comparator-at {inline tables of row conditions} -body {
    set result {}
    foreach name {offset_sigma noise delay energy kickback} {
        lappend result [dict get [wavefront::limits::row $comparator $name] at]
    }
    lappend result [dict exists [wavefront::limits::row $comparator area] at]
} -result {{temp {-40 27 85}} {temp {-40 27 85}} {temp {-40 27 85} vdiff 0.01} {temp {-40 27 85} fclk 5e8} {temp {-40 27 85} rsource 2000} 0}

test limits-comparator-samples {Monte Carlo rows keep their corners list and statistic} -body {
    set row [wavefront::limits::row $comparator offset_band]
    list [dict get $row corners] [dict get $row samples] [dict get $row statistic] [dict get $row about]
} -result {{tt ss ff} 40 3sigma {input offset, mean plus and minus three sigma of the same runs}}

test limits-comparator-expr {numbers are ready for expr} -body {
    set delay  [wavefront::limits::row $comparator delay]
    set energy [wavefront::limits::row $comparator energy]
    list [expr {[dict get $delay max] * 1e-12}] [expr {[dict get $energy at fclk] / 1e6}] \
        [expr {[dict get [wavefront::limits::row $comparator offset_band] min] * 2}]
} -result {5e-10 500.0 -30.0}

# ---- rompath limits ---------------------------------------------------------
set rompath [wavefront::limits::read signoff/rompath.limits.toml]

test limits-rompath-rows {the read path file gives nine rows and three corners} -body {
    list [llength [wavefront::limits::rows $rompath]] [llength [wavefront::limits::corners $rompath]] \
        [dict exists [lindex [wavefront::limits::corners $rompath] 0] params]
} -result {9 3 0}

test limits-rompath-bounds {margin rows give a min, the others a max} -body {
    bounds $rompath
} -result {{read_checkerboard - 0} {read_walking_one - 0} {access_checkerboard - 5} {access_walking_one - 5} {enable_checkerboard - 50} {enable_walking_one - 50} {margin_checkerboard 30 -} {margin_walking_one 30 -} {leakage - 100}}

test limits-rompath-leakage {the stretch row is read at 27 degC only} -body {
    set row [wavefront::limits::row $rompath leakage]
    list [dict get $row stretch] [dict get $row at]
} -result {true {temp 27}}

# ---- helpers ----------------------------------------------------------------
test limits-row-absent {a row that is not in the file is an error} -body {
    wavefront::limits::row $comparator gain
} -returnCodes error -result {limits: no spec row named 'gain'}

test limits-row-twice {a row name given twice is an error} -body {
    wavefront::limits::row [dict create spec [list {name delay max 1} {name delay max 2}]] delay
} -returnCodes error -result {limits: spec row 'delay' is given 2 times}

test limits-no-rows {a file without spec rows fails rows} -body {
    wavefront::limits::rows [caseRead edges]
} -returnCodes error -result {limits: no [[spec]] tables}

test limits-no-corners {a file without corners fails corners} -body {
    wavefront::limits::corners [caseRead edges]
} -returnCodes error -result {limits: no [[corner]] tables}

# ---- values at the edges ----------------------------------------------------
set edges [caseRead edges]

test limits-edge-numbers {signed, zero and exponent numbers keep their text} -body {
    dict filter $edges key low floor plus zero fclk small big
} -result {low -40 floor -15.0 plus +5 zero 0 fclk 5e8 small 1.5e-3 big -2.5E+3}

test limits-edge-expr {every number reads as a double in expr} -body {
    set result {}
    foreach key {low floor plus zero fclk small big} {
        lappend result [expr {double([dict get $edges $key])}]
    }
    set result
} -result {-40.0 -15.0 5.0 0.0 500000000.0 0.0015 -2500.0}

test limits-edge-hash {a hash inside a string is text, the one after it a comment} -body {
    dict get $edges hash
} -result {guard ring # 2}

test limits-edge-comment {a comment after a value is dropped} -body {
    dict get $edges kind
} -result analog

test limits-edge-escapes {quote, backslash and tab escapes} -body {
    expr {[dict get $edges quoted] eq "a \"b\" c\\d\te"}
} -result 1

test limits-edge-booleans {booleans are the words true and false, never numbers} -body {
    set off [dict get $edges off]
    set on  [dict get $edges nested inner on]
    list $off $on [string is double -strict $off] [string is double -strict $on]
} -result {false true 0 0}

test limits-edge-arrays {empty arrays, brackets inside strings and a trailing comma} -body {
    list [dict get $edges empty] [llength [dict get $edges spread]] [lindex [dict get $edges spread] 1]
} -result [list {} 3 \]]

test limits-edge-nested {inline tables nest, an empty one included} -body {
    list [dict get $edges nested temp] [dict get $edges nested inner off]
} -result {{-40 27 85} {}}

test limits-edge-tabs {tabs around a key and its value} -body {
    dict get $edges tabbed
} -result 7

# ---- refusals ---------------------------------------------------------------
test limits-refuse-table-header {a [table] header is refused at its line} -body {
    caseRead table_header
} -returnCodes error -result {limits: tests/cases/limits/table_header.toml line 7: table headers such as [name] are not supported, only [[name]]}

test limits-refuse-unterminated-string {a string without its closing quote} -body {
    caseRead unterminated_string
} -returnCodes error -result {limits: tests/cases/limits/unterminated_string.toml line 10: unterminated string}

test limits-refuse-duplicate-key {a key given twice in one spec row} -body {
    caseRead duplicate_key
} -returnCodes error -result {limits: tests/cases/limits/duplicate_key.toml line 13: duplicate key 'max' in [[spec]]}

test limits-refuse-duplicate-inline {a key given twice in an inline table} -body {
    caseRead duplicate_inline
} -returnCodes error -result {limits: tests/cases/limits/duplicate_inline.toml line 8: duplicate key 'temp' in an inline table}

test limits-refuse-missing-file {a missing file is an error} -body {
    if {[file exists $cases/absent.toml]} {
        error "$cases/absent.toml must not exist"
    }
    caseRead absent
} -returnCodes error -result {limits: cannot read tests/cases/limits/absent.toml}

test limits-refuse-missing-value {a key with only a comment after the equals sign} -body {
    caseRead missing_value
} -returnCodes error -result {limits: tests/cases/limits/missing_value.toml line 7: missing value for key 'max'}

test limits-refuse-trailing-garbage {a unit written after a number} -body {
    caseRead trailing_garbage
} -returnCodes error -result {limits: tests/cases/limits/trailing_garbage.toml line 7: unexpected text after the value of 'max': 'mV'}

test limits-refuse-literal-string {a single-quoted string} -body {
    caseRead literal_string
} -returnCodes error -result {limits: tests/cases/limits/literal_string.toml line 8: literal strings '...' are not supported}

test limits-refuse-dotted-key {a dotted key} -body {
    caseRead dotted_key
} -returnCodes error -result {limits: tests/cases/limits/dotted_key.toml line 7: dotted keys are not supported}

test limits-refuse-multiline-string {a triple-quoted string} -body {
    caseRead multiline_string
} -returnCodes error -result {limits: tests/cases/limits/multiline_string.toml line 7: multi-line strings are not supported}

test limits-refuse-multiline-array {an array that continues on the next line} -body {
    caseRead multiline_array
} -returnCodes error -result {limits: tests/cases/limits/multiline_array.toml line 7: unterminated array, an array must close on its own line}

test limits-refuse-unterminated-inline {an inline table without its closing brace} -body {
    caseRead unterminated_inline
} -returnCodes error -result {limits: tests/cases/limits/unterminated_inline.toml line 7: unterminated inline table}

test limits-refuse-date {a date value} -body {
    caseRead date
} -returnCodes error -result {limits: tests/cases/limits/date.toml line 6: dates and times are not supported: '2024-05-27'}

test limits-refuse-hex {a hexadecimal number} -body {
    caseRead hex_number
} -returnCodes error -result {limits: tests/cases/limits/hex_number.toml line 7: hex, octal and binary numbers are not supported: '0x190'}

test limits-refuse-inf {an infinite limit} -body {
    caseRead inf_number
} -returnCodes error -result {limits: tests/cases/limits/inf_number.toml line 7: inf and nan are not supported}

test limits-refuse-quoted-key {a quoted key} -body {
    caseRead quoted_key
} -returnCodes error -result {limits: tests/cases/limits/quoted_key.toml line 7: quoted keys are not supported}

cleanupTests
