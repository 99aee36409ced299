source [file join [file dirname [info script]] template.tcl]

namespace eval pin_access {
    variable statements {VERSION NOWIREEXTENSIONATPIN DIVIDERCHAR BUSBITCHARS MACRO CLASS FOREIGN ORIGIN
        SIZE SYMMETRY SITE PIN DIRECTION USE SHAPE PORT LAYER RECT END OBS ANTENNADIFFAREA
        ANTENNAGATEAREA ANTENNAMODEL PROPERTY}
}

# {macro {width height pins {pin {use rects}}}} from the text of a LEF file
proc pin_access::read_lef {text} {
    variable statements
    set macros [dict create]
    set macro ""
    set pin ""
    set layer ""
    set in_obs 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} [string map {";" " ; "} $line]]
        set keyword [lindex $words 0]
        if {$keyword ni $statements} {
            error "line $number: unknown statement '$keyword'"
        }
        if {$keyword in {SIZE PIN} && $macro eq ""} {
            error "line $number: $keyword outside a MACRO"
        }
        switch -- $keyword {
            MACRO {
                set macro [lindex $words 1]
                dict set macros $macro [dict create width {} height {} pins {} metal2 {}]
            }
            SIZE {
                if {![string is double -strict [lindex $words 1]] || [lindex $words 2] ne "BY"
                        || ![string is double -strict [lindex $words 3]]} {
                    error "line $number: garbled SIZE"
                }
                dict set macros $macro width [lindex $words 1]
                dict set macros $macro height [lindex $words 3]
            }
            PIN {
                set pin [lindex $words 1]
                dict set macros $macro pins $pin [dict create use SIGNAL rects {}]
            }
            USE {
                if {$pin ne ""} {
                    dict set macros $macro pins $pin use [lindex $words 1]
                }
            }
            OBS {
                set in_obs 1
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                set values [lrange $words 1 4]
                if {[llength $values] != 4 || [lindex $words 5] ne ";"} {
                    error "line $number: garbled RECT"
                }
                foreach value $values {
                    if {![string is double -strict $value]} {
                        error "line $number: garbled RECT"
                    }
                }
                if {$macro eq ""} {
                    error "line $number: RECT outside a MACRO"
                }
                if {$pin ne "" && !$in_obs && $layer eq "Metal1"} {
                    set rects [dict get $macros $macro pins $pin rects]
                    lappend rects $values
                    dict set macros $macro pins $pin rects $rects
                }
                if {$layer eq "Metal2"} {
                    set owner [expr {$in_obs ? "OBS" : $pin}]
                    set shapes [dict get $macros $macro metal2]
                    lappend shapes [list $owner $values]
                    dict set macros $macro metal2 $shapes
                }
            }
            END {
                set name [lindex $words 1]
                if {$name eq $pin && $pin ne ""} {
                    set pin ""
                } elseif {$in_obs && $name eq ""} {
                    set in_obs 0
                } elseif {$name eq $macro && $macro ne ""} {
                    set macro ""
                }
            }
        }
    }
    if {[dict size $macros] == 0} {
        error "no MACRO"
    }
    dict for {name macro} $macros {
        if {[dict get $macro width] eq ""} {
            error "$name has no SIZE"
        }
    }
    return $macros
}

# whether the box lies inside the union of the rectangles
proc pin_access::covered {box rects} {
    lassign $box x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        foreach x [list $rx1 $rx2] {
            if {$x > $x1 && $x < $x2} { lappend xs $x }
        }
        foreach y [list $ry1 $ry2] {
            if {$y > $y1 && $y < $y2} { lappend ys $y }
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set inside 0
            foreach rect $rects {
                lassign $rect rx1 ry1 rx2 ry2
                if {$cx > $rx1 && $cx < $rx2 && $cy > $ry1 && $cy < $ry2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# on-grid Via1 landings, either way round, that lie wholly on the pin's Metal1
proc pin_access::landings {width rects} {
    set long [expr {$template::landing_long / 2.0}]
    set short [expr {$template::landing_short / 2.0}]
    set found {}
    for {set n 0} {[template::column_x $n] < $width} {incr n} {
        set x [template::column_x $n]
        foreach k $template::tracks {
            set y [template::track_y $k]
            set eps 1e-6
            foreach {dx dy} [list $long $short $short $long] {
                set box [list [expr {$x - $dx + $eps}] [expr {$y - $dy + $eps}] \
                             [expr {$x + $dx - $eps}] [expr {$y + $dy - $eps}]]
                if {[covered $box $rects]} {
                    lappend found [list $x $y]
                    break
                }
            }
        }
    }
    return $found
}

# Metal2 shapes that leave the band kept clear of the rail via stacks
proc pin_access::outside_band {shapes} {
    set eps 1e-6
    set found {}
    foreach shape $shapes {
        lassign [lindex $shape 1] x1 y1 x2 y2
        if {min($y1, $y2) < $template::metal2_bottom - $eps || max($y1, $y2) > $template::metal2_top + $eps} {
            lappend found $shape
        }
    }
    return $found
}

# one line a signal pin and a line a stray Metal2 shape; returns the number of faults
proc pin_access::report {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    set faults 0
    dict for {name macro} [read_lef $text] {
        set width [dict get $macro width]
        if {abs([dict get $macro height] - $template::height) > 1e-6} {
            puts "FAIL $name: height [dict get $macro height] is not the row's $template::height"
            incr faults
        }
        foreach shape [outside_band [dict get $macro metal2]] {
            lassign $shape owner rect
            puts "FAIL $name/$owner: Metal2 [join $rect { }] leaves the band from $template::metal2_bottom to $template::metal2_top"
            incr faults
        }
        dict for {pin entry} [dict get $macro pins] {
            if {[dict get $entry use] in {POWER GROUND}} {
                continue
            }
            set count [llength [landings $width [dict get $entry rects]]]
            if {$count == 0} {
                puts "FAIL $name/$pin: no on-grid Via1 landing on its Metal1"
                incr faults
            } else {
                puts "pass $name/$pin: $count landings"
            }
        }
    }
    return $faults
}

if {[info exists argv0] && [file tail $argv0] eq "pin_access.tcl"} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh tech/pin_access.tcl LEF ..."
        exit 2
    }
    set faults 0
    foreach path $argv {
        if {[catch {incr faults [pin_access::report $path]} problem]} {
            puts "FAIL $path: $problem"
            incr faults
        }
    }
    exit [expr {$faults > 0}]
}
