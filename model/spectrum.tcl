# one-sided amplitude spectrum of a record whose length is a power of two: a sine of amplitude a
# that completes k whole cycles in the record reads a at index k
proc amplitude_spectrum {samples} {
    set count [llength $samples]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "a record of $count samples is no power of two of four or more"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "sample is not a number: $value"
        }
    }

    # bit-reversed order
    set bits [expr {int(round(log($count)/log(2)))}]
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set k 0} {$k < $count} {incr k} {
        set reversed 0
        set word $k
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | ($word & 1)}]
            set word [expr {$word >> 1}]
        }
        lset re $reversed [expr {double([lindex $samples $k])}]
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size*2}]} {
        set half [expr {$size/2}]
        set step [expr {-2*$pi/$size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos($step*$j)}]
            set wi [expr {sin($step*$j)}]
            for {set top $j} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr*$br - $wi*$bi}]
                set ti [expr {$wr*$bi + $wi*$br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }

    set amplitudes [list [expr {abs([lindex $re 0])/$count}]]
    for {set k 1} {$k <= $count/2} {incr k} {
        set scale [expr {$k == $count/2 ? 1.0 : 2.0}]
        lappend amplitudes [expr {$scale*hypot([lindex $re $k], [lindex $im $k])/$count}]
    }
    return $amplitudes
}

# index of the tone at k cycles and its harmonic h in a one-sided spectrum of a record of count
proc folded_bin {k count} {
    set bin [expr {$k % $count}]
    return [expr {$bin > $count/2 ? $count - $bin : $bin}]
}

# THD over harmonics 2 to last, the largest spur other than dc and the tone, and HD2 and HD3, of
# a coherent record of one tone at an odd number of cycles
proc tone_figures {samples cycles {last 9}} {
    set count [llength $samples]
    if {$cycles < 1 || $cycles % 2 == 0 || 2*$cycles >= $count} {
        error "a tone at $cycles cycles must be odd and below half of $count samples"
    }
    set spectrum [amplitude_spectrum $samples]
    set tone [lindex $spectrum $cycles]
    if {$tone <= 0} {
        error "no tone at $cycles cycles"
    }
    set power 0.0
    for {set h 2} {$h <= $last} {incr h} {
        set level [lindex $spectrum [folded_bin [expr {$h*$cycles}] $count]]
        set power [expr {$power + $level*$level}]
        set harmonic($h) $level
    }
    lassign [largest_spur $spectrum [list 0 $cycles]] spur spur_bin
    return [dict create tone $tone \
        thd_dbc [expr {10*log10(max($power, 1e-300)/($tone*$tone))}] \
        hd2_dbc [expr {20*log10(max($harmonic(2), 1e-150)/$tone)}] \
        hd3_dbc [expr {20*log10(max($harmonic(3), 1e-150)/$tone)}] \
        sfdr_db [expr {20*log10($tone/max($spur, 1e-150))}] spur_bin $spur_bin]
}

# the largest line of a spectrum outside the given bins, with its bin
proc largest_spur {spectrum skip} {
    set spur -1.0
    set spur_bin -1
    for {set k 0} {$k < [llength $spectrum]} {incr k} {
        if {$k in $skip} {
            continue
        }
        if {[lindex $spectrum $k] > $spur} {
            set spur [lindex $spectrum $k]
            set spur_bin $k
        }
    }
    if {$spur_bin < 0} {
        error "no spur outside the tones"
    }
    return [list $spur $spur_bin]
}

# third-order products 2 f1 - f2 and 2 f2 - f1 of a coherent two-tone record, the larger against
# the weaker tone, and the output intercept as a peak amplitude
proc two_tone_figures {samples first second} {
    set count [llength $samples]
    foreach cycles [list $first $second] {
        if {$cycles < 1 || 2*$cycles >= $count} {
            error "a tone at $cycles cycles lies outside half of $count samples"
        }
    }
    set lower [expr {2*min($first, $second) - max($first, $second)}]
    set upper [expr {2*max($first, $second) - min($first, $second)}]
    if {$first == $second || $lower < 1 || 2*$upper >= $count} {
        error "tones at $first and $second cycles leave no room for their products"
    }
    set spectrum [amplitude_spectrum $samples]
    set tone [expr {min([lindex $spectrum $first], [lindex $spectrum $second])}]
    if {$tone <= 0} {
        error "a tone is missing"
    }
    set product [expr {max([lindex $spectrum $lower], [lindex $spectrum $upper], 1e-150)}]
    return [dict create tone $tone im3_dbc [expr {20*log10($product/$tone)}] \
        lower_dbc [expr {20*log10(max([lindex $spectrum $lower], 1e-150)/$tone)}] \
        upper_dbc [expr {20*log10(max([lindex $spectrum $upper], 1e-150)/$tone)}] \
        oip3_vpk [expr {$tone*sqrt($tone/$product)}]]
}

# the first count values of a two-column record (time, value) on a uniform grid of step
proc uniform_record {path count step} {
    lassign [read_sweep $path] times values
    if {[llength $times] < $count} {
        error "record $path holds [llength $times] samples, not $count"
    }
    set start [lindex $times 0]
    for {set k 0} {$k < $count} {incr k} {
        if {abs([lindex $times $k] - $start - $k*$step) > 1e-3*$step} {
            error "record $path leaves its grid of $step s at sample $k"
        }
    }
    return [lrange $values 0 [expr {$count - 1}]]
}
