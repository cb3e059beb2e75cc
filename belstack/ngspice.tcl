namespace eval ::belstack::ngspice {
    variable running 0
    variable status {}
}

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

# a deck in a run folder of its own, with a start-up file that keeps ngspice on one thread;
# INIT adds lines to the start-up file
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

# runs the decks, as many at once as there are workers, and returns their logs in order;
# after each run, PROGRESS is called with the count done and the deck
proc ::belstack::ngspice::run {decks {progress ""}} {
    variable running
    variable status
    # auto_execok keeps what it found, so a changed PATH is looked at afresh
    unset -nocomplain ::auto_execs(ngspice)
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set status {}
    set queue $decks
    set limit [workers]
    set done 0
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $limit} {
            set queue [lassign $queue deck]
            start $deck
        }
        vwait ::belstack::ngspice::running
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
    set logs {}
    foreach deck $decks {
        set log [file rootname $deck].log
        set f [open $log]
        set text [read $f]
        close $f
        set problems [problems $text]
        if {[dict get $status $deck exit] ne ""} {
            lappend problems [dict get $status $deck exit]
        }
        if {[llength $problems]} {
            error "ngspice failed on $deck: [join [lrange $problems 0 2] {; }]"
        }
        lappend logs $text
    }
    return $logs
}

proc ::belstack::ngspice::start {deck} {
    variable running
    set folder [file dirname [file normalize $deck]]
    set name [file tail $deck]
    set log [file rootname $name].log
    set script {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1}
    set command [list env SPICE_USERINIT_DIR=$folder OMP_NUM_THREADS=1 sh -c $script sh $folder $name $log]
    set chan [open |$command r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list ::belstack::ngspice::done $chan $deck]
    incr running
}

proc ::belstack::ngspice::done {chan deck} {
    variable running
    variable status
    read $chan
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set exit ""
    if {[catch {close $chan} message]} {
        set exit "exit: [string range $message 0 200]"
    }
    dict set status $deck exit $exit
    incr running -1
}

# lines of a log that void a run; the decks that belstack writes print neither errors nor warnings,
# but for the kit's own diode models, whose ikr of zero ngspice reports on every instance
proc ::belstack::ngspice::problems {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^Warning: [^ ]+: IKR too small - model effect disabled!$} [string trim $line]]} continue
        if {[regexp -nocase {error|warning|fatal|abort|timestep too small|singular|no such|unable to|could not|cannot} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}
