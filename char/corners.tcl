namespace eval corners {}

proc corners::read {path} {
    if {![file readable $path]} {
        error "no specification file $path"
    }
    set chan [open $path r]
    set lines [split [::read $chan] \n]
    close $chan
    set corners {}
    set inside 0
    set current {}
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners [finish $current]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: unreadable line in a corner: $line"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inside} {
        lappend corners [finish $current]
    }
    if {![llength $corners]} {
        error "$path: no corner"
    }
    return $corners
}

proc corners::finish {corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner without $key: $corner"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corner [dict get $corner name]: $key is not a number"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "corner [dict get $corner name]: unknown process [dict get $corner process]"
    }
    return $corner
}
