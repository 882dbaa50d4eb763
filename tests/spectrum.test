package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model_fit.tcl]
source [file join $here .. model spectrum.tcl]

# a record of count samples holding amplitude a at k cycles for each pair k a, with phases that
# differ line by line
proc record {count lines} {
    set samples {}
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < $count} {incr n} {
        set value 0.3
        set shift 0.0
        foreach {k a} $lines {
            set shift [expr {$shift + 0.7}]
            set value [expr {$value + $a*sin(2*$pi*$k*$n/$count + $shift)}]
        }
        lappend samples $value
    }
    return $samples
}

proc rounded {figures names} {
    lmap name $names {format %.2f [dict get $figures $name]}
}

test spectrum_known {a tone reads its own amplitude, dc its level} -body {
    set spectrum [amplitude_spectrum [record 256 {13 0.5}]]
    list [format %.6f [lindex $spectrum 13]] [format %.6f [lindex $spectrum 0]] [format %.6f [lindex $spectrum 14]]
} -result {0.500000 0.300000 0.000000}

test spectrum_not_power {a record whose length is no power of two fails} -body {
    amplitude_spectrum [lrepeat 100 0.0]
} -returnCodes error -match glob -result {a record of 100 samples is no power of two*}

test spectrum_garbled {a sample that is not a number fails} -body {
    amplitude_spectrum {0 1 x 3}
} -returnCodes error -match glob -result {sample is not a number: x}

test fold_known {a harmonic above half the record folds back} -body {
    list [folded_bin 26 256] [folded_bin 143 256] [folded_bin 256 256]
} -result {26 113 0}

test tone_known {THD, HD2, HD3 and SFDR of a tone with two harmonics} -body {
    rounded [tone_figures [record 1024 {13 0.5 26 0.0005 39 0.00025}] 13] {thd_dbc hd2_dbc hd3_dbc sfdr_db}
} -result {-59.03 -60.00 -66.02 60.00}

test tone_factor_two {a harmonic twice as large reads 6 dB higher} -body {
    rounded [tone_figures [record 1024 {13 0.5 26 0.001}] 13] {hd2_dbc sfdr_db}
} -result {-53.98 53.98}

test tone_folded {a harmonic past half the record is counted where it folds} -body {
    rounded [tone_figures [record 256 {101 0.5 54 0.0005}] 101] {hd2_dbc thd_dbc}
} -result {-60.00 -60.00}

test tone_spur_either_side {SFDR takes the larger spur whichever side of the tone it lies} -body {
    list [rounded [tone_figures [record 1024 {13 0.5 26 0.0005 200 0.005}] 13] {sfdr_db thd_dbc}] \
        [rounded [tone_figures [record 1024 {13 0.5 26 0.005 200 0.0005}] 13] {sfdr_db thd_dbc}]
} -result {{40.00 -60.00} {40.00 -40.00}}

test tone_even_cycles {a tone at an even count of cycles fails} -body {
    tone_figures [record 256 {12 0.5}] 12
} -returnCodes error -match glob -result {a tone at 12 cycles must be odd*}

test tone_missing {a record without its tone fails} -body {
    tone_figures [lrepeat 256 0.1] 13
} -returnCodes error -match glob -result {no tone at 13 cycles}

test two_tone_known {IM3 and the intercept of two tones with their products} -body {
    set figures [two_tone_figures [record 1024 {97 0.25 103 0.25 91 0.00025 109 0.000125}] 97 103]
    list {*}[rounded $figures {im3_dbc lower_dbc upper_dbc}] [format %.3f [dict get $figures oip3_vpk]]
} -result {-60.00 -60.00 -66.02 7.906}

test two_tone_either_side {the larger product counts whichever side it lies, in either order of tones} -body {
    set low [two_tone_figures [record 1024 {97 0.25 103 0.25 91 0.0005 109 0.00025}] 97 103]
    set high [two_tone_figures [record 1024 {97 0.25 103 0.25 91 0.00025 109 0.0005}] 103 97]
    list [rounded $low im3_dbc] [rounded $high im3_dbc]
} -result {-53.98 -53.98}

test two_tone_weaker {IM3 is taken against the weaker tone} -body {
    rounded [two_tone_figures [record 1024 {97 0.5 103 0.25 91 0.00025}] 97 103] {tone im3_dbc}
} -result {0.25 -60.00}

test two_tone_crowded {tones whose products leave the record fail} -body {
    two_tone_figures [record 256 {3 0.25 100 0.25}] 3 100
} -returnCodes error -match glob -result {tones at 3 and 100 cycles leave no room*}

test two_tone_missing {a record without its tones fails} -body {
    two_tone_figures [lrepeat 256 0.1] 31 37
} -returnCodes error -match glob -result {a tone is missing}

proc write_record {lines} {
    set path [makeFile {} record.txt]
    set handle [open $path w]
    puts -nonewline $handle $lines
    close $handle
    return $path
}

test record_known {the first samples of a uniform record} -body {
    uniform_record [write_record "1e-6 0.1\n1.5e-6 0.2\n2e-6 0.3\n2.5e-6 0.4\n"] 3 0.5e-6
} -result {0.1 0.2 0.3}

test record_short {a record shorter than asked fails} -body {
    uniform_record [write_record "0 0.1\n1 0.2\n"] 4 1
} -returnCodes error -match glob -result {record * holds 2 samples, not 4}

test record_off_grid {a record off its grid fails} -body {
    uniform_record [write_record "0 0.1\n1 0.2\n2.5 0.3\n"] 3 1
} -returnCodes error -match glob -result {record * leaves its grid*}

test record_missing {a record that does not exist fails} -body {
    uniform_record /nonexistent/record.txt 4 1
} -returnCodes error -match glob -result {cannot read sweep*}

cleanupTests
