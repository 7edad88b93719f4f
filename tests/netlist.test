# ============================================================================
# netlist.test - sizes reader and netlist writer
# ============================================================================

source [file join [file dirname [info script]] common.tcl]

set cases tests/cases/netlist

# ---- golden netlist ---------------------------------------------------------
test netlist-golden {a two-unit sizes file gives the committed golden netlist} -body {
    sizerCommand netlist --sizes $cases/sizes.tcl --out $scratch/golden.spice
    string equal [readFile $scratch/golden.spice] [readFile $cases/expected.spice]
} -result 1

test netlist-units {each stacked unit is its own instance with its own inner node} -body {
    set text [wavefront::netlist::text $cases/sizes.tcl]
    list [regexp -all -line {^XM1a +DPa +INP +VSS +VSS } $text] \
         [regexp -all -line {^XM1b +DPb +INP +VSS +VSS } $text] \
         [regexp -all -line {^XM6a +XN +CLK +DNa +VSS } $text] \
         [regexp -all -line {^XM6b +XN +CLK +DNb +VSS } $text] \
         [regexp -all -line {^XM7 +XP +CLK +VDD +VDD } $text]
} -result {1 1 1 1 1}

test netlist-committed {the committed netlist equals a fresh build} -body {
    string equal [wavefront::netlist::text comparator/sizes.tcl] [readFile comparator/comparator.spice]
} -result 1

# ---- refused sizes files ----------------------------------------------------
# Each variant is the golden sizes file with its changes, in the scratch folder.
proc variant {name args} {
    global cases scratch
    editedCopy $cases/sizes.tcl $scratch/$name.tcl $args
}

test sizes-missing-device {a sizes file without M14 fails and names it} -body {
    set path [variant missing_device "device  M14   nmos  OUTN   XN    VSS     VSS   0.60  0.18  1\n" ""]
    sizerCommand netlist --sizes $path --out $scratch/bad.spice
} -match glob -result {1 {*has no device M14*}}

test sizes-garbled-value {a garbled width fails with its line} -body {
    set path [variant garbled_value "TP      VDD   1.25" "TP      VDD   1.2.5"]
    sizerCommand netlist --sizes $path --out $scratch/bad.spice
} -match glob -result {1 {*line 13: M9: w '1.2.5' is not a number*}}

test sizes-zero-width {a zero width fails} -body {
    set path [variant zero_width "XP    VSS     VSS   0.60" "XP    VSS     VSS   0"]
    sizerCommand netlist --sizes $path --out $scratch/bad.spice
} -match glob -result {1 {*line 17: M13: w 0 must be above zero*}}

test sizes-below-kit {a width just under the kit minimum fails, the minimum passes} -body {
    set below [catch {wavefront::sizes::record device MX nmos D G S B 0.149 0.13 1} message]
    set at [catch {wavefront::sizes::record device MY nmos D G S B 0.15 0.13 1}]
    list $below $message $at
} -result {1 {MX: w 0.149 is below the kit minimum 0.15 um} 0}

test sizes-unequal-pair {matched devices that differ fail} -body {
    set path [variant unequal_pair "TN      VDD   1.25" "TN      VDD   1.30"]
    sizerCommand netlist --sizes $path --out $scratch/bad.spice
} -match glob -result {1 {*M9 and M10 differ in w*}}

test sizes-unclosed {an unclosed brace fails} -body {
    set path [variant unclosed_brace "CLK   VDD     VDD   0.80" "CLK   VDD     VDD   \{0.80"]
    sizerCommand netlist --sizes $path --out $scratch/bad.spice
} -match glob -result {1 {*line 9: not a plain list of words*}}

test sizes-foreign-command {a command other than device or dummy fails} -body {
    set path [variant foreign_command "device  M7 " "exec ls\ndevice  M7 "]
    sizerCommand netlist --sizes $path --out $scratch/bad.spice
} -match glob -result {1 {*line 9: unknown command "exec"*}}

test sizes-runaway-loop {a loop is refused, not run} -body {
    set path [variant runaway_loop "device  M7 " "while 1 \{\}\ndevice  M7 "]
    sizerCommand netlist --sizes $path --out $scratch/bad.spice
} -match glob -result {1 {*line 9: not a plain list of words*}}

test sizes-twice {a device given twice fails on its second line} -body {
    set line "device  M13   nmos  OUTP   XP    VSS     VSS   0.60  0.18  1\n"
    set path [variant twice $line $line$line]
    sizerCommand netlist --sizes $path --out $scratch/bad.spice
} -match glob -result {1 {*wavefront-sizer: sizes: *line 18: device M13 is given twice*}}

test sizes-bad-name {a name that starts with a digit fails} -body {
    set path [variant bad_name "device  M7 " "device  7M "]
    sizerCommand netlist --sizes $path --out $scratch/bad.spice
} -match glob -result {1 {*wavefront-sizer: sizes: *line 9: bad device name '7M'*}}

test sizes-units-range {0 and 27 units fail, 1 and 26 pass} -setup {
    set wavefront::sizes::found [dict create]
    set wavefront::sizes::order {}
} -body {
    set result {}
    foreach {name units} {MA 0 MB 1 MC 26 MD 27} {
        lappend result [catch {wavefront::sizes::record device $name nmos D G S B 0.15 0.13 $units} message] $message
    }
    set result
} -result {1 {MA: units '0' is not a whole number from 1 to 26} 0 {} 0 {} 1 {MD: units '27' is not a whole number from 1 to 26}}

test sizes-required-dummy {a comparator device given as a dummy fails} -body {
    set path [variant required_dummy "device  M13   nmos  OUTP   XP    VSS     VSS   0.60  0.18  1" \
                                     "dummy   M13   nmos  VSS   0.60  0.18  1"]
    sizerCommand netlist --sizes $path --out $scratch/bad.spice
} -match glob -result {1 {*wavefront-sizer: sizes: * gives M13 as a dummy*}}

test sizes-absent-file {a sizes file that does not exist fails} -body {
    sizerCommand netlist --sizes $cases/absent.tcl --out $scratch/bad.spice
} -match glob -result {1 {*cannot read*absent.tcl*}}

test sizes-no-output-on-failure {a refused sizes file writes no netlist} -setup {
    file delete $scratch/never.spice
} -body {
    set path [variant no_output "XP    VSS     VSS   0.60" "XP    VSS     VSS   0"]
    sizerCommand netlist --sizes $path --out $scratch/never.spice
    file exists $scratch/never.spice
} -result 0

# M1 has a W/L of 2 a side, so M5 at l = 0.15 has exactly ten times that and
# at l = 0.151 just under.
test sizes-clocked-ratio {M5 just under ten times the W/L of M1 fails, exactly ten passes} -body {
    set weak [variant weak_clocked "DP      VSS   1.50  0.13" "DP      VSS   1.50  0.151" \
                                   "DN      VSS   1.50  0.13" "DN      VSS   1.50  0.151"]
    set ten [variant ten_times "DP      VSS   1.50  0.13" "DP      VSS   1.50  0.15" \
                               "DN      VSS   1.50  0.13" "DN      VSS   1.50  0.15"]
    set weakRun [sizerCommand netlist --sizes $weak --out $scratch/ratio.spice]
    set tenRun [sizerCommand netlist --sizes $ten --out $scratch/ratio.spice]
    list [lindex $weakRun 0] [string match {*M5 has 9.93 times the W/L of M1*} [lindex $weakRun 1]] [lindex $tenRun 0]
} -result {1 1 0}

# At M1's length of 1.30 um M5's ratio is ten for every width, but for 52
# widths of the grid the quotient comes out at 9.999999999999998 (3.76 um is
# one), which the search of the whole range reaches.
test sizes-clocked-ratio-rounding {ten times the W/L reached through a rounding error passes} -body {
    set path [wavefront::procedure::writeFile $scratch/rounded.tcl [wavefront::procedure::sizesText \
        {w1 3.76 l1 1.30 n1 2 m 2 n13 1 n11 1 l13 0.20 w7 0.55} "sizer/wavefront-sizer size" limits]]
    list [expr {(3.76 * 2 / 0.13) / (3.76 * 2 / 1.30) < 10.0}] \
        [lindex [sizerCommand netlist --sizes $path --out $scratch/rounded.spice] 0]
} -result {1 0}

test sizes-variant-guard {a variant whose change does not apply is an error} -body {
    variant stale "device  M99 " "device  M98 "
} -returnCodes error -match glob -result {editedCopy: 'device  M99 ' is not in *}

# ---- kit --------------------------------------------------------------------
test kit-unknown {a kit other than ihp-sg13g2 is refused} -body {
    sizerCommand --kit nokit netlist --sizes $cases/sizes.tcl --out $scratch/kit.spice
} -match glob -result {1 {*kit 'nokit' is not supported*}}

test kit-known {the ihp-sg13g2 kit is accepted} -body {
    lindex [sizerCommand --kit ihp-sg13g2 netlist --sizes $cases/sizes.tcl --out $scratch/kit.spice] 0
} -result 0

test kit-no-root {a kit without PDK_ROOT fails} -body {
    set status [catch {exec env -u PDK_ROOT tclsh sizer/wavefront-sizer netlist --sizes $cases/sizes.tcl --out $scratch/kit.spice 2>@1} output]
    list $status [string match {*wavefront-sizer: kit ihp-sg13g2: PDK_ROOT is not set*} $output]
} -result {1 1}

test kit-no-value {--kit without a name fails} -body {
    sizerCommand --kit
} -match glob -result {1 {*wavefront-sizer: option --kit needs a value*}}

# ---- command line -----------------------------------------------------------
test cli-unknown-command {an unknown command fails with the usage} -body {
    sizerCommand resize
} -match glob -result {1 {*unknown command 'resize'*usage:*}}

test cli-no-value {an option without its value fails} -body {
    sizerCommand netlist --sizes
} -match glob -result {1 {*wavefront-sizer: option --sizes needs a value*}}

set usage [string trim {
usage: wavefront-sizer [--kit ihp-sg13g2] netlist [--sizes FILE] [--out FILE]
       wavefront-sizer [--kit ihp-sg13g2] cost --bench FILE --netlist FILE --params LIST
                       [--corner tt|ss|ff] [--temp DEGC] [--samples N] [--folder DIR]
       wavefront-sizer [--kit ihp-sg13g2] wiring --netlist FILE [--sizes FILE] [--out FILE] [--against FILE]
       wavefront-sizer [--kit ihp-sg13g2] mismatch
       wavefront-sizer [--kit ihp-sg13g2] devices [--sizes FILE] [--limits FILE]
       wavefront-sizer [--kit ihp-sg13g2] ratios [--sizes FILE] [--wiring FILE|none] [--limits FILE] [--samples N]
                       [--folder DIR] [--fit FILE]
       wavefront-sizer [--kit ihp-sg13g2] noise-sources [--netlist FILE] [--sizes FILE] [--limits FILE] [--folder DIR]
       wavefront-sizer [--kit ihp-sg13g2] noise [--netlist FILE] [--corner tt|ss|ff] [--temp DEGC] [--sizes FILE]
                       [--limits FILE] [--folder DIR] [--params LIST] [--wiring FILE|none] [--seed N]
       wavefront-sizer [--kit ihp-sg13g2] noise --signoff [--sizes FILE] [--limits FILE]
       (noise-sources and noise write the netlist from the sizes file into the folder when no --netlist is given,
        and refuse a --netlist or signoff netlist whose devices differ from the sizes file)
       wavefront-sizer [--kit ihp-sg13g2] size [--limits FILE] [--wiring FILE] [--calibration FILE]
                       [--out FILE] [--wiring-out FILE] [--folder DIR] [--samples N]
       wavefront-sizer [--kit ihp-sg13g2] size --search-only FILE [--limits FILE] [--wiring FILE] [--out FILE]
       wavefront-sizer [--kit ihp-sg13g2] calibrate [--limits FILE] [--wiring FILE] [--seed FILE] [--out FILE]
                       [--folder DIR] [--samples N]
       wavefront-sizer [--kit ihp-sg13g2] seed [--sizes FILE] [--wiring FILE] [--limits FILE] [--out FILE]
                       [--folder DIR] [--samples N]
}]

test cli-help {help prints the usage} -body {
    sizerCommand help
} -result [list 0 $usage]

test cli-dash-help {--help prints the usage} -body {
    sizerCommand --help
} -result [list 0 $usage]

test cli-cost-no-bench {cost without --bench fails} -body {
    sizerCommand cost --netlist $cases/sizes.tcl --params {vdd 1.2}
} -match glob -result [list 1 "wavefront-sizer: cost needs --bench\n*"]

test cli-cost-garbled-params {cost with an odd parameter list fails} -body {
    sizerCommand cost --bench benches/comparator/offset.sp --netlist comparator/comparator.spice --params {vdd 1.2 vcm}
} -match glob -result [list 1 "wavefront-sizer: cost: --params 'vdd 1.2 vcm' is not a list of names and values\n*"]

test cli-cost-no-netlist {cost on a missing netlist fails} -body {
    sizerCommand cost --bench benches/comparator/offset.sp --netlist $cases/absent.spice --params {vdd 1.2}
} -match glob -result [list 1 "wavefront-sizer: cost: cannot read *absent.spice\n*"]

# ---- a netlist against its sizes -----------------------------------------------
# 14 devices and 8 dummies in 30 units.
test netlist-match-schematic {the committed netlist holds the devices of the committed sizes} -body {
    wavefront::netlist::match comparator/sizes.tcl comparator/comparator.spice
} -result 30

test netlist-match-extracted {the extracted netlist holds the devices of the committed sizes} -setup {
    requireExtraction
} -body {
    wavefront::netlist::match comparator/sizes.tcl build/extracted/comparator.spice
} -result 30

test netlist-match-other-sizes {the first cut's sizes against the committed netlist fail and name each size} -body {
    wavefront::netlist::match comparator/first_cut.tcl comparator/comparator.spice
} -returnCodes error -result "netlist: comparator/comparator.spice does not hold the devices of\
comparator/first_cut.tcl (sg13_lv_nmos w=2.000 l=0.130: 8 in the sizes, 0 in the netlist;\
sg13_lv_nmos w=2.000 l=1.300: 4 in the sizes, 0 in the netlist; sg13_lv_nmos w=2.040 l=0.130:\
0 in the sizes, 8 in the netlist; sg13_lv_nmos w=2.040 l=1.600: 0 in the sizes, 4 in the netlist;\
sg13_lv_pmos w=0.550 l=0.130: 0 in the sizes, 4 in the netlist; sg13_lv_pmos w=0.600 l=0.130: 4 in\
the sizes, 0 in the netlist)"

test netlist-match-lost-unit {a netlist that lost one unit of M2 fails} -body {
    set copy [editedCopy comparator/comparator.spice $scratch/match/lost_unit.spice \
                  [list "XM2b    DNb   INN   VSS   VSS   sg13_lv_nmos  w=2.04u  l=1.6u\n" ""]]
    wavefront::netlist::match comparator/sizes.tcl $copy
} -returnCodes error -match glob -result {*sg13_lv_nmos w=2.040 l=1.600: 4 in the sizes, 3 in the netlist)}

test netlist-match-extra-unit {a netlist with one unit more than the sizes fails} -body {
    set copy [editedCopy comparator/comparator.spice $scratch/match/extra_unit.spice \
                  [list "XM14 " "XM14x   OUTN  XN    VSS   VSS   sg13_lv_nmos  w=1.5u   l=0.2u\nXM14 "]]
    wavefront::netlist::match comparator/sizes.tcl $copy
} -returnCodes error -match glob -result {*sg13_lv_nmos w=1.500 l=0.200: 6 in the sizes, 7 in the netlist)}

test netlist-census-no-width {a card without its width fails} -body {
    set copy [editedCopy comparator/comparator.spice $scratch/match/no_width.spice \
                  [list "XM7     XP    CLK   VDD   VDD   sg13_lv_pmos  w=0.55u  l=0.13u" \
                        "XM7     XP    CLK   VDD   VDD   sg13_lv_pmos  l=0.13u"]]
    wavefront::netlist::census $copy
} -returnCodes error -match glob -result {netlist: *no_width.spice line * no readable w= in 'XM7 *'}

test netlist-census-garbled-length {a length that is no number fails} -body {
    set copy [editedCopy comparator/comparator.spice $scratch/match/garbled_length.spice \
                  [list "XM8     XN    CLK   VDD   VDD   sg13_lv_pmos  w=0.55u  l=0.13u" \
                        "XM8     XN    CLK   VDD   VDD   sg13_lv_pmos  w=0.55u  l=0.1x3u"]]
    wavefront::netlist::census $copy
} -returnCodes error -match glob -result {netlist: *garbled_length.spice line * no readable l= in 'XM8 *'}

test netlist-census-other-model {an instance of another model fails} -body {
    set copy [editedCopy comparator/comparator.spice $scratch/match/other_model.spice \
                  [list "sg13_lv_pmos  w=0.55u  l=0.13u" "sg13_hv_pmos  w=0.55u  l=0.13u"]]
    wavefront::netlist::census $copy
} -returnCodes error -match glob -result {netlist: *other_model.spice line * no sg13_lv_nmos or sg13_lv_pmos in 'XM7 *'}

test netlist-census-no-subcircuit {a file with no comparator subcircuit fails} -body {
    wavefront::netlist::census comparator/sizes.tcl
} -returnCodes error -result {wiring: comparator/sizes.tcl holds no whole subcircuit comparator}

test netlist-census-absent {a netlist that does not exist fails} -body {
    wavefront::netlist::census $scratch/absent.spice
} -returnCodes error -match glob -result {wiring: cannot read *absent.spice}

# ---- refused line shapes ----------------------------------------------------
# These call the reader and match its whole error, because the command line
# output also carries anything printed, so a refusal that only printed would
# still match there.
test sizes-device-extra-word {a device line with a tenth word fails} -body {
    set path [variant device_extra_word "device  M7    pmos  XP     CLK   VDD     VDD   0.80  0.13  1\n" \
                                        "device  M7    pmos  XP     CLK   VDD     VDD   0.80  0.13  1  2\n"]
    wavefront::sizes::read $path
} -returnCodes error -result "sizes: $scratch/device_extra_word.tcl line 9: device takes name type drain gate source bulk w l units, got 10 words"

test sizes-dummy-extra-word {a dummy line with a seventh word fails} -body {
    set path [variant dummy_extra_word "dummy   MDP   pmos  VDD   2.50  0.25  1\n" \
                                       "dummy   MDP   pmos  VDD   2.50  0.25  1  2\n"]
    wavefront::sizes::read $path
} -returnCodes error -result "sizes: $scratch/dummy_extra_word.tcl line 20: dummy takes name type rail w l units, got 7 words"

test sizes-unknown-command {a line shaped like a dummy under another command fails} -body {
    set path [variant unknown_command "dummy   MDP " "spare   MDX   nmos  VSS   1.50  1.50  2\ndummy   MDP "]
    wavefront::sizes::read $path
} -returnCodes error -result "sizes: $scratch/unknown_command.tcl line 20: unknown command \"spare\""

cleanupTests
