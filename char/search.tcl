namespace eval search {}

# trial is called with a value and returns 1 where the cell works, 0 where it is
# disturbed; the cell must work at the upper end and be disturbed at the lower
proc search::bisect {trial lower upper steps} {
    if {!($lower < $upper)} {
        error "empty bracket $lower to $upper"
    }
    set at_upper [{*}$trial $upper]
    set at_lower [{*}$trial $lower]
    if {![string is boolean -strict $at_upper] || ![string is boolean -strict $at_lower]} {
        error "a trial gave no outcome"
    }
    if {!$at_upper || $at_lower} {
        error "bracket [format %.4f $lower] to [format %.4f $upper] ns holds no boundary\
               (works at the lower end: $at_lower, at the upper end: $at_upper)"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($lower + $upper) / 2.0}]
        set outcome [{*}$trial $middle]
        if {![string is boolean -strict $outcome]} {
            error "a trial gave no outcome"
        }
        if {$outcome} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    return [list $lower $upper]
}

# the value to ship: the least working value found, moved a little to the safe side
proc search::shipped {upper {margin 0.02}} {
    return [expr {$upper + $margin * abs($upper)}]
}

# the worse of two constraints is the greater
proc search::worse {first second} {
    return [expr {$first >= $second ? $first : $second}]
}
