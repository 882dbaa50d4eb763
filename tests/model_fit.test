package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches model_fit.tcl]

test figures_read {names and values from a deck's printout} -body {
    set text "Circuit: model\ng_0 = 1.25e-01\nnoise line\n  f3 = 8.0e7  \n"
    set figures [read_figures $text {g_0 f3}]
    list [dict get $figures g_0] [dict get $figures f3]
} -result {1.25e-01 8.0e7}

test figure_missing {a figure that was not printed fails by name} -body {
    read_figures "g_0 = 1\n" {g_0 g_1}
} -returnCodes error -result {figure g_1 was not printed}

test figure_garbled {a figure that is not a number fails} -body {
    read_figures "g_0 = 1.2.3\n" {g_0}
} -returnCodes error -match glob -result {figure g_0 is not a number*}

test corner_known {a single pole at 10 MHz is found within 1%} -body {
    set frequencies {}
    set magnitudes {}
    foreach exponent {5 5.5 6 6.5 7 7.25 7.5 8} {
        set f [expr {10**$exponent}]
        lappend frequencies $f
        lappend magnitudes [expr {-10*log10(1 + ($f/1e7)**2)}]
    }
    set f3 [corner_frequency $frequencies $magnitudes]
    expr {abs($f3/1e7 - 1) < 0.01}
} -result 1

test corner_never {a sweep that never falls 3 dB fails} -body {
    corner_frequency {1e5 1e6} {0 -1}
} -returnCodes error -result {sweep never falls 3 dB}

test corner_unequal {lists of different length fail} -body {
    corner_frequency {1e5 1e6 1e7} {0 -1}
} -returnCodes error -match glob -result {sweep needs*}

test pair_known {a pair fitted to its own magnitudes gives back f0 and q} -body {
    set f0 80e6
    set q 0.9
    set u [expr {1.0/($q*$q) - 2}]
    set x2 [expr {(-$u + sqrt($u*$u + 4))/2}]
    set exact [expr {$f0*sqrt($x2)}]
    lassign [fit_pole_pair $exact 10e6 [pair_magnitude 10e6 $f0 $q]] fit_f0 fit_q
    list [expr {abs($fit_f0/$f0 - 1) < 1e-4}] [expr {abs($fit_q/$q - 1) < 1e-3}]
} -result {1 1}

test pair_real_poles {a low q is told from a high one} -body {
    lassign [fit_pole_pair 50e6 10e6 [pair_magnitude 10e6 [pair_f0 50e6 0.4] 0.4]] f0 q
    expr {abs($q - 0.4) < 1e-3}
} -result 1

test pair_outside {a fit point above the corner fails} -body {
    fit_pole_pair 50e6 60e6 0.5
} -returnCodes error -match glob -result {fit point*}

test worst_both_orders {the largest difference whichever list comes first} -body {
    list [worst_difference {1.0 2.0 3.0} {1.0 2.5 2.9}] [worst_difference {1.0 2.5 2.9} {1.0 2.0 3.0}]
} -result {0.5 0.5}

test worst_sign {a negative difference counts by its size} -body {
    worst_difference {0 -0.3} {0 0.1}
} -result 0.4

test worst_unequal {lists of different length fail} -body {
    worst_difference {1 2} {1}
} -returnCodes error -match glob -result {lists of 2 and 1*}

test farthest_both_orders {the value farthest from the target in either order} -body {
    list [farthest_from 1.0 {0.98 1.03}] [farthest_from 1.0 {1.03 0.98}] [farthest_from 1.0 {1.01 0.95}]
} -result {1.03 1.03 0.95}

test farthest_empty {no values fail} -body {
    farthest_from 1.0 {}
} -returnCodes error -result {no values}

test table_read {range and state keys with their values} -body {
    set text "whole 0 0 1.5\nother 0 0 9\nwhole 1 0 -2.25e-1\n"
    set table [read_table $text whole {0 1} {0}]
    list [dict get $table "0 0"] [dict get $table "1 0"]
} -result {1.5 -2.25e-1}

test table_missing {a state without its line fails} -body {
    read_table "whole 0 0 1.5\n" whole {0} {0 1}
} -returnCodes error -result {whole has no value for range 0 state 1}

test table_garbled {a line of the tag that cannot be read fails} -body {
    read_table "whole 0 0 nan(x)\n" whole {0} {0}
} -returnCodes error -match glob -result {unreadable whole line*}

set sweeps [makeDirectory sweeps]

test sweep_read {two columns of a sweep file} -body {
    set path [makeFile "1e5 7.18\n1e6 7.19\n" sweep.txt $sweeps]
    read_sweep $path
} -result {{1e5 1e6} {7.18 7.19}}

test sweep_missing {a sweep file that does not exist fails} -body {
    read_sweep [file join $sweeps none.txt]
} -returnCodes error -match glob -result {cannot read sweep*}

test sweep_garbled {a line of three columns fails} -body {
    set path [makeFile "1e5 7.18\n1e6 7.19 3\n" bad.txt $sweeps]
    read_sweep $path
} -returnCodes error -match glob -result {unreadable sweep line*}

cleanupTests
