#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# supply.tcl  Tables of the VTREF supply study
# ------------------------------------------------------------------
#
# Usage: tclsh supply.tcl DIR CIRCUIT [CIRCUIT ...]
# DIR holds the runs of make supply-study. Exit 1 on a run that does
# not read, 2 on a wrong command line.

source [file join [file dirname [file dirname [file normalize [info script]]]] corners.tcl]
source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] ilibs lib pelgrom.tcl]

namespace eval supply {
    # loop figures, each with its heading and printed scale
    variable figures {
        vtref_mv       "VTREF (mV)"                 %.2f
        bn_v           "BN (V)"                     %.3f
        vos_mv         "V(VS) - V(VTREF) (mV)"      %.3f
        loop_gain_db   "Loop gain (dB)"             %.2f
        pm_deg         "Margin (deg)"               %.2f
        idd_ua         "Supply (uA)"                %.2f
        body_na        "Well current (nA)"          %.3g
        tail_margin_mv "Tail margin (mV)"           %.1f
    }

    # loop runs of one circuit, each with its heading
    variable runs {
        1v20          "1.2 V"
        1v08          "1.08 V"
        declared_1v20 "1.2 V, declared law"
        declared_1v08 "1.08 V, declared law"
    }

    variable samples 60
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# One loop figure over the corners of a run folder, as a dict with the
# values by corner and the corners that stopped, with their reasons
proc supply::over_corners {out name} {
    set values [dict create]
    set stopped [dict create]
    foreach {corner path} [corners::folder_pairs $out loop [corners::locked $corners::limits]] {
        set reason [corners::stopped $path]
        if {$reason ne ""} {
            dict set stopped $corner $reason
            continue
        }
        dict set values $corner [corners::read_figure $path $name]
    }
    return [dict create values $values stopped $stopped]
}

# A cell "least (corner) to greatest (corner)"
proc supply::span {values format} {
    if {[dict size $values] == 0} {
        return "no value"
    }
    lassign [corners::extremes $values] least greatest
    return [format "$format (%s) to $format (%s)" \
                [lindex $least 0] [join [lindex $least 1] {, }] \
                [lindex $greatest 0] [join [lindex $greatest 1] {, }]]
}

# The figure of every mismatch sample of a run folder; each of the
# expected samples must be there
proc supply::sample_values {out name count} {
    set folder [file join $out spec loop]
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        set matches [glob -nocomplain -directory $folder -type d "tt_room*_sample_$index"]
        if {[llength $matches] != 1} {
            error "supply: sample $index of $folder has [llength $matches] runs"
        }
        lappend values [corners::read_figure [file join [lindex $matches 0] run.log] $name]
    }
    return $values
}

# VTREF at tt_room at each supply of the line runs and the 1.2 V run
proc supply::line {dir} {
    set points [dict create]
    foreach {folder supply} {line 1.08 1v20 1.2 line 1.32} {
        set path [file join $dir $folder spec loop tt_room_vdd_$supply run.log]
        dict set points $supply [corners::read_figure $path vtref_mv]
    }
    return $points
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

proc supply::report {dir circuit} {
    variable figures
    variable runs
    variable samples
    set base [file join $dir $circuit]
    set lines [list "## $circuit" "" "| Figure | [join [dict values $runs] { | }] |" \
                   "|---|[string repeat ---| [dict size $runs]]"]
    set notes {}
    foreach {name heading format} $figures {
        set cells {}
        dict for {run label} $runs {
            set found [over_corners [file join $base $run] $name]
            lappend cells [span [dict get $found values] $format]
            dict for {corner reason} [dict get $found stopped] {
                set note "$label at $corner: $reason"
                if {$note ni $notes} {
                    lappend notes $note
                }
            }
        }
        lappend lines "| $heading | [join $cells { | }] |"
    }
    lappend lines ""
    foreach note $notes {
        lappend lines "No value: $note"
    }

    set vtref [sample_values [file join $base sigma] vtref_mv $samples]
    set offset [sample_values [file join $base sigma] vos_mv $samples]
    lappend lines [format "sigma(VTREF) over %d samples at tt_room: %.2f mV" $samples [ilibs::pelgrom::sigma $vtref]]
    lappend lines [format "sigma(V(VS) - V(VTREF)) over %d samples at tt_room: %.2f mV" $samples [ilibs::pelgrom::sigma $offset]]

    set points [line $base]
    set least [tcl::mathfunc::min {*}[dict values $points]]
    set greatest [tcl::mathfunc::max {*}[dict values $points]]
    lappend lines [format "VTREF at tt_room: %.2f mV at 1.08 V, %.2f mV at 1.2 V, %.2f mV at 1.32 V, %.2f mV over the range" \
                       [dict get $points 1.08] [dict get $points 1.2] [dict get $points 1.32] [expr {$greatest - $least}]]

    set ratio [corners::read_figure [file join $base spread spec spread tt_room command.log] ratio]
    lappend lines [format "Spread ratio at 1.2 V: %.4g" $ratio]
    return $lines
}

# The PTAT core's rise from -40 C to 80 C at tt_room under each law
proc supply::core_rise {dir} {
    set lines {}
    foreach {folder label} {ptat_simulated "simulated law" ptat_declared "declared law"} {
        set path [file join $dir $folder spec ptat tt_room run.log]
        set cold [corners::read_figure $path core_ua_m40]
        set hot [corners::read_figure $path core_ua_80]
        if {!($cold > 0)} {
            error "supply: $path gives a core current of $cold uA at -40 C"
        }
        lappend lines [format "PTAT core, %s: %.4f uA at -40 C, %.4f uA at 80 C, rise %.3f" $label $cold $hot [expr {$hot / $cold}]]
    }
    return $lines
}

proc supply::main {words} {
    if {[llength $words] < 2} {
        return -code error -errorcode usage "usage: tclsh supply.tcl DIR CIRCUIT \[CIRCUIT ...\]"
    }
    set dir [lindex $words 0]
    set lines {}
    foreach circuit [lrange $words 1 end] {
        lappend lines {*}[report $dir $circuit] ""
    }
    lappend lines {*}[core_rise $dir]
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "supply.tcl"} {
    if {[catch {supply::main $argv} lines options]} {
        puts stderr $lines
        exit [expr {[dict get $options -errorcode] eq "usage" ? 2 : 1}]
    }
    puts [join $lines \n]
}
