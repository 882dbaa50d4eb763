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

# magnitude of 1/(1 + s/(w0 q) + (s/w0)^2) at frequency f
proc pair_magnitude {f f0 q} {
    set x [expr {double($f)/$f0}]
    return [expr {1.0/sqrt((1 - $x*$x)**2 + ($x/$q)**2)}]
}

# pole pair through the -3 dB frequency f3 and the magnitude m at f, below f3
proc fit_pole_pair {f3 f m} {
    if {$f <= 0 || $f >= $f3} {
        error "fit point $f must lie between 0 and the corner $f3"
    }
    set low 0.2
    set high 5.0
    foreach q [list $low $high] {
        lappend ends [expr {[pair_magnitude $f [pair_f0 $f3 $q] $q] - $m}]
    }
    if {[lindex $ends 0]*[lindex $ends 1] > 0} {
        error "no pole pair meets magnitude $m at $f with corner $f3"
    }
    for {set k 0} {$k < 60} {incr k} {
        set q [expr {sqrt($low*$high)}]
        if {[pair_magnitude $f [pair_f0 $f3 $q] $q] > $m} {
            set high $q
        } else {
            set low $q
        }
    }
    set q [expr {sqrt($low*$high)}]
    return [list [pair_f0 $f3 $q] $q]
}

# natural frequency that puts the -3 dB point of a pair of quality q at f3
proc pair_f0 {f3 q} {
    set b [expr {1.0/($q*$q) - 2}]
    set u [expr {(-$b + sqrt($b*$b + 4))/2}]
    return [expr {$f3/sqrt($u)}]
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

