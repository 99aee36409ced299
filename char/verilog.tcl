namespace eval liberty {
    variable tokens
    variable next
    variable source
}

namespace eval verilog {
    variable choice "each delay is at the first input slew and the load nearest 4 x INV_1 A (FO4),\
and each setup, hold and width is its table's greatest entry"
}

# tokens

proc liberty::fail {line message} {
    variable source
    return -code error "$source: line $line: $message"
}

# {kind text line} for each token; kind is word, string or the punctuation mark itself
proc liberty::tokenize {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {[string is space $char]} {
            regexp -start $position -indices {\A\s+} $text span
            incr line [regexp -all \n [string range $text {*}$span]]
            set position [expr {[lindex $span 1] + 1}]
        } elseif {$char eq "\\"} {
            if {![regexp -start $position -indices {\A\\[ \t]*\r?\n} $text span]} {
                fail $line "stray backslash"
            }
            incr line
            set position [expr {[lindex $span 1] + 1}]
        } elseif {[string range $text $position $position+1] eq "/*"} {
            set end [string first "*/" $text [expr {$position + 2}]]
            if {$end < 0} {
                fail $line "comment is not closed"
            }
            incr line [regexp -all \n [string range $text $position $end]]
            set position [expr {$end + 2}]
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$position + 1}]]
            if {$end < 0} {
                fail $line "string is not closed"
            }
            set body [string range $text $position+1 $end-1]
            lappend tokens [list string [regsub -all {\\[ \t]*\r?\n} $body ""] $line]
            incr line [regexp -all \n $body]
            set position [expr {$end + 1}]
        } elseif {$char in {( ) \{ \} , : ;}} {
            lappend tokens [list $char $char $line]
            incr position
        } else {
            regexp -start $position -indices {\A(?:[^\s(){},:;"\\/]|/(?!\*))+} $text span
            lappend tokens [list word [string range $text {*}$span] $line]
            set position [expr {[lindex $span 1] + 1}]
        }
    }
    return $tokens
}

# parser

proc liberty::peek {} {
    variable tokens
    variable next
    if {$next >= [llength $tokens]} {
        return [list end "" [lindex $tokens end 2]]
    }
    return [lindex $tokens $next]
}

proc liberty::take {args} {
    variable next
    set token [peek]
    lassign $token kind text line
    if {[llength $args] > 0 && $kind ni $args} {
        set shown [expr {$kind eq "end" ? "the end of the file" : "'$text'"}]
        fail $line "expected [join $args { or }], found $shown"
    }
    incr next
    return $token
}

# a group is a dict: type, args, line, simple (name -> value), complex ({name args line} ...), groups
proc liberty::group_body {type arguments line} {
    set node [dict create type $type args $arguments line $line simple {} complex {} groups {}]
    while 1 {
        lassign [peek] kind text
        if {$kind eq "\}"} {
            take "\}"
            return $node
        }
        if {$kind eq "end"} {
            fail $line "group $type ([join $arguments {, }]) is not closed"
        }
        lassign [take word] - name where
        lassign [take : (] kind
        if {$kind eq ":"} {
            lassign [take word string] - value
            take ";"
            dict set node simple $name $value
            continue
        }
        set values {}
        if {[lindex [peek] 0] ne ")"} {
            while 1 {
                lappend values [lindex [take word string] 1]
                if {[lindex [take , )] 0] eq ")"} {
                    break
                }
            }
        } else {
            take )
        }
        if {[lindex [take "\{" ";"] 0] eq ";"} {
            dict lappend node complex [list $name $values $where]
        } else {
            dict lappend node groups [group_body $name $values $where]
        }
    }
}

proc liberty::parse {text name} {
    variable tokens
    variable next
    variable source
    set source $name
    set tokens [tokenize $text]
    set next 0
    lassign [take word] - type line
    if {$type ne "library"} {
        fail $line "expected library, found '$type'"
    }
    take (
    lassign [take word string] - library
    take )
    take "\{"
    set node [group_body library [list $library] $line]
    lassign [peek] kind text line
    if {$kind ne "end"} {
        fail $line "'$text' after the end of the library"
    }
    return $node
}

proc liberty::read {path} {
    if {![file isfile $path]} {
        return -code error "$path: no such Liberty file"
    }
    set file [open $path r]
    set text [::read $file]
    close $file
    return [parse $text [file tail $path]]
}

# group access

proc liberty::groups {node type} {
    set found {}
    foreach group [dict get $node groups] {
        if {[dict get $group type] eq $type} {
            lappend found $group
        }
    }
    return $found
}

proc liberty::simple {node name {default ""}} {
    if {[dict exists $node simple $name]} {
        return [dict get $node simple $name]
    }
    return $default
}

# {args line} of a complex attribute that must appear at most once, or {} without it
proc liberty::complex {node name} {
    set found {}
    foreach entry [dict get $node complex] {
        lassign $entry key arguments line
        if {$key eq $name} {
            if {[llength $found] > 0} {
                fail $line "$name is given twice"
            }
            set found [list $arguments $line]
        }
    }
    return $found
}

proc liberty::label {node} {
    return "[dict get $node type] ([join [dict get $node args] {, }])"
}

# tables

proc liberty::numbers {text line what} {
    set found {}
    foreach word [split $text ", \t\n"] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            fail $line "$what: '$word' is not a number"
        }
        lappend found [expr {double($word)}]
    }
    return $found
}

proc liberty::index {node name line} {
    lassign [complex $node $name] arguments where
    if {$where eq ""} {
        return {}
    }
    if {[llength $arguments] != 1} {
        fail $where "$name takes one string"
    }
    set values [numbers [lindex $arguments 0] $where $name]
    if {[llength $values] == 0} {
        fail $where "$name is empty"
    }
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values $i-1]} {
            fail $where "$name does not rise"
        }
    }
    return $values
}

# lu_table_template and the other templates of the library, by name
proc liberty::templates {library} {
    set found [dict create]
    foreach group [dict get $library groups] {
        if {[string match *_template [dict get $group type]]} {
            set line [dict get $group line]
            set variables {}
            foreach key {variable_1 variable_2 variable_3} {
                if {[dict exists $group simple $key]} {
                    lappend variables [dict get $group simple $key]
                }
            }
            dict set found [lindex [dict get $group args] 0] [dict create variables $variables \
                index_1 [index $group index_1 $line] index_2 [index $group index_2 $line] \
                index_3 [index $group index_3 $line]]
        }
    }
    return $found
}

# dict of variables, index_1, index_2, rows and the least and greatest value
proc liberty::table {node templates} {
    set line [dict get $node line]
    set name [lindex [dict get $node args] 0]
    set what [label $node]
    if {$name eq "scalar" || $name eq ""} {
        set template [dict create variables {} index_1 {} index_2 {} index_3 {}]
    } elseif {[dict exists $templates $name]} {
        set template [dict get $templates $name]
    } else {
        fail $line "$what: no template $name"
    }
    set table [dict create variables [dict get $template variables]]
    foreach key {index_1 index_2 index_3} {
        set values [index $node $key $line]
        if {[llength $values] == 0} {
            set values [dict get $template $key]
        }
        dict set table $key $values
    }
    if {[llength [dict get $table index_3]] > 0} {
        fail $line "$what: three-dimensional tables are not read"
    }
    lassign [complex $node values] arguments where
    if {$where eq ""} {
        fail $line "$what has no values"
    }
    set rows {}
    foreach argument $arguments {
        lappend rows [numbers $argument $where "$what values"]
    }
    set first [llength [dict get $table index_1]]
    set second [llength [dict get $table index_2]]
    if {$second > 0} {
        set shape [list $first $second]
        set expected [lrepeat $first $second]
    } elseif {$first > 0} {
        set shape [list $first]
        set expected [list $first]
    } else {
        set shape scalar
        set expected 1
    }
    set counts {}
    foreach row $rows {
        lappend counts [llength $row]
    }
    if {$counts ne $expected} {
        fail $where "$what: an index of [join $shape { by }] needs values rows of\
            [join $expected {, }] entries, not [join $counts {, }]"
    }
    set all [concat {*}$rows]
    dict set table rows $rows
    dict set table least [tcl::mathfunc::min {*}$all]
    dict set table greatest [tcl::mathfunc::max {*}$all]
    dict set table line $where
    dict set table what $what
    return $table
}

# every table of every cell is read, so a garbled one fails even where no model needs it
proc liberty::check_tables {node templates} {
    if {[complex $node values] ne ""} {
        table $node $templates
    }
    foreach group [dict get $node groups] {
        check_tables $group $templates
    }
}

# picks
#
# Each specify delay is the table entry at the first (smallest) input slew and at the load
# nearest four times the capacitance of INV_1's pin A in the same Liberty (an FO4 load), the
# smaller load on a tie. Each setup, hold and pulse width is its table's greatest entry.

proc verilog::time_scale {library} {
    set unit [liberty::simple $library time_unit]
    switch -- $unit {
        1ps { return 0.001 }
        10ps { return 0.01 }
        100ps { return 0.1 }
        1ns { return 1.0 }
        "" { return -code error "the library has no time_unit" }
        default { return -code error "time_unit $unit is not read" }
    }
}

# the value printed in ns, moved onto the 0.1 ps grid inside its table's range where
# rounding alone would leave the range
proc verilog::ns {value table scale} {
    set low [expr {[dict get $table least] * $scale}]
    set high [expr {[dict get $table greatest] * $scale}]
    set value [expr {$value * $scale}]
    set text [format %.4f $value]
    if {$text > $high} {
        set text [format %.4f [expr {floor($value * 1e4) / 1e4}]]
    } elseif {$text < $low} {
        set text [format %.4f [expr {ceil($value * 1e4) / 1e4}]]
    }
    if {$text > $high || $text < $low} {
        liberty::fail [dict get $table line] "[dict get $table what]: no value of 0.1 ps steps\
            lies between its entries"
    }
    if {$text eq "-0.0000"} {
        set text 0.0000
    }
    return $text
}

proc verilog::fo4 {context} {
    set load [dict get $context fo4]
    if {$load eq ""} {
        return -code error "no INV_1 with a capacitance on pin A, so no FO4 load can be picked"
    }
    return $load
}

# entry at the first input slew and the load nearest the FO4 load
proc verilog::delay {table context} {
    set variables [dict get $table variables]
    set slew [lsearch -exact $variables input_net_transition]
    set load [lsearch -exact $variables total_output_net_capacitance]
    if {[lsort [list $slew $load]] ne {0 1}} {
        liberty::fail [dict get $table line] "[dict get $table what]: a delay table must be\
            by input_net_transition and total_output_net_capacitance"
    }
    set target [fo4 $context]
    set loads [dict get $table index_[expr {$load + 1}]]
    set pick 0
    set best Inf
    for {set i 0} {$i < [llength $loads]} {incr i} {
        set distance [expr {abs([lindex $loads $i] - $target)}]
        if {$distance < $best - 1e-12} {
            set pick $i
            set best $distance
        }
    }
    set rows [dict get $table rows]
    if {$slew == 0} {
        return [lindex $rows 0 $pick]
    }
    return [lindex $rows $pick 0]
}

# the table of one timing group that a model needs
proc verilog::needed {timing name context cell} {
    set found [liberty::groups $timing $name]
    if {[llength $found] == 0} {
        return -code error "$cell: [timing_label $timing] at line [dict get $timing line] has no $name"
    }
    if {[llength $found] > 1} {
        return -code error "$cell: [timing_label $timing] at line [dict get $timing line] has two $name"
    }
    return [liberty::table [lindex $found 0] [dict get $context templates]]
}

proc verilog::optional {timing name context} {
    set found [liberty::groups $timing $name]
    if {[llength $found] == 0} {
        return ""
    }
    return [liberty::table [lindex $found 0] [dict get $context templates]]
}

proc verilog::timing_label {timing} {
    set type [liberty::simple $timing timing_type combinational]
    return "timing $type from [liberty::simple $timing related_pin]"
}

proc verilog::delay_text {table context} {
    return [ns [delay $table $context] $table [dict get $context scale]]
}

proc verilog::greatest_text {table context} {
    return [ns [dict get $table greatest] $table [dict get $context scale]]
}

# functions

# tokens of a Liberty function, with the AND that Liberty leaves implicit between operands
proc verilog::function_tokens {text cell} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {\A([A-Za-z_][A-Za-z0-9_]*|[01]|[!'^&*|+()])\s*(.*)\Z} $rest - token rest]} {
            return -code error "$cell: function \"$text\" has '[string index $rest 0]', which is not read"
        }
        set token [string map {* & + |} $token]
        set ends [regexp {^(?:[A-Za-z0-9_]+|[)'])$} [lindex $tokens end]]
        if {$ends && [regexp {^(?:[A-Za-z0-9_]+|[(!])$} $token]} {
            lappend tokens &
        }
        lappend tokens $token
    }
    return $tokens
}

# parse trees: {name N}, {const 0|1}, {not TREE}, {& A B}, {^ A B}, {| A B}
proc verilog::parse_function {text names cell} {
    variable tokens [function_tokens $text $cell]
    variable position 0
    variable known $names
    variable where "$cell: function \"$text\""
    set tree [function_or]
    if {$position < [llength $tokens]} {
        return -code error "$where: '[lindex $tokens $position]' is out of place"
    }
    return $tree
}

proc verilog::function_or {} {
    variable tokens
    variable position
    set tree [function_and]
    while {[lindex $tokens $position] eq "|"} {
        incr position
        set tree [list | $tree [function_and]]
    }
    return $tree
}

proc verilog::function_and {} {
    variable tokens
    variable position
    set tree [function_xor]
    while {[lindex $tokens $position] eq "&"} {
        incr position
        set tree [list & $tree [function_xor]]
    }
    return $tree
}

proc verilog::function_xor {} {
    variable tokens
    variable position
    set tree [function_not]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list ^ $tree [function_not]]
    }
    return $tree
}

proc verilog::function_not {} {
    variable tokens
    variable position
    variable known
    variable where
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        set tree [list not [function_not]]
    } elseif {$token eq "("} {
        set tree [function_or]
        if {[lindex $tokens $position] ne ")"} {
            return -code error "$where: a parenthesis is not closed"
        }
        incr position
    } elseif {$token in {0 1}} {
        set tree [list const $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        if {![dict exists $known $token]} {
            return -code error "$where: $token is no input pin or state of the cell"
        }
        set tree [list name $token]
    } else {
        set shown [expr {$token eq "" ? "the end" : "'$token'"}]
        return -code error "$where: an operand is missing before $shown"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

# Verilog text of a tree; an operand that is another binary operation is bracketed,
# because Liberty binds ^ tighter than & and Verilog does the reverse
proc verilog::expression {tree names} {
    switch -- [lindex $tree 0] {
        name { return [dict get $names [lindex $tree 1]] }
        const { return "1'b[lindex $tree 1]" }
        not {
            set inner [lindex $tree 1]
            set text [expression $inner $names]
            if {[lindex $inner 0] in {& ^ |} || [string match {~*} $text]} {
                return "~($text)"
            }
            return "~$text"
        }
        default {
            set sides {}
            foreach side [lrange $tree 1 2] {
                set text [expression $side $names]
                if {[lindex $side 0] in {& ^ |} && [lindex $side 0] ne [lindex $tree 0]} {
                    set text "($text)"
                }
                lappend sides $text
            }
            return "[lindex $sides 0] [lindex $tree 0] [lindex $sides 1]"
        }
    }
}

# cells

proc verilog::identifier {name cell} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        return -code error "$cell: '$name' is not a Verilog name"
    }
    return $name
}

# {name direction node} of each signal pin, in the order of the Liberty
proc verilog::pins {cell name} {
    foreach type {bus bundle ff ff_bank latch_bank statetable} {
        if {[llength [liberty::groups $cell $type]] > 0} {
            return -code error "$name: $type groups are not modelled"
        }
    }
    set pins {}
    foreach pin [liberty::groups $cell pin] {
        set pin_names [dict get $pin args]
        if {[llength $pin_names] != 1} {
            return -code error "$name: pin group at line [dict get $pin line] names [llength $pin_names] pins"
        }
        set pin_name [identifier [lindex $pin_names 0] $name]
        set direction [liberty::simple $pin direction]
        if {$direction ni {input output}} {
            return -code error "$name: pin $pin_name has direction '$direction'"
        }
        lappend pins [list $pin_name $direction $pin]
    }
    return $pins
}

proc verilog::header {name pins} {
    set names {}
    foreach pin $pins {
        lappend names [lindex $pin 0]
    }
    set text "module $name ([join $names {, }]);\n"
    foreach pin $pins {
        append text "  [lindex $pin 1] [lindex $pin 0];\n"
    }
    return $text
}

proc verilog::related {timing name} {
    set related [liberty::simple $timing related_pin]
    if {$related eq ""} {
        return -code error "$name: timing group at line [dict get $timing line] has no related_pin"
    }
    return $related
}

proc verilog::combinational {cell name pins context} {
    set inputs [dict create]
    foreach pin $pins {
        if {[lindex $pin 1] eq "input"} {
            dict set inputs [lindex $pin 0] [lindex $pin 0]
        }
    }
    unconstrained $pins $name
    set assigns {}
    set paths {}
    foreach pin $pins {
        lassign $pin pin_name direction node
        if {$direction ne "output"} {
            continue
        }
        set function [liberty::simple $node function]
        if {$function eq ""} {
            return -code error "$name: output $pin_name has no function"
        }
        set tree [parse_function $function $inputs $name]
        lappend assigns "  assign $pin_name = [expression $tree $inputs];"
        foreach timing [liberty::groups $node timing] {
            set type [liberty::simple $timing timing_type combinational]
            if {$type ne "combinational"} {
                return -code error "$name: $pin_name has a $type arc in a cell without storage"
            }
            set rise [delay_text [needed $timing cell_rise $context $name] $context]
            set fall [delay_text [needed $timing cell_fall $context $name] $context]
            foreach source [related $timing $name] {
                if {![dict exists $inputs $source]} {
                    return -code error "$name: $pin_name has an arc from $source, which is no input"
                }
                lappend paths "    ($source => $pin_name) = ($rise, $fall);"
            }
        }
    }
    set text [header $name $pins]
    append text "\n[join $assigns \n]\n"
    if {[llength $paths] > 0} {
        append text "\n  specify\n[join $paths \n]\n  endspecify\n"
    }
    return "${text}endmodule\n"
}

# $setuphold lines of the data pin, from setup and hold groups in pairs; the falling edge
# with rise_constraint and the rising edge with fall_constraint must be there
proc verilog::setupholds {node data enable context name} {
    set found [dict create]
    foreach timing [liberty::groups $node timing] {
        set type [liberty::simple $timing timing_type]
        if {![regexp {^(setup|hold)_(rising|falling)$} $type - check edge]
                || [related $timing $name] ne $enable} {
            return -code error "$name: a $type timing group of $data from [related $timing $name] is not modelled"
        }
        foreach constraint {rise_constraint fall_constraint} {
            set table [optional $timing $constraint $context]
            if {$table eq ""} {
                continue
            }
            if {[dict exists $found $edge $constraint $check]} {
                return -code error "$name: $data has two $type $constraint tables"
            }
            dict set found $edge $constraint $check [greatest_text $table $context]
        }
    }
    set lines {}
    foreach {edge constraint} {falling rise_constraint falling fall_constraint
            rising rise_constraint rising fall_constraint} {
        set required [expr {$constraint eq ($edge eq "falling" ? "rise_constraint" : "fall_constraint")}]
        if {!$required && ![dict exists $found $edge $constraint]} {
            continue
        }
        foreach check {setup hold} {
            if {![dict exists $found $edge $constraint $check]} {
                return -code error "$name: $data has no ${check}_$edge timing group with a $constraint from $enable"
            }
        }
        set reference [expr {$edge eq "rising" ? "posedge" : "negedge"}]
        set level [expr {$constraint eq "rise_constraint" ? "posedge" : "negedge"}]
        lappend lines "    \$setuphold($reference $enable, $level $data,\
            [dict get $found $edge $constraint setup], [dict get $found $edge $constraint hold]);"
    }
    return $lines
}

# $width lines of the enable pin; a high width must be there
proc verilog::widths {node enable context name} {
    set found [dict create]
    foreach timing [liberty::groups $node timing] {
        set type [liberty::simple $timing timing_type]
        if {$type ne "min_pulse_width" || [related $timing $name] ne $enable} {
            return -code error "$name: a $type timing group of $enable is not modelled"
        }
        foreach {constraint level} {rise_constraint posedge fall_constraint negedge} {
            set table [optional $timing $constraint $context]
            if {$table eq ""} {
                continue
            }
            if {[dict exists $found $level]} {
                return -code error "$name: $enable has two min_pulse_width $constraint tables"
            }
            dict set found $level [greatest_text $table $context]
        }
    }
    if {![dict exists $found posedge]} {
        return -code error "$name: $enable has no min_pulse_width timing group with a rise_constraint"
    }
    set lines {}
    dict for {level width} $found {
        lappend lines "    \$width($level $enable, $width);"
    }
    return $lines
}

# inputs of a cell that carry no constraint
proc verilog::unconstrained {pins name} {
    foreach pin $pins {
        lassign $pin pin_name direction node
        if {$direction eq "input" && [llength [liberty::groups $node timing]] > 0} {
            return -code error "$name: timing groups of input $pin_name are not modelled"
        }
    }
}

proc verilog::storage {cell name pins context} {
    set latches [liberty::groups $cell latch]
    if {[llength $latches] != 1} {
        return -code error "$name: [llength $latches] latch groups"
    }
    set latch [lindex $latches 0]
    lassign [dict get $latch args] state inverse
    set enable [liberty::simple $latch enable]
    set data [liberty::simple $latch data_in]
    foreach key {clear preset} {
        if {[liberty::simple $latch $key] ne ""} {
            return -code error "$name: a latch with $key is not modelled"
        }
    }
    set inputs [dict create]
    set by_name [dict create]
    foreach pin $pins {
        dict set by_name [lindex $pin 0] $pin
        if {[lindex $pin 1] eq "input"} {
            dict set inputs [lindex $pin 0] [lindex $pin 0]
        }
    }
    foreach {key pin_name} [list enable $enable data_in $data] {
        if {![dict exists $inputs $pin_name]} {
            return -code error "$name: latch $key '$pin_name' is no input pin"
        }
    }
    set states [dict merge $inputs [dict create $state iq]]
    if {$inverse ne ""} {
        dict set states $inverse ~iq
    }

    # outputs and their arcs
    set assigns {}
    set paths {}
    set arcs {}
    foreach pin $pins {
        lassign $pin pin_name direction node
        if {$direction ne "output"} {
            continue
        }
        set function [liberty::simple $node function]
        if {$function eq ""} {
            return -code error "$name: output $pin_name has no function"
        }
        lappend assigns "  assign $pin_name = [expression [parse_function $function $states $name] $states];"
        foreach timing [liberty::groups $node timing] {
            set type [liberty::simple $timing timing_type combinational]
            set source [related $timing $name]
            if {$type eq "combinational" && $source eq $data} {
                set rise_table [needed $timing cell_rise $context $name]
                set rise [delay_text $rise_table $context]
                set fall_table [optional $timing cell_fall $context]
                if {$fall_table eq ""} {
                    lappend paths "    // no $data to $pin_name fall can be characterised under precharge, so the fall takes the rise delay"
                    set fall $rise
                } else {
                    set fall [delay_text $fall_table $context]
                }
                lappend paths "    ($data => $pin_name) = ($rise, $fall);"
                lappend arcs $type
            } elseif {$type eq "rising_edge" && $source eq $enable} {
                set rise [delay_text [needed $timing cell_rise $context $name] $context]
                set fall [delay_text [needed $timing cell_fall $context $name] $context]
                lappend paths "    (posedge $enable => ($pin_name : $data)) = ($rise, $fall);"
                lappend arcs $type
            } else {
                return -code error "$name: a $type arc from $source to $pin_name is not modelled"
            }
        }
    }
    foreach type {combinational rising_edge} {
        if {$type ni $arcs} {
            return -code error "$name: no $type arc to an output"
        }
    }

    # constraints on the data and enable pins
    lappend paths {*}[setupholds [lindex [dict get $by_name $data] 2] $data $enable $context $name]
    lappend paths {*}[widths [lindex [dict get $by_name $enable] 2] $enable $context $name]
    set others {}
    foreach pin $pins {
        if {[lindex $pin 0] ni [list $data $enable]} {
            lappend others $pin
        }
    }
    unconstrained $others $name

    set text [header $name $pins]
    append text "\n  reg iq;\n\n  always @($enable or $data) if ($enable) iq = $data;\n\n"
    append text "[join $assigns \n]\n\n  specify\n[join $paths \n]\n  endspecify\nendmodule\n"
    return $text
}

proc verilog::generator {cell name pins context} {
    set inputs {}
    set outputs {}
    foreach pin $pins {
        if {[lindex $pin 1] eq "input"} {
            lappend inputs $pin
        } else {
            lappend outputs $pin
        }
    }
    if {[llength $inputs] != 1 || [llength $outputs] != 1} {
        return -code error "$name: a pulse generator needs one input and one output"
    }
    unconstrained $inputs $name
    set clock [lindex $inputs 0 0]
    lassign [lindex $outputs 0] pulse - node
    set edges [dict create]
    foreach timing [liberty::groups $node timing] {
        set type [liberty::simple $timing timing_type combinational]
        if {$type ni {rising_edge falling_edge} || [related $timing $name] ne $clock} {
            return -code error "$name: a $type arc to $pulse is not modelled"
        }
        if {[dict exists $edges $type]} {
            return -code error "$name: two $type arcs to $pulse"
        }
        set rise_table [needed $timing cell_rise $context $name]
        set fall_table [needed $timing cell_fall $context $name]
        set rise [delay_text $rise_table $context]
        set fall [delay_text $fall_table $context]
        if {$fall <= $rise} {
            return -code error "$name: the $type pulse would fall at $fall ns, not after its rise at $rise ns"
        }
        dict set edges $type [list $rise $fall]
    }
    if {[dict size $edges] == 0} {
        return -code error "$name: $pulse has no rising_edge or falling_edge arc"
    }

    set fires {}
    foreach {type from to} {rising_edge 0 1 falling_edge 1 0} {
        if {[dict exists $edges $type]} {
            lassign [dict get $edges $type] rise fall
            set keyword [expr {[llength $fires] == 0 ? "if" : "else if"}]
            lappend fires "      $keyword (level === 1'b$from && $clock === 1'b$to)\n        fire($rise, $fall);"
        }
    }
    set path [expr {[dict exists $edges rising_edge] ? [dict get $edges rising_edge] : [dict get $edges falling_edge]}]

    set text [header $name $pins]
    append text [string map [list @CLK@ $clock @P@ $pulse @FIRES@ [join $fires \n] \
        @RISE@ [lindex $path 0] @FALL@ [lindex $path 1]] {
  // a pulse that would start before the last one has ended makes @P@ x until it ends,
  // with a message, because the circuit would merge or cut the two pulses
  reg level, pulse, unknown;
  integer busy_until, x_until, wakes, wake;

  function integer ps(input real value);
    ps = $rtoi(value * 1000.0 + 0.5);
  endfunction

  task fire(input real rise, input real fall);
    begin
      if (ps($realtime + rise) <= busy_until) begin
        $display("%m: @CLK@ edge at %.4f ns starts a pulse before the last one has ended, so @P@ is x", $realtime);
        if (ps($realtime + fall) > x_until)
          x_until = ps($realtime + fall);
        unknown <= #(rise) 1'b1;
        wakes = wakes + 1;
        wake <= #(fall) wakes;
      end
      pulse <= #(rise) 1'b1;
      pulse <= #(fall) 1'b0;
      if (ps($realtime + fall) > busy_until)
        busy_until = ps($realtime + fall);
    end
  endtask

  // a change of @CLK@ through x or z pulses when it settles at the other level
  initial begin
    pulse = 1'b0;
    unknown = 1'b0;
    busy_until = -1;
    x_until = -1;
    wakes = 0;
    #0 level = @CLK@;
  end

  always @(@CLK@)
    if (@CLK@ === 1'b0 || @CLK@ === 1'b1) begin
@FIRES@
      level = @CLK@;
    end

  always @(wake)
    if (ps($realtime) >= x_until)
      unknown = 1'b0;

  assign @P@ = unknown ? 1'bx : pulse;

  specify
    (@CLK@ => @P@) = (@RISE@, @FALL@);
  endspecify
endmodule
}]
    return $text
}

proc verilog::model {cell context} {
    set name [identifier [lindex [dict get $cell args] 0] cell]
    set pins [pins $cell $name]
    if {[llength $pins] == 0} {
        set body "module $name ();\nendmodule\n"
    } elseif {[llength [liberty::groups $cell latch]] > 0} {
        set body [storage $cell $name $pins $context]
    } else {
        set functions 1
        foreach pin $pins {
            if {[lindex $pin 1] eq "output" && [liberty::simple [lindex $pin 2] function] eq ""} {
                set functions 0
            }
        }
        if {$functions} {
            set body [combinational $cell $name $pins $context]
        } else {
            set body [generator $cell $name $pins $context]
        }
    }
    variable choice
    set library [dict get $context library]
    return "// generated by char/verilog.tcl from $library; do not edit\n// $choice\n`timescale 1ns/1ps\n\n$body"
}

# {cell text ...} of every cell, made before any file is written
proc verilog::models {path} {
    set library [liberty::read $path]
    set templates [liberty::templates $library]
    set context [dict create library [lindex [dict get $library args] 0] templates $templates \
        scale [time_scale $library] fo4 ""]
    set cells [liberty::groups $library cell]
    if {[llength $cells] == 0} {
        return -code error "$path: no cells"
    }
    foreach cell $cells {
        liberty::check_tables $cell $templates
        if {[dict get $cell args] eq "INV_1"} {
            foreach pin [liberty::groups $cell pin] {
                set capacitance [liberty::simple $pin capacitance]
                if {[dict get $pin args] eq "A" && [string is double -strict $capacitance]} {
                    dict set context fo4 [expr {4.0 * $capacitance}]
                }
            }
        }
    }
    set found {}
    foreach cell $cells {
        lappend found [lindex [dict get $cell args] 0] [model $cell $context]
    }
    return $found
}

proc verilog::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY OUTDIR"
        exit 1
    }
    lassign $arguments path folder
    if {[catch {models $path} found]} {
        puts stderr "verilog: $found"
        exit 1
    }
    foreach {name text} $found {
        file mkdir [file join $folder $name]
        set file [open [file join $folder $name $name.v] w]
        fconfigure $file -translation lf -encoding utf-8
        puts -nonewline $file $text
        close $file
    }
    puts "verilog: [expr {[llength $found] / 2}] models from [file tail $path] in $folder"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    verilog::main $argv
}
