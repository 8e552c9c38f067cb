# ------------------------------------------------------------------
# corners.test  Reduction of one figure over a run's corners
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root blocks nvtctrl corners.tcl]
source $script

# Every file the tests write goes to a scratch folder that is removed at the end.
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a log as ngspice prints it under signoff sim
proc log_text {ratio {extra ""}} {
    return "Circuit: * run\n\nNo. of Data Rows : 1\nvtref_mv = 5.8956786027e+02\nratio = $ratio\n${extra}idd_ua = 1.0013938558e+00\nNote: Simulation executed from .control section \n"
}

proc log {name ratio {extra ""}} {
    write_file [file join $::scratch logs $name.log] [log_text $ratio $extra]
}

set limits [write_file [file join $::scratch limits.toml] {kind = "analog"

[[corner]]
name    = "tt_room"
process = "tt"

[[corner]]
name    = "ss_cold"
process = "ss"
res     = "high"

[[spec]]
name   = "area"
figure = "nvtctrl.area_um2"
}]

# a signoff sim folder with one run per corner, each folder named with a suffix
proc sim_folder {name values {suffix ""}} {
    set out [file join $::scratch $name]
    foreach {corner ratio} $values {
        write_file [file join $out spec vref $corner$suffix run.log] [log_text $ratio]
    }
    return $out
}

# reading one log
test read-plain {the figure of one log} -body {
    corners::read_figure [log plain 4.9130655022e-01] ratio
} -result 4.9130655022e-01

test read-missing {a log that does not exist} -body {
    corners::read_figure [file join $::scratch none.log] ratio
} -returnCodes error -match glob -result {corners: log * is missing}

test read-absent {a log without the figure} -body {
    corners::read_figure [log absent 0.49] gain_db
} -returnCodes error -match glob -result {corners: * does not print gain_db}

test read-twice {a figure printed twice} -body {
    corners::read_figure [log twice 0.49 "ratio = 0.50\n"] ratio
} -returnCodes error -match glob -result {corners: * prints ratio twice (line 6)}

test read-garbled {a value that is not a number} -body {
    corners::read_figure [log garbled 0.49x] ratio
} -returnCodes error -match glob -result {corners: line 5 of * holds '0.49x' for ratio, not a number}

test read-nan {ngspice's nan} -body {
    corners::read_figure [log nan nan] ratio
} -returnCodes error -match glob -result {*holds 'nan' for ratio, not a number}

test read-empty {an empty value} -body {
    corners::read_figure [log blank ""] ratio
} -returnCodes error -match glob -result {*holds '' for ratio, not a number}

test read-prefix {a longer name that starts with the figure's is not the figure} -body {
    corners::read_figure [write_file [file join $::scratch logs prefix.log] "ratio_db = 3\nratio = 0.4\n"] ratio
} -result 0.4

# least, greatest and spread, values given in both orders
foreach {order pairs} {
    forward {tt_room 0.49 ss_cold 0.48 ff_hot 0.50}
    reverse {ff_hot 0.50 ss_cold 0.48 tt_room 0.49}
} {
    test extremes-$order "least at ss_cold and greatest at ff_hot, given $order" -body {
        set values [dict create {*}$pairs]
        lassign [corners::extremes $values] least greatest spread
        list $least $greatest [format %.4f $spread]
    } -result {{0.48 ss_cold} {0.50 ff_hot} 0.0200}
}

foreach {order pairs} {
    forward {tt_room 0.4913 ss_cold 0.49131}
    reverse {ss_cold 0.49131 tt_room 0.4913}
} {
    test extremes-near-$order "values 1e-5 apart, given $order" -body {
        lassign [corners::extremes [dict create {*}$pairs]] least greatest spread
        list $least $greatest [format %.1e $spread]
    } -result {{0.4913 tt_room} {0.49131 ss_cold} 1.0e-05}
}

test extremes-ties {every corner holding an extreme is named} -body {
    lrange [corners::extremes [dict create tt_room 0.5 ss_cold 0.4 ff_hot 0.5 sf_hot 0.4]] 0 1
} -result {{0.4 {ss_cold sf_hot}} {0.5 {tt_room ff_hot}}}

# pairs and folders
test pairs-odd {a corner without its log} -body {
    corners::read_all ratio {tt_room}
} -returnCodes error -match glob -result {corners: give each corner with its log*}

test pairs-twice {a corner given twice} -body {
    set path [log twice_pair 0.49]
    corners::read_all ratio [list tt_room $path tt_room $path]
} -returnCodes error -result {corners: corner tt_room is given twice}

test pairs-missing {a pair whose log is missing} -body {
    corners::read_all ratio [list tt_room [log here 0.49] ss_cold [file join $::scratch gone.log]]
} -returnCodes error -match glob -result {corners: log *gone.log is missing}

test locked {the corners of a limits file, not its other names} -body {
    corners::locked $limits
} -result {tt_room ss_cold}

test folder-plain {a folder with every locked corner} -body {
    set out [sim_folder plain_out {tt_room 0.49 ss_cold 0.48}]
    corners::read_all ratio [corners::folder_pairs $out vref [corners::locked $limits]]
} -result {tt_room 0.49 ss_cold 0.48}

test folder-suffix {a run at another supply has suffixed folders} -body {
    set out [sim_folder suffix_out {tt_room 0.491 ss_cold 0.492} _vdd_1.08]
    corners::read_all ratio [corners::folder_pairs $out vref [corners::locked $limits]]
} -result {tt_room 0.491 ss_cold 0.492}

test folder-missing-corner {a locked corner with no run} -body {
    set out [sim_folder short_out {tt_room 0.49}]
    corners::folder_pairs $out vref [corners::locked $limits]
} -returnCodes error -match glob -result {corners: no log for corner ss_cold in *}

test folder-missing-log {a corner folder without its log} -body {
    set out [sim_folder nolog_out {tt_room 0.49}]
    file mkdir [file join $out spec vref ss_cold]
    corners::read_all ratio [corners::folder_pairs $out vref [corners::locked $limits]]
} -returnCodes error -match glob -result {corners: log *ss_cold*run.log is missing}

test folder-two-runs {two supplies in one folder} -body {
    set out [sim_folder two_out {tt_room 0.49 ss_cold 0.48 ss_cold_vdd_1.08 0.48}]
    corners::folder_pairs $out vref [corners::locked $limits]
} -returnCodes error -match glob -result {corners: corner ss_cold has 2 runs in * give the logs in pairs}

test folder-no-bench {a folder without the bench} -body {
    corners::folder_pairs [sim_folder plain_out {}] loop {tt_room}
} -returnCodes error -match glob -result {corners: *loop is missing}

test tables {each corner's keys, words and numbers, and no other table's} -body {
    corners::tables [write_file [file join $::scratch tables.toml] {kind = "analog"

[[corner]]
name    = "ss_cold"   # slow
process = "ss"
vdd     = 1.08
temp    = -40
res     = "high"

[[spec]]
name = "area"
}]
} -result {{name ss_cold process ss vdd 1.08 temp -40 res high}}

test tables-no-name {a corner without a name} -body {
    corners::tables [write_file [file join $::scratch nameless.toml] "\[\[corner\]\]\nprocess = \"tt\"\n"]
} -returnCodes error -match glob -result {corners: * has a corner without a name}

test limits-missing {a limits file that does not exist} -body {
    corners::locked [file join $::scratch none.toml]
} -returnCodes error -match glob -result {corners: limits file * is missing}

# command line
test cli-report {the report of a folder} -body {
    set out [sim_folder cli_out {tt_room 0.49 ss_cold 0.48}]
    exec [info nameofexecutable] $script vref.ratio --out $out --limits $limits
} -result {vref.ratio
  tt_room              0.49
  ss_cold              0.48
  least                0.48 at ss_cold
  greatest             0.49 at tt_room
  spread               0.01}

test cli-pairs {the report of pairs} -body {
    exec [info nameofexecutable] $script ratio tt_room [log cli_a 0.5] ss_cold [log cli_b 0.52]
} -result {ratio
  tt_room              0.5
  ss_cold              0.52
  least                0.5 at tt_room
  greatest             0.52 at ss_cold
  spread               0.02}

test cli-usage {no arguments} -body {
    catch {exec [info nameofexecutable] $script} output options
    list [lindex [dict get $options -errorcode] end] [string match usage:* $output]
} -result {2 1}

test cli-failure {a log without the figure exits 1 with the reason} -body {
    catch {exec [info nameofexecutable] $script gain_db tt_room [log cli_c 0.5]} output options
    list [lindex [dict get $options -errorcode] end] [string match {corners: * does not print gain_db} $output]
} -result {1 1}

# the error that stopped a run
set stop_text "Circuit: * run\nError: loop: the operating point lies 697.459 mV from the state that the supply ramp settles to\n"

test stopped-reason {the reason of a run that stopped} -body {
    corners::stopped [write_file [file join $::scratch stopped stop.log] $stop_text]
} -result {loop: the operating point lies 697.459 mV from the state that the supply ramp settles to}

test stopped-none {a run that went on has no reason} -body {
    corners::stopped [write_file [file join $::scratch stopped ran.log] [log_text 0.49]]
} -result {}

test stopped-missing {a log that does not exist} -body {
    corners::stopped [file join $::scratch stopped none.log]
} -returnCodes error -match glob -result {corners: log */none.log is missing}

# listed misses
set pending [write_file [file join $::scratch pending] {# open items
nvtctrl_sky130:spec:x     the reference has not started when the vref run ss_cold_vdd_1.08 ends (1)
nvtctrl_sky130:spec:y     a row of another bench, whose loop run tt_room_vdd_1.08 stops, and of vref_extra run tt_room_vdd_1.08
}]

proc stopped_folder {name stopped_corner} {
    set out [file join $::scratch $name]
    foreach corner {tt_room ss_cold} {
        set path [file join $out spec vref ${corner}_vdd_1.08 run.log]
        if {$corner eq $stopped_corner} {
            write_file $path $::stop_text
        } else {
            write_file $path [log_text 0.49]
        }
    }
    return $out
}

test listed-miss {a stopped run that the pending list names} -body {
    corners::main [list vref.ratio --out [stopped_folder listed_a ss_cold] --limits $limits --listed $pending]
} -result {vref.ratio {  tt_room              0.49} {  ss_cold              MISS (listed as nvtctrl_sky130:spec:x) loop: the operating point lies 697.459 mV from the state that the supply ramp settles to} {  least                0.49 at tt_room} {  greatest             0.49 at tt_room} {  spread               0}}

test listed-unlisted {a stopped run that no pending row names} -body {
    corners::main [list vref.ratio --out [stopped_folder listed_b tt_room] --limits $limits --listed $pending]
} -returnCodes error -result {corners: the run of tt_room_vdd_1.08 stopped (loop: the operating point lies 697.459 mV from the state that the supply ramp settles to), and no pending row lists it}

test listed-other-bench {a row naming the run of another bench does not list it} -body {
    set other [write_file [file join $::scratch pending_other] "nvtctrl_sky130:spec:z     the loop run ss_cold_vdd_1.08 and the vref_extra run ss_cold_vdd_1.08 stop\n"]
    corners::main [list vref.ratio --out [stopped_folder listed_c ss_cold] --limits $limits --listed $other]
} -returnCodes error -match glob -result {corners: the run of ss_cold_vdd_1.08 stopped *, and no pending row lists it}

test listed-stale {a listed run that gives its figure} -body {
    corners::main [list vref.ratio --out [sim_folder listed_d {tt_room 0.49 ss_cold 0.48} _vdd_1.08] --limits $limits --listed $pending]
} -returnCodes error -result {corners: ss_cold_vdd_1.08 is listed as nvtctrl_sky130:spec:x, but its run gives ratio = 0.48}

test listed-all {every run a listed miss} -body {
    set all [write_file [file join $::scratch pending_all] "nvtctrl_sky130:spec:x the vref run ss_cold_vdd_1.08 and the vref run tt_room_vdd_1.08 stop\n"]
    set out [stopped_folder listed_e ss_cold]
    write_file [file join $out spec vref tt_room_vdd_1.08 run.log] "Error: loop: no start\n"
    corners::main [list vref.ratio --out $out --limits $limits --listed $all]
} -returnCodes error -result {corners: every run is a listed miss, so ratio has no value}

test listed-no-pending {a pending list that does not exist} -body {
    corners::main [list vref.ratio --out [stopped_folder listed_f ss_cold] --limits $limits --listed [file join $::scratch none]]
} -returnCodes error -match glob -result {corners: pending list */none is missing}

test listed-unknown-option {an option that is not known} -body {
    corners::main [list vref.ratio --out $::scratch --pending x]
} -returnCodes error -result {corners: unknown option '--pending'}

test listed-comment {a comment line lists no run} -body {
    set commented [write_file [file join $::scratch pending_comment] "# the vref run ss_cold_vdd_1.08 stops\n"]
    corners::main [list vref.ratio --out [stopped_folder listed_g ss_cold] --limits $limits --listed $commented]
} -returnCodes error -match glob -result {corners: the run of ss_cold_vdd_1.08 stopped *, and no pending row lists it}

test listed-two-runs {one row may name runs of two benches} -body {
    list [corners::listed_runs $pending loop] [corners::listed_runs $pending vref_extra] [corners::listed_runs $pending vref]
} -result {{tt_room_vdd_1.08 nvtctrl_sky130:spec:y} {tt_room_vdd_1.08 nvtctrl_sky130:spec:y} {ss_cold_vdd_1.08 nvtctrl_sky130:spec:x}}

test listed-odd-option {an option without its value} -body {
    corners::main [list vref.ratio --out $::scratch --listed]
} -returnCodes error -match glob -result {corners: usage: *}

test cli-out-bench {with --out the figure names its bench} -body {
    corners::main [list ratio --out $::scratch]
} -returnCodes error -result {corners: with --out the figure is BENCH.NAME (got 'ratio')}

test cli-bad-name {a figure that is not a name} -body {
    corners::main [list vref.3x tt_room x]
} -returnCodes error -result {corners: 'vref.3x' is not a figure name (NAME or BENCH.NAME)}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
file delete -force $scratch
exit $failed
