namespace eval ::belstack::ngspice {
    variable running 0
    variable status {}
}

# worker count
proc ::belstack::ngspice::workers {} {
    global env
    if {[info exists env(BELSTACK_WORKERS)]} {
        if {![string is integer -strict $env(BELSTACK_WORKERS)] || $env(BELSTACK_WORKERS) < 1} {
            error "BELSTACK_WORKERS is '$env(BELSTACK_WORKERS)', not a count of workers"
        }
        return $env(BELSTACK_WORKERS)
    }
    if {[catch {exec nproc} count]} { return 1 }
    return $count
}

# run time-out in whole seconds
proc ::belstack::ngspice::run_limit {} {
    global env
    if {[info exists env(BELSTACK_RUN_LIMIT)]} {
        # nine digits at most keep the timer's milliseconds in range
        if {![regexp {^[1-9][0-9]{0,8}$} $env(BELSTACK_RUN_LIMIT)]} {
            error "BELSTACK_RUN_LIMIT is '$env(BELSTACK_RUN_LIMIT)', not a count of seconds"
        }
        return $env(BELSTACK_RUN_LIMIT)
    }
    return 1800
}

# deck and start-up file
proc ::belstack::ngspice::deck {folder text {init {}}} {
    file mkdir $folder
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck"
    foreach line $init { puts $f $line }
    close $f
    set path [file join $folder deck.sp]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# decks over the workers
proc ::belstack::ngspice::run {decks {progress ""} {allowed {}}} {
    variable running
    variable status
    # the cached ngspice is dropped, because auto_execok keeps what it found and PATH may have changed
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set status {}
    set queue $decks
    set limit [workers]
    set seconds [run_limit]
    set done 0
    while {[llength $queue] || $running} {
        # fill free workers
        while {[llength $queue] && $running < $limit} {
            set queue [lassign $queue deck]
            start $deck $seconds
        }
        vwait ::belstack::ngspice::running

        # empty queue after a stall
        dict for {deck state} $status {
            if {[dict get $state stalled]} { set queue {} }
        }

        # progress callbacks
        if {$progress ne ""} {
            foreach deck $decks {
                if {[dict exists $status $deck] && ![dict exists $status $deck told]} {
                    incr done
                    dict set status $deck told 1
                    {*}$progress $done [llength $decks] $deck
                }
            }
        }
    }

    # logs in deck order
    set logs {}
    foreach deck $decks {
        lassign [verdict $deck $allowed] state text
        if {$state ne "ran"} { error "ngspice failed on $deck: $text" }
        lappend logs $text
    }
    return $logs
}

# a finished deck's log as {ran LOG}, or {failed REASON} for a run that stalled, was not run, exited
# badly or printed a line that voids it
proc ::belstack::ngspice::verdict {deck allowed} {
    variable status
    if {![dict exists $status $deck]} { return [list failed "it was not run, since an earlier run stalled"] }
    if {[dict get $status $deck stalled]} {
        return [list failed "it did not end within [run_limit] s and was killed"]
    }
    if {[catch {open [file rootname $deck].log} f]} { return [list failed "it left no log"] }
    set text [read $f]
    close $f
    set problems [problems $text $allowed]
    if {[dict get $status $deck exit] ne ""} {
        lappend problems [dict get $status $deck exit]
    }
    if {[llength $problems]} { return [list failed [join [lrange $problems 0 2] {; }]] }
    list ran $text
}

# one ngspice run
proc ::belstack::ngspice::start {deck seconds} {
    variable running
    set folder [file dirname [file normalize $deck]]
    set name [file tail $deck]
    set log [file rootname $name].log
    # fd 3 keeps the pipe open until ngspice ends, because a blocking close at an early end of file
    # would hold up the event loop and its timers
    set script {cd "$1" && exec ngspice -b "$2" 3>&1 > "$3" 2>&1}
    set command [list env SPICE_USERINIT_DIR=$folder OMP_NUM_THREADS=1 sh -c $script sh $folder $name $log]
    set chan [open |$command r]
    fconfigure $chan -blocking 0

    # a run that prints nothing can only be caught by the clock, so this is the one limit in seconds
    set timer [after [expr {$seconds * 1000}] [list ::belstack::ngspice::expire $chan $deck]]
    fileevent $chan readable [list ::belstack::ngspice::done $chan $deck $timer]
    incr running
}

# run finished
proc ::belstack::ngspice::done {chan deck timer} {
    variable running
    variable status
    read $chan
    if {![eof $chan]} return
    after cancel $timer
    fconfigure $chan -blocking 1
    # exit status
    set exit ""
    if {[catch {close $chan} message]} {
        set exit "exit: [string range $message 0 200]"
    }
    dict set status $deck [dict create exit $exit stalled 0]
    incr running -1
}

# kill a stalled run
proc ::belstack::ngspice::expire {chan deck} {
    variable running
    variable status
    fileevent $chan readable {}

    # env and sh both exec, so the pid of the channel is ngspice itself. The close waits only after a
    # kill that went out, to leave no zombie and never hang on a process the kill missed.
    if {![catch {exec kill -KILL [pid $chan]}]} {
        fconfigure $chan -blocking 1
    }
    catch {close $chan}
    dict set status $deck [dict create exit "" stalled 1]
    incr running -1
}

# lines that void a run
proc ::belstack::ngspice::problems {text {allowed {}}} {
    set found {}
    foreach line [split $text \n] {
        if {[string trim $line] in $allowed} continue
        # the IKR notice passes, because ngspice prints it for every instance of the kit's diode models,
        # whose ikr is zero
        if {[regexp {^Warning: [^ ]+: IKR too small - model effect disabled!$} [string trim $line]]} continue
        if {[regexp -nocase {error|warning|fatal|abort|timestep too small|singular|no such|unable to|could not|cannot} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}
