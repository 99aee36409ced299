namespace eval rows {
    variable tap_cell TAP
}

proc rows::read_text {file} {
    if {[catch {open $file} channel]} {
        error "cannot read $file"
    }
    set text [read $channel]
    close $channel
    return $text
}

# {cell sites} from the MACRO blocks of LEF files; every cell must fit the row
proc rows::read_sizes {files} {
    set sizes [dict create]
    foreach file $files {
        set number 0
        set macro ""
        foreach line [split [read_text $file] \n] {
            incr number
            set line [string trim [regsub {#.*$} $line ""]]
            if {[regexp {^MACRO\s+(\S+)$} $line -> name]} {
                set macro $name
            } elseif {$macro ne "" && $line eq "END $macro"} {
                if {![dict exists $sizes $macro]} {
                    error "$file: line $number: MACRO $macro has no SIZE"
                }
                set macro ""
            } elseif {$macro ne "" && [regexp {^SIZE\M} $line]} {
                if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]
                        || ![string is double -strict $width] || ![string is double -strict $height]} {
                    error "$file: line $number: garbled SIZE"
                }
                if {abs($height - $template::height) > 1e-6} {
                    error "$file: line $number: $macro is $height um high, not the row's $template::height"
                }
                set sites [expr {$width / $template::site_width}]
                if {abs($sites - round($sites)) > 1e-6} {
                    error "$file: line $number: $macro is $width um wide, not a whole number of sites"
                }
                dict set sizes $macro [expr {round($sites)}]
            }
        }
        if {$macro ne ""} {
            error "$file: MACRO $macro is not closed"
        }
    }
    return $sizes
}

# {instance cell} of a structural netlist as block/generate.tcl writes it
proc rows::read_instances {file} {
    set text [regsub -all {//[^\n]*} [read_text $file] ""]
    set instances {}
    set modules 0
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || $statement eq "endmodule"} {
            continue
        }
        if {[regexp {^endmodule\s+(.*)$} $statement -> statement]} {
            set statement [string trim $statement]
        }
        if {[regexp {^module\s} $statement]} {
            incr modules
        } elseif {[regexp {^(input|output|wire)\s} $statement]} {
            continue
        } elseif {[regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $statement -> cell name pins]} {
            lappend instances [list $name $cell]
        } else {
            error "$file: garbled statement '[string range $statement 0 40]'"
        }
    }
    if {$modules != 1} {
        error "$file: $modules modules, expected one"
    }
    if {![llength $instances]} {
        error "$file: no instances"
    }
    return $instances
}

# the hold inverters into bit i of a chain, a, b, c and on, an even number of them
proc rows::hold_inverters {cells chain i} {
    set count [llength [dict keys $cells hold_${chain}_${i}_*]]
    set names {}
    for {set k 0} {$k < max($count, 1) || $k % 2} {incr k} {
        lappend names hold_${chain}_${i}_[string index abcdefghijklmnop $k]
    }
    return $names
}

# instance names of each row in chain order: the hold inverters into a group's first
# bit, the clock inverters, the generator, then its bits with their hold inverters
proc rows::groups {instances} {
    set cells [dict create]
    set chains {}
    foreach instance $instances {
        lassign $instance name cell
        if {[dict exists $cells $name]} {
            error "instance $name appears twice"
        }
        dict set cells $name $cell
        if {[regexp {^bit_(.+)_(\d+)$} $name -> chain] && $chain ni $chains} {
            lappend chains $chain
        }
    }
    if {![llength $chains]} {
        error "no storage bits (bit_CHAIN_N)"
    }

    set rows {}
    foreach chain $chains {
        set bits [llength [dict keys $cells bit_${chain}_*]]
        set generators [llength [dict keys $cells gen_${chain}_*]]
        if {$generators == 0 || $bits % $generators != 0} {
            error "chain $chain: $bits bits do not share $generators generators evenly"
        }
        set group [expr {$bits / $generators}]
        for {set g 0} {$g < $generators} {incr g} {
            set row {}
            set first [expr {$g * $group}]
            if {$g == 0} {
                lappend row clkbuf_${chain}_root
            } else {
                lappend row {*}[hold_inverters $cells $chain $first]
            }
            lappend row clkbuf_${chain}_$g gen_${chain}_$g
            for {set i $first} {$i < $first + $group} {incr i} {
                if {$i > $first} {
                    lappend row {*}[hold_inverters $cells $chain $i]
                }
                lappend row bit_${chain}_$i
            }
            lappend rows $row
        }
    }

    set placed {}
    foreach row $rows {
        foreach name $row {
            if {![dict exists $cells $name]} {
                error "the chain needs instance $name, which the netlist lacks"
            }
            if {[dict exists $placed $name]} {
                error "instance $name falls in two groups"
            }
            dict set placed $name 1
        }
    }
    foreach name [dict keys $cells] {
        if {![dict exists $placed $name]} {
            error "instance $name belongs to no chain group"
        }
    }
    return [list $rows $cells]
}

# {instance cell site} of one row with TAPs inserted, sites counted from the row's start
proc rows::pack {row cells sizes tap_prefix} {
    variable tap_cell
    if {![dict exists $sizes $tap_cell]} {
        error "no size for $tap_cell"
    }
    set tap_sites [dict get $sizes $tap_cell]
    set pitch [expr {round($template::tap_pitch / $template::site_width)}]
    set taps 0
    set placed [list [list ${tap_prefix}_$taps $tap_cell 0]]
    incr taps
    set site $tap_sites
    set run 0
    foreach name $row {
        set cell [dict get $cells $name]
        if {![dict exists $sizes $cell]} {
            error "no size for $cell ($name)"
        }
        set sites [dict get $sizes $cell]
        if {$sites > $pitch} {
            error "$name ($cell) is $sites sites wide, more than the tap pitch of $pitch sites"
        }
        # a cell that would end past the pitch starts a new run after a TAP
        if {$run + $sites > $pitch} {
            lappend placed [list ${tap_prefix}_$taps $tap_cell $site]
            incr taps
            incr site $tap_sites
            set run 0
        }
        lappend placed [list $name $cell $site]
        incr site $sites
        incr run $sites
    }
    lappend placed [list ${tap_prefix}_$taps $tap_cell $site]
    return $placed
}

# rows of {instance cell site}
proc rows::plan {instances sizes} {
    lassign [groups $instances] groups cells
    set plan {}
    set number 0
    foreach row $groups {
        lappend plan [pack $row $cells $sizes tap_$number]
        incr number
    }
    return $plan
}

# sites of a row, up to the end of its last cell
proc rows::length {row sizes} {
    lassign [lindex $row end] name cell site
    return [expr {$site + [dict get $sizes $cell]}]
}

# sites across the core, the longest row's
proc rows::core_sites {plan sizes} {
    if {![llength $plan]} {
        error "no rows"
    }
    set longest 0
    foreach row $plan {
        set longest [expr {max($longest, [length $row $sizes])}]
    }
    return $longest
}
