#!/usr/bin/env tclsh
# Joint synthesis of the att_core ladder: two-state tee bits of 1, 2, 4 and 8 dB between a
# 1 kOhm source resistor and a 1 kOhm termination, all built from one res_high_po unit.

namespace eval att {
    variable bits {1 2 4 8}
    variable switchNames {shunt1 shunt2 series4 shunt4 series8 shunt8 trim0 trim1 trim2}
    variable wireNames {rs r1_1 r2_1 r1_2 r2_2 r1_4 r2_4 series4 r1_8 r2_8 series8 rt}
    variable trimWeight {1 2 4}
    variable trimStep 0.05
    variable trimNominal 4
    variable groupLimit 70
    variable restartAbove 0.06
}

proc att::par {a b} {
    if {$a == 0 || $b == 0} { return 0.0 }
    expr {double($a) * $b / ($a + $b)}
}

proc att::db {x} { expr {20.0 * log10(abs($x))} }

# closed forms of one bit

# S21 = 2 Vout / Vsource of one tee between z0 source and z0 load. In the through state the
# series switch (rsw1, or none for the 1 and 2 dB bits) bridges both arms and the shunt arm is
# open, so the bit is one series impedance. In the attenuating state the series switch is open
# and the shunt arm r2 + rsw2 hangs at the middle node.
proc att::tee_s21 {z0 r1 r2 rsw1 rsw2 attenuate} {
    if {!$attenuate} {
        if {$rsw1 eq "none"} {
            set series [expr {2.0 * $r1}]
        } else {
            set series [par [expr {2.0 * $r1}] $rsw1]
        }
        return [expr {2.0 * $z0 / (2.0 * $z0 + $series)}]
    }
    set arm [expr {double($r2) + $rsw2}]
    set outer [expr {double($z0) + $r1}]
    expr {2.0 * $z0 * $arm / ($outer * ($outer + 2.0 * $arm))}
}

proc att::tee_relative {z0 r1 r2 rsw1 rsw2} {
    expr {[db [tee_s21 $z0 $r1 $r2 $rsw1 $rsw2 0]] - [db [tee_s21 $z0 $r1 $r2 $rsw1 $rsw2 1]]}
}

# matched tee of k dB for ideal switches, the usual starting point
proc att::matched_tee {z0 k} {
    set ratio [expr {pow(10.0, $k / 20.0)}]
    list [expr {$z0 * ($ratio - 1.0) / ($ratio + 1.0)}] \
        [expr {2.0 * $z0 * $ratio / ($ratio * $ratio - 1.0)}]
}

# cascade

# design dict keys: order, rsource (preceding stage output), rs, rt, zcm, switch (dict by name),
# r1 and r2 (dicts by bit), trim (list of branch resistances, empty before the trim is placed).
# r2 of the 8 dB bit is the whole arm above its switch until the trim is placed, then the part
# in parallel with the branches.
proc att::shunt_arm {design bit code} {
    set r2 [dict get $design r2 $bit]
    set switch [dict get $design switch shunt$bit]
    if {$bit == 8 && [llength [dict get $design trim]] > 0} {
        set conductance [expr {1.0 / $r2}]
        foreach branch [dict get $design trim] index {0 1 2} {
            # a branch is connected while its code bit is low
            if {!(($code >> $index) & 1)} {
                set conductance [expr {$conductance + 1.0 / ($branch + [dict get $design switch trim$index])}]
            }
        }
        set r2 [expr {1.0 / $conductance}]
    }
    expr {$r2 + [wire $design r2_$bit] + $switch}
}

# drawn wiring that does not scale with the units, in series with the poly of an arm; r1 wiring
# stands in each of the two series arms of its bit
proc att::wire {design name} {
    if {[dict exists $design wire $name]} { return [dict get $design wire $name] }
    return 0.0
}

# elements of the ladder from input port to term in one state, as {series R} and {shunt R}
proc att::ladder_elements {design state code} {
    variable bits
    set elements {}
    foreach bit [dict get $design order] {
        set index [lsearch -exact $bits $bit]
        set r1 [expr {[dict get $design r1 $bit] + [wire $design r1_$bit]}]
        if {($state >> $index) & 1} {
            lappend elements [list series $r1] [list shunt [shunt_arm $design $bit $code]] [list series $r1]
        } elseif {[dict exists $design switch series$bit]} {
            set switch [expr {[dict get $design switch series$bit] + [wire $design series$bit]}]
            lappend elements [list series [par [expr {2.0 * $r1}] $switch]]
        } else {
            lappend elements [list series [expr {2.0 * $r1}]]
        }
    }
    lappend elements [list shunt [expr {[dict get $design rt] + [wire $design rt]}]]
}

# V(term) / V(source). Every shunt and the termination return to cm, which has zcm to ground,
# and the source returns to ground, so the source current flows through zcm in every state.
proc att::cascade_gain {design state {code 4}} {
    set impedance Inf
    set transfer 1.0
    foreach element [lreverse [ladder_elements $design $state $code]] {
        lassign $element kind value
        if {$kind eq "shunt"} {
            set impedance [expr {$impedance == Inf ? double($value) : [par $impedance $value]}]
        } else {
            set transfer [expr {$transfer * $impedance / ($impedance + $value)}]
            set impedance [expr {$impedance + $value}]
        }
    }
    set zcm [dict get $design zcm]
    set loop [expr {[dict get $design rsource] + [dict get $design rs] + [wire $design rs] + $impedance + $zcm}]
    expr {($zcm + $transfer * $impedance) / $loop}
}

# step error of state k: attenuation relative to state 0, minus k dB
proc att::step_errors {design {code 4}} {
    set reference [db [cascade_gain $design 0 $code]]
    set errors {}
    for {set state 1} {$state < 16} {incr state} {
        lappend errors [expr {$reference - [db [cascade_gain $design $state $code]] - $state}]
    }
    return $errors
}

# index (state - 1) and value of the error of largest magnitude
proc att::worst {errors} {
    set best 0
    for {set index 1} {$index < [llength $errors]} {incr index} {
        if {abs([lindex $errors $index]) > abs([lindex $errors $best])} { set best $index }
    }
    list $best [lindex $errors $best]
}

# fit

proc att::nelder_mead {cost start scale iterations} {
    set count [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $count} {incr i} {
        set point $start
        lset point $i [expr {[lindex $point $i] + $scale}]
        lappend simplex $point
    }
    set values {}
    foreach point $simplex { lappend values [{*}$cost $point] }
    for {set step 0} {$step < $iterations} {incr step} {
        set ranked [lsort -real -indices $values]
        set simplex [lmap i $ranked {lindex $simplex $i}]
        set values [lmap i $ranked {lindex $values $i}]
        set centroid [lrepeat $count 0.0]
        foreach point [lrange $simplex 0 end-1] {
            set centroid [lmap c $centroid p $point {expr {$c + $p / $count}}]
        }
        set worstPoint [lindex $simplex end]
        set worstValue [lindex $values end]
        set reflected [lmap c $centroid w $worstPoint {expr {2.0 * $c - $w}}]
        set reflectedValue [{*}$cost $reflected]
        if {$reflectedValue < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worstPoint {expr {3.0 * $c - 2.0 * $w}}]
            set expandedValue [{*}$cost $expanded]
            if {$expandedValue < $reflectedValue} {
                lset simplex end $expanded
                lset values end $expandedValue
            } else {
                lset simplex end $reflected
                lset values end $reflectedValue
            }
            continue
        }
        if {$reflectedValue < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $reflectedValue
            continue
        }
        set contracted [lmap c $centroid w $worstPoint {expr {0.5 * ($c + $w)}}]
        set contractedValue [{*}$cost $contracted]
        if {$contractedValue < $worstValue} {
            lset simplex end $contracted
            lset values end $contractedValue
            continue
        }
        set best [lindex $simplex 0]
        for {set i 1} {$i <= $count} {incr i} {
            set point [lmap b $best p [lindex $simplex $i] {expr {0.5 * ($b + $p)}}]
            lset simplex $i $point
            lset values $i [{*}$cost $point]
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $simplex $best] [lindex $values $best]
}

proc att::with_resistors {design vector} {
    variable bits
    foreach bit $bits {r1log r2log} $vector {
        dict set design r1 $bit [expr {exp($r1log)}]
        dict set design r2 $bit [expr {exp($r2log)}]
    }
    return $design
}

# S21 of the whole ladder in state 0, 2 V(term) / V(source)
proc att::insertion_loss {design {code 4}} {
    expr {-[db [expr {2.0 * [cascade_gain $design 0 $code]}]]}
}

# the state 0 loss is held by a penalty, because the 1 and 2 dB bits alone would otherwise
# buy step accuracy with several dB of loss. The worst error leaves the split of series
# resistance between the 1 and 2 dB bits nearly free, so their parallel units are charged
# 1e-5 dB each, which takes the split with the fewest units and makes the fit repeatable.
# Wiring entered in series can push that split below one group of groupLimit units, which
# no network reaches, so a series arm past the limit is charged 1 dB a unit.
proc att::fit_cost {design power vector} {
    variable groupLimit
    set trial [with_resistors $design $vector]
    set errors [step_errors $trial]
    set unit [expr {2.0 * [dict get $trial rs]}]
    set units [expr {2.0 * $unit * (1.0 / [dict get $trial r1 1] + 1.0 / [dict get $trial r1 2])}]
    set penalty [expr {10.0 * abs([insertion_loss $trial] - [dict get $design loss]) + 1e-5 * $units}]
    foreach bit {1 2} {
        set excess [expr {$unit / [dict get $trial r1 $bit] - 0.98 * $groupLimit}]
        if {$excess > 0} { set penalty [expr {$penalty + $excess}] }
    }
    if {$power eq "max"} { return [expr {abs([lindex [worst $errors] 1]) + $penalty}] }
    set sum 0.0
    foreach error $errors { set sum [expr {$sum + pow(abs($error), $power)}] }
    expr {pow($sum, 1.0 / $power) + $penalty}
}

# all eight resistors at once, from matched tees, through smoother norms to the worst error
proc att::fit {design} {
    variable bits
    variable restartAbove
    set vector {}
    foreach bit $bits {
        lassign [matched_tee 1000.0 $bit] r1 r2
        set r1 [expr {$r1 - [wire $design r1_$bit]}]
        set r2 [expr {$r2 - [dict get $design switch shunt$bit] - [wire $design r2_$bit]}]
        lappend vector [expr {log($r1)}] [expr {log($r2)}]
    }
    foreach {power scale iterations} {2 0.1 1500 8 0.03 1500 max 0.03 1000 max 0.01 1000 max 0.03 1000 max 0.003 1000} {
        lassign [nelder_mead [list att::fit_cost $design $power] $vector $scale $iterations] vector value
    }

    # Wiring can leave the fit in a poorer minimum. Only then are the last stages repeated from
    # their own result, because at zero wiring the repeat trades units for a worse trim code.
    set worst [lindex [worst [step_errors [with_resistors $design $vector]]] 1]
    if {abs($worst) > $restartAbove} {
        lassign [repeat_stages [list att::fit_cost $design max] $vector $value] vector
    }
    with_resistors $design $vector
}

# the last two stages again from their own result while the cost still falls, 40 rounds at most
proc att::repeat_stages {cost vector value} {
    set last Inf
    for {set round 0} {$round < 40 && $value < $last - 1e-6} {incr round} {
        set last $value
        foreach scale {0.03 0.003} {
            lassign [nelder_mead $cost $vector $scale 1000] vector value
        }
    }
    list $vector $value
}

# quantisation to the unit

# every resistor is a chain of groups of parallel units: n single units plus up to three
# groups of p, q and r units, so R = unit (n + 1/p + 1/q + 1/r)
proc att::unit_networks {ratio limit} {
    set whole [expr {int(floor($ratio))}]
    set found {}
    foreach n [list [expr {$whole - 1}] $whole] {
        if {$n < 0} continue
        for {set p 1} {$p <= $limit} {incr p} {
            for {set q $p} {$q <= $limit + 1} {incr q} {
                for {set r $q} {$r <= $limit + 1} {incr r} {
                    set value [expr {$n + 1.0 / $p}]
                    set groups [list $p]
                    if {$q <= $limit} { set value [expr {$value + 1.0 / $q}]; lappend groups $q }
                    if {$r <= $limit} { set value [expr {$value + 1.0 / $r}]; lappend groups $r }
                    if {abs($value / $ratio - 1.0) < 0.02} {
                        set units [expr {$n + [tcl::mathop::+ {*}$groups]}]
                        lappend found [list $value $n $groups $units]
                    }
                    if {$q > $limit} break
                }
            }
        }
    }
    return $found
}

# networks that no smaller network beats on error, fewest units first; the first one within
# tolerance is the starting choice
proc att::candidates {value unit limit tolerance} {
    set ratio [expr {double($value) / $unit}]
    set ranked [lsort -integer -index 4 [lsort -real -index 0 [lmap item [unit_networks $ratio $limit] {
        list [expr {abs([lindex $item 0] / $ratio - 1.0)}] {*}$item
    }]]]
    set front {}
    set least Inf
    foreach item $ranked {
        if {[lindex $item 0] < $least} {
            lappend front $item
            set least [lindex $item 0]
        }
    }
    if {[llength $front] == 0} { return {} }
    set chosen {}
    foreach item $front {
        if {[lindex $item 0] <= $tolerance} { set chosen $item; break }
    }
    if {$chosen eq ""} { set chosen [lindex $front end] }
    set options [list [lrange $chosen 1 end]]
    foreach item $front {
        if {$item ne $chosen && [lindex $item 0] < 5.0 * $tolerance} { lappend options [lrange $item 1 end] }
    }
    return $options
}

proc att::network_text {network} {
    lassign $network value n groups units
    set parts {}
    set singles [expr {$n + [llength [lsearch -all -exact $groups 1]]}]
    if {$singles > 0} { lappend parts "${singles}s" }
    foreach p $groups {
        if {$p > 1} { lappend parts "${p}p" }
    }
    format "%s (%d units)" [join $parts " + "] $units
}

# trim branches across the 8 dB arm, each switched in while its code bit is low
proc att::place_trim {design} {
    variable trimStep
    variable trimWeight
    variable trimNominal
    set arm [dict get $design r2 8]
    set reference [lindex [step_errors $design] 7]

    # conductance that moves the 8 dB step by one trim step
    set low 0.0
    set high [expr {0.2 / $arm}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set trial $design
        dict set trial r2 8 [expr {1.0 / (1.0 / $arm + $middle)}]
        if {[lindex [step_errors $trial] 7] - $reference < $trimStep} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set unitConductance [expr {0.5 * ($low + $high)}]

    set branches {}
    set connected 0.0
    foreach weight $trimWeight index {0 1 2} {
        set branch [expr {1.0 / ($weight * $unitConductance) - [dict get $design switch trim$index]}]
        lappend branches $branch
        if {!(($trimNominal >> $index) & 1)} {
            set connected [expr {$connected + 1.0 / ($branch + [dict get $design switch trim$index])}]
        }
    }
    dict set design r2 8 [expr {1.0 / (1.0 / $arm - $connected)}]
    dict set design trim $branches
    return $design
}

proc att::resistor_names {} {
    variable bits
    set names {}
    foreach bit $bits { lappend names r1_$bit r2_$bit }
    lappend names trim_0 trim_1 trim_2
}

proc att::resistor_get {design name} {
    lassign [split $name _] kind index
    if {$kind eq "trim"} { return [lindex [dict get $design trim] $index] }
    dict get $design $kind $index
}

proc att::resistor_set {design name value} {
    lassign [split $name _] kind index
    if {$kind eq "trim"} {
        set branches [dict get $design trim]
        lset branches $index $value
        dict set design trim $branches
    } else {
        dict set design $kind $index $value
    }
    return $design
}

# the code with the least worst error over states 8 to 15, the states that hold the 8 dB bit;
# states 1 to 7 do not move with the code, and judging state 8 alone can worsen the others
proc att::best_code {design} {
    set best 0
    set bestError Inf
    for {set code 0} {$code < 8} {incr code} {
        set error [lindex [worst [lrange [step_errors $design $code] 7 end]] 1]
        if {abs($error) < $bestError} { set best $code; set bestError [expr {abs($error)}] }
    }
    return $best
}

# networks within 0.5% of each value, nearest first, then a few passes over the other options of
# each bit resistor; each unit is charged 1e-4 dB so that a large network must earn its place
proc att::quantised_cost {design} {
    set units 0
    foreach name [resistor_names] { incr units [lindex [dict get $design network $name] 3] }
    expr {abs([lindex [worst [step_errors $design]] 1]) + 1e-4 * $units}
}

proc att::quantise {design unit limit} {
    set options {}
    foreach name [resistor_names] {
        set list [candidates [resistor_get $design $name] $unit $limit 0.005]
        if {[llength $list] == 0} {
            error "no unit network within 2% of $name = [resistor_get $design $name] Ohm"
        }
        dict set options $name $list
        set design [resistor_set $design $name [expr {$unit * [lindex $list 0 0]}]]
        dict set design network $name [lindex $list 0]
    }
    for {set pass 0} {$pass < 3} {incr pass} {
        foreach name [lrange [resistor_names] 0 7] {
            set bestCost [quantised_cost $design]
            foreach network [dict get $options $name] {
                set trial [resistor_set $design $name [expr {$unit * [lindex $network 0]}]]
                dict set trial network $name $network
                set cost [quantised_cost $trial]
                if {$cost < $bestCost - 1e-9} {
                    set design $trial
                    set bestCost $cost
                }
            }
        }
    }
    return $design
}

# input

proc att::parse_number {what text} {
    if {![string is double -strict $text] || !($text > 0) || $text == Inf} {
        error "$what must be a positive number, got \"$text\""
    }
    expr {double($text)}
}

proc att::parse_order {text} {
    variable bits
    set order [split [string map {, " "} [string trim $text]]]
    set order [lsearch -all -inline -not -exact $order ""]
    if {[lsort $order] ne [lsort $bits] || [llength $order] != 4} {
        error "bit order must name each of 1 2 4 8 once, got \"$text\""
    }
    return $order
}

# a network written as the report writes it, such as 2s 13p 17p, as {value n groups units}
proc att::parse_network {what words} {
    if {[llength $words] == 0} { error "$what names no units" }
    set n 0
    set groups {}
    foreach word $words {
        if {![regexp {^([0-9]+)([sp])$} $word -> count kind] || $count == 0 || ($kind eq "p" && $count < 2)} {
            error "$what: \"$word\" is not Ns or Np with N units (N of 2 or more in parallel)"
        }
        if {$kind eq "s"} { incr n $count } else { lappend groups $count }
    }
    set value [expr {double($n)}]
    foreach p $groups { set value [expr {$value + 1.0 / $p}] }
    list $value $n $groups [expr {$n + [tcl::mathop::+ 0 {*}$groups]}]
}

proc att::set_input {inputs key values} {
    variable switchNames
    variable wireNames
    switch -- $key {
        unit - source - cm - loss {
            if {[llength $values] != 1} { error "$key takes one value, got \"$values\"" }
            set number [lindex $values 0]
            if {$key eq "cm" && [string is double -strict $number] && $number == 0} {
                dict set inputs cm 0.0
            } else {
                dict set inputs $key [parse_number $key $number]
            }
        }
        order {
            dict set inputs order [parse_order [join $values " "]]
        }
        switch {
            if {[llength $values] != 2} { error "switch takes a name and a resistance, got \"$values\"" }
            lassign $values name value
            if {$name ni $switchNames} { error "unknown switch \"$name\", expected one of $switchNames" }
            dict set inputs switch $name [parse_number "switch $name" $value]
        }
        wire {
            if {[llength $values] != 2} { error "wire takes an arm and a resistance, got \"$values\"" }
            lassign $values name value
            if {$name ni $wireNames} { error "unknown wire \"$name\", expected one of $wireNames" }
            if {[string is double -strict $value] && $value == 0} {
                dict set inputs wire $name 0.0
            } else {
                dict set inputs wire $name [parse_number "wire $name" $value]
            }
        }
        drawn {
            set name [lindex $values 0]
            if {$name ni [resistor_names]} { error "unknown resistor \"$name\", expected one of [resistor_names]" }
            dict set inputs drawn $name [parse_network "drawn $name" [lrange $values 1 end]]
        }
        default {
            error "unknown input \"$key\""
        }
    }
    return $inputs
}

proc att::read_input_file {inputs path} {
    if {[catch {open $path} handle]} { error "cannot read input file \"$path\"" }
    set text [read $handle]
    close $handle
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {[catch {set words [split [regsub -all {\s+} $line " "] " "]} message]} {
            error "$path:$lineNumber: $message"
        }
        if {[catch {set inputs [set_input $inputs [lindex $words 0] [lrange $words 1 end]]} message]} {
            error "$path:$lineNumber: $message"
        }
    }
    return $inputs
}

proc att::parse_arguments {arguments} {
    variable switchNames
    set inputs [dict create source 50.0 cm 0.5 loss 1.15 switch {} wire {}]
    if {[llength $arguments] % 2} { error "options come in pairs, got \"$arguments\"" }
    foreach {option value} $arguments {
        switch -- $option {
            -input { set inputs [read_input_file $inputs $value] }
            -unit - -source - -cm - -loss - -order { set inputs [set_input $inputs [string range $option 1 end] [list $value]] }
            -switch - -wire {
                set pair [split $value =]
                if {[llength $pair] != 2} { error "$option takes name=ohms, got \"$value\"" }
                set inputs [set_input $inputs [string range $option 1 end] $pair]
            }
            default { error "unknown option \"$option\"" }
        }
    }
    foreach key {unit order} {
        if {![dict exists $inputs $key]} { error "missing input: $key" }
    }
    foreach name $switchNames {
        if {![dict exists $inputs switch $name]} { error "missing input: switch $name" }
    }
    return $inputs
}

proc att::new_design {inputs} {
    set half [expr {[dict get $inputs unit] / 2.0}]
    dict create order [dict get $inputs order] rsource [dict get $inputs source] \
        rs $half rt $half zcm [dict get $inputs cm] loss [dict get $inputs loss] switch [dict get $inputs switch] \
        wire [dict get $inputs wire] r1 {} r2 {} trim {}
}

# report

proc att::error_line {label errors} {
    set line [format "%-22s" $label]
    foreach error $errors { append line [format " %7.4f" $error] }
    lassign [worst $errors] index value
    append line [format "   worst %7.4f at %d" $value [expr {$index + 1}]]
}

proc att::state_header {} {
    set line [format "%-22s" "state"]
    for {set state 1} {$state < 16} {incr state} { append line [format " %7d" $state] }
    return $line
}

proc att::scaled_switch {design names factor} {
    foreach name $names {
        dict set design switch $name [expr {[dict get $design switch $name] * $factor}]
    }
    return $design
}

proc att::scaled_wiring {design factor} {
    dict for {name value} [dict get $design wire] {
        dict set design wire $name [expr {$value * $factor}]
    }
    return $design
}

# drift rows of the step error for every switch and for the wiring, code held
proc att::drift_lines {design code} {
    variable switchNames
    set reference [step_errors $design $code]
    set lines [list [state_header]]
    foreach name $switchNames {
        foreach factor {1.7 0.7} {
            set moved [step_errors [scaled_switch $design [list $name] $factor] $code]
            lappend lines [error_line "$name x$factor" [lmap m $moved r $reference {expr {$m - $r}}]]
        }
    }
    foreach factor {1.7 0.7} {
        set moved [step_errors [scaled_switch $design $switchNames $factor] $code]
        lappend lines [error_line "all x$factor" [lmap m $moved r $reference {expr {$m - $r}}]]
        lappend lines [error_line "  total" $moved]
    }
    foreach factor {1.3 0.7} {
        set moved [step_errors [scaled_wiring $design $factor] $code]
        lappend lines [error_line "wiring x$factor" [lmap m $moved r $reference {expr {$m - $r}}]]
    }
    return $lines
}

# the drawn networks in place of the quantised ones, with the wiring entered
proc att::drawn_design {design inputs unit} {
    set missing {}
    foreach name [resistor_names] {
        if {![dict exists $inputs drawn $name]} { lappend missing $name }
    }
    if {[llength $missing] > 0} { error "drawn networks must name every resistor, missing $missing" }
    foreach name [resistor_names] {
        set network [dict get $inputs drawn $name]
        set design [resistor_set $design $name [expr {$unit * [lindex $network 0]}]]
        dict set design network $name $network
    }
    return $design
}

proc att::network_lines {design unit} {
    set lines {}
    set total 0
    foreach name [resistor_names] {
        set network [dict get $design network $name]
        set count [expr {$name in {r1_1 r1_2 r1_4 r1_8} ? 2 : 1}]
        incr total [expr {$count * [lindex $network 3]}]
        lappend lines [format "  %-7s %10.3f Ohm  %s%s" $name [expr {$unit * [lindex $network 0]}] \
            [network_text $network] [expr {$count == 2 ? ", each of two arms" : ""}]]
    }
    incr total 4
    lappend lines "  Rs, Rt  [format %10.3f $unit] / 2 Ohm  2p (2 units) each"
    lappend lines "  $total units in the ladder, trim and ports"
}

proc att::code_lines {design} {
    set lines [list [state_header]]
    for {set trial 0} {$trial < 8} {incr trial} {
        lappend lines [error_line "code $trial" [step_errors $design $trial]]
    }
    lappend lines "  best code [best_code $design]"
}

proc att::report {inputs} {
    variable bits
    variable switchNames
    variable groupLimit
    set unit [dict get $inputs unit]
    set lines {}
    lappend lines "# generated by synth/att_synth.tcl; regenerate with: tclsh synth/att_synth.tcl -input synth/att_synth.in > synth/att_synth.out"
    lappend lines ""
    lappend lines "inputs"
    lappend lines [format "  unit %.1f Ohm, Rs = Rt = 2 units in parallel, preceding stage %.1f Ohm, cm %.3f Ohm" \
        $unit [dict get $inputs source] [dict get $inputs cm]]
    lappend lines "  bit order from the input port: [dict get $inputs order]"
    foreach name $switchNames {
        lappend lines [format "  switch %-8s %9.3f Ohm" $name [dict get $inputs switch $name]]
    }
    dict for {name value} [dict get $inputs wire] {
        lappend lines [format "  wire %-10s %9.3f Ohm" $name $value]
    }

    set design [fit [new_design $inputs]]
    lappend lines "" "continuous fit, poly only, whole 8 dB arm above its switch"
    foreach bit $bits {
        lappend lines [format "  %d dB bit  R1 %9.3f  R2 %9.3f Ohm" $bit [dict get $design r1 $bit] [dict get $design r2 $bit]]
    }
    lappend lines [state_header]
    lappend lines [error_line "step error, dB" [step_errors $design]]

    set design [place_trim $design]
    lappend lines "" "8 dB trim placed, code 4 nominal, branches connected while their code bit is low"
    lappend lines [format "  8 dB arm in parallel with the branches %9.3f Ohm" [dict get $design r2 8]]
    foreach branch [dict get $design trim] weight {1 2 4} {
        lappend lines [format "  branch of %4.2f dB %10.1f Ohm" [expr {0.05 * $weight}] $branch]
    }

    set design [quantise $design $unit $groupLimit]
    lappend lines "" "quantised to the unit (Ns = N units in series, Np = N units in parallel, groups in series)"
    lappend lines {*}[network_lines $design $unit]

    set code [best_code $design]
    lappend lines "" "quantised design, step error in dB by trim code"
    lappend lines {*}[code_lines $design]

    lappend lines "" "single bits between 1 kOhm ports, quantised values, with switches and wiring"
    foreach bit $bits {
        set r1 [expr {[dict get $design r1 $bit] + [wire $design r1_$bit]}]
        set arm [expr {[shunt_arm $design $bit $code] - [dict get $design switch shunt$bit]}]
        set series [expr {[dict exists $design switch series$bit] ? [dict get $design switch series$bit] + [wire $design series$bit] : "none"}]
        set shunt [dict get $design switch shunt$bit]
        lappend lines [format "  %d dB bit  S21 through %8.4f dB  attenuating %8.4f dB  relative %7.4f dB" $bit \
            [db [tee_s21 1000.0 $r1 $arm $series $shunt 0]] [db [tee_s21 1000.0 $r1 $arm $series $shunt 1]] \
            [tee_relative 1000.0 $r1 $arm $series $shunt]]
    }

    lappend lines "" "cascade gain in state 0 [format %.4f [db [cascade_gain $design 0 $code]]] dB from the source, code $code"

    lappend lines "" "drift of the step error in dB, trim code $code held, one switch scaled against poly, then the wiring"
    lappend lines {*}[drift_lines $design $code]

    lappend lines "" "cm impedance, trim code $code held, step error in dB"
    lappend lines [state_header]
    foreach zcm {0.0 1.0} {
        set trial $design
        dict set trial zcm $zcm
        lappend lines [error_line "cm $zcm Ohm" [step_errors $trial $code]]
    }

    if {[dict exists $inputs drawn]} {
        set drawn [drawn_design $design $inputs $unit]
        set drawnCode [best_code $drawn]
        lappend lines "" "drawn networks, with the wiring entered"
        lappend lines {*}[network_lines $drawn $unit]
        lappend lines "" "drawn networks, step error in dB by trim code"
        lappend lines {*}[code_lines $drawn]
        lappend lines "" "drawn networks, drift of the step error in dB, trim code $drawnCode held"
        lappend lines {*}[drift_lines $drawn $drawnCode]
    }
    join $lines \n
}

proc att::main {arguments} {
    if {[catch {parse_arguments $arguments} inputs]} {
        puts stderr "att_synth: $inputs"
        puts stderr "usage: tclsh synth/att_synth.tcl -input FILE | -unit OHMS -order 1,4,8,2 -switch NAME=OHMS ... \[-source OHMS\] \[-cm OHMS\] \[-loss DB\]"
        exit 1
    }
    if {[catch {report $inputs} text]} {
        puts stderr "att_synth: $text"
        exit 1
    }
    puts $text
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    att::main $::argv
}
