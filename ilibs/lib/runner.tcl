# ------------------------------------------------------------------
# runner.tcl  ngspice decks in parallel worker folders
# ------------------------------------------------------------------

namespace eval ilibs::runner {
    variable state
}

proc ilibs::runner::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Each deck is a dict: name, dir, text, reader, a command prefix that is
# called with the deck's folder and returns its result, and optionally
# check, a command prefix called with the log's path before the reader
# (ilibs::spice::check_log if absent). The setup is a dict that may hold
# spiceinit, a file copied beside each deck, and env, variables set for
# ngspice (ilibs::kit::simulator). Runs the decks with at most jobs ngspice
# processes and returns a dict from name to result. Any failure stops new
# launches and makes the whole call fail.
proc ilibs::runner::run {decks jobs setup} {
    variable state
    start_state $decks $jobs $setup 1
    while {[launch $jobs $setup]} {
        vwait ilibs::runner::state
    }
    set failures [dict get $state failures]
    if {[llength $failures]} {
        error "ilibs: [llength $failures] of [dict get $state total] decks failed:\n[join $failures \n]"
    }
    return [dict get $state results]
}

# Runs every deck whatever the others do. Returns a dict from name to
# {ok RESULT} or {error MESSAGE}.
proc ilibs::runner::run_all {decks jobs setup} {
    variable state
    start_state $decks $jobs $setup 0
    while {[launch $jobs $setup]} {
        vwait ilibs::runner::state
    }
    return [dict get $state outcomes]
}

proc ilibs::runner::start_state {decks jobs setup stop} {
    variable state
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ilibs: --jobs must be a positive whole number, not '$jobs'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ilibs: ngspice is not on PATH"
    }
    if {[catch {dict size $setup}]} {
        error "ilibs: the simulator setup is not a dict"
    }
    set state [dict create queue $decks running 0 done 0 total [llength $decks] stop $stop \
                   failures {} results {} outcomes {} finished 0]
}

# Starts queued decks up to the limit; returns whether anything is left to wait for
proc ilibs::runner::launch {jobs setup} {
    variable state
    while {[dict get $state running] < $jobs && [llength [dict get $state queue]]
           && !([dict get $state stop] && [llength [dict get $state failures]])} {
        set deck [lindex [dict get $state queue] 0]
        dict set state queue [lrange [dict get $state queue] 1 end]
        if {[catch {start $deck $setup} message]} {
            dict lappend state failures "[dict get $deck name]: $message"
            dict set state outcomes [dict get $deck name] [list error $message]
            continue
        }
        dict incr state running
    }
    return [expr {[dict get $state running] > 0}]
}

proc ilibs::runner::start {deck setup} {
    set dir [dict get $deck dir]
    file delete -force $dir
    file mkdir $dir
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel [dict get $deck text]
    close $channel
    if {[dict exists $setup spiceinit]} {
        file copy -force [dict get $setup spiceinit] [file join $dir .spiceinit]
    }
    set assignments {}
    if {[dict exists $setup env]} {
        dict for {name value} [dict get $setup env] {
            lappend assignments $name=$value
        }
    }
    set log [open [file join $dir deck.log] w]
    set pipe [open |[list env {*}$assignments sh -c {cd "$1" && exec ngspice -b deck.sp} ilibs $dir 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ilibs::runner::drain $pipe $log $deck]
}

proc ilibs::runner::drain {pipe log deck} {
    variable state
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    close $log
    set name [dict get $deck name]
    set dir [dict get $deck dir]
    if {$status} {
        set outcome [list error "ngspice exited with an error: [string trim $message]"]
    } elseif {[catch {{*}[check_command $deck] [file join $dir deck.log]
                      {*}[dict get $deck reader] $dir} result]} {
        set outcome [list error $result]
    } else {
        set outcome [list ok $result]
    }
    dict incr state running -1
    dict incr state done
    dict set state outcomes $name $outcome
    if {[lindex $outcome 0] eq "ok"} {
        dict set state results $name [lindex $outcome 1]
        puts "ilibs: [dict get $state done]/[dict get $state total] $name"
    } else {
        dict lappend state failures "$name: [lindex $outcome 1] (folder $dir)"
        puts "ilibs: [dict get $state done]/[dict get $state total] $name FAILED"
    }
    flush stdout
    # wakes the vwait in run
    dict set state finished [dict get $state done]
}

# A simulator's log: the end marker present, no line matching the pattern
proc ilibs::runner::check_log {path marker pattern} {
    if {![file exists $path]} {
        error "ilibs: log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase $pattern $line]} {
            error "ilibs: ngspice reported '[string trim $line]' in $path"
        }
    }
    if {[string first $marker $text] < 0} {
        error "ilibs: ngspice did not reach the end of the deck ($path)"
    }
}

proc ilibs::runner::check_command {deck} {
    if {[dict exists $deck check]} {
        return [dict get $deck check]
    }
    return ilibs::spice::check_log
}
