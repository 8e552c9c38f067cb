# ------------------------------------------------------------------
# devices.test  Sizing rows against the operating point's figures
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root blocks nvtctrl devices.tcl]
set cases [file join $root tests cases devices]
source $script

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc write_text {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc run {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code $output]
}

set request [ilibs::request::read [case request.tcl]]
set kit [ilibs::kit::load [dict get $request kit]]
set names [lmap entry [dict get $request devices] {lindex $entry 0}]

proc row_request {name} {
    foreach entry [dict get $::request devices] {
        if {[lindex $entry 0] eq $name} {
            return [lrange $entry 1 2]
        }
    }
}

# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

test read-plain {every figure of every row} -body {
    set values [devices::read_log [case pass.txt]]
    list [lsort [dict keys $values]] [dict keys [dict get $values load]] [dict get $values core vgs]
} -result {{core kick load} {id vgs vsb gm} 0.52848211146}

test read-missing {a log that does not exist} -body {
    devices::read_log [case none.txt]
} -returnCodes error -match glob -result {devices: log * is missing}

test read-garbled {a value that is not a number} -body {
    devices::read_log [case garbled.txt]
} -returnCodes error -match glob -result {devices: line 15 of * holds '5.28482x1146e-01', not a number}

test read-nan {ngspice's nan} -body {
    devices::read_log [case nan.txt]
} -returnCodes error -match glob -result {devices: line 21 of * holds 'nan', not a number}

test read-cut {a log cut before the end of the deck} -body {
    devices::read_log [case cut.txt]
} -returnCodes error -match glob -result {devices: ngspice did not reach the end of the deck*}

test read-error {an ngspice error after other text on its line} -body {
    devices::read_log [case error.txt]
} -returnCodes error -match glob -result {devices: ngspice reported '*Error: no such device*}

test read-twice {a figure printed twice} -body {
    set text [string map {"kick_id =" "core_gm = 1e-05\nkick_id ="} [read_text [case pass.txt]]]
    devices::read_log [write_text twice.txt $text]
} -returnCodes error -match glob -result {devices: * prints core_gm twice (line 22)}

test read-empty {an empty log} -body {
    devices::read_log [write_text empty.txt ""]
} -returnCodes error -match glob -result {devices: ngspice did not reach the end of the deck*}

# ------------------------------------------------------------------
# Rows of the request
# ------------------------------------------------------------------

test measured-plain {the rows of the request} -body {
    dict keys [devices::measured [devices::read_log [case pass.txt]] $names pass.txt]
} -result {core load kick}

test measured-figure {a row without its gm} -body {
    devices::measured [devices::read_log [case missing_figure.txt]] $names missing_figure.txt
} -returnCodes error -result {devices: missing_figure.txt prints no core_gm}

test measured-row {a row of the request with no figures} -body {
    devices::measured [devices::read_log [case missing_row.txt]] $names missing_row.txt
} -returnCodes error -result {devices: missing_row.txt prints no figure of row load}

test measured-extra {a row that the request does not hold} -body {
    devices::measured [devices::read_log [case extra_row.txt]] $names extra_row.txt
} -returnCodes error -result {devices: extra_row.txt prints figures of tail, which the request does not hold}

test measured-reversed {a p device read in the wrong sign} -body {
    devices::measured [devices::read_log [case reversed.txt]] $names reversed.txt
} -returnCodes error -result {devices: row load carries -2.281e-07 A, not a forward current}

# ------------------------------------------------------------------
# Verdict at the proof's tolerances
# ------------------------------------------------------------------

# simulated figures at a given VGS error (V) and relative gm/ID error
proc simulated {vgs_error gmid_error} {
    return [dict create vgs [expr {0.6 - $vgs_error}] gmid [expr {20.0 / (1.0 + $gmid_error)}]]
}

set predicted {vgs 0.6 gmid 20.0}

foreach {name vgs_error gmid_error missed} {
    vgs-inside-high   +0.0149 0      {}
    vgs-past-high     +0.0151 0      VGS
    vgs-inside-low    -0.0149 0      {}
    vgs-past-low      -0.0151 0      VGS
    gmid-inside-high  0       +0.099 {}
    gmid-past-high    0       +0.101 gm/ID
    gmid-inside-low   0       -0.099 {}
    gmid-past-low     0       -0.101 gm/ID
    both-past         -0.0151 +0.101 {VGS gm/ID}
} {
    test verdict-$name "VGS error $vgs_error V, gm/ID error $gmid_error" -body {
        lassign [devices::verdict $predicted [simulated $vgs_error $gmid_error]] vgs gmid found
        list [format %.4f $vgs] [format %.3f $gmid] $found
    } -result [list [format %.4f $vgs_error] [format %.3f $gmid_error] $missed]
}

test verdict-variable {the limits are the proof's own variable} -setup {
    set saved $ilibs::prove::tolerance
    dict set ilibs::prove::tolerance vgs 0.020
} -body {
    lindex [devices::verdict $predicted [simulated 0.0151 0]] 2
} -cleanup {
    set ilibs::prove::tolerance $saved
} -result {}

# ------------------------------------------------------------------
# One row against the tables
# ------------------------------------------------------------------

set values [devices::read_log [case pass.txt]]

test judge-compared {a row inside the tables is compared} -body {
    set row [devices::judge $kit core {*}[row_request core] [dict get $values core]]
    list [dict get $row state] [dict get $row missed] \
        [expr {abs([dict get $row simulated gmid] - 1.0962532066e-05 / 4.7782241120e-07) < 1e-9}]
} -result {compared {} 1}

test judge-off {a row below the stored IC is off} -body {
    set row [devices::judge $kit kick {*}[row_request kick] [dict get $values kick]]
    list [dict get $row state] [expr {[dict get $row ic] < 0.01}] [dict exists $row predicted]
} -result {off 1 0}

test judge-refused {a VSB outside the swept body voltages is refused} -body {
    set row [devices::judge $kit core {*}[row_request core] [dict merge [dict get $values core] {vsb 0.5}]]
    list [dict get $row state] [devices::missed $row] [dict get $row reason]
} -result {refused 1 {source-body voltage 0.5 V lies outside the stored -0.4 to 0.4 V}}

test judge-gm {a compared row with no gm fails} -body {
    devices::judge $kit core {*}[row_request core] [dict merge [dict get $values core] {gm 0.0}]
} -returnCodes error -match glob -result {devices: row core has gm = 0.0 S at *}

# ------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------

test listed-rows {only rows of the form ilibs:nvtctrl:op_ROW} -body {
    devices::listed [write_text pending "# rows\nilibs:nvtctrl:op_load\treason\nilibs:sky130:op_core x\n ilibs:nvtctrl:op_kick x\nilibs:nvtctrl:op_amp_cs  x\n"]
} -result {load amp_cs}

test listed-missing {a pending list that does not exist} -body {
    devices::listed [case no_pending]
} -returnCodes error -match glob -result {devices: pending list * is missing}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

set plain [list --request [case request.tcl] --pending [case pending_none]]
set listed [list --request [case request.tcl] --pending [case pending_listed]]

test cli-pass {every row passes or is off} -body {
    lassign [run [case pass.txt] {*}$plain] code output
    list $code [string match "*| kick | nfet_01v8 | 2.246e-08 | 0.0 | * | off, outside the tables |*" $output] \
        [string match "*| core | nfet_01v8 | 0.4778 | 0.0 | *| pass |*" $output] \
        [string match "*2 of 3 rows compared, 1 off (kick).*" $output] [string match *MISS* $output]
} -result {0 1 1 1 0}

test cli-listed-miss {a listed miss passes and is printed} -body {
    lassign [run [case miss.txt] {*}$listed] code output
    list $code [regexp -line {^MISS \(listed\) load VGS [0-9.]+ mV predicted, 548.28 mV simulated \(-[0-9.]+ mV\)} $output] \
        [string match "*| load | pfet_01v8_lvt |*| miss (VGS) |*" $output]
} -result {0 1 1}

test cli-unlisted-miss {a miss not listed fails after the table} -body {
    lassign [run [case miss.txt] {*}$plain] code output
    list $code [string match "*MISS (not listed) load VGS*" $output] \
        [string match "*devices: load misses and is not listed as ilibs:nvtctrl:op_load" $output] \
        [string match "*| core |*" $output]
} -result {1 1 1 1}

test cli-listed-passes {a listed row that passes fails} -body {
    lassign [run [case pass.txt] {*}$listed] code output
    list $code [string match "*devices: load does not miss, but is listed as ilibs:nvtctrl:op_load" $output]
} -result {1 1}

foreach {name file pattern} {
    missing      none.txt           {*log * is missing*}
    garbled      garbled.txt        {*holds '5.28482x1146e-01', not a number*}
    nan          nan.txt            {*holds 'nan', not a number*}
    figure       missing_figure.txt {*prints no core_gm*}
    row          missing_row.txt    {*prints no figure of row load*}
} {
    test cli-bad-$name "a log that does not read exits 1 with no table" -body {
        lassign [run [case $file] {*}$plain] code output
        list $code [string match $pattern $output] [string match *|* $output]
    } -result {1 1 0}
}

test cli-no-pending {a pending list that does not exist fails} -body {
    lindex [run [case pass.txt] --request [case request.tcl] --pending [case no_pending]] 0
} -result 1

test cli-usage {no log, two logs or an unknown option} -body {
    list [lindex [run] 0] [lindex [run [case pass.txt] [case miss.txt]] 0] \
        [lindex [run [case pass.txt] --corner ss] 0] [lindex [run [case pass.txt] --pending] 0]
} -result {2 2 2 2}

set failed [expr {$tcltest::numTests(Failed) > 0}]
file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
exit $failed
