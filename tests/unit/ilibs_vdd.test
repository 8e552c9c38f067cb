# ------------------------------------------------------------------
# ilibs_vdd.test  Gate drive of sized devices against the supply
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

namespace eval ilibs {
    variable root [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] ilibs]
}
foreach part {ekv reduce pelgrom kit spice runner table solve request} {
    source [file join $ilibs::root lib $part.tcl]
}

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

proc write_text {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit status and everything printed, standard error included
proc cli {args} {
    set program [file join $ilibs::root bin ilibs]
    if {![catch {exec [info nameofexecutable] $program {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return [list error $output]
    }
    return [list [lindex $code 2] [regsub {\nchild process exited abnormally$} $output {}]]
}

proc warnings {output} {
    return [lsearch -all -inline -glob [split $output \n] "ilibs: warning: *"]
}

# ------------------------------------------------------------------
# The check on its own
# ------------------------------------------------------------------

set fake_kit [dict create name fake vdd 1.2 devices [dict create dev_n [dict create polarity n] \
                                                          dev_p [dict create polarity p]]]

foreach {name device vgs outcome} {
    n-under dev_n 1.1999 {}
    n-equal dev_n 1.2    {}
    n-over  dev_n 1.2001 {VGS 1200.1 mV lies above the 1.2 V supply}
    p-under dev_p 1.1999 {}
    p-over  dev_p 1.2001 {VSG 1200.1 mV lies above the 1.2 V supply}
    n-below dev_n -1.2001 {VGS -1200.1 mV lies above the 1.2 V supply}
} {
    test headroom-$name "gate drive of $vgs V on $device at 1.2 V" -body {
        ilibs::request::headroom $fake_kit $device [dict create vgs $vgs] 1.2
    } -result $outcome
}

foreach {name value outcome} {
    word     abc   {ilibs: supply voltage 'abc' is not a number}
    unit     1.2V  {ilibs: supply voltage '1.2V' is not a number}
    empty    {}    {ilibs: supply voltage '' is not a number}
    nan      nan   {ilibs: supply voltage 'nan' is not a number}
    infinite inf   {ilibs: supply voltage 'inf' is not a number}
    zero     0     {ilibs: supply voltage 0.0 is not positive}
    negative -1.2  {ilibs: supply voltage -1.2 is not positive}
} {
    test supply-$name "supply given as '$value'" -body {
        ilibs::request::supply $value
    } -returnCodes error -result $outcome
}

# ------------------------------------------------------------------
# One device
# ------------------------------------------------------------------

set kit [ilibs::kit::load sky130]

# VGS of the tool's own answer, and a supply 10 uV below and above it
proc margins {device request} {
    set vgs [dict get [ilibs::solve::size $::kit $device $request] main vgs]
    return [list [format %.5f [expr {$vgs - 1e-5}]] [format %.5f [expr {$vgs + 1e-5}]]]
}

set hot_words {--id 9.13e-5 --l 1.02 --ic 4.509 --corner ff --temp 0}
lassign [margins pfet_01v8 {id 9.13e-5 l 1.02 ic 4.509 corner ff temp 0}] p_under p_over
set n_words {--id 1e-6 --l 1 --ic 1}
lassign [margins nfet_01v8 {id 1e-6 l 1 ic 1}] n_under n_over

test size-pmos-default {VSG of 1322.8 mV against the kit's 1.2 V} -body {
    lassign [cli size sky130 pfet_01v8 {*}$hot_words] code output
    list $code [warnings $output]
} -result {0 {{ilibs: warning: VSG 1322.8 mV lies above the 1.2 V supply}}}

test size-pmos-over {a supply just under the answer's VSG} -body {
    lassign [cli size sky130 pfet_01v8 {*}$hot_words --vdd $p_under] code output
    list $code [warnings $output]
} -result [list 0 [list "ilibs: warning: VSG 1322.8 mV lies above the $p_under V supply"]]

test size-pmos-under {a supply just above the answer's VSG} -body {
    lassign [cli size sky130 pfet_01v8 {*}$hot_words --vdd $p_over] code output
    list $code [warnings $output] [string match "sky130 pfet_01v8 at ff, 0 C*" $output]
} -result {0 {} 1}

test size-nmos-over {a supply just under the answer's VGS} -body {
    lassign [cli size sky130 nfet_01v8 --vdd $n_under {*}$n_words] code output
    list $code [warnings $output]
} -result [list 0 [list "ilibs: warning: VGS 646.2 mV lies above the $n_under V supply"]]

test size-nmos-under {a supply just above the answer's VGS} -body {
    lassign [cli size sky130 nfet_01v8 --vdd $n_over {*}$n_words] code output
    list $code [warnings $output]
} -result {0 {}}

test size-nmos-default {an NMOS far under the kit's 1.2 V} -body {
    lassign [cli size sky130 nfet_01v8 {*}$n_words] code output
    list $code [warnings $output]
} -result {0 {}}

test size-warning-last {the warning follows the table, which is the same as without it} -body {
    lassign [cli size sky130 pfet_01v8 {*}$hot_words] code warned
    lassign [cli size sky130 pfet_01v8 {*}$hot_words --vdd $p_over] code quiet
    set lines [split $warned \n]
    list [string match "ilibs: warning: *" [lindex $lines end]] [expr {[join [lrange $lines 0 end-1] \n] eq $quiet}]
} -result {1 1}

foreach {name words pattern} {
    word     {--vdd abc}          {ilibs: supply voltage 'abc' is not a number}
    unit     {--vdd 1.2V}         {ilibs: supply voltage '1.2V' is not a number}
    nan      {--vdd nan}          {ilibs: supply voltage 'nan' is not a number}
    zero     {--vdd 0}            {ilibs: supply voltage 0.0 is not positive}
    negative {--vdd -1.2}         {ilibs: supply voltage -1.2 is not positive}
    twice    {--vdd 1.2 --vdd 1.3} {ilibs: option --vdd is given twice}
    bare     {--vdd}              {ilibs: option --vdd needs a value}
} {
    test size-vdd-$name "ilibs size with $words" -body {
        cli size sky130 nfet_01v8 {*}$n_words {*}$words
    } -result [list 1 $pattern]
}

# ------------------------------------------------------------------
# Requests
# ------------------------------------------------------------------

set rows "device first nfet_01v8 --id 1e-6 --l 1 --ic 1
device hot pfet_01v8 [join $hot_words]
device last nfet_01v8 --id 1e-6 --l 2 --ic 2
"
set over [write_text over.tcl "kit sky130\n$rows"]

proc names {output} {
    return [lmap line [lrange [split $output \n] 1 3] {lindex $line 0}]
}

test request-over {a row above the supply fails the request, and every row prints} -body {
    lassign [cli size --request $over] code output
    list $code [names $output] [lindex [split $output \n] end]
} -result {1 {first hot last} {ilibs: device hot: VSG 1322.8 mV lies above the 1.2 V supply}}

test request-under {the same rows at a supply just above the VSG} -body {
    lassign [cli size --request $over --vdd $p_over] code output
    list $code [llength [split $output \n]]
} -result {0 4}

test request-file-vdd {the file's supply} -body {
    set path [write_text file_vdd.tcl "kit sky130\nvdd $p_over\n$rows"]
    lassign [cli size --request $path] code output
    list $code [llength [split $output \n]]
} -result {0 4}

test request-file-vdd-over {the file's supply just under the VSG} -body {
    set path [write_text file_vdd_over.tcl "kit sky130\nvdd $p_under\n$rows"]
    lassign [cli size --request $path] code output
    list $code [lindex [split $output \n] end]
} -result [list 1 "ilibs: device hot: VSG 1322.8 mV lies above the $p_under V supply"]

test request-command-first {--vdd is taken before the file's supply} -body {
    set path [write_text file_high.tcl "kit sky130\nvdd 1.5\n$rows"]
    lassign [cli size --request $path --vdd 1.3] code output
    list $code [lindex [split $output \n] end]
} -result {1 {ilibs: device hot: VSG 1322.8 mV lies above the 1.3 V supply}}

test request-every-row {each row above the supply is named, in the file's order} -body {
    set path [write_text two.tcl "kit sky130\nvdd 0.65\n$rows"]
    lassign [cli size --request $path] code output
    list $code [lrange [split $output \n] end-1 end]
} -result {1 {{ilibs: device hot: VSG 1322.8 mV lies above the 0.65 V supply} {ilibs: device last: VGS 690.1 mV lies above the 0.65 V supply}}}

test request-nvtctrl {the NVTCTRL rows lie under the kit's 1.2 V} -body {
    lassign [cli size --request [file join [file dirname $ilibs::root] blocks nvtctrl sizing.tcl]] code output
    list $code [string match "*lies above*" $output]
} -result {0 0}

foreach {name words pattern} {
    word    {--vdd abc}    {ilibs: supply voltage 'abc' is not a number}
    zero    {--vdd 0}      {ilibs: supply voltage 0.0 is not positive}
    bare    {--vdd}        {ilibs: option --vdd needs a value}
    twice   {--vdd 1.3 --vdd 1.4} {ilibs: option --vdd is given twice}
} {
    test request-vdd-$name "size --request with $words, before any row" -body {
        cli size --request $over {*}$words
    } -result [list 1 $pattern]
}

foreach {name line pattern} {
    word   "vdd high"       {*does not read: supply voltage 'high' is not a number}
    zero   "vdd 0"          {*does not read: supply voltage 0.0 is not positive}
    twice  "vdd 1.2\nvdd 1.3" {*does not read: the supply is given twice}
    values "vdd 1.2 1.3"    {*does not read: usage: vdd VOLTS}
} {
    test request-file-$name "request file with '$line'" -body {
        ilibs::request::read [write_text file_$name.tcl "kit sky130\n$line\n$rows"]
    } -returnCodes error -match glob -result $pattern
}

set failed $::tcltest::numTests(Failed)
foreach path [glob -nocomplain -directory $scratch *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
