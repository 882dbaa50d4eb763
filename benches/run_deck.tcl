# writes a deck into the work folder and runs it, failing on any ngspice error
proc ngspice {work name deck} {
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle

    # notes go to stderr, which would otherwise split printed lines
    set errors [file join $work $name.err]
    set failed [catch {exec ngspice -b $path 2> $errors} output]
    set log [open [file join $work $name.log] w]
    puts $log $output
    close $log
    if {$failed} {
        error "ngspice failed on $name.sp (see $name.log and $name.err)"
    }
    set handle [open $errors]
    set notes [read $handle]
    close $handle
    foreach text [list $output $notes] {
        if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
            error "ngspice reported an error on $name.sp: $line"
        }
    }
    return $output
}
