#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# window.tcl  VTREF window of the sense cell from window logs
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval window {
    variable corners {tt_room tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
                      sf_cold sf_hot fs_cold fs_hot}
    variable laws    {simulated declared}
    variable step    0.005
    variable points  121
    variable marker  "window: end of deck"

    # limits
    variable bn_low     0.10
    variable bn_high    0.45
    variable body_limit 1000.0
    variable point_tolerance 1.0

    # pending key of an empty window
    variable key nvtctrl_sky130:spec:vtref_window

    # The body current peaks hot (revised R14), so its limit is held at
    # every corner and not only at the cold ones.
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

proc window::read_text {path {what log}} {
    if {![file readable $path]} {
        error "window: $what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One log: a dict from law to its points {bn vgs_mv body_na} in rising BN
proc window::read_log {path} {
    variable laws
    variable points
    variable marker
    set text [read_text $path]
    if {[string first $marker $text] < 0} {
        error "window: $path does not reach the end of the bench"
    }

    set curves [dict create]
    foreach law $laws {
        dict set curves $law {}
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*error|failed|no convergence|singular matrix|no such vector|timestep too small} $line]} {
            error "window: line $number of $path reports '[string trim $line]'"
        }
        if {![string match "row *" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 5} {
            error "window: line $number of $path is not 'row law bn vgs body'"
        }
        lassign $line - law bn vgs body
        if {$law ni $laws} {
            error "window: line $number of $path has law '$law', not [join $laws { or }]"
        }
        foreach value [list $bn $vgs $body] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "window: line $number of $path holds '$value', not a number"
            }
        }
        set index [grid_index $bn]
        if {$index eq ""} {
            error "window: line $number of $path is off the BN grid ($bn V)"
        }
        set curve [dict get $curves $law]
        set previous [expr {[llength $curve] ? [grid_index [lindex $curve end 0]] : -1}]
        if {$index == $previous} {
            error "window: line $number of $path repeats $law at BN = $bn V"
        }
        if {$index < $previous} {
            error "window: line $number of $path steps $law back to BN = $bn V"
        }
        if {$index != $previous + 1} {
            error "window: $path has no $law point at BN = [grid_bn [expr {$previous + 1}]] V"
        }
        if {[llength $curve] && $vgs >= [lindex $curve end 1]} {
            error "window: line $number of $path has $law VGS not falling at BN = $bn V\
                   ([lindex $curve end 1] to $vgs mV), so the curve cannot be inverted"
        }
        dict lappend curves $law [list $bn $vgs $body]
    }

    foreach law $laws {
        set count [llength [dict get $curves $law]]
        if {$count != $points} {
            error "window: $path has no $law point at BN = [grid_bn $count] V"
        }
    }
    return $curves
}

# Index of a BN on the bench's grid, or empty when it is off the grid
proc window::grid_index {bn} {
    variable step
    variable points
    set index [expr {round($bn / $step)}]
    if {$index < 0 || $index >= $points || abs($bn - $index * $step) > 1e-9} {
        return ""
    }
    return $index
}

proc window::grid_bn {index} {
    variable step
    return [format %g [expr {$index * $step}]]
}

# Command line pairs: every corner once
proc window::read_all {words} {
    variable corners
    set logs [dict create]
    dict for {corner path} [corners::pairs $words $corners] {
        dict set logs $corner [read_log $path]
    }
    return $logs
}

# ------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------

# BN where VGS equals vtref, or below / above when the sweep does not reach it
proc window::bn_at {curve vtref} {
    if {$vtref > [lindex $curve 0 1]} {
        return below
    }
    if {$vtref < [lindex $curve end 1]} {
        return above
    }
    foreach point [lrange $curve 0 end-1] next [lrange $curve 1 end] {
        lassign $point bn vgs
        lassign $next bn_next vgs_next
        if {$vtref <= $vgs && $vtref > $vgs_next} {
            return [expr {$bn + ($vgs - $vtref) / ($vgs - $vgs_next) * ($bn_next - $bn)}]
        }
    }
    return [lindex $curve end 0]
}

# VGS (column 1) or body current (column 2) at a BN inside the sweep
proc window::value_at {curve bn column} {
    if {$bn < [lindex $curve 0 0] || $bn > [lindex $curve end 0]} {
        error "window: BN = $bn V is outside the sweep"
    }
    foreach point [lrange $curve 0 end-1] next [lrange $curve 1 end] {
        set start [lindex $point 0]
        set end [lindex $next 0]
        if {$bn >= $start && $bn < $end} {
            set fraction [expr {($bn - $start) / ($end - $start)}]
            set value [lindex $point $column]
            set value_next [lindex $next $column]
            # The body current rises steeply with BN, so it is interpolated
            # in ln(current) wherever both neighbours are positive.
            if {$column == 2 && $value > 0 && $value_next > 0} {
                return [expr {exp(log($value) + $fraction * (log($value_next) - log($value)))}]
            }
            return [expr {$value + $fraction * ($value_next - $value)}]
        }
    }
    return [lindex $curve end $column]
}

proc window::body_at {curve bn} {
    return [value_at $curve $bn 2]
}

# Least BN at which the body current reaches the limit, empty if it never does
proc window::body_reach {curve} {
    variable body_limit
    if {[lindex $curve 0 2] >= $body_limit} {
        return [lindex $curve 0 0]
    }
    foreach point [lrange $curve 0 end-1] next [lrange $curve 1 end] {
        lassign $point bn - body
        lassign $next bn_next - body_next
        if {$body_next < $body_limit} {
            continue
        }
        if {$body > 0} {
            set fraction [expr {(log($body_limit) - log($body)) / (log($body_next) - log($body))}]
        } else {
            set fraction [expr {($body_limit - $body) / ($body_next - $body)}]
        }
        return [expr {$bn + $fraction * ($bn_next - $bn)}]
    }
    return ""
}

# ------------------------------------------------------------------
# Window
# ------------------------------------------------------------------

# VTREF range of one curve: {VGS at the top BN, VGS at the lowest BN}
proc window::interval {curve} {
    variable bn_low
    variable bn_high
    set top $bn_high
    set reach [body_reach $curve]
    if {$reach ne "" && $reach < $top} {
        set top $reach
    }
    return [list [value_at $curve $top 1] [value_at $curve $bn_low 1]]
}

# Intersection over every corner and the given laws:
# {low high low_edge high_edge}, each edge a list of {corner law}
proc window::window {logs {selection {}}} {
    variable corners
    variable laws
    if {$selection eq ""} {
        set selection $laws
    }
    set low ""
    set high ""
    foreach corner $corners {
        foreach law $selection {
            lassign [interval [dict get $logs $corner $law]] bottom top
            set name [list $corner $law]
            if {$low eq "" || $bottom > $low} {
                set low $bottom
                set low_edge [list $name]
            } elseif {$bottom == $low} {
                lappend low_edge $name
            }
            if {$high eq "" || $top < $high} {
                set high $top
                set high_edge [list $name]
            } elseif {$top == $high} {
                lappend high_edge $name
            }
        }
    }
    return [list $low $high $low_edge $high_edge]
}

proc window::middle {logs} {
    lassign [window $logs] low high
    return [expr {($low + $high) / 2.0}]
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

# BN, body current and missed limits of one curve at vtref
proc window::landing {curve vtref} {
    variable bn_low
    variable bn_high
    variable body_limit
    set bn [bn_at $curve $vtref]
    if {$bn eq "below"} {
        return [list "below 0 V" - BN]
    }
    if {$bn eq "above"} {
        return [list "above 0.6 V" - BN]
    }
    set body [body_at $curve $bn]
    set misses {}
    if {$bn < $bn_low || $bn > $bn_high} {
        lappend misses BN
    }
    if {$body > $body_limit} {
        lappend misses body
    }
    return [list [format %.4f $bn] [format %.4g $body] [join $misses]]
}

proc window::report {logs vtref} {
    variable corners
    variable laws
    set lines {}
    lappend lines [format "VTREF = %.2f mV" $vtref] ""
    lappend lines [format "%-9s %-10s %12s %11s  %s" corner law "BN V" "body nA" misses]
    foreach corner $corners {
        foreach law $laws {
            lassign [landing [dict get $logs $corner $law] $vtref] bn body misses
            lappend lines [string trimright [format "%-9s %-10s %12s %11s  %s" $corner $law $bn $body $misses]]
        }
    }

    # windows
    set rows {}
    foreach law [concat $laws [list {}]] {
        lassign [window $logs $law] low high low_edge high_edge
        set names [list [edge_names $low_edge $law] [edge_names $high_edge $law]]
        lappend rows [list [expr {$law eq "" ? "both" : $law}] $low $high {*}$names]
    }
    set width [tcl::mathfunc::max 13 {*}[lmap row $rows {string length [lindex $row 3]}]]
    lappend lines "" [format "%-10s %9s %9s  %-${width}s  %s" law "low mV" "high mV" "low edge from" "high edge from"]
    foreach row $rows {
        lassign $row law low high low_names high_names
        lappend lines [format "%-10s %9.2f %9.2f  %-${width}s  %s" $law $low $high $low_names $high_names]
    }
    lassign [window $logs] low high
    if {$low <= $high} {
        lappend lines "" [format "Middle of the overall window: %.2f mV" [middle $logs]]
    } else {
        lappend lines "" [format "Overall window empty; halfway between its edges: %.2f mV, %.2f mV past each" \
                              [middle $logs] [expr {($low - $high) / 2.0}]]
    }
    return $lines
}

proc window::edge_names {edge law} {
    if {$law ne ""} {
        return [join [lmap name $edge {lindex $name 0}] ", "]
    }
    return [join $edge ", "]
}

# Empty when the overall window holds vtref, else the reason
proc window::verdict {logs vtref} {
    lassign [window $logs] low high
    if {$low > $high} {
        return [format "window: the window is empty (low edge %.2f mV above high edge %.2f mV)" $low $high]
    }
    if {$vtref < $low || $vtref > $high} {
        return [format "window: VTREF = %.2f mV is outside the window %.2f to %.2f mV" $vtref $low $high]
    }
    return ""
}

# ------------------------------------------------------------------
# Listed miss and the second simulation
# ------------------------------------------------------------------

# Whether the pending list holds the window's key
proc window::listed {pending} {
    variable key
    foreach line [split [read_text $pending "pending list"] \n] {
        if {[lindex [split [string trim $line]] 0] eq $key} {
            return 1
        }
    }
    return 0
}

# The window_point bench's one run under DIR: {bn_v vgs_mv}
proc window::read_point {folder} {
    set logs [glob -nocomplain -directory [file join $folder spec window_point] */run.log]
    if {[llength $logs] != 1} {
        error "window: [file join $folder spec window_point] holds [llength $logs] run logs, not one"
    }
    set path [lindex $logs 0]
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "window: $path reports '[string trim $line]'"
        }
    }
    return [lmap name {bn_v vgs_mv} {corners::read_figure $path $name}]
}

# Empty when the point's VGS lies within the tolerance of vtref, else the reason
proc window::point_verdict {bn vgs vtref} {
    variable point_tolerance
    set error [expr {$vgs - $vtref}]
    set line [format "window point: BN = %.4f V gives VGS = %.3f mV, %+.3f mV from VTREF (at most %.1f mV)" \
                  $bn $vgs $error $point_tolerance]
    if {abs($error) > $point_tolerance} {
        return [list $line "window: the second simulation misses VTREF by more than $point_tolerance mV"]
    }
    return [list $line ""]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# Options and corner words as a dict: vtref, pending, point, check, words
proc window::parse_command {words} {
    variable corners
    set options [dict create vtref "" pending "" point "" check "" words {}]
    while {[string match --* [lindex $words 0]]} {
        set option [lindex $words 0]
        switch -- $option {
            --vtref   {set count 1}
            --pending {set count 1}
            --dir     {set count 1}
            --check   {set count 1}
            --point   {set count 2}
            default   {error "window: unknown option $option"}
        }
        if {[llength $words] < $count + 1} {
            error "window: $option needs $count value(s)"
        }
        set value [lrange $words 1 $count]
        set words [lrange $words [expr {$count + 1}] end]
        switch -- $option {
            --vtref {
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "window: --vtref needs a value in mV, not '$value'"
                }
                dict set options vtref $value
            }
            --pending {dict set options pending [lindex $value 0]}
            --check   {dict set options check [lindex $value 0]}
            --point {
                lassign $value corner law
                if {$corner ni $corners || $law ni $window::laws} {
                    error "window: --point needs a corner and a law, not '$value'"
                }
                dict set options point $value
            }
            --dir {
                if {[llength $words] != 0} {
                    error "window: --dir takes one folder and nothing after it"
                }
                foreach corner $corners {
                    lappend words $corner [file join [lindex $value 0] spec window $corner run.log]
                }
            }
        }
    }
    if {[dict get $options check] ne ""} {
        if {[dict get $options vtref] eq "" || [llength $words] != 0} {
            error "window: --check takes --vtref and no corner logs"
        }
        return $options
    }
    if {[llength $words] == 0 || [llength $words] % 2} {
        error "window: give each corner with its log"
    }
    dict set options words $words
    return $options
}

proc window::usage {} {
    return "usage: tclsh window.tcl \[--vtref MV\] \[--pending FILE\] \[--point CORNER LAW\] (--dir DIR | CORNER LOG ...)\n       tclsh window.tcl --vtref MV --check DIR"
}

if {[info exists argv0] && [file tail $argv0] eq "window.tcl"} {
    if {[catch {window::parse_command $argv} options]} {
        puts stderr $options
        puts stderr [window::usage]
        exit 2
    }
    set vtref [dict get $options vtref]

    # second simulation at one point
    if {[dict get $options check] ne ""} {
        if {[catch {window::read_point [dict get $options check]} point]} {
            puts stderr $point
            exit 1
        }
        lassign [window::point_verdict {*}$point $vtref] line problem
        puts $line
        if {$problem ne ""} {
            puts stderr $problem
            exit 1
        }
        exit 0
    }

    if {[catch {window::read_all [dict get $options words]} logs]} {
        puts stderr $logs
        exit 1
    }
    if {$vtref eq ""} {
        set vtref [window::middle $logs]
    }

    # BN of one curve, for the second simulation
    if {[dict get $options point] ne ""} {
        lassign [dict get $options point] corner law
        set bn [window::bn_at [dict get $logs $corner $law] $vtref]
        if {![string is double -strict $bn]} {
            puts stderr "window: VTREF = $vtref mV lands $bn the sweep at $corner ($law)"
            exit 1
        }
        puts [format %.6f $bn]
        exit 0
    }

    puts [join [window::report $logs $vtref] \n]
    set problem [window::verdict $logs $vtref]
    set pending [dict get $options pending]
    if {$pending ne ""} {
        if {[catch {window::listed $pending} listed]} {
            puts stderr $listed
            exit 1
        }
        if {$listed && $problem ne ""} {
            puts "MISS (listed as $window::key) [string range $problem 8 end]"
            exit 0
        }
        if {$listed} {
            puts stderr "window: VTREF lies within the window, but $window::key is still listed"
            exit 1
        }
    }
    if {$problem ne ""} {
        puts stderr $problem
        exit 1
    }
}
