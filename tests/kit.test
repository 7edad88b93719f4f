# ============================================================================
# kit.test - PDK model folder and mismatch coefficient reader
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set fixturePath tests/fixtures/ihp-sg13g2/sg13g2_moslv_mismatch.lib
set cases       tests/cases/kit

# Lists of numbers that agree within 0.0005, element by element, for values
# worked out to three decimals.
proc withinThousandth {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 0.0005} {
            return 0
        }
    }
    return 1
}
customMatch thousandth withinThousandth

# The coefficients in mV um, % um, nm and nm, nmos first.
proc printedValues {mismatch} {
    set result {}
    foreach type {nmos pmos} {
        foreach {key scale} {avt 1e3 abeta 1e2 dw 1e3 dl 1e3} {
            lappend result [expr {[dict get $mismatch $type $key] * $scale}]
        }
    }
    return $result
}

# Calls models in a child tclsh with the environment changed by env(1), so
# PDK_ROOT of this process is never touched.
proc modelsInChild {changes} {
    set script {
        lappend auto_path sizer
        package require wavefront
        if {[catch {wavefront::kit::models ihp-sg13g2} message]} {
            puts "error: $message"
        } else {
            puts "folder: $message"
        }
    }
    exec env {*}$changes [info nameofexecutable] << $script 2>@1
}

# ---- fixture ----------------------------------------------------------------
# The kit divides avt by the square root of the gate area in um2. A 2 um by
# 1.3 um nmos has 2.6 um2, so its threshold sigma is 3.9 mV um / 1.6125 um,
# which is 2.419 mV.
test kit-nmos-threshold-sigma {the nmos avt gives 2.419 mV on 2 um by 1.3 um} -body {
    set fixture [wavefront::kit::mismatch $fixturePath]
    expr {[dict get $fixture nmos avt] * 1e3 / sqrt(2.0 * 1.3)}
} -match thousandth -result 2.419

test kit-pmos-current-factor {the pmos current-factor coefficient is 0.33 % um} -body {
    set fixture [wavefront::kit::mismatch $fixturePath]
    expr {[dict get $fixture pmos abeta] * 1e2}
} -match thousandth -result 0.33

test kit-fixture-values {all eight coefficients in mV um, % um and nm} -body {
    printedValues [wavefront::kit::mismatch $fixturePath]
} -match thousandth -result {3.9 0.5 4 2 2.2 0.33 4 2}

test kit-fixture-sources {each coefficient names its file, line and parameter} -body {
    set fixture [wavefront::kit::mismatch $fixturePath]
    list [dict get $fixture nmos source avt] [dict get $fixture pmos source dl]
} -result [list \
    [list file $fixturePath line 20 parameter sg13g2_lv_nmos_delvto_mm] \
    [list file $fixturePath line 28 parameter sg13g2_lv_pmos_dl_mm]]

test kit-describe {the table prints every coefficient with its source} -body {
    set lines [wavefront::kit::describe [wavefront::kit::mismatch $fixturePath]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 6]
} -result [list 9 \
    "type  coefficient  value      source" \
    "nmos  avt          3.9 mV um  $fixturePath:20" \
    "pmos  abeta        0.33 % um  $fixturePath:26"]

# ---- live kit ---------------------------------------------------------------
test kit-models {the model folder lies under PDK_ROOT} -body {
    wavefront::kit::models ihp-sg13g2
} -result [file join [lindex [array get env PDK_ROOT] 1] ihp-sg13g2 libs.tech ngspice models]

# A kit update that moves a coefficient shows up here first.
test kit-live-matches-fixture {the kit's own file holds the fixture's values} -body {
    set livePath [file join [wavefront::kit::models ihp-sg13g2] sg13g2_moslv_mismatch.lib]
    set live     [wavefront::kit::mismatch $livePath]
    set fixture  [wavefront::kit::mismatch $fixturePath]
    set differences {}
    foreach type {nmos pmos} {
        foreach key {avt abeta dw dl} {
            if {[dict get $live $type $key] != [dict get $fixture $type $key]} {
                lappend differences "$type $key: kit [dict get $live $type $key],\
                    fixture [dict get $fixture $type $key]"
            }
        }
    }
    list [expr {[dict get $live nmos source avt file] eq $livePath}] $differences
} -result {1 {}}

# ---- accepted layout --------------------------------------------------------
test kit-spacing {spacing, case, comments and other parameters are read right} -body {
    set mismatch [wavefront::kit::mismatch $cases/spacing.lib]
    list {*}[printedValues $mismatch] \
        [dict get $mismatch nmos source avt line] [dict get $mismatch nmos source dw line]
} -match thousandth -result {1 0.2 3 1.5 4 0.5 6 7 7 9}

# ---- refused files ----------------------------------------------------------
test kit-garbled-value {a letter in a value is refused with its line} -body {
    wavefront::kit::mismatch $cases/garbled.lib
} -returnCodes error \
  -result "kit: $cases/garbled.lib line 10: sg13g2_lv_pmos_factuo_mm = '0.0O5' is not a plain number"

test kit-expression-value {an expression is refused with its line} -body {
    wavefront::kit::mismatch $cases/expression.lib
} -returnCodes error \
  -result "kit: $cases/expression.lib line 5: sg13g2_lv_nmos_delvto_mm = '{0.0005*2}' is not a plain number"

test kit-negative-value {a negative spread is refused with its line} -body {
    wavefront::kit::mismatch $cases/negative.lib
} -returnCodes error \
  -result "kit: $cases/negative.lib line 7: sg13g2_lv_nmos_dw_mm = -3e-9 is negative"

test kit-duplicate-name {a name given twice is refused with both lines} -body {
    wavefront::kit::mismatch $cases/duplicate.lib
} -returnCodes error \
  -result "kit: $cases/duplicate.lib line 13: sg13g2_lv_nmos_dl_mm is given again, first at line 8"

test kit-shared-line {a coefficient after another assignment is refused} -body {
    wavefront::kit::mismatch $cases/shared.lib
} -returnCodes error \
  -result "kit: $cases/shared.lib line 8: sg13g2_lv_nmos_dl_mm is not set by a plain .param line"

test kit-continued-value {a continuation line after a coefficient is refused} -body {
    wavefront::kit::mismatch $cases/continued.lib
} -returnCodes error \
  -result "kit: $cases/continued.lib line 7: continues the value of sg13g2_lv_nmos_factuo_mm"

test kit-missing-name {a file without the pmos width spread is refused} -body {
    wavefront::kit::mismatch $cases/missing.lib
} -returnCodes error -result "kit: $cases/missing.lib has no sg13g2_lv_pmos_dw_mm"

test kit-missing-file {a missing file is refused} -body {
    wavefront::kit::mismatch $cases/absent.lib
} -returnCodes error -result "kit: cannot read $cases/absent.lib"

test kit-folder-as-file {a folder in place of the file is refused} -body {
    wavefront::kit::mismatch $cases
} -returnCodes error -result "kit: cannot read $cases"

# ---- refused kits -----------------------------------------------------------
test kit-unknown-kit {a kit other than ihp-sg13g2 is refused} -body {
    wavefront::kit::models nokit
} -returnCodes error -result {kit: 'nokit' is not supported, only: ihp-sg13g2}

test kit-no-pdk-root {PDK_ROOT unset is refused} -body {
    modelsInChild {-u PDK_ROOT}
} -result {error: kit ihp-sg13g2: PDK_ROOT is not set}

test kit-no-model-folder {a PDK_ROOT without the kit is refused} -setup {
    set emptyRoot [file join $scratch kit_empty_root]
    file delete -force $emptyRoot
    file mkdir $emptyRoot
} -body {
    modelsInChild [list PDK_ROOT=$emptyRoot]
} -result "error: kit ihp-sg13g2: no model folder at [file join $scratch kit_empty_root ihp-sg13g2 libs.tech ngspice models]"

cleanupTests
