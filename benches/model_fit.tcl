# numbers printed by a deck as "name = value", one a line
proc read_figures {text names} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name was not printed"
        }
    }
    return $figures
}

# frequency where a magnitude in dB first falls 3 dB below its first point, log-interpolated
proc corner_frequency {frequencies magnitudes} {
    if {[llength $frequencies] != [llength $magnitudes] || [llength $frequencies] < 2} {
        error "sweep needs equal lists of two points or more"
    }
    set threshold [expr {[lindex $magnitudes 0] - 3.0}]
    for {set k 1} {$k < [llength $magnitudes]} {incr k} {
        set low [lindex $magnitudes $k]
        if {$low < $threshold} {
            set high [lindex $magnitudes [expr {$k - 1}]]
            set f1 [lindex $frequencies [expr {$k - 1}]]
            set f2 [lindex $frequencies $k]
            set share [expr {($high - $threshold)/($high - $low)}]
            return [expr {$f1*exp($share*log($f2/$f1))}]
        }
    }
    error "sweep never falls 3 dB"
}

# largest absolute difference of two equal lists
proc worst_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "lists of [llength $first] and [llength $second] values cannot be compared"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# largest absolute phase difference in degrees of two equal lists, each difference taken within
# half a turn, so that -179 and 179 lie 2 degrees apart
proc worst_phase_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "lists of [llength $first] and [llength $second] phases cannot be compared"
    }
    set worst 0.0
    foreach a $first b $second {
        set turn [expr {fmod($a - $b, 360.0)}]
        if {$turn > 180} {
            set turn [expr {$turn - 360}]
        } elseif {$turn <= -180} {
            set turn [expr {$turn + 360}]
        }
        set worst [expr {max($worst, abs($turn))}]
    }
    return $worst
}

# the value farthest from a target
proc farthest_from {target values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set pick [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($pick - $target)} {
            set pick $value
        }
    }
    return $pick
}

# "tag range state value" lines as a dict keyed by range and state, all of them present
proc read_table {text tag ranges states} {
    set table {}
    foreach line [split $text \n] {
        if {[lindex [split [string trim $line]] 0] ne $tag} {
            continue
        }
        if {![regexp "^\\s*$tag\\s+(\\d+)\\s+(\\d+)\\s+(\\S+)\\s*$" $line -> range state value]
                || ![string is double -strict $value]} {
            error "unreadable $tag line: $line"
        }
        dict set table "$range $state" $value
    }
    foreach range $ranges {
        foreach state $states {
            if {![dict exists $table "$range $state"]} {
                error "$tag has no value for range $range state $state"
            }
        }
    }
    return $table
}

# two columns of a wrdata file, frequency and value
proc read_sweep {path} {
    if {[catch {open $path} handle]} {
        error "cannot read sweep $path"
    }
    set frequencies {}
    set values {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            close $handle
            error "unreadable sweep line in $path: $line"
        }
        lappend frequencies [lindex $words 0]
        lappend values [lindex $words 1]
    }
    close $handle
    if {[llength $frequencies] < 2} {
        error "sweep $path has fewer than two points"
    }
    return [list $frequencies $values]
}

# the model in its harness: preceding stage, code pins, vocm and the ADC load
proc model_circuit {root osdi card vdd vocm} {
    return ".control
pre_osdi $osdi
.endc
.include $card
.include $root/benches/code_pins.spice
.param vdd=$vdd vocm=$vocm
Vdd vdd 0 {vdd}
Vocm vocmsrc 0 {vocm}
Rocm vocmsrc vocm 10
Vsig sig 0 dc 0 ac 1
.include $root/benches/prestage.spice
Xpre cm port sig prestage
Nladder port cm out vocm a0 a1 a2 a3 lp vdd 0 mladder
Cadc out 0 2p"
}


# pole pair through a complex response h = re + j im at frequency f, h normalised to 1 at low
# frequency: 1/h = 1 - x^2 + j x/q with x = f/f0
proc fit_pole_pair_at {f re im} {
    set size [expr {$re*$re + $im*$im}]
    if {$f <= 0 || $size == 0} {
        error "no response to fit at $f Hz"
    }
    set inverse_re [expr {$re/$size}]
    set inverse_im [expr {-$im/$size}]
    if {$inverse_re >= 1 || $inverse_im <= 0} {
        error "response $re $im at $f Hz is no stable pole pair"
    }
    set x [expr {sqrt(1 - $inverse_re)}]
    return [list [expr {$f/$x}] [expr {$x/$inverse_im}]]
}

# magnitude of (1 + s lead)/(1 + s/(w0 q) + (s/w0)^2) at frequency f
proc lead_pair_magnitude {f f0 q lead} {
    set x [expr {double($f)/$f0}]
    set zero [expr {2*acos(-1)*$f*$lead}]
    return [expr {sqrt(1 + $zero*$zero)/sqrt((1 - $x*$x)**2 + ($x/$q)**2)}]
}

# pole pair and a real zero (1 + s lead) through a complex response h = re + j im at frequency f,
# normalised to 1 at low frequency, with the zero set so that the magnitude at f2 is m2; a pair
# alone that already lies at or below m2 there takes no zero
proc fit_lead_pair {f re im f2 m2} {
    if {$f2 <= $f || $m2 <= 0} {
        error "second point $f2 Hz, $m2 must lie above the fit point $f Hz with a magnitude"
    }
    lassign [fit_pole_pair_at $f $re $im] f0 q
    if {[lead_pair_magnitude $f2 $f0 $q 0] <= $m2} {
        return [list $f0 $q 0.0]
    }

    # widen the zero in small steps until the magnitude is passed, then bisect
    set omega [expr {2*acos(-1)*$f}]
    set step [expr {0.02/(2*acos(-1)*$f2)}]
    set low 0.0
    set high ""
    for {set k 1} {$k <= 500} {incr k} {
        set lead [expr {$k*$step}]
        if {[catch {lead_pair_at $f $re $im $omega $lead} fit]} {
            break
        }
        if {[lead_pair_magnitude $f2 {*}$fit $lead] <= $m2} {
            set high $lead
            break
        }
        set low $lead
    }
    if {$high eq ""} {
        error "no pole pair and zero through $re $im at $f Hz meet $m2 at $f2 Hz"
    }
    for {set k 0} {$k < 60} {incr k} {
        set lead [expr {($low + $high)/2}]
        if {[lead_pair_magnitude $f2 {*}[lead_pair_at $f $re $im $omega $lead] $lead] > $m2} {
            set low $lead
        } else {
            set high $lead
        }
    }
    set lead [expr {($low + $high)/2}]
    return [list {*}[lead_pair_at $f $re $im $omega $lead] $lead]
}

# value of a sweep at frequency f, interpolated on a log frequency scale
proc sweep_at {frequencies values f} {
    if {[llength $frequencies] != [llength $values] || [llength $frequencies] < 2} {
        error "sweep needs equal lists of two points or more"
    }
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        if {$f >= $f1 && $f <= $f2 && $f2 > $f1} {
            return [expr {$v1 + ($v2 - $v1)*log($f/$f1)/log($f2/$f1)}]
        }
    }
    error "sweep does not reach $f Hz"
}

# the pair left when the zero (1 + j omega lead) is divided out of h
proc lead_pair_at {f re im omega lead} {
    set zero [expr {$omega*$lead}]
    set size [expr {1 + $zero*$zero}]
    return [fit_pole_pair_at $f [expr {($re + $im*$zero)/$size}] [expr {($im - $re*$zero)/$size}]]
}

# pole and zero (1 + s tz)/(1 + s tp) through a complex response h = re + j im at frequency f, h
# normalised to 1 at low frequency; tz may be negative or zero
proc fit_pole_zero {f re im} {
    if {$f <= 0} {
        error "no response to fit at $f Hz"
    }
    if {$im >= 0 || $re >= 1} {
        error "response $re $im at $f Hz has no pole"
    }
    set omega [expr {2*acos(-1)*$f}]
    set x_pole [expr {($re - 1)/$im}]
    set x_zero [expr {$im + $re*$x_pole}]
    return [list [expr {$x_pole/$omega}] [expr {$x_zero/$omega}]]
}

# least-squares polynomial c0 + c1 x + ... of the given order, by the normal equations
proc polynomial_fit {xs ys order} {
    set size [expr {$order + 1}]
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2*$size} {
        error "a fit of order $order needs [expr {2*$size}] or more pairs, not [llength $xs] and [llength $ys]"
    }
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $x**($row + $column)}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $y*$x**$row}]
        }
    }

    # elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-300} {
            error "polynomial fit is singular"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$matrix($row,$pivot)/$matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor*$matrix($pivot,$column)}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {$matrix($row,$size)/$matrix($row,$row)}]
    }
    return $coefficients
}

# static curve of a dc transfer about its centre input: out - out0 = d + k2 d^2 + k3 d^3 with
# d = c1 (in - centre), fitted where the output lies within span of its level at the centre
proc static_curve {inputs outputs centre span} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] < 2} {
        error "dc transfer needs equal lists of two points or more"
    }
    set level ""
    foreach x1 [lrange $inputs 0 end-1] x2 [lrange $inputs 1 end] y1 [lrange $outputs 0 end-1] y2 [lrange $outputs 1 end] {
        if {($x1 - $centre)*($x2 - $centre) <= 0 && $x1 != $x2} {
            set level [expr {$y1 + ($y2 - $y1)*($centre - $x1)/($x2 - $x1)}]
            break
        }
    }
    if {$level eq ""} {
        error "dc transfer does not reach its centre input $centre"
    }
    set xs {}
    set ys {}
    foreach x $inputs y $outputs {
        if {abs($y - $level) <= $span} {
            lappend xs [expr {$x - $centre}]
            lappend ys $y
        }
    }
    lassign [polynomial_fit $xs $ys 3] c0 c1 c2 c3
    if {$c1 <= 0} {
        error "dc transfer falls at its centre"
    }
    return [list [expr {$c2/$c1**2}] [expr {$c3/$c1**3}]]
}

# the static curve d + k2 d^2 + k3 d^3 must rise everywhere from low to high
proc check_monotonic {k2 k3 low high} {
    set points [list $low $high]
    if {$k3 != 0} {
        set turn [expr {-$k2/(3.0*$k3)}]
        if {$turn > $low && $turn < $high} {
            lappend points $turn
        }
    }
    foreach d $points {
        if {1 + 2*$k2*$d + 3*$k3*$d*$d <= 0} {
            error "static curve with k2 $k2 and k3 $k3 turns over between $low and $high"
        }
    }
}

# white density a and flicker corner fc of an input noise (a (1 + fc/f)) that, shaped by the
# pair's squared magnitude, meets the output density at the lowest frequency and the output power
# over the whole sweep (trapezoids on the sweep's own points)
proc flicker_fit {frequencies densities shaping} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $densities] != $count || [llength $shaping] != $count} {
        error "noise fit needs equal lists of two points or more"
    }
    set power 0.0
    set flat 0.0
    set falling 0.0
    for {set k 1} {$k < $count} {incr k} {
        set f1 [lindex $frequencies [expr {$k - 1}]]
        set f2 [lindex $frequencies $k]
        set s1 [lindex $shaping [expr {$k - 1}]]
        set s2 [lindex $shaping $k]
        set width [expr {($f2 - $f1)/2.0}]
        set power [expr {$power + $width*([lindex $densities [expr {$k - 1}]]**2 + [lindex $densities $k]**2)}]
        set flat [expr {$flat + $width*($s1 + $s2)}]
        set falling [expr {$falling + $width*($s1/$f1 + $s2/$f2)}]
    }
    set lowest [lindex $frequencies 0]
    set referred [expr {[lindex $densities 0]**2/[lindex $shaping 0]}]
    set white [expr {($power - $lowest*$referred*$falling)/($flat - $lowest*$falling)}]
    set flicker [expr {$lowest*($referred - $white)}]
    if {$white <= 0 || $flicker < 0} {
        error "noise spectrum is no white floor with flicker below it"
    }
    return [list [expr {sqrt($white)}] [expr {$flicker/$white}]]
}
