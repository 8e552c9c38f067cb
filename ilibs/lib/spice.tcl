# ------------------------------------------------------------------
# spice.tcl  Characterisation decks and their ngspice output
# ------------------------------------------------------------------

namespace eval ilibs::spice {
    variable vsbs     {-0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.3 0.4}
    variable vgs_step 0.005
    variable mm_step  0.01
    variable done     "ilibs: deck complete"
}

proc ilibs::spice::sign {kit device} {
    return [expr {[dict get $kit devices $device polarity] eq "n" ? 1 : -1}]
}

proc ilibs::spice::instance {kit device name d g s b w l} {
    set model [dict get $kit devices $device model]
    return [string map [list @name $name @d $d @g $g @s $s @b $b @model $model @w $w @l $l] \
                [dict get $kit instance]]
}

proc ilibs::spice::header {kit title section} {
    return [list "* $title" ".lib \"[dict get $kit models_path]\" $section"]
}

proc ilibs::spice::points {stop step} {
    return [expr {int(round($stop / $step)) + 1}]
}

# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

# One device at one corner: every length, width, temperature and body
# voltage. The columns run over the widths within each length.
proc ilibs::spice::sweep_deck {kit device corner temps lengths} {
    variable vsbs
    variable vgs_step
    variable done
    set sign [sign $kit $device]
    set widths [dict get $kit devices $device widths]
    set vds [expr {[dict get $kit vdd] / 2.0}]
    set start [dict get $kit vgs_min]
    set stop [dict get $kit vgs_max]

    set lines [header $kit "ilibs sweep $device $corner" [ilibs::kit::section $kit $corner]]
    lappend lines "Vg g 0 0" "Vb b 0 0"
    set currents {}
    set index 0
    foreach length $lengths {
        foreach width $widths {
            lappend lines "Vd$index d$index 0 [expr {$sign * $vds}]"
            lappend lines [instance $kit $device M$index d$index g 0 b $width $length]
            lappend currents "i(Vd$index)"
            incr index
        }
    }

    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    set outputs {}
    foreach temp $temps {
        lappend lines "option temp=$temp"
        foreach vsb $vsbs {
            set file [format "sweep_t%s_b%s.dat" $temp $vsb]
            # a failed analysis must leave no plot behind for wrdata to write
            lappend lines "destroy all" \
                "alter Vb dc=[expr {-$sign * $vsb}]" \
                "dc Vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $vgs_step}]" \
                "wrdata $file [join $currents]"
            lappend outputs [list $file $temp $vsb]
        }
    }
    lappend lines "echo \"$done\"" ".endc" ".end"
    return [dict create text [join $lines \n]\n outputs $outputs sign $sign \
                points [points [expr {$stop - $start}] $vgs_step] columns $index]
}

# Fixed seed of a mismatch deck, from the kit's own order of devices and lengths
proc ilibs::spice::seed {kit device length} {
    set devices [dict keys [dict get $kit devices]]
    set lengths [dict get $kit devices $device lengths]
    return [expr {1000 + 100 * [lsearch -exact $devices $device] + [lsearch -real -exact $lengths $length]}]
}

# Pairs of one length at every mismatch width, each instance its own draw
proc ilibs::spice::mismatch_deck {kit device length pairs} {
    variable mm_step
    variable done
    set sign [sign $kit $device]
    set vds [expr {[dict get $kit vdd] / 2.0}]
    set start [dict get $kit vgs_min]
    set stop [dict get $kit vgs_max]

    set lines [header $kit "ilibs mismatch $device l=$length" [dict get $kit mismatch]]
    lappend lines ".option seed=[seed $kit $device $length]" "Vg g 0 0" "Vb b 0 0"
    set currents {}
    set index 0
    foreach width [dict get $kit devices $device mismatch_widths] {
        for {set pair 0} {$pair < $pairs} {incr pair} {
            foreach side {a b} {
                lappend lines "Vd$index d$index 0 [expr {$sign * $vds}]"
                lappend lines [instance $kit $device M$index d$index g 0 b $width $length]
                lappend currents "i(Vd$index)"
                incr index
            }
        }
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option temp=25" "destroy all" \
        "dc Vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $mm_step}]" \
        "wrdata mismatch.dat [join $currents]" \
        "echo \"$done\"" ".endc" ".end"
    return [dict create text [join $lines \n]\n outputs [list [list mismatch.dat 25 0.0]] sign $sign \
                points [points [expr {$stop - $start}] $mm_step] columns $index]
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

# A wrdata file with one scale and named vectors: returns the scale and
# one list per vector, each in the device's own sign
proc ilibs::spice::read_output {path columns points sign} {
    if {![file exists $path]} {
        error "ilibs: output $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
        error "ilibs: output $path is empty"
    }
    set names [lindex $lines 0]
    if {[llength $names] != $columns + 1 || ![string match {i(*)} [lindex $names end]]} {
        error "ilibs: output $path has header '[string range $names 0 60]', not a scale and $columns currents"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $points} {
        error "ilibs: output $path has [llength $rows] rows, not $points"
    }
    set number 1
    foreach row $rows {
        incr number
        if {[catch {llength $row} count] || $count != $columns + 1} {
            error "ilibs: line $number of $path does not hold [expr {$columns + 1}] numbers"
        }
        foreach value $row {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "ilibs: line $number of $path holds '$value', not a number"
            }
        }
    }
    set scale [lmap row $rows {expr {$sign * [lindex $row 0]}}]
    set vectors {}
    for {set k 1} {$k <= $columns} {incr k} {
        lappend vectors [lmap row $rows {expr {-$sign * [lindex $row $k]}}]
    }
    return [list $scale $vectors]
}

# The simulator's log: its end marker present, no error reported
proc ilibs::spice::check_log {path} {
    variable done
    ilibs::runner::check_log $path $done \
        {^\s*error|aborted|iteration limit|singular matrix|timestep too small|no such vector|no such command}
}
