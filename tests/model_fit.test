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

test worst_both_orders {the largest difference whichever list comes first} -body {
    list [worst_difference {1.0 2.0 3.0} {1.0 2.5 2.9}] [worst_difference {1.0 2.5 2.9} {1.0 2.0 3.0}]
} -result {0.5 0.5}

test worst_sign {a negative difference counts by its size} -body {
    worst_difference {0 -0.3} {0 0.1}
} -result 0.4

test worst_unequal {lists of different length fail} -body {
    worst_difference {1 2} {1}
} -returnCodes error -match glob -result {lists of 2 and 1*}

test phase_known {a phase difference is taken in degrees as it is} -body {
    worst_phase_difference {-12.8 -32.1} {-12.5 -32.6}
} -result 0.5

test phase_both_orders {the largest phase difference whichever list comes first} -body {
    list [worst_phase_difference {0 -10 5} {0.5 -12 5}] [worst_phase_difference {0.5 -12 5} {0 -10 5}]
} -result {2.0 2.0}

test phase_wrap {phases either side of half a turn lie close} -body {
    list [worst_phase_difference {-179} {179}] [worst_phase_difference {359} {-1}]
} -result {2.0 0.0}

test phase_unequal {lists of different length fail} -body {
    worst_phase_difference {1 2} {1}
} -returnCodes error -match glob -result {lists of 2 and 1 phases*}

test phase_garbled {a phase that is not a number fails} -body {
    worst_phase_difference {abc} {1}
} -returnCodes error -match glob -result *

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

test pair_at_known {a pair fitted to its own complex response gives back f0 and q} -body {
    set x [expr {10e6/120e6}]
    set q 0.8
    set denominator [expr {(1 - $x*$x)**2 + ($x/$q)**2}]
    set re [expr {(1 - $x*$x)/$denominator}]
    set im [expr {-($x/$q)/$denominator}]
    lassign [fit_pole_pair_at 10e6 $re $im] f0 fit_q
    list [format %.6g $f0] [format %.6g $fit_q]
} -result {1.2e+08 0.8}

test pair_at_q_told {halving q is seen} -body {
    set x [expr {10e6/40e6}]
    foreach q {0.3 0.6} {
        set denominator [expr {(1 - $x*$x)**2 + ($x/$q)**2}]
        lappend fits [format %.4g [lindex [fit_pole_pair_at 10e6 [expr {(1 - $x*$x)/$denominator}] \
            [expr {-($x/$q)/$denominator}]] 1]]
    }
    set fits
} -result {0.3 0.6}

test pair_at_leading {a response that leads in phase is no pole pair} -body {
    fit_pole_pair_at 10e6 0.98 0.05
} -returnCodes error -match glob -result {*no stable pole pair}

test pair_at_garbled {a response that is not a number fails} -body {
    fit_pole_pair_at 10e6 abc 0.1
} -returnCodes error -match glob -result *

test lead_magnitude_known {magnitude of a pair and zero at the pair's own frequency} -body {
    list [format %.6f [lead_pair_magnitude 1e8 1e8 0.5 0]] \
        [format %.6f [lead_pair_magnitude 1e8 1e8 0.5 [expr {1/(2*acos(-1)*1e8)}]]]
} -result {0.500000 0.707107}

# complex response of (1 + s lead)/(1 + s/(w0 q) + (s/w0)^2) at f
proc lead_pair_response {f f0 q lead} {
    set x [expr {double($f)/$f0}]
    set zero [expr {2*acos(-1)*$f*$lead}]
    set dr [expr {1 - $x*$x}]
    set di [expr {$x/$q}]
    set size [expr {$dr*$dr + $di*$di}]
    return [list [expr {($dr + $zero*$di)/$size}] [expr {($zero*$dr - $di)/$size}]]
}

test lead_pair_known {pair and zero from the response at 10 MHz and the magnitude at 60 MHz} -body {
    lassign [lead_pair_response 10e6 85e6 0.69 1e-9] re im
    set m2 [lead_pair_magnitude 60e6 85e6 0.69 1e-9]
    lmap value [fit_lead_pair 10e6 $re $im 60e6 $m2] {format %.4g $value}
} -result {8.5e+07 0.69 1e-09}

test lead_pair_factor_two {a zero twice as slow is told} -body {
    lassign [lead_pair_response 10e6 85e6 0.69 2e-9] re im
    set m2 [lead_pair_magnitude 60e6 85e6 0.69 2e-9]
    format %.4g [lindex [fit_lead_pair 10e6 $re $im 60e6 $m2] 2]
} -result 2e-09

test lead_pair_none {a pair that already lies below the second magnitude takes no zero} -body {
    lassign [lead_pair_response 10e6 85e6 0.69 0] re im
    set m2 [expr {1.01*[lead_pair_magnitude 60e6 85e6 0.69 0]}]
    lmap value [fit_lead_pair 10e6 $re $im 60e6 $m2] {format %.4g $value}
} -result {8.5e+07 0.69 0}

test lead_pair_unreachable {a magnitude that no zero reaches fails} -body {
    lassign [lead_pair_response 10e6 85e6 0.69 0] re im
    fit_lead_pair 10e6 $re $im 60e6 1e-6
} -returnCodes error -match glob -result {no pole pair and zero*}

test lead_pair_order {a second point below the fit point fails} -body {
    fit_lead_pair 10e6 0.99 -0.1 5e6 0.9
} -returnCodes error -match glob -result {second point*}

test sweep_at_known {a value between points on a log scale} -body {
    list [format %.4f [sweep_at {1e6 1e7 1e8} {0 -10 -30} [expr {sqrt(10)*1e6}]]] \
        [format %.4f [sweep_at {1e6 1e7 1e8} {0 -10 -30} 1e8]]
} -result {-5.0000 -30.0000}

test sweep_at_outside {a frequency beyond the sweep fails} -body {
    sweep_at {1e6 1e7} {0 -10} 2e7
} -returnCodes error -match glob -result {sweep does not reach*}

test sweep_at_unequal {lists of different length fail} -body {
    sweep_at {1e6 1e7} {0} 2e6
} -returnCodes error -match glob -result {sweep needs*}

test pole_zero_known {pole and zero from their own response} -body {
    set omega [expr {2*acos(-1)*10e6}]
    set tp 2e-9
    set tz 0.25e-9
    set denominator [expr {1 + ($omega*$tp)**2}]
    set re [expr {(1 + $omega*$omega*$tp*$tz)/$denominator}]
    set im [expr {$omega*($tz - $tp)/$denominator}]
    lassign [fit_pole_zero 10e6 $re $im] fit_tp fit_tz
    list [format %.6g $fit_tp] [format %.6g $fit_tz]
} -result {2e-09 2.5e-10}

test pole_zero_right_half {a zero in the right half-plane comes back negative} -body {
    set omega [expr {2*acos(-1)*10e6}]
    set tp 1e-9
    set tz -0.4e-9
    set denominator [expr {1 + ($omega*$tp)**2}]
    set re [expr {(1 + $omega*$omega*$tp*$tz)/$denominator}]
    set im [expr {$omega*($tz - $tp)/$denominator}]
    lassign [fit_pole_zero 10e6 $re $im] fit_tp fit_tz
    list [format %.6g $fit_tp] [format %.6g $fit_tz]
} -result {1e-09 -4e-10}

test pole_zero_single_pole {a bare pole has no zero} -body {
    set x 0.2
    lassign [fit_pole_zero 10e6 [expr {1/(1 + $x*$x)}] [expr {-$x/(1 + $x*$x)}]] tp tz
    list [format %.6g [expr {$tp*2*acos(-1)*10e6}]] [expr {abs($tz) < 1e-20}]
} -result {0.2 1}

test pole_zero_garbled {a response that is not a number fails} -body {
    fit_pole_zero 10e6 0.9 {}
} -returnCodes error -match glob -result *

test pole_zero_no_lag {a response without lag has no pole} -body {
    fit_pole_zero 10e6 0.99 0.01
} -returnCodes error -match glob -result {*has no pole}

test polynomial_known {a cubic comes back from its own points} -body {
    set xs {}
    set ys {}
    for {set k -5} {$k <= 5} {incr k} {
        set x [expr {$k/10.0}]
        lappend xs $x
        lappend ys [expr {1 + 2*$x - 0.5*$x*$x + 0.25*$x**3}]
    }
    lmap c [polynomial_fit $xs $ys 3] {format %.6f $c}
} -result {1.000000 2.000000 -0.500000 0.250000}

test polynomial_short {too few points fail} -body {
    polynomial_fit {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {a fit of order 3 needs*}

proc transfer {gain k2 k3 top} {
    set inputs {}
    set outputs {}
    for {set k 0} {$k <= 200} {incr k} {
        set x [expr {$top*$k/200.0}]
        set d [expr {$gain*($x - 0.4)}]
        lappend inputs $x
        lappend outputs [expr {max(0.0, min(1.8, 0.9 + $d + $k2*$d*$d + $k3*$d**3))}]
    }
    return [list $inputs $outputs]
}

test static_known {k2 and k3 of a clipped cubic transfer} -body {
    lassign [transfer 2.25 -0.02 0.05 0.9] inputs outputs
    lmap k [static_curve $inputs $outputs 0.4 0.55] {format %.5f $k}
} -result {-0.02000 0.05000}

test static_sign {a sign swap of k2 is seen} -body {
    lassign [transfer 2.25 0.02 0.05 0.9] inputs outputs
    format %.5f [lindex [static_curve $inputs $outputs 0.4 0.55] 0]
} -result 0.02000

test static_off_centre {a transfer that never reaches its centre fails} -body {
    lassign [transfer 2.25 0 0 0.3] inputs outputs
    static_curve $inputs $outputs 0.4 0.55
} -returnCodes error -match glob -result {dc transfer does not reach*}

test static_unequal {lists of different length fail} -body {
    static_curve {0 0.5 0.9} {0 1} 0.4 0.55
} -returnCodes error -match glob -result {dc transfer needs*}

test monotonic_holds {a gentle curve rises over the swing} -body {
    check_monotonic -0.02 0.05 -0.9 0.9
} -result {}

test monotonic_turns {a curve that turns over between the limits fails} -body {
    check_monotonic 0 -1.0 -0.9 0.9
} -returnCodes error -match glob -result {static curve*turns over*}

proc noise_spectrum {white corner f0 q} {
    set frequencies {}
    set densities {}
    set shaping {}
    for {set k 0} {$k <= 47} {incr k} {
        set f [expr {1e3*10**($k/10.0)}]
        set pair [expr {[lead_pair_magnitude $f $f0 $q 0]**2}]
        lappend frequencies $f
        lappend shaping $pair
        lappend densities [expr {sqrt($white*$white*(1 + $corner/$f)*$pair)}]
    }
    return [list $frequencies $densities $shaping]
}

test flicker_known {white density and corner of their own spectrum} -body {
    lassign [noise_spectrum 30e-9 150e3 40e6 0.6] frequencies densities shaping
    lassign [flicker_fit $frequencies $densities $shaping] white corner
    list [format %.4g $white] [format %.4g $corner]
} -result {3e-08 1.5e+05}

test flicker_corner_low {a corner ten times lower is told} -body {
    lassign [noise_spectrum 30e-9 15e3 40e6 0.6] frequencies densities shaping
    format %.4g [lindex [flicker_fit $frequencies $densities $shaping] 1]
} -result 1.5e+04

test flicker_rising {a spectrum that rises towards low frequency fastest at the top fails} -body {
    flicker_fit {1e3 1e4 1e5} {1e-9 1e-8 1e-6} {1 1 1}
} -returnCodes error -match glob -result {noise spectrum is no white floor*}

test flicker_unequal {lists of different length fail} -body {
    flicker_fit {1e3 1e4} {1e-8} {1 1}
} -returnCodes error -match glob -result {noise fit needs*}

cleanupTests
