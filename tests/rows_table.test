package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc rows_table.tcl]
set cases [file join $here cases]

test worst_max_both_orders {a max row picks the largest value, whichever comes first} -body {
    list [worst {max 0.3} {0.1 0.25}] [worst {max 0.3} {0.25 0.1}]
} -result {{0.25 0.04999999999999999} {0.25 0.04999999999999999}}

test worst_min_both_orders {a min row picks the smallest value, whichever comes first} -body {
    list [lindex [worst {min 50} {61 55}] 0] [lindex [worst {min 50} {55 61}] 0]
} -result {55 55}

test worst_two_sided {a row with both limits picks the value nearer either one} -body {
    list [lindex [worst {min -2 max 2} {-1.5 0.9}] 0] [lindex [worst {min -2 max 2} {0.9 -1.5}] 0]
} -result {-1.5 -1.5}

test worst_missed_sign {a missed limit gives a negative margin} -body {
    lindex [worst {max 0.3} {0.31}] 1
} -match glob -result {-0.01*}

test values_by_corner {samples and spread rows are grouped by their corner} -body {
    set values [read_values [file join $cases rows_values.csv]]
    list [dict get $values "step_error tt"] [dict get $values "bandwidth_fast ss_hot"] [dict get $values "offset_fast_spread tt"]
} -result {{0.12 0.31} 48.5 {-1.5 0.9}}

test values_garbled {a value that is not a number fails} -body {
    read_values [file join $cases rows_values_garbled.csv]
} -returnCodes error -match glob -result {unreadable values line*}

test values_missing {a values file that does not exist fails} -body {
    read_values [file join $cases none.csv]
} -returnCodes error -match glob -result {cannot read values*}

test limits_read {name, limits and unit of each spec block, other tables skipped} -body {
    set path [makeFile "\[\[corner\]\]\nname = \"tt\"\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain\"\nmin = 50\nunit = \"dB\"\n" limits.toml]
    read_rows [list $path]
} -result {{name gain figure ac.gain min 50 unit dB}}

test limits_garbled {a limit that is not a number fails} -body {
    set path [makeFile "\[\[spec\]\]\nname = \"gain\"\nmax = fifty\n" bad.toml]
    read_rows [list $path]
} -returnCodes error -match glob -result {limit max*}

test table_margin {the table shows the worst value and its margin at each corner} -body {
    set values [read_values [file join $cases rows_values.csv]]
    set text [table run {{name step_error figure steps.step_err_db max 0.3 unit dB}} $values {tt ss_hot}]
    list [string match "*- 0.31 (-0.01)*" $text] [string match "*- step_error*" $text]
} -result {1 1}

cleanupTests
