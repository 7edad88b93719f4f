# ============================================================================
# yardstick.test - version reading and refusals of the yardstick
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $projectRoot tests yardstick.tcl]

# ---- ngspice banner ---------------------------------------------------------
test yardstick-ngspice-banner {the version is read from the banner line} -body {
    yardstick::ngspiceVersion "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n"
} -result 45

test yardstick-ngspice-minor {a minor version is kept whole} -body {
    yardstick::ngspiceVersion "** ngspice-44.2 : Circuit level simulation program"
} -result 44.2

test yardstick-ngspice-garbled {a banner without a version number fails} -body {
    yardstick::ngspiceVersion "** ngspice : Circuit level simulation program"
} -returnCodes error -result {no ngspice version in the banner '** ngspice : Circuit level simulation program'}

test yardstick-ngspice-empty {an empty banner fails} -body {
    yardstick::ngspiceVersion ""
} -returnCodes error -result {no ngspice version in the banner ''}

test yardstick-ngspice-installed {the installed ngspice gives a version} -body {
    regexp {^[0-9]} [yardstick::ngspiceVersion [exec ngspice -v 2>@1]]
} -result 1

# ---- kit changelog and model header -----------------------------------------
test yardstick-changelog {the newest heading gives a name and a date} -body {
    yardstick::changelogEntry "# Changelog\n\nText.\n\n## \[Unreleased\] - 2024-10-14\n\n### Added\n\n## \[0.1\] - 2023-01-01\n"
} -result {Unreleased 2024-10-14}

test yardstick-changelog-garbled {a newest heading without a date fails} -body {
    yardstick::changelogEntry "# Changelog\n\n## Unreleased\n\n## \[0.1\] - 2023-01-01\n"
} -returnCodes error -result {changelog heading '## Unreleased' is not '## [name] - date'}

test yardstick-changelog-none {a changelog without an entry fails} -body {
    yardstick::changelogEntry "# Changelog\n\nNothing yet.\n"
} -returnCodes error -result {no entry heading in the changelog}

test yardstick-model-revision {the revision is read from the library header} -body {
    yardstick::modelRevision "* Model:        PSP 103.6                                     *\n* Revision:     200310                                        *\n"
} -result 200310

test yardstick-model-garbled {a revision that is not a number fails} -body {
    yardstick::modelRevision "* Revision:     20031O                                        *\n"
} -returnCodes error -result {model revision '20031O' is not a number}

test yardstick-model-none {a header without a revision fails} -body {
    yardstick::modelRevision "* Model:        PSP 103.6\n"
} -returnCodes error -result {no Revision line in the model header}

test yardstick-kit-installed {the installed kit gives a changelog entry and a model revision} -body {
    set versions [yardstick::versions]
    list [regexp {^\[[^\]]+\] - \d{4}-\d{2}-\d{2}$} [dict get $versions changelog]] \
         [string is digit -strict [dict get $versions models]]
} -result {1 1}

test yardstick-kit-missing {a PDK_ROOT without the kit fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
    set status [catch {yardstick::versions} message]
    set ::env(PDK_ROOT) $saved
    list $status $message
} -result [list 1 "cannot read [file join $scratch nokit ihp-sg13g2 CHANGELOG.md]"]

# ---- runs -------------------------------------------------------------------
test yardstick-missing-figure {a run that prints no delay fails} -body {
    yardstick::check {delay_plus_ps 313.6}
} -returnCodes error -result {the run printed no delay_minus_ps}

test yardstick-missing-netlist {a source folder without the netlist fails before any run} -setup {
    set source [file join $scratch no_netlist]
    file mkdir $source
    file copy -force tests/cases/yardstick/yardstick.sp $source
} -body {
    yardstick::measure $source [file join $scratch no_netlist_runs] 1
} -returnCodes error -result "cannot read [file join $scratch no_netlist comparator.spice]"

test yardstick-garbled-netlist {a garbled netlist fails the run} -setup {
    set source [file join $scratch garbled]
    file mkdir $source
    file copy -force tests/cases/yardstick/yardstick.sp $source
    editedCopy tests/cases/yardstick/comparator.spice $source/comparator.spice {{.subckt comparator } {.subckt comparatr }}
} -body {
    yardstick::measure $source [file join $scratch garbled_runs] 1
} -returnCodes error -match glob -result {ngspice: *}

test yardstick-zero-runs {a count of zero fails} -body {
    yardstick::measure tests/cases/yardstick [file join $scratch zero_runs] 0
} -returnCodes error -result {run count '0' is not a whole number above zero}

cleanupTests
