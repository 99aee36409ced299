namespace eval pool {
    variable limit 2
    variable running 0
    variable queue {}
    variable failures {}
    variable started 0
    variable transients 0
    variable spiceinit {}
    variable serial 0
    variable pending 0
    variable waiting {}
    variable sessions
}

proc pool::configure {jobs init} {
    variable limit
    variable spiceinit
    if {![file readable $init]} {
        error "no ngspice init file $init"
    }
    set limit $jobs
    set spiceinit $init
}

# called from a coroutine, which yields until ngspice has run the deck in folder
proc pool::run {folder} {
    variable queue
    lappend queue [list $folder [info coroutine]]
    after idle pool::next
    set result [yield]
    lassign $result status message
    if {$status ne "ok"} {
        error $message
    }
    return $folder
}

proc pool::next {} {
    variable limit
    variable running
    variable queue
    variable spiceinit
    variable started
    variable waiting
    while {$running < $limit && [llength $waiting]} {
        set waiting [lassign $waiting caller]
        # the caller takes the slot when it resumes
        $caller
    }
    while {$running < $limit && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job folder caller
        file copy -force $spiceinit [file join $folder .spiceinit]
        set command [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp]
        set chan [open |[list sh -c "cd '$folder' && exec [join $command] >ngspice.log 2>&1"] r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list pool::finished $chan $folder $caller]
        incr running
        incr started
    }
}

proc pool::finished {chan folder caller} {
    variable running
    read $chan
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set status ok
    set message {}
    if {[catch {close $chan} error]} {
        set status failed
        set message "ngspice failed in $folder: $error"
    } else {
        set problem [log_problem [file join $folder ngspice.log]]
        if {$problem ne ""} {
            set status failed
            set message "ngspice in $folder: $problem"
        }
    }
    incr running -1
    after idle pool::next
    after idle [list $caller [list $status $message]]
}

# an ngspice log with an error, a failed step or no normal end
proc pool::log_problem {path} {
    if {![file readable $path]} {
        return "no log"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set problem [output_problem $text]
    if {$problem ne ""} {
        return "log says: $problem"
    }
    if {![regexp {ngspice-\d+ done} $text]} {
        return "log has no normal end"
    }
    return {}
}

# the first line of ngspice's output that reports an error or a failed analysis
proc pool::output_problem {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error|timestep too small|singular matrix|aborted|fatal} $line]} {
            return [string trim $line]
        }
    }
    return {}
}

# runs each script as a coroutine and waits for all; errors are collected
proc pool::gather {scripts} {
    variable failures {}
    variable pending 0
    foreach script $scripts {
        incr pending
        set name ::pool::task[incr ::pool::serial]
        coroutine $name pool::wrap $script
        after idle $name
    }
    while {$pending > 0} {
        vwait pool::pending
    }
    if {[llength $failures]} {
        error "[llength $failures] characterisation tasks failed:\n[join $failures \n]"
    }
}

proc pool::wrap {script} {
    variable failures
    variable pending
    yield
    if {[catch {uplevel #0 $script} error]} {
        lappend failures $error
    }
    incr pending -1
}

# a session keeps one ngspice process on a deck for a series of runs, which saves
# reading the models again for each trial of a search; it holds a slot of the
# pool from open to close
proc pool::open_session {folder} {
    variable limit
    variable running
    variable waiting
    variable spiceinit
    variable started
    variable sessions
    while {$running >= $limit} {
        lappend waiting [info coroutine]
        yield
    }
    incr running
    incr started
    file copy -force $spiceinit [file join $folder .spiceinit]
    set chan [open |[list sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 exec ngspice -p deck.sp 2>&1"] r+]
    fconfigure $chan -blocking 0 -buffering line
    set sessions($chan) [dict create folder $folder caller {} buffer {} marker {} serial 0]
    fileevent $chan readable [list pool::session_output $chan]
    set log [open [file join $folder ngspice.log] w]
    dict set sessions($chan) log $log
    session_send $chan {set num_threads=1}
    session_send $chan {set wr_singlescale}
    session_send $chan {set wr_vecnames}
    session_wait $chan
    return $chan
}

proc pool::session_send {chan line} {
    puts $chan $line
    flush $chan
}

# sends the commands and waits until ngspice has done them; fails on any error
proc pool::session_run {chan commands} {
    foreach line $commands {
        session_send $chan $line
    }
    session_wait $chan
}

proc pool::session_wait {chan} {
    variable sessions
    set serial [expr {[dict get $sessions($chan) serial] + 1}]
    dict set sessions($chan) serial $serial
    set marker "flick-done-$serial"
    dict set sessions($chan) marker $marker
    dict set sessions($chan) caller [info coroutine]
    dict set sessions($chan) buffer {}
    session_send $chan "echo $marker"
    set outcome [yield]
    lassign $outcome status text
    if {$status ne "ok"} {
        error "ngspice in [dict get $sessions($chan) folder]: $text"
    }
    set problem [output_problem $text]
    if {$problem ne ""} {
        error "ngspice in [dict get $sessions($chan) folder]: $problem"
    }
}

proc pool::session_output {chan} {
    variable sessions
    set data [read $chan]
    set log [dict get $sessions($chan) log]
    puts -nonewline $log $data
    dict append sessions($chan) buffer $data
    set buffer [dict get $sessions($chan) buffer]
    set caller [dict get $sessions($chan) caller]
    if {[eof $chan]} {
        fileevent $chan readable {}
        if {$caller ne ""} {
            dict set sessions($chan) caller {}
            after idle [list $caller [list failed "ngspice ended early: [string range $buffer end-300 end]"]]
        }
        return
    }
    set marker [dict get $sessions($chan) marker]
    if {$caller ne "" && [regexp "(^|\n)$marker\r?\n" $buffer]} {
        dict set sessions($chan) caller {}
        after idle [list $caller [list ok $buffer]]
    }
}

proc pool::close_session {chan} {
    variable sessions
    variable running
    variable waiting
    fileevent $chan readable {}
    catch {
        fconfigure $chan -blocking 1
        puts $chan quit
        flush $chan
        read $chan
    }
    catch {close $chan}
    close [dict get $sessions($chan) log]
    unset sessions($chan)
    incr running -1
    after idle pool::next
}
