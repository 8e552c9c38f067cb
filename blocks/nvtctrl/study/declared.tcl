#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# declared.tcl  NVTCTRL cells with the xhigh_po body's declared law
# ------------------------------------------------------------------

namespace eval declared {
    variable kit_cell   sky130_fd_pr__res_xhigh_po
    variable unit_cell  sky130_fd_pr__res_xhigh_po_0p35
    variable unit_width 0.35
    variable model_file {sky130A libs.tech combined continuous models_resistors.spice}
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
}

proc declared::fail {message} {
    return -code error -errorcode {DECLARED FAIL} "declared: $message"
}

proc declared::usage {message} {
    return -code error -errorcode {DECLARED USAGE} "declared: $message"
}

# Project path as written in the headers
proc declared::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Bytes are kept as read, so a copied file matches its source exactly.
proc declared::read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc declared::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

# Index of each physical line's logical line, from its + continuations
proc declared::logical {lines} {
    set groups {}
    set group -1
    foreach line $lines {
        if {$group < 0 || ![regexp {^\s*\+} $line]} {
            incr group
        }
        lappend groups $group
    }
    return $groups
}

# ------------------------------------------------------------------
# Kit subcircuit
# ------------------------------------------------------------------

proc declared::subcircuit {path text} {
    variable kit_cell
    set lines [split $text \n]
    set starts [lsearch -all -regexp -nocase $lines "^\\s*\\.subckt\\s+${kit_cell}(\\s|\$)"]
    if {[llength $starts] == 0} {
        fail "$path defines no subcircuit $kit_cell"
    }
    if {[llength $starts] > 1} {
        fail "$path defines subcircuit $kit_cell [llength $starts] times, at lines [join [lmap at $starts {expr {$at + 1}}] {, }]"
    }
    set start [lindex $starts 0]

    for {set end [expr {$start + 1}]} {$end < [llength $lines]} {incr end} {
        set line [lindex $lines $end]
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            fail "$path: subcircuit $kit_cell at line [expr {$start + 1}] holds another .subckt at line [expr {$end + 1}]"
        }
        if {[regexp -nocase {^\s*\.ends(\s+(\S+))?\s*$} $line -> -> name]} {
            if {$name ne "" && ![string equal -nocase $name $kit_cell]} {
                fail "$path: subcircuit $kit_cell at line [expr {$start + 1}] ends as $name at line [expr {$end + 1}]"
            }
            return [list $start [lrange $lines $start $end]]
        }
    }
    fail "$path: subcircuit $kit_cell at line [expr {$start + 1}] has no .ends"
}

# The body as lines first to last, its model name and the expression's
# brace positions in the joined text
proc declared::body {path first lines} {
    set groups [logical $lines]
    set heads [lsearch -all -regexp -nocase $lines {^\s*rbody\s}]
    if {[llength $heads] != 1} {
        fail "$path: subcircuit at line [expr {$first + 1}] has [llength $heads] rbody lines, not exactly one"
    }
    set head [lindex $heads 0]
    set tail [lindex [lsearch -all -exact $groups [lindex $groups $head]] end]
    set text [join [lrange $lines $head $tail] \n]
    set where "$path line [expr {$first + $head + 1}]"

    if {![regexp -nocase {^\s*rbody\s+\S+\s+\S+\s+([A-Za-z_]\w*)\s} $text -> model]} {
        fail "$where: rbody names no model"
    }
    if {![regexp -nocase -indices {\sr\s*=\s*(\{)} $text -> open]} {
        fail "$where: rbody has no r = {...} expression"
    }
    set open [lindex $open 0]
    set depth 0
    set close -1
    for {set at $open} {$at < [string length $text]} {incr at} {
        switch -- [string index $text $at] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    set close $at
                    break
                }
            }
        }
    }
    if {$close < 0} {
        fail "$where: rbody expression has unbalanced braces"
    }
    if {[regexp -nocase {\mtemper\M} [string range $text $open $close]]} {
        fail "$where: rbody expression already depends on temper"
    }
    return [list $head $tail $model $text $open $close]
}

# One coefficient of the card, braces taken off
proc declared::coefficient {where card name} {
    set found [regexp -all -nocase -inline "(?:^|\\s)$name\\s*=\\s*(\\{\[^\{\}\]*\\}|\[^\\s\{\}\]+)" $card]
    if {[llength $found] == 0} {
        fail "$where: model card gives no $name"
    }
    if {[llength $found] > 2} {
        fail "$where: model card gives $name [expr {[llength $found] / 2}] times"
    }
    set value [string trim [string trim [lindex $found 1] "{}"]]
    if {$value eq "" || ![regexp {^[-+*/()., 0-9A-Za-z_]+$} $value]} {
        fail "$where: model card's $name '$value' is not an expression"
    }
    return $value
}

proc declared::law {path first lines model} {
    set groups [logical $lines]
    set heads [lsearch -all -regexp -nocase $lines "^\\s*\\.model\\s+$model\\s"]
    if {[llength $heads] != 1} {
        fail "$path: subcircuit at line [expr {$first + 1}] has [llength $heads] cards of model $model, not exactly one"
    }
    set head [lindex $heads 0]
    set tail [lindex [lsearch -all -exact $groups [lindex $groups $head]] end]
    set card [join [lrange $lines $head $tail] " "]
    set where "$path line [expr {$first + $head + 1}]"
    if {[regexp -all {\{} $card] != [regexp -all {\}} $card]} {
        fail "$where: model card $model has unbalanced braces"
    }
    set tc1  [coefficient $where $card tc1]
    set tc2  [coefficient $where $card tc2]
    set tnom [coefficient $where $card tnom]
    set rise "(temper - $tnom)"
    return "(1 + ($tc1) * $rise + ($tc2) * $rise * $rise)"
}

# Kit text as a list of lines under the names CELL_xhigh_po_0p35_declared
# and CELL_xhigh_po_declared, with the law on the body
proc declared::kit_copy {path text} {
    variable kit_cell
    variable unit_width
    lassign [subcircuit $path $text] first lines
    lassign [body $path $first $lines] head tail model body open close
    set factor [law $path $first $lines $model]

    set body [string range $body 0 $open]$factor*([string range $body $open+1 $close-1])[string range $body $close end]
    set lines [lreplace $lines $head $tail {*}[split $body \n]]
    set lines [lreplace $lines 0 0 [regsub -nocase "(\\.subckt\\s+)$kit_cell" [lindex $lines 0] {\1@CELL@_xhigh_po_declared}]]
    set lines [lreplace $lines end end [regsub -nocase "(\\.ends)(\\s+$kit_cell)?\\s*\$" [lindex $lines end] {\1 @CELL@_xhigh_po_declared}]]

    # the kit's own 0p35 unit is the same wrapper with w = 0.35
    set unit [list \
        ".subckt @CELL@_xhigh_po_0p35_declared r0 r1 sub mult=1 l=1" \
        "x0 r0 r1 sub @CELL@_xhigh_po_declared l=l w=$unit_width mult=mult" \
        ".ends @CELL@_xhigh_po_0p35_declared"]
    return [list {*}$unit "" {*}$lines]
}

# ------------------------------------------------------------------
# Cell files
# ------------------------------------------------------------------

# Output text of one cell file, and whether it used the unit
proc declared::convert {text cell header copy_header copy} {
    variable unit_cell
    set lines [split $text \n]
    set used 0
    set instance 0
    set out {}
    foreach line $lines {
        if {![regexp {^\s*\+} $line]} {
            set instance [regexp {^\s*[Xx]} $line]
        }
        if {$instance} {
            incr used [regsub -all -nocase "(^|\\s)${unit_cell}(?=\\s|\$)" $line "\\1${cell}_xhigh_po_0p35_declared" line]
        }
        lappend out $line
    }
    if {!$used} {
        return [list "$header\n$text" 0]
    }

    set text [join $out \n]
    if {$text ne "" && [string index $text end] ne "\n"} {
        append text \n
    }
    append text \n$copy_header\n
    append text [string map [list @CELL@ $cell] [join $copy \n]]\n
    return [list "$header\n$text" 1]
}

# Source and output paths of the schematic files, each with its cell name
proc declared::sources {cells out} {
    set files {}
    foreach path [lsort [glob -nocomplain -directory $cells -type f *.spice]] {
        lappend files $path [file join $out [file tail $path]] [file rootname [file tail $path]]
    }
    foreach path [lsort [glob -nocomplain -directory [file join $cells study] -type f *.spice]] {
        lappend files $path [file join $out study [file tail $path]] study_[file rootname [file tail $path]]
    }
    if {![llength $files]} {
        fail "$cells holds no schematic .spice file"
    }
    set names {}
    foreach {path target cell} $files {
        if {![regexp {^[A-Za-z_]\w*$} $cell]} {
            fail "$path gives the subcircuit prefix '$cell', which is not a SPICE name"
        }
        if {[dict exists $names $cell]} {
            fail "$path and [dict get $names $cell] would both name their copy ${cell}_xhigh_po_declared"
        }
        dict set names $cell $path
    }
    return $files
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

proc declared::main {words} {
    variable root
    variable model_file
    set command [list tclsh [shown [file join $root blocks nvtctrl study declared.tcl]] {*}$words]
    set model ""
    set cells [file join $root blocks nvtctrl]
    set rest {}
    for {set at 0} {$at < [llength $words]} {incr at} {
        set word [lindex $words $at]
        switch -- $word {
            --model - --cells {
                if {$at + 1 >= [llength $words]} {
                    usage "$word needs a path"
                }
                set path [lindex $words [incr at]]
                if {$word eq "--model"} {
                    set model $path
                } else {
                    set cells $path
                }
            }
            default {
                if {[string match -* $word]} {
                    usage "unknown option $word"
                }
                lappend rest $word
            }
        }
    }
    if {[llength $rest] != 1} {
        usage "usage: declared.tcl OUT \[--model MODEL_FILE\] \[--cells CELLS_FOLDER\]"
    }
    set out [lindex $rest 0]

    if {$model eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "PDK_ROOT is not set, so the kit's resistor models cannot be found"
        }
        set model [file join $::env(PDK_ROOT) {*}$model_file]
    }
    if {![file isdirectory $cells]} {
        fail "cell folder $cells is missing"
    }
    foreach folder [list $cells [file join $cells study]] {
        if {[file normalize $out] eq [file normalize $folder]} {
            fail "$out is a source folder and would be overwritten"
        }
    }

    # every file is made before any is written
    set copy [kit_copy $model [read_text $model]]
    set copy_header "* $::declared::kit_cell of [shown $model] under its declared temperature law, made by $command"
    set results {}
    set report {}
    foreach {path target cell} [sources $cells $out] {
        set header "* generated by $command from [shown $path]"
        lassign [convert [read_text $path] $cell $header $copy_header $copy] text used
        lappend results $target $text
        lappend report "[shown $target]: [expr {$used ? "${cell}_xhigh_po_0p35_declared" : "unchanged"}]"
    }

    foreach {target text} $results {
        file mkdir [file dirname $target]
        write_text $target $text
    }
    return $report
}

if {[info exists argv0] && [file tail $argv0] eq "declared.tcl"} {
    if {[catch {declared::main $argv} lines options]} {
        puts stderr $lines
        exit [expr {[dict get $options -errorcode] eq {DECLARED USAGE} ? 2 : 1}]
    }
    puts [join $lines \n]
}
