# ------------------------------------------------------------------
# spread.test  Sense-voltage spread over process corners and temperature
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root blocks nvtctrl spread.tcl]
set limits [file join $root signoff nvtctrl_sky130.limits.toml]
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

# ------------------------------------------------------------------
# Synthetic tables
# ------------------------------------------------------------------

# Uncompensated VS falls and compensated VS rises linearly from -40 to
# 80 C. Over all five processes the uncompensated VS runs from 525 mV
# (ff, 80 C) to 625 mV (fs, -40 C), 100 mV, and the compensated VS from
# 567.5 mV (ff, -40 C) to 569.5 mV (ss, 80 C), 2 mV, so the ratio is 0.02.
set processes {tt ss ff sf fs}
#            open at -40  open span  loop at -40  loop span
set shape {
    tt       0.600        0.060      0.5680       0.0010
    ss       0.610        0.050      0.5684       0.0011
    ff       0.590        0.065      0.5675       0.0012
    sf       0.595        0.055      0.5682       0.0005
    fs       0.625        0.040      0.5680       0.0008
}
set vtref  0.56851
set vdd    1.2
set columns " temp-sweep        dc1.v(vs)         dc1.v(bn)         dc1.v(vtref)      dc2.v(vs)        "

# one line as wrdata prints it
proc row {args} {
    return "[join [lmap value $args {format "% .10e" $value}] " "] "
}

proc table_lines {open_first open_span loop_first loop_span} {
    set lines [list $::columns]
    for {set temp -40} {$temp <= 80} {incr temp 5} {
        set part [expr {($temp + 40) / 120.0}]
        lappend lines [row $temp \
            [expr {$loop_first + $loop_span * $part}] \
            [expr {0.3865 - 0.001 * ($temp + 40)}] \
            $::vtref \
            [expr {$open_first - $open_span * $part}]]
    }
    return $lines
}

proc process_lines {process} {
    set index [lsearch -exact $::shape $process]
    return [table_lines {*}[lrange $::shape $index+1 $index+4]]
}

proc write_table {name lines} {
    return [write_file [file join $::scratch tables $name.txt] "[join $lines \n]\n"]
}

# the tt table with one line replaced, where 1 is the row at -40 C
proc table_with {name index line} {
    set lines [process_lines tt]
    lset lines $index $line
    return [write_table $name $lines]
}

# a run folder; a process given as absent has no folder, others a log of their own
set good_log "\nCircuit: * spread.tcl: nvtctrl at tt, res and cap typ/typ\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 25\nspread: end of deck\n"

proc run_folder {name {changes {}}} {
    set dir [file join $::scratch $name]
    foreach process $::processes {
        set log $::good_log
        if {[dict exists $changes $process]} {
            set log [dict get $changes $process]
        }
        if {$log eq "absent"} {
            continue
        }
        set folder [file join $dir $process]
        write_file [file join $folder spread.txt] "[join [process_lines $process] \n]\n"
        write_file [file join $folder spread.log] $log
    }
    return $dir
}

proc hand_tables {} {
    return [spread::read_all [run_folder hand] $::processes $::vdd]
}

# ------------------------------------------------------------------
# Process corners
# ------------------------------------------------------------------

test processes-real {the five processes of the real limits file} -body {
    spread::processes $limits
} -result {tt {typ typ} ss {high high} ff {low low} sf {typ typ} fs {typ typ}}

test processes-two-passives {one process with two passive corners} -body {
    spread::processes [write_file [file join $scratch two_passives.toml] {[[corner]]
name    = "ss_cold"
process = "ss"
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_hot"
process = "ss"
res     = "high"
cap     = "low"
}]
} -returnCodes error -result {spread: process ss has res high, cap high at one corner and res high, cap low at ss_hot, and one deck per process holds one of them}

test processes-no-process {a corner without a process} -body {
    spread::processes [write_file [file join $scratch no_process.toml] {[[corner]]
name = "tt_room"
temp = 25
}]
} -returnCodes error -match glob -result {spread: corner tt_room of * has no process}

test processes-missing {a limits file that does not exist} -body {
    spread::processes [file join $scratch none.toml]
} -returnCodes error -match glob -result {corners: limits file * is missing}

# ------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------

set header_tt {* run at tt, 1.2 V, 25 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 25
.param vdd=1.2
}

# the lines of after that differ from those of before, with any extra line as ""
proc changed {before after} {
    set lines {}
    foreach old [split $before \n] new [split $after \n] {
        if {$old ne $new} {
            lappend lines $new
        }
    }
    return [join $lines \n]
}

test header-ss {tt moved to ss with high res and cap} -body {
    changed $header_tt [spread::header_at $header_tt ss high high]
} -result {.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice}

test header-ff {tt moved to ff with low res and cap} -body {
    changed $header_tt [spread::header_at $header_tt ff low low]
} -result {.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice}

test header-nothing-left {no tt or typical model file is left} -body {
    lmap {process res cap} {ss high high ff low low} {
        regexp {_tt|/tt[./]|_nom|typical} [spread::header_at $header_tt $process $res $cap]
    }
} -result {0 0}

test header-typ {tt to sf keeps the typical passives} -body {
    changed $header_tt [spread::header_at $header_tt sf typ typ]
} -result {.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_sf.spice
.include /pdk/sky130A/libs.tech/combined/corners/sf.spice
.include /pdk/sky130A/libs.tech/combined/corners/sf/specialized_cells.spice}

test header-mismatch {a mismatch header keeps its switch} -body {
    set mismatch [string map {MC_MM_SWITCH=0 MC_MM_SWITCH=1} $header_tt]
    set moved [spread::header_at $mismatch ss high high]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $moved] [regexp {MC_MM_SWITCH=0} $moved]
} -result {1 0}

test header-no-fet {a header without the fet line} -body {
    regsub -line {^.*parameters_fet_tt.*\n} $header_tt "" without
    spread::header_at $without ss high high
} -returnCodes error -result {spread: the header names 0 fet model files, not 1, so it cannot be moved to ss}

test header-two-fets {a header with two fet lines} -body {
    spread::header_at "$header_tt.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice\n" ss high high
} -returnCodes error -result {spread: the header names 2 fet model files, not 1, so it cannot be moved to ss}

test header-unknown-res {a res word that is not a corner} -body {
    spread::header_at $header_tt ss nominal high
} -returnCodes error -result {spread: res corner 'nominal' is not typ, high, low}

test header-bad-process {a process word that is not lower-case letters} -body {
    spread::header_at $header_tt SS high high
} -returnCodes error -result {spread: 'SS' is not a process corner}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

test table-good {25 rows of 6 values, the 6th VS - VTREF} -body {
    set rows [spread::read_table [write_table good [process_lines tt]] $vdd]
    list [llength $rows] [lsort -unique [lmap one $rows {llength $one}]] \
        [lindex $rows 0 0] [lindex $rows end 0] [format %.8f [lindex $rows end 5]]
} -result {25 6 -40 80 0.00049000}

test table-missing {a table that does not exist} -body {
    spread::read_table [file join $scratch none.txt] $vdd
} -returnCodes error -match glob -result {spread: table * is missing}

test table-empty {an empty table} -body {
    spread::read_table [write_file [file join $scratch tables empty.txt] "\n  \n"] $vdd
} -returnCodes error -match glob -result {spread: table * is empty}

test table-columns {columns in another order} -body {
    spread::read_table [table_with columns 0 " temp-sweep dc1.v(vs) dc1.v(bn) dc2.v(vs) dc1.v(vtref)"] $vdd
} -returnCodes error -match glob -result {spread: table * does not begin with the columns 'temp-sweep dc1.v(vs) dc1.v(bn) dc1.v(vtref) dc2.v(vs)'}

test table-garbled {a value that is not a number} -body {
    spread::read_table [table_with garbled 2 "-3.5000000000e+01  5.68x-01  3.8150000000e-01  5.6851000000e-01  5.9750000000e-01"] $vdd
} -returnCodes error -match glob -result {spread: line 3 of * holds '5.68x-01', not a number}

test table-nan {ngspice's nan} -body {
    spread::read_table [table_with nan 2 "-3.5000000000e+01  nan  3.8150000000e-01  5.6851000000e-01  5.9750000000e-01"] $vdd
} -returnCodes error -match glob -result {spread: line 3 of * holds 'nan', not a number}

test table-four-values {a line of 4 values} -body {
    spread::read_table [table_with four 2 "-3.5000000000e+01  5.6808333333e-01  3.8150000000e-01  5.6851000000e-01"] $vdd
} -returnCodes error -match glob -result {spread: line 3 of * does not hold 5 numbers}

test table-short {a table ending at 75 C} -body {
    spread::read_table [write_table short [lrange [process_lines tt] 0 end-1]] $vdd
} -returnCodes error -match glob -result {spread: * ends at 75 C, short of 80 C}

test table-long {a table with a row at 85 C} -body {
    spread::read_table [write_table long [linsert [process_lines tt] end [row 85 0.569 0.2615 $vtref 0.5375]]] $vdd
} -returnCodes error -match glob -result {spread: line 27 of * lies past 80 C}

test table-off-grid {a row at -39.9 C} -body {
    spread::read_table [table_with off_grid 1 [row -39.9 0.568 0.3865 $vtref 0.6]] $vdd
} -returnCodes error -match glob -result {spread: line 2 of * is at -3.99*e+01 C, where the grid has -40 C}

test table-grid-inside {a row 1e-7 C off the grid reads at the grid} -body {
    set rows [spread::read_table [table_with grid_inside 1 [row [expr {-40 + 1e-7}] 0.568 0.3865 $vtref 0.6]] $vdd]
    list [llength $rows] [lindex $rows 0 0]
} -result {25 -40}

test table-grid-outside {a row 2e-6 C off the grid} -body {
    spread::read_table [table_with grid_outside 1 [row [expr {-40 + 2e-6}] 0.568 0.3865 $vtref 0.6]] $vdd
} -returnCodes error -match glob -result {spread: line 2 of * where the grid has -40 C}

# VS at a rail and just inside it
foreach {name loop open message} {
    loop-zero 0         0.6       {*the compensated VS at 0* V, outside 0 V to 1.2 V}
    loop-vdd  1.2       0.6       {*the compensated VS at 1.2* V, outside 0 V to 1.2 V}
    open-zero 0.568     0         {*the uncompensated VS at 0* V, outside 0 V to 1.2 V}
    open-vdd  0.568     1.2       {*the uncompensated VS at 1.2* V, outside 0 V to 1.2 V}
} {
    test table-$name "VS exactly at a rail ($name)" -body {
        spread::read_table [table_with $name 1 [row -40 $loop 0.3865 $vtref $open]] $vdd
    } -returnCodes error -match glob -result "spread: line 2 of $message"
}

foreach {name loop open} {
    loop-above-zero 1e-6      0.6
    loop-below-vdd  1.199999  0.6
    open-above-zero 0.568     1e-6
    open-below-vdd  0.568     1.199999
} {
    test table-$name "VS 1e-6 V inside a rail ($name)" -body {
        llength [spread::read_table [table_with $name 1 [row -40 $loop 0.3865 $vtref $open]] $vdd]
    } -result 25
}

foreach supply {abc 0 -1.2} {
    test table-supply-$supply "a supply of '$supply'" -body {
        spread::read_table [write_table supply [process_lines tt]] $supply
    } -returnCodes error -result "spread: supply '$supply' is not a positive number"
}

# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

test folder-full {every process of a full folder} -body {
    set tables [hand_tables]
    list [dict keys $tables] [lsort -unique [lmap process [dict keys $tables] {llength [dict get $tables $process]}]]
} -result {{tt ss ff sf fs} 25}

test folder-missing-process {a process with no folder} -body {
    spread::read_all [run_folder no_ss {ss absent}] $processes $vdd
} -returnCodes error -match glob -result {spread: log *ss*spread.log is missing}

test folder-no-marker {a log that stops before the end of the deck} -body {
    spread::read_all [run_folder no_marker [list ff [string map {"spread: end of deck\n" ""} $good_log]]] $processes $vdd
} -returnCodes error -match glob -result {spread: *ff*spread.log does not reach the end of the deck}

test folder-error {a log with an error line} -body {
    spread::read_all [run_folder error [list sf "$good_log\nError: no such vector v(vs)\n"]] $processes $vdd
} -returnCodes error -match glob -result {spread: line 9 of *sf*spread.log reports 'Error: no such vector v(vs)'}

test folder-no-processes {no process to read} -body {
    spread::read_all [run_folder none] {} $vdd
} -returnCodes error -result {spread: no process corners to read}

# ------------------------------------------------------------------
# Extremes
# ------------------------------------------------------------------

# rows of {temp value}, greatest first and least last, then reversed
foreach {order tables} {
    forward {tt {{-40 0.625} {80 0.600}} ss {{-40 0.610} {80 0.580}} ff {{-40 0.590} {80 0.525}}}
    reverse {ff {{-40 0.590} {80 0.525}} ss {{-40 0.610} {80 0.580}} tt {{-40 0.625} {80 0.600}}}
} {
    test extremes-$order "least at ff, 80 C and greatest at tt, -40 C, given $order" -body {
        lassign [spread::extremes $tables 1] least greatest spread
        list $least $greatest [format %.4f $spread]
    } -result {{0.525 {{ff 80}}} {0.625 {{tt -40}}} 0.1000}
}

test extremes-tie {every place holding an extreme is named} -body {
    lrange [spread::extremes {tt {{-40 0.6} {80 0.5}} fs {{-40 0.6} {80 0.5}}} 1] 0 1
} -result {{0.5 {{tt 80} {fs 80}}} {0.6 {{tt -40} {fs -40}}}}

test extremes-places {a tie as the report names it} -body {
    spread::places {{tt 80} {fs 80}}
} -result {tt, 80 C; fs, 80 C}

test extremes-none {no tables} -body {
    spread::extremes {} 1
} -returnCodes error -result {spread: there are no tables}

# ------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------

test reduce-ratio {100 mV uncompensated and 2 mV compensated give 0.02} -body {
    expr {abs([dict get [spread::reduce [hand_tables]] ratio] - 0.02) <= 1e-9}
} -result 1

test reduce-spreads {both spreads and their places} -body {
    set result [spread::reduce [hand_tables]]
    lmap state {uncompensated compensated} {
        lassign [dict get $result $state] spread least greatest
        list [format %.6f $spread] [lindex $least 1] [lindex $greatest 1]
    }
} -result {{100.000000 {{ff 80}} {{fs -40}}} {2.000000 {{ff -40}} {{ss 80}}}}

test reduce-processes {uncompensated and compensated spread of each process} -body {
    dict map {process spreads} [dict get [spread::reduce [hand_tables]] process] {
        lmap value $spreads {format %.6f $value}
    }
} -result {tt {60.000000 1.000000} ss {50.000000 1.100000} ff {65.000000 1.200000} sf {55.000000 0.500000} fs {40.000000 0.800000}}

proc floor_tables {name open_span} {
    return [dict create tt [spread::read_table [write_table $name [table_lines 0.6 $open_span 0.568 0.0005]] $::vdd]]
}

test reduce-under-floor {an uncompensated spread of 0.999 mV} -body {
    spread::reduce [floor_tables under_floor 0.000999]
} -returnCodes error -result {spread: the uncompensated spread is 0.999 mV, under the 1 mV that a ratio needs}

test reduce-over-floor {an uncompensated spread of 1.001 mV} -body {
    format %.6f [dict get [spread::reduce [floor_tables over_floor 0.001001]] ratio]
} -result 0.499500

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

# figures whose printed value is off the hand value, with what was printed
test report-figures {printed figures equal the hand values} -body {
    set printed [dict create]
    foreach line [spread::report [hand_tables]] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    set misses {}
    foreach {name value} {
        ratio              0.02
        uncompensated_mv   100
        compensated_mv     2
        open_spread_tt_mv  60
        loop_spread_fs_mv  0.8
    } {
        if {![dict exists $printed $name] || abs([dict get $printed $name] - $value) > 1e-9 * $value} {
            lappend misses $name [expr {[dict exists $printed $name] ? [dict get $printed $name] : "none"}]
        }
    }
    set misses
} -result {}

test report-first {the ratio comes first} -body {
    lindex [spread::report [hand_tables]] 0
} -result {ratio = 2.000000e-02}

test report-places {where the uncompensated extremes are} -body {
    lsearch -all -inline -glob [spread::report [hand_tables]] {uncompensated VS *mV at *}
} -result {{uncompensated VS  least   525.0000 mV at ff, 80 C} {uncompensated VS  most    625.0000 mV at fs, -40 C}}

# The table of VS and BN against temperature, read back from the report
# and set against values worked out from the hand tables' lines: tt's
# uncompensated VS falls 60 mV from 600 mV, its compensated VS rises
# 1 mV from 568 mV, and BN falls 1 mV per kelvin from 0.3865 V. fs
# differs from tt in both VS rows and shares its BN.
proc report_rows {lines} {
    set rows [dict create]
    foreach line $lines {
        if {[regexp {^(tt|ss|ff|sf|fs)\s+(uncompensated|compensated|BN)\s+(.*)$} $line -> process state cells]} {
            dict set rows $process $state $cells
        }
    }
    return $rows
}

#   process state          -40 C    -20 C    0 C      25 C     40 C     60 C     80 C
set hand_report {
    tt      uncompensated  {600.000  590.000  580.000  567.500  560.000  550.000  540.000}
    tt      compensated    {568.000  568.167  568.333  568.542  568.667  568.833  569.000}
    tt      BN             {0.3865   0.3665   0.3465   0.3215   0.3065   0.2865   0.2665}
    fs      uncompensated  {625.000  618.333  611.667  603.333  598.333  591.667  585.000}
    fs      compensated    {568.000  568.133  568.267  568.433  568.533  568.667  568.800}
    fs      BN             {0.3865   0.3665   0.3465   0.3215   0.3065   0.2865   0.2665}
}

test report-table-heading {the table's columns are the shown temperatures} -body {
    lsearch -inline -glob [spread::report [hand_tables]] {process *}
} -result {process  VS (mV), BN (V)     -40 C    -20 C      0 C     25 C     40 C     60 C     80 C}

test report-table {VS in mV and BN in V at each shown temperature} -body {
    set rows [report_rows [spread::report [hand_tables]]]
    set misses {}
    foreach {process state values} $hand_report {
        if {![dict exists $rows $process $state]} {
            lappend misses "$process $state: no row"
            continue
        }
        set printed [dict get $rows $process $state]
        if {[llength $printed] != [llength $values]} {
            lappend misses "$process $state: [llength $printed] cells"
            continue
        }
        foreach want $values got $printed {
            if {abs($got - $want) > 0.0006} {
                lappend misses "$process $state: $got where $want"
            }
        }
    }
    set misses
} -result {}

test report-table-rows {three rows for each of the five processes} -body {
    set rows [report_rows [spread::report [hand_tables]]]
    list [dict keys $rows] [lsort -unique [lmap process [dict keys $rows] {dict keys [dict get $rows $process]}]]
} -result {{tt ss ff sf fs} {{uncompensated compensated BN}}}

# ------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------

# fs_hot of the real limits file is fs at 80 C, where the fs table has
# VS 568.8 mV closed and 585 mV open, and spreads of 0.8 and 40 mV
set point {vs_loop_mv 568.8 vs_open_mv 585 bn_v 0.2665 loop_spread_mv 0.8 open_spread_mv 40}

proc point_log {name {changes {}}} {
    set text "\nCircuit: * spread_point.sp  Both loop states of nvtctrl at one corner\n\n"
    dict for {figure value} [dict merge $::point $changes] {
        if {$value ne "absent"} {
            append text [format "%s = %.10e\n" $figure $value]
        }
    }
    return [write_file [file join $::scratch points $name.log] $text]
}

proc check_dir {} {
    set dir [file join $::scratch check]
    write_file [file join $dir fs spread.txt] "[join [process_lines fs] \n]\n"
    return $dir
}

test check-agrees {agreeing figures} -body {
    lindex [spread::check fs_hot [check_dir] [point_log agrees]] end
} -result {spread: the command agrees with the plain deck at fs_hot}

test check-swapped {vs_loop_mv and vs_open_mv swapped} -body {
    spread::check fs_hot [check_dir] [point_log swapped {vs_loop_mv 585 vs_open_mv 568.8}]
} -returnCodes error -match glob -result {*spread: vs_loop_mv differs by *; vs_open_mv differs by *}

test check-doubled {loop_spread_mv scaled by 2} -body {
    spread::check fs_hot [check_dir] [point_log doubled {loop_spread_mv 1.6}]
} -returnCodes error -match glob -result {*spread: loop_spread_mv differs by -0.800000 mV*}

# At 0.8 mV the tolerance is 0.001 mV and 0.1 % of the plain value, near 0.0018 mV.
test check-past-tolerance {a difference just past the tolerance} -body {
    spread::check fs_hot [check_dir] [point_log past {loop_spread_mv 0.80182}]
} -returnCodes error -match glob -result {*spread: loop_spread_mv differs by -0.001820 mV, over 0.001802 mV}

test check-inside-tolerance {a difference just inside the tolerance} -body {
    lindex [spread::check fs_hot [check_dir] [point_log inside {loop_spread_mv 0.80178}]] end
} -result {spread: the command agrees with the plain deck at fs_hot}

test check-unknown-corner {a corner not in the limits file} -body {
    spread::check xx_hot [check_dir] [point_log unknown]
} -returnCodes error -match glob -result {spread: 'xx_hot' is not a corner of *}

test check-no-figure {a point log without one figure} -body {
    spread::check fs_hot [check_dir] [point_log no_figure {open_spread_mv absent}]
} -returnCodes error -match glob -result {corners: * does not print open_spread_mv}

test check-missing-table {a folder without the table} -body {
    spread::check fs_hot [file join $scratch no_check] [point_log no_table]
} -returnCodes error -match glob -result {spread: table *fs*spread.txt is missing}

test check-no-temp {a corner without a temperature} -body {
    set own [write_file [file join $scratch no_temp.toml] {[[corner]]
name    = "fs_hot"
process = "fs"
vdd     = 1.2
}]
    spread::check fs_hot [check_dir] [point_log no_temp] $own
} -returnCodes error -match glob -result {spread: corner fs_hot of * has no temp}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

# exit code and the first word of what the command prints
proc command {args} {
    set status 0
    if {[catch {exec {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status [lindex [split $output] 0]]
}

set no_signoff {env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_VDD}

test cli-no-environment {no signoff environment} -body {
    command {*}$no_signoff [info nameofexecutable] $script
} -result {2 spread:}

test cli-unknown {unknown arguments} -body {
    command {*}$no_signoff [info nameofexecutable] $script --corner tt
} -result {2 spread:}

test cli-check-count {--check with the wrong count of words} -body {
    command [info nameofexecutable] $script --check fs_hot [check_dir]
} -result {2 spread:}

test cli-check-missing {--check on a missing folder} -body {
    command [info nameofexecutable] $script --check fs_hot [file join $scratch no_check] [point_log cli]
} -result {1 spread:}

set failed [expr {$tcltest::numTests(Failed) > 0}]
cleanupTests
file delete -force $scratch
exit $failed
