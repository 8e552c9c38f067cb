#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# spread.tcl  Sense-voltage spread over process corners and temperature
# ------------------------------------------------------------------
#
# Usage: tclsh spread.tcl
#            under signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
#            SIGNOFF_DIR and SIGNOFF_VDD set
#        tclsh spread.tcl --check CORNER COMMAND_DIR POINT_LOG
#            the command's tables at CORNER against the plain deck
#            spread_point.sp run there by signoff sim
# Exit 1 on a failed run or an input that does not read, 2 on a wrong
# command line.

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval spread {
    variable root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable limits [file join $root signoff nvtctrl_sky130.limits.toml]
    variable body   [file join $root blocks nvtctrl benches spread.cir]
    variable marker "spread: end of deck"
    variable table  spread.txt
    variable header_columns {temp-sweep dc1.v(vs) dc1.v(bn) dc1.v(vtref) dc2.v(vs)}

    # temperature grid of the sweeps
    variable temp_first -40
    variable temp_last  80
    variable temp_step  5

    # least uncompensated spread for which a ratio is given
    variable floor_mv 1.0

    # second-simulation check
    variable check_mv  0.001
    variable check_pct 0.1

    # passive corner words of the SKY130 model files
    variable passives {
        typ  {nom typical}
        high {high high}
        low  {low low}
    }
}

# ------------------------------------------------------------------
# Corners and models
# ------------------------------------------------------------------

# Process corners of the limits file in order, each with its res and cap.
# A process must keep one passive corner over all its locked corners.
proc spread::processes {path} {
    set found [dict create]
    foreach table [corners::tables $path] {
        set name [dict get $table name]
        if {![dict exists $table process]} {
            error "spread: corner $name of $path has no process"
        }
        set process [dict get $table process]
        set res [expr {[dict exists $table res] ? [dict get $table res] : "typ"}]
        set cap [expr {[dict exists $table cap] ? [dict get $table cap] : "typ"}]
        if {[dict exists $found $process]} {
            lassign [dict get $found $process] res_before cap_before
            if {$res ne $res_before || $cap ne $cap_before} {
                error "spread: process $process has res $res_before, cap $cap_before at one corner and\
                       res $res, cap $cap at $name, and one deck per process holds one of them"
            }
            continue
        }
        dict set found $process [list $res $cap]
    }
    return $found
}

# The header's model lines moved to another process and passive corner
proc spread::header_at {header process res cap} {
    variable passives
    if {![regexp {^[a-z]+$} $process]} {
        error "spread: '$process' is not a process corner"
    }
    foreach {kind word} [list res $res cap $cap] {
        if {![dict exists $passives $word]} {
            error "spread: $kind corner '$word' is not [join [dict keys $passives] {, }]"
        }
    }
    lassign [dict get $passives $res] res_file res_set
    lassign [dict get $passives $cap] cap_file cap_set
    set rules [list \
        fet          1 {(/continuous/parameters_fet_)[a-z]+(\.spice)}         "\\1$process\\2" \
        corner       2 {(/corners/)[a-z]+(\.spice|/specialized_cells\.spice)}  "\\1$process\\2" \
        res          1 {(/continuous/parameters_res_)[a-z]+(\.spice)}         "\\1$res_file\\2" \
        cap          1 {(/continuous/parameters_cap_)[a-z]+(\.spice)}         "\\1$cap_file\\2" \
        "res and cap" 2 {(/rescap/res_)[a-z]+(__cap_)[a-z]+(__lin\.spice|\.spice)} "\\1$res_set\\2$cap_set\\3"]
    foreach {what count pattern replacement} $rules {
        set found [regsub -all -line $pattern $header $replacement header]
        if {$found != $count} {
            error "spread: the header names $found $what model files, not $count, so it cannot be moved to $process"
        }
    }
    return $header
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

proc spread::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "spread: $what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spread::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One deck per process corner in DIR/PROCESS, all run at once, one
# ngspice thread each. Returns a dict from process to its table.
proc spread::run {header netlist dir vdd {limits_file ""}} {
    variable limits
    variable body
    if {$limits_file eq ""} {
        set limits_file $limits
    }
    set header [read_text $header header]
    set netlist [file normalize $netlist]
    read_text $netlist netlist
    set text [read_text $body "deck body"]

    set runs [dict create]
    set here [pwd]
    dict for {process passive} [processes $limits_file] {
        set folder [file join $dir $process]
        file mkdir $folder
        set deck [file join $folder spread.sp]
        write_text $deck "* spread.tcl: nvtctrl at $process, res and cap [join $passive /]\n[header_at $header $process {*}$passive].include \"$netlist\"\n$text.end\n"
        cd $folder
        set started [catch {open |[list ngspice -b $deck >& [file join $folder spread.log]] w} channel]
        cd $here
        if {$started} {
            error "spread: ngspice does not start: $channel"
        }
        dict set runs $process $channel
    }

    # every run is waited for before any is judged
    set failed {}
    dict for {process channel} $runs {
        if {[catch {close $channel} message]} {
            lappend failed "$process ([string trim $message])"
        }
    }
    if {[llength $failed]} {
        error "spread: ngspice failed at [join $failed {, }]; see [file join $dir PROCESS spread.log]"
    }
    return [read_all $dir [dict keys $runs] $vdd]
}

# The tables of a run folder, every process given
proc spread::read_all {dir processes vdd} {
    variable table
    if {[llength $processes] == 0} {
        error "spread: no process corners to read"
    }
    set tables [dict create]
    foreach process $processes {
        set folder [file join $dir $process]
        check_log [file join $folder spread.log]
        dict set tables $process [read_table [file join $folder $table] $vdd]
    }
    return $tables
}

# A log must reach the end of the deck and hold no error
proc spread::check_log {path} {
    variable marker
    set text [read_text $path log]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no convergence|singular matrix} $line]} {
            error "spread: line $number of $path reports '[string trim $line]'"
        }
    }
    if {[string first $marker $text] < 0} {
        error "spread: $path does not reach the end of the deck"
    }
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

proc spread::grid {} {
    variable temp_first
    variable temp_last
    variable temp_step
    set temps {}
    for {set temp $temp_first} {$temp <= $temp_last} {incr temp $temp_step} {
        lappend temps $temp
    }
    return $temps
}

# Rows {temp vs_loop bn vtref vs_open offset} of one table, volts, on
# the grid, where offset is the compensated VS less VTREF
proc spread::read_table {path vdd} {
    variable header_columns
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "spread: supply '$vdd' is not a positive number"
    }
    set lines [lmap line [split [read_text $path table] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] == 0} {
        error "spread: table $path is empty"
    }
    if {[regsub -all {\s+} [string trim [lindex $lines 0]] " "] ne [join $header_columns " "]} {
        error "spread: table $path does not begin with the columns '[join $header_columns]'"
    }
    set temps [grid]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $header_columns]} {
            error "spread: line $number of $path does not hold [llength $header_columns] numbers"
        }
        foreach value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "spread: line $number of $path holds '$value', not a number"
            }
        }
        set index [llength $rows]
        if {$index >= [llength $temps]} {
            error "spread: line $number of $path lies past [lindex $temps end] C"
        }
        lassign $line temp vs bn vtref vs_open
        if {abs($temp - [lindex $temps $index]) > 1e-6} {
            error "spread: line $number of $path is at $temp C, where the grid has [lindex $temps $index] C"
        }
        foreach {name value} [list compensated $vs uncompensated $vs_open] {
            if {$value <= 0 || $value >= $vdd} {
                error "spread: line $number of $path has the $name VS at $value V, outside 0 V to $vdd V"
            }
        }
        lappend rows [list [lindex $temps $index] $vs $bn $vtref $vs_open [expr {$vs - $vtref}]]
    }
    if {[llength $rows] < [llength $temps]} {
        error "spread: $path ends at [lindex $temps [expr {[llength $rows] - 1}]] C, short of [lindex $temps end] C"
    }
    return $rows
}

# ------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------

# Least and greatest of one column over every table, each with every
# {process temp} that holds it, and the spread between them
proc spread::extremes {tables column} {
    set values [dict create]
    dict for {process rows} $tables {
        foreach row $rows {
            dict set values [list $process [lindex $row 0]] [lindex $row $column]
        }
    }
    if {[dict size $values] == 0} {
        error "spread: there are no tables"
    }
    return [corners::extremes $values]
}

# Both states' spreads in mV over every process, their ratio, and
# each process's own spreads
proc spread::reduce {tables} {
    variable floor_mv
    set result [dict create]
    foreach {state column} {uncompensated 4 compensated 1 vtref 3 offset 5} {
        lassign [extremes $tables $column] least greatest spread
        dict set result $state [list [expr {$spread * 1000}] $least $greatest]
    }
    set open_mv [lindex [dict get $result uncompensated] 0]
    if {$open_mv < $floor_mv} {
        error [format "spread: the uncompensated spread is %.4g mV, under the %g mV that a ratio needs" $open_mv $floor_mv]
    }
    dict set result ratio [expr {[lindex [dict get $result compensated] 0] / $open_mv}]
    dict for {process rows} $tables {
        set one [dict create $process $rows]
        dict set result process $process [list \
            [expr {[lindex [extremes $one 4] 2] * 1000}] \
            [expr {[lindex [extremes $one 1] 2] * 1000}]]
    }
    return $result
}

proc spread::places {where} {
    return [join [lmap place $where {format "%s, %s C" {*}$place}] "; "]
}

proc spread::report {tables} {
    set result [reduce $tables]
    set lines {}
    lappend lines [format "ratio = %.6e" [dict get $result ratio]]
    foreach state {uncompensated compensated} {
        lappend lines [format "%s_mv = %.6e" $state [lindex [dict get $result $state] 0]]
    }
    dict for {process spreads} [dict get $result process] {
        lassign $spreads open loop
        lappend lines [format "open_spread_%s_mv = %.6e" $process $open]
        lappend lines [format "loop_spread_%s_mv = %.6e" $process $loop]
    }

    lappend lines ""
    foreach {state label} {uncompensated "uncompensated VS" compensated "compensated VS" vtref VTREF offset "VS - VTREF"} {
        lassign [dict get $result $state] spread least greatest
        lappend lines [format "%-17s least %10.4f mV at %s" $label [expr {[lindex $least 0] * 1000}] [places [lindex $least 1]]]
        lappend lines [format "%-17s most  %10.4f mV at %s" $label [expr {[lindex $greatest 0] * 1000}] [places [lindex $greatest 1]]]
        lappend lines [format "%-17s spread %9.4f mV" $label $spread]
    }

    # VS and BN against temperature
    set shown {-40 -20 0 25 40 60 80}
    lappend lines "" [format "%-8s %-14s %s" process "VS (mV), BN (V)" [join [lmap temp $shown {format %9s "$temp C"}] ""]]
    dict for {process rows} $tables {
        foreach {state column scale format} {uncompensated 4 1000 %9.3f compensated 1 1000 %9.3f BN 2 1 %9.4f} {
            set cells {}
            foreach temp $shown {
                set row [lsearch -inline -index 0 -real $rows $temp]
                lappend cells [format $format [expr {[lindex $row $column] * $scale}]]
            }
            lappend lines [format "%-8s %-14s %s" $process $state [join $cells ""]]
        }
    }
    return $lines
}

# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

# The command's table of CORNER's process against spread_point.sp at CORNER
proc spread::check {corner dir point_log {limits_file ""}} {
    variable limits
    variable check_mv
    variable check_pct
    if {$limits_file eq ""} {
        set limits_file $limits
    }
    set tables [corners::tables $limits_file]
    set index [lsearch -exact [lmap one $tables {dict get $one name}] $corner]
    if {$index < 0} {
        error "spread: '$corner' is not a corner of $limits_file"
    }
    set table [lindex $tables $index]
    foreach key {process temp vdd} {
        if {![dict exists $table $key]} {
            error "spread: corner $corner of $limits_file has no $key"
        }
    }
    set process [dict get $table process]
    set temp [dict get $table temp]
    set rows [read_table [file join $dir $process spread.txt] [dict get $table vdd]]
    set row [lsearch -inline -index 0 -real $rows $temp]
    if {$row eq ""} {
        error "spread: $temp C of corner $corner is not on the grid"
    }
    set one [dict create $process $rows]
    set command [dict create \
        vs_loop_mv     [expr {[lindex $row 1] * 1000}] \
        vs_open_mv     [expr {[lindex $row 4] * 1000}] \
        loop_spread_mv [expr {[lindex [extremes $one 1] 2] * 1000}] \
        open_spread_mv [expr {[lindex [extremes $one 4] 2] * 1000}]]

    set lines [list [format "%-16s %14s %14s %10s" "$corner figure" command "plain deck" difference]]
    set misses {}
    dict for {name value} $command {
        set plain [corners::read_figure $point_log $name]
        set difference [expr {$value - $plain}]
        set allowed [expr {$check_mv + abs($plain) * $check_pct / 100.0}]
        lappend lines [format "%-16s %14.6f %14.6f %10.6f" $name $value $plain $difference]
        if {abs($difference) > $allowed} {
            lappend misses [format "%s differs by %.6f mV, over %.6f mV" $name $difference $allowed]
        }
    }
    if {[llength $misses]} {
        error "[join $lines \n]\nspread: [join $misses {; }]"
    }
    lappend lines "spread: the command agrees with the plain deck at $corner"
    return $lines
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

proc spread::main {words} {
    global env
    if {[lindex $words 0] eq "--check"} {
        if {[llength $words] != 4} {
            return -code error -errorcode usage "spread: usage: spread.tcl --check CORNER COMMAND_DIR POINT_LOG"
        }
        return [check {*}[lrange $words 1 end]]
    }
    if {[llength $words]} {
        return -code error -errorcode usage "spread: unknown arguments '[join $words]'"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            return -code error -errorcode usage "spread: $name is not set; the command runs under signoff"
        }
    }
    set tables [run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)]
    return [report $tables]
}

if {[info exists argv0] && [file tail $argv0] eq "spread.tcl"} {
    if {[catch {spread::main $argv} lines options]} {
        puts stderr $lines
        exit [expr {[dict get $options -errorcode] eq "usage" ? 2 : 1}]
    }
    puts [join $lines \n]
}
