# ------------------------------------------------------------------
# ilibs_solve.test  Solver, sizing requests and proof bookkeeping
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

namespace eval ilibs {
    variable root [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] ilibs]
}
foreach part {ekv reduce pelgrom kit spice runner table solve request prove} {
    source [file join $ilibs::root lib $part.tcl]
}

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
configure -tmpdir $scratch

proc write_text {name text} {
    set path [file join [temporaryDirectory] $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return [format "%.9g against %.9g" $value $expected]
}

# ------------------------------------------------------------------
# An ideal EKV device
# ------------------------------------------------------------------

# VT0 falls 1 mV/K, rises 20 mV per doubling of L and 10 mV per
# quadrupling of W, so that linear and logarithmic blends are exact.
# gm/ID follows the relation with n = 1.4 at every IC.
set ideal [dict create n 1.4 ispec {tt 500e-9 ss 400e-9} gamma_fwd 0.26 gamma_rev 0.21]

proc ideal_vt0 {temp length width} {
    return [expr {0.5 - 0.001 * ($temp - 25) + 0.02 * log($length) / log(2) + 0.01 * log($width) / log(4)}]
}

set fake_kit [dict create name fake pdk fake_pdk models models.lib corners {tt ss} mismatch mm mismatch_corner tt vdd 1.2 \
                  devices [dict create dev [dict create polarity n model fake_dev lengths {1 2} \
                                                widths {1 4} mismatch_widths {1.5 3} floor 1e-11]]]
# width, area, A_VT, A_beta, correlation
set fake_mismatch {{1.5 1.5 8.0 1.5 0.1} {3 3 6.0 1.0 -0.3}}

# Slope factor at a body voltage; body_slope 0 keeps n = 1.4 everywhere
set body_slope 0.0

proc ideal_n {vsb} {
    return [expr {[dict get $::ideal n] - $::body_slope * $vsb}]
}

# Bend of the slope factor over the IC grid; 0 keeps n flat in IC, and
# a bend b adds b (ln(IC / 0.01))^2, which no straight line through two
# grid points gives at a third
set ic_bend 0.0

proc ideal_n_at {vsb ic} {
    return [expr {[ideal_n $vsb] + $::ic_bend * log($ic / 0.01) ** 2}]
}

proc ideal_rows {{corners {tt ss}} {skip {}}} {
    set rows {}
    foreach corner $corners {
        foreach temp {25 80} {
            foreach length {1 2} {
                foreach width {1 4} {
                    if {[list $corner $temp $length $width] eq $skip} {
                        continue
                    }
                    set ut [ilibs::ekv::ut $temp]
                    set n [dict get $::ideal n]
                    set fit [dict create n $n ispec_sq [dict get $::ideal ispec $corner] residual 0.0 \
                                 vt0 [ideal_vt0 $temp $length $width] \
                                 gamma [dict create forward [dict get $::ideal gamma_fwd] \
                                            reverse [dict get $::ideal gamma_rev]] \
                                 vts [lmap vsb $ilibs::spice::vsbs {
                                     expr {[ideal_vt0 $temp $length $width] + [dict get $::ideal \
                                               [expr {$vsb < 0 ? "gamma_fwd" : "gamma_rev"}]] * $vsb}
                                 }] \
                                 gmid_grid [lmap ic [ilibs::ekv::ic_grid] {
                                     expr {[ilibs::ekv::efficiency $ic] / ([ideal_n_at 0 $ic] * $ut)}
                                 }]]
                    foreach vsb [ilibs::table::body_voltages] {
                        dict set fit body_grids $vsb [lmap ic [ilibs::ekv::ic_grid] {
                            expr {[ilibs::ekv::efficiency $ic] / ([ideal_n_at $vsb $ic] * $ut)}
                        }]
                    }
                    lappend rows [ilibs::table::row $::fake_kit dev $corner $temp $length $width \
                                      $fit $::fake_mismatch]
                }
            }
        }
    }
    return $rows
}

proc ideal_folder {name {corners {tt ss}} {skip {}}} {
    set folder [file join [temporaryDirectory] $name]
    ilibs::table::write [file join $folder dev.tsv] $::fake_kit dev [ideal_rows $corners $skip] "ilibs test"
    return $folder
}

set folder [ideal_folder ideal]
set entry [ilibs::solve::table $fake_kit dev $folder]

proc bias {request {corner tt} {temp 25}} {
    return [ilibs::solve::bias $::entry $request $corner $temp]
}

# ------------------------------------------------------------------
# Relations on the ideal device
# ------------------------------------------------------------------

test ideal-width {--ic 1 gives W = ID L / (IC Ispec_sq)} -body {
    near [dict get [bias {id 1e-6 l 1 ic 1}] w] 2.0 1e-9
} -result ok

test ideal-gate {VGS at IC 1 is VT0 + n UT (2q + ln q)} -body {
    set expected [expr {[ideal_vt0 25 1 2] + 1.4 * [ilibs::ekv::ut 25] * [ilibs::ekv::overdrive 1]}]
    near [dict get [bias {id 1e-6 l 1 ic 1}] vgs] $expected 2e-6
} -result ok

# The table rounds gm/ID to 1 mV^-1, which moves VGS at IC 30 by about 10 uV.
foreach ic {0.01 0.1 5 30} {
    test ideal-gate-$ic "VGS at IC $ic, integrated from the anchor" -body {
        set result [bias [dict create id [expr {$ic * 1e-6}] l 1 ic $ic]]
        set expected [expr {[ideal_vt0 25 1 2] + 1.4 * [ilibs::ekv::ut 25] * [ilibs::ekv::overdrive $ic]}]
        near [dict get $result vgs] $expected 5e-5
    } -result ok
}

test ideal-efficiency {gm/ID at IC 3 is 2 / (1 + sqrt(13)) / (n UT)} -body {
    near [dict get [bias {id 3e-6 l 1 ic 3}] gmid] [expr {2.0 / (1.0 + sqrt(13.0)) / (1.4 * [ilibs::ekv::ut 25])}] 1e-3
} -result ok

test ideal-forward {0.3 V of forward bias lowers VGS by gamma_fwd 0.3} -body {
    set zero [dict get [bias {id 1e-6 l 1 ic 1}] vgs]
    near [expr {$zero - [dict get [bias {id 1e-6 l 1 ic 1 vsb -0.3}] vgs]}] [expr {0.26 * 0.3}] 1e-9
} -result ok

test ideal-reverse {0.4 V of reverse bias raises VGS by gamma_rev 0.4} -body {
    set zero [dict get [bias {id 1e-6 l 1 ic 1}] vgs]
    near [expr {[dict get [bias {id 1e-6 l 1 ic 1 vsb 0.4}] vgs] - $zero}] [expr {0.21 * 0.4}] 1e-9
} -result ok

# The ideal VT is linear on each side, so the central difference across
# VSB = 0 averages the two slopes and the ends of the range are one-sided
foreach {vsb expected} {-0.3 0.26 0.2 0.21 0.0 0.235 -0.4 0.26 0.4 0.21 -0.05 0.26 0.05 0.21} {
    test ideal-body-gain-$vsb "gmb/gm at VSB $vsb V is the threshold's slope there" -body {
        near [dict get [bias [dict create id 1e-6 l 1 ic 1 vsb $vsb]] gmb] $expected 1e-6
    } -result ok
}

test body-grid-between {gm/ID at VSB -0.25 V from the grids of -0.3 and -0.2 V} -setup {
    set ::body_slope 0.2
} -body {
    set sloped [ilibs::solve::table $fake_kit dev [ideal_folder body_sloped]]
    set result [ilibs::solve::bias $sloped {id 1e-6 l 1 ic 1 vsb -0.25} tt 25]
    near [dict get $result gmid] [expr {[ilibs::ekv::efficiency 1] / ([ideal_n -0.25] * [ilibs::ekv::ut 25])}] 1e-3
} -cleanup {
    set ::body_slope 0.0
} -result ok

test body-grid-edge {gm/ID at the last swept VSB is that grid's} -setup {
    set ::body_slope 0.2
} -body {
    set sloped [ilibs::solve::table $fake_kit dev [ideal_folder body_edge]]
    set result [ilibs::solve::bias $sloped {id 1e-6 l 1 ic 1 vsb 0.4} tt 25]
    near [dict get $result gmid] [expr {[ilibs::ekv::efficiency 1] / ([ideal_n 0.4] * [ilibs::ekv::ut 25])}] 1e-3
} -cleanup {
    set ::body_slope 0.0
} -result ok

test ideal-blend {VT0 between stored temperature, length and width} -body {
    set temp 52.5
    set length [expr {sqrt(2.0)}]
    set result [ilibs::solve::bias $entry [dict create id 1e-6 l $length w 2] tt $temp]
    set ic [dict get $result ic]
    set expected [expr {[ideal_vt0 $temp $length 2] + 1.4 * [ilibs::ekv::ut $temp] * [ilibs::ekv::overdrive $ic]}]
    list [near $ic [expr {1e-6 * $length / (2 * 500e-9)}] 1e-12] [near [dict get $result vgs] $expected 2e-6]
} -result {ok ok}

test ideal-corner {the ss row's Ispec_sq sets the width} -body {
    near [dict get [bias {id 1e-6 l 1 ic 1} ss] w] 2.5 1e-9
} -result ok

test ideal-gmid-round-trip {--gmid of the efficiency at IC 0.5 gives IC 0.5} -body {
    set target [dict get [bias {id 0.5e-6 l 1 ic 0.5}] gmid]
    near [dict get [bias [dict create id 0.5e-6 l 1 gmid $target]] ic] 0.5 1e-9
} -result ok

# sigma(Vos)^2 = (A_VT^2 + (A_beta / (gm/ID))^2 - 2 rho A_VT A_beta / (gm/ID)) / (W L)
test offset-blend {pair offset at W = 2.12, halfway between the mismatch widths} -body {
    set width [expr {sqrt(1.5 * 3.0)}]
    set result [bias [dict create id 1e-6 l 1 w $width]]
    set gmid [dict get $result gmid]
    set avt 7.0e-3
    set abeta [expr {1.25e-2 / $gmid}]
    set rho -0.1
    set expected [expr {sqrt(($avt ** 2 + $abeta ** 2 - 2 * $rho * $avt * $abeta) / $width)}]
    near [dict get $result sigma] $expected 1e-12
} -result ok

test offset-correlation-sign {a negative correlation adds the two terms} -body {
    set result [bias {id 1e-6 l 1 w 3}]
    set abeta [expr {1.0e-2 / [dict get $result gmid]}]
    near [dict get $result sigma] [expr {sqrt((36e-6 + $abeta ** 2 + 0.6 * 6e-3 * $abeta) / 3.0)}] 1e-12
} -result ok

# ------------------------------------------------------------------
# The ends of the IC grid
# ------------------------------------------------------------------

# With a bend of 0.05, n is 1.4 at the grid's foot (IC 0.01) and
# 1.4 + 0.05 (ln 3000)^2 = 4.6 at its head (IC 30). A point outside the
# end interval, read along the line through the next two grid points,
# misses n there by 0.05 (2 x 0.4214^2) = 0.018 at the foot, 1.3 % of
# gm/ID. Between two grid points n is read linearly in ln IC.
proc edge_gmid {ic n} {
    return [expr {[ilibs::ekv::efficiency $ic] / ($n * [ilibs::ekv::ut 25])}]
}

set grid [ilibs::ekv::ic_grid]
set step [expr {log(3000.0) / 19.0}]
set foot_middle [expr {sqrt([lindex $grid 0] * [lindex $grid 1])}]
set head_middle [expr {sqrt([lindex $grid end-1] * [lindex $grid end])}]
foreach {name ic n} [list \
    foot             0.01                        1.4 \
    foot-just-under  [expr {0.01 * (1 - 5e-10)}] 1.4 \
    foot-just-above  [expr {0.01 * (1 + 1e-6)}]  1.4 \
    foot-middle      $foot_middle                [expr {1.4 + 0.05 * $step ** 2 / 2}] \
    head             30.0                        [expr {1.4 + 0.05 * log(3000.0) ** 2}] \
    head-just-over   [expr {30.0 * (1 + 5e-10)}] [expr {1.4 + 0.05 * log(3000.0) ** 2}] \
    head-just-under  [expr {30.0 * (1 - 1e-6)}]  [expr {1.4 + 0.05 * log(3000.0) ** 2}] \
    head-middle      $head_middle                [expr {1.4 + 0.05 * (18 ** 2 + 19 ** 2) * $step ** 2 / 2}]] {
    test grid-edge-$name "gm/ID at IC [format %.12g $ic] on a device whose n bends in IC" -setup {
        set ::ic_bend 0.05
    } -body {
        set bent [ilibs::solve::table $fake_kit dev [ideal_folder bent]]
        set result [ilibs::solve::bias $bent [dict create id [expr {$ic * 1e-6}] l 1 ic $ic] tt 25]
        near [dict get $result gmid] [edge_gmid $ic $n] 2e-3
    } -cleanup {
        set ::ic_bend 0.0
    } -result ok
}

# The rounding that check_ic allows at each end is 1e-9 of the end value
foreach {name ic} [list \
    foot-past [expr {0.01 * (1 - 2e-9)}] \
    head-past [expr {30.0 * (1 + 2e-9)}]] {
    test grid-edge-$name "IC [format %.12g $ic], just past the grid's rounding, is refused" -body {
        bias [dict create id [expr {$ic * 1e-6}] l 1 ic $ic]
    } -returnCodes error -match glob -result {ilibs: inversion coefficient * lies outside the stored 0.01 to 30}
}

# ------------------------------------------------------------------
# Limits, a case on each side
# ------------------------------------------------------------------

foreach {name request corner temp outcome} {
    ic-top           {id 30e-6 l 1 ic 30}      tt 25    ok
    ic-past-top      {id 30e-6 l 1 ic 30.01}   tt 25    {*inversion coefficient 30.01 lies outside the stored 0.01 to 30}
    ic-bottom        {id 1e-8 l 1 ic 0.01}     tt 25    ok
    ic-past-bottom   {id 1e-8 l 1 ic 0.0099}   tt 25    {*inversion coefficient 0.0099 lies outside*}
    temp-top         {id 1e-6 l 1 ic 1}        tt 80    ok
    temp-past-top    {id 1e-6 l 1 ic 1}        tt 80.01 {*temperature 80.01 C lies outside the stored 25 to 80 C}
    temp-past-bottom {id 1e-6 l 1 ic 1}        tt 24.99 {*temperature 24.99 C lies outside*}
    length-past-top  {id 1e-6 l 2.01 ic 1}     tt 25    {*length 2.01 um lies outside the stored 1 to 2 um}
    length-past-bot  {id 1e-6 l 0.99 ic 1}     tt 25    {*length 0.99 um lies outside*}
    width-top        {id 1e-6 l 1 w 3}         tt 25    ok
    pelgrom-past-top {id 1e-6 l 1 w 3.01}      tt 25    {*3.01 x 1 um pair lies outside the fitted Pelgrom range (W 1.5 to 3 um)}
    pelgrom-bottom   {id 1e-6 l 1 w 1.5}       tt 25    ok
    pelgrom-past-bot {id 1e-6 l 1 w 1.49}      tt 25    {*1.49 x 1 um pair lies outside the fitted Pelgrom range*}
    width-past-top   {id 1e-6 l 1 w 4.01}      tt 25    {*width 4.01 um lies outside the stored 1 to 4 um}
    w-ic-past        {id 1e-4 l 1 w 3}         tt 25    {*inversion coefficient 66.67 lies outside*}
    gmid-past-top    {id 1e-6 l 1 gmid 28}     tt 25    {*gm/ID 28 /V lies outside the stored *}
    gmid-past-bottom {id 1e-6 l 1 gmid 3}      tt 25    {*gm/ID 3 /V lies outside the stored *}
    corner-unknown   {id 1e-6 l 1 ic 1}        xx 25    {*corner 'xx' is not stored (stored: tt, ss)}
    current-zero     {id 0 l 1 ic 1}           tt 25    {*drain current 0.0 is not positive}
    current-negative {id -1e-6 l 1 ic 1}       tt 25    {*drain current -1e-6 is not positive}
    current-word     {id 1u l 1 ic 1}          tt 25    {*drain current '1u' is not a number}
    current-nan      {id nan l 1 ic 1}         tt 25    {*drain current 'nan' is not a number}
    length-empty     {id 1e-6 l {} ic 1}       tt 25    {*length '' is not a number}
    vsb-word         {id 1e-6 l 1 ic 1 vsb x}  tt 25    {*source-body voltage 'x' is not a number}
    vsb-forward      {id 1e-6 l 1 ic 1 vsb -0.4}    tt 25 ok
    vsb-past-forward {id 1e-6 l 1 ic 1 vsb -0.41}   tt 25 {*source-body voltage -0.41 V lies outside the stored -0.4 to 0.4 V}
    vsb-reverse      {id 1e-6 l 1 ic 1 vsb 0.4}     tt 25 ok
    vsb-past-reverse {id 1e-6 l 1 ic 1 vsb 0.41}    tt 25 {*source-body voltage 0.41 V lies outside*}
    temp-word        {id 1e-6 l 1 ic 1}        tt warm  {*temperature 'warm' is not a number}
    two-targets      {id 1e-6 l 1 ic 1 w 2}    tt 25    {*give exactly one of --ic, --gmid and --w, not 2}
    no-target        {id 1e-6 l 1}             tt 25    {*give exactly one of --ic, --gmid and --w, not 0}
} {
    test limit-$name "size $request at $corner, $temp C" -body {
        if {[catch {bias $request $corner $temp} message]} {
            set message
        } else {
            set message ok
        }
    } -match glob -result $outcome
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

test table-missing {device without a table} -body {
    ilibs::solve::table $fake_kit dev [file join [temporaryDirectory] none]
} -returnCodes error -match glob -result {ilibs: dev of kit fake has no table (*none/dev.tsv is missing)}

test table-no-device {device the kit lacks} -body {
    ilibs::solve::table $fake_kit nodev $folder
} -returnCodes error -result {ilibs: kit fake has no device 'nodev' (it has dev)}

test table-lacks-width {table without one width of one row} -body {
    ilibs::solve::table $fake_kit dev [ideal_folder lacking {tt ss} {ss 80 2 4}]
} -returnCodes error -match glob -result {ilibs: table * lacks some widths at ss, 80.0 C, L = 2.0 um}

test table-twice {table holding a row twice} -body {
    set rows [ideal_rows]
    set path [file join [temporaryDirectory] twice dev.tsv]
    ilibs::table::write $path $fake_kit dev [concat $rows [lrange $rows 0 0]] "ilibs test"
    ilibs::solve::table $fake_kit dev [file dirname $path]
} -returnCodes error -match glob -result {ilibs: table * holds tt, 25.0 C, L = 1.0 um, W = 1.0 um twice}

test table-garbled {table with a word for a number} -body {
    set path [file join [temporaryDirectory] garbled dev.tsv]
    ilibs::table::write $path $fake_kit dev [ideal_rows] "ilibs test"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^tt\t25\t1\t1\t1.4000\t} $text "tt\t25\t1\t1\tabc\t"]
    close $channel
    ilibs::solve::table $fake_kit dev [file dirname $path]
} -returnCodes error -match glob -result {*has 'abc' for n, not a number}

test table-once {a table named by two spellings of its folder is read once} -body {
    set first [ilibs::solve::table $fake_kit dev $folder]
    set again [ilibs::solve::table $fake_kit dev [file join $folder .. [file tail $folder]]]
    expr {[dict get $again serial] == [dict get $first serial]}
} -result 1

test table-refused-again {a table that does not read is refused at every call} -body {
    set path [file join [temporaryDirectory] garbled dev.tsv]
    list [catch {ilibs::solve::table $fake_kit dev [file dirname $path]}] \
        [catch {ilibs::solve::table $fake_kit dev [file dirname $path]} message] $message
} -match glob -result {1 1 {*has 'abc' for n, not a number}}

test bias-kept {a kept answer and a kept refusal are given again as they were} -body {
    set first [bias {id 1e-6 l 1 ic 1} ss 80]
    set second [bias {id 1e-6 l 1 ic 1} ss 80]
    list [expr {$first eq $second}] [catch {bias {id 1e-6 l 1 ic 31}} one] [catch {bias {id 1e-6 l 1 ic 31}} two] \
        [expr {$one eq $two}] $two
} -result {1 1 1 1 {ilibs: inversion coefficient 31 lies outside the stored 0.01 to 30}}

test gate-points-kept {VGS at one IC, then another, then the first again} -body {
    set figures [ilibs::solve::point $entry tt 25 1 2]
    set one [ilibs::solve::gate $figures 0.5 0]
    ilibs::solve::gate $figures 5 0
    expr {[ilibs::solve::gate $figures 0.5 0] == $one}
} -result 1

# ------------------------------------------------------------------
# Width that sets its own row
# ------------------------------------------------------------------

# Ispec_sq of 500 nA at W = 1 um and 250 nA at W = 4 um
set sloped [ideal_rows]
set columns [ilibs::table::columns $fake_kit dev]
set sloped [lmap row $sloped {
    set w [lindex $row [lsearch $columns w_um]]
    set index [lsearch $columns ispec_sq_na]
    lreplace $row $index $index [expr {$w == 4 ? 250 : 500}]
}]
ilibs::table::write [file join [temporaryDirectory] sloped dev.tsv] $fake_kit dev $sloped "ilibs test"
set sloped_entry [ilibs::solve::table $fake_kit dev [file join [temporaryDirectory] sloped]]

# Ispec_sq = 500 nA / sqrt(W) between the rows, so W sqrt(W) 500 nA = 0.8 uA
test width-settles {the width solves W = ID L / (IC Ispec_sq(W))} -body {
    near [dict get [ilibs::solve::bias $sloped_entry {id 0.8e-6 l 1 ic 1} tt 25] w] 2.56 1e-6
} -result ok

# ------------------------------------------------------------------
# Requests
# ------------------------------------------------------------------

foreach {name words outcome} {
    good       {--id 1e-6 --l 1 --ic 1}          {id 1e-6 l 1 ic 1}
    odd        {--id 1e-6 --l}                   {ilibs: option --l needs a value}
    unknown    {--id 1e-6 --l 1 --speed 1}       {ilibs: size has no option '--speed'*}
    twice      {--id 1e-6 --l 1 --l 2 --ic 1}    {ilibs: option --l is given twice}
    no-current {--l 1 --ic 1}                    {ilibs: size needs --id}
} {
    test parse-$name "size options $words" -body {
        if {[catch {ilibs::request::parse $words} result]} {
            set result
        } else {
            set result
        }
    } -match glob -result $outcome
}

test request-good {request of two devices} -body {
    set path [write_text good.tcl "kit fake\ndevice first dev --id 1e-6 --l 1 --ic 1\ndevice second dev --id 1e-6 --l 2 --w 2\n"]
    set request [ilibs::request::read $path]
    list [dict get $request kit] [lmap entry [dict get $request devices] {lindex $entry 0}]
} -result {fake {first second}}

foreach {name text outcome} {
    brace     "kit fake\ndevice first dev --id 1e-6 --l \{1 --ic 1\n"  {*does not read: missing close-brace*}
    no-kit    "device first dev --id 1e-6 --l 1 --ic 1\n"            {*names no kit}
    kit-twice "kit fake\nkit fake\ndevice a dev --id 1e-6 --l 1 --ic 1\n" {*the kit is named twice}
    empty     "kit fake\n"                                          {*holds no device}
    option    "kit fake\ndevice a dev --id 1e-6 --l 1 --size 1\n"   {*device a: size has no option '--size'*}
    twice     "kit fake\ndevice a dev --id 1e-6 --l 1 --ic 1\ndevice a dev --id 1e-6 --l 1 --ic 2\n" {*device a is named twice}
    command   "kit fake\nexec rm -rf /\n"                           {*does not read: invalid command name "exec"}
} {
    test request-$name "request file: $name" -body {
        ilibs::request::read [write_text request_$name.tcl $text]
    } -returnCodes error -match glob -result $outcome
}

test request-missing {request file that does not exist} -body {
    ilibs::request::read [file join [temporaryDirectory] none.tcl]
} -returnCodes error -match glob -result {ilibs: request *none.tcl is missing}

# The span of VGS over the stored corners is the same whichever corner comes first
proc span_line {folder} {
    set ::ilibs::solve::tables [dict create]
    lassign [ilibs::request::block $::fake_kit [list [list one dev {id 1e-6 l 1 ic 1}]] 1.2 $folder] lines
    return [lrange [lindex $lines 1] end-2 end]
}

test span-order {VGS span with tt rows first and with ss rows first} -body {
    set first [span_line [ideal_folder tt_first {tt ss}]]
    set second [span_line [ideal_folder ss_first {ss tt}]]
    list [expr {$first eq $second}] [llength $first]
} -result {1 3}

test span-values {VGS span is the least and greatest of every corner and temperature} -body {
    set ::ilibs::solve::tables [dict create]
    set sizing [ilibs::solve::size $fake_kit dev {id 1e-6 l 1 ic 1} $folder]
    set gates [lmap spread [dict get $sizing spread] {dict get [lindex $spread 2] vgs}]
    set expected [format "%.0f to %.0f" [expr {1e3 * [tcl::mathfunc::min {*}$gates]}] \
                      [expr {1e3 * [tcl::mathfunc::max {*}$gates]}]]
    list [llength $gates] [expr {[span_line $folder] eq $expected}]
} -result {4 1}

# ------------------------------------------------------------------
# Proof: case list, readers and verdicts
# ------------------------------------------------------------------

test cases-good {case list of a bias case and a pair case} -body {
    set path [write_text cases_good.tcl "case one dev --id 1e-6 --l 1 --ic 1\ncase two dev --id 1e-6 --l 1 --w 2 --vsb -0.3 --pair 7\n"]
    lmap case [ilibs::prove::cases $path $fake_kit] {list [dict get $case name] [dict exists $case seed] [dict get $case request vsb]}
} -result {{one 0 0} {two 1 -0.3}}

foreach {name text outcome} {
    twice    "case one dev --id 1e-6 --l 1 --ic 1\ncase one dev --id 1e-6 --l 1 --ic 2\n" {*names one twice}
    option   "case one dev --id 1e-6 --l 1 --size 1\n"                   {*case one: size has no option '--size'*}
    repeated "case one dev --id 1e-6 --l 1 --l 2 --ic 1\n"              {*case one: option --l is given twice}
    odd      "case one dev --id 1e-6 --l\n"                              {*case one: option --l needs a value}
    device   "case one nodev --id 1e-6 --l 1 --ic 1\n"                   {*case one: kit fake has no device 'nodev'}
    corner   "case one dev --id 1e-6 --l 1 --ic 1 --corner ss --pair 3\n" {*a pair case must be at corner tt*}
    seed     "case one dev --id 1e-6 --l 1 --ic 1 --pair x\n"            {*pair seed 'x' is not a positive whole number}
    current  "case one dev --l 1 --ic 1\n"                               {*case one: size needs --id}
    name     "case One dev --id 1e-6 --l 1 --ic 1\n"                     {*case name 'One' is not lower-case*}
    empty    "# nothing\n"                                               {*holds no case}
    brace    "case one dev --id \{1e-6 --l 1\n"                          {*does not read*}
} {
    test cases-$name "case list: $name" -body {
        ilibs::prove::cases [write_text cases_$name.tcl $text] $fake_kit
    } -returnCodes error -match glob -result $outcome
}

test cases-missing {case list that does not exist} -body {
    ilibs::prove::cases [file join [temporaryDirectory] none.tcl] $fake_kit
} -returnCodes error -match glob -result {ilibs: case list *none.tcl is missing}

test listed-rows {pending rows of this kit only} -body {
    ilibs::prove::listed $fake_kit [write_text pending "# rows\nilibs:fake:one  a reason\nilibs:other:two  a reason\nilibs:fake:three\tanother\n"]
} -result {one three}

test listed-missing {no pending list} -body {
    ilibs::prove::listed $fake_kit [file join [temporaryDirectory] none]
} -returnCodes error -match glob -result {ilibs: pending list * is missing}

test fit-size {a pair at a fitted size is found, one beside it is not} -body {
    list [ilibs::prove::fit_size $fake_kit dev 1.5 1] [ilibs::prove::fit_size $fake_kit dev 1.5004 2.0] \
        [ilibs::prove::fit_size $fake_kit dev 1.501 1] [ilibs::prove::fit_size $fake_kit dev 1.5 1.5]
} -result {1 1 0 0}

# predicted, simulated, verdict
foreach {name figure predicted simulated verdict} {
    vgs-inside-high   vgs   0.6149  0.6     pass
    vgs-past-high     vgs   0.6151  0.6     miss
    vgs-inside-low    vgs   0.5851  0.6     pass
    vgs-past-low      vgs   0.5849  0.6     miss
    gmid-inside-high  gmid  10.99   10.0    pass
    gmid-past-high    gmid  11.01   10.0    miss
    gmid-past-low     gmid  8.99    10.0    miss
    sigma-inside      sigma 1.299   1.0     pass
    sigma-past        sigma 1.301   1.0     miss
    sigma-past-low    sigma 0.699   1.0     miss
    gmb-inside-high   gmb   0.2199  0.2     pass
    gmb-past-high     gmb   0.2201  0.2     miss
    gmb-inside-low    gmb   0.1801  0.2     pass
    gmb-past-low      gmb   0.1799  0.2     miss
} {
    test judge-$name "$figure $predicted against $simulated" -body {
        set case [dict create name one seed 1]
        set prediction [dict create vgs 0.6 gmid 10.0 gmb 0.2 sigma 1.0 $figure $predicted]
        set simulation [dict create vgs 0.6 gmid 10.0 gmb 0.2 sigma 1.0 $figure $simulated]
        set row [lsearch -inline -index 1 [ilibs::prove::judge $case $prediction $simulation] $figure]
        lindex $row 5
    } -result $verdict
}

test judge-no-sigma {pair case whose simulation has no sigma} -body {
    ilibs::prove::judge [dict create name one seed 1] {vgs 0.6 gmid 10 gmb 0.2 sigma 1} {vgs 0.6 gmid 10 gmb 0.2}
} -returnCodes error -result {ilibs: case one has no sigma to judge}

test judge-no-gmb {case whose simulation has no gmb/gm} -body {
    ilibs::prove::judge [dict create name one] {vgs 0.6 gmid 10 gmb 0.2} {vgs 0.6 gmid 10}
} -returnCodes error -result {ilibs: case one has no gmb to judge}

# Measured gate voltages of a bias deck, as ngspice prints them
proc bias_log {name low mid high {marker 1} {below 0.595} {above 0.605}} {
    set text "Circuit: * ilibs proof\nglow                =  $low\ngmid                =  $mid\nghigh               =  $high\n"
    append text "gbodylo             =  $below\ngbodyhi             =  $above\n"
    if {$marker} {
        append text "$ilibs::prove::marker\n"
    }
    file mkdir [file join [temporaryDirectory] $name]
    write_text [file join $name deck.log] $text
    return [file join [temporaryDirectory] $name]
}

test read-bias {gm/ID from the gate voltages at three currents} -body {
    set dir [bias_log bias_good 0.5990 0.6 0.6010]
    set result [ilibs::prove::read_bias $fake_kit dev $dir]
    list [dict get $result vgs] [near [dict get $result gmid] [expr {log(1.01 / 0.99) / 0.002}] 1e-9] \
        [near [dict get $result gmb] 0.25 1e-9]
} -result {0.6 ok ok}

test read-bias-pmos {PMOS voltages in the device's own sign} -body {
    set kit $fake_kit
    dict set kit devices dev polarity p
    set dir [bias_log bias_pmos -0.5990 -0.6 -0.6010 1 -0.595 -0.605]
    set result [ilibs::prove::read_bias $kit dev $dir]
    list [dict get $result vgs] [near [dict get $result gmid] [expr {log(1.01 / 0.99) / 0.002}] 1e-9] \
        [near [dict get $result gmb] 0.25 1e-9]
} -result {0.6 ok ok}

test read-bias-no-body {log without the raised body's measure} -body {
    set dir [file join [temporaryDirectory] bias_body]
    write_text bias_body/deck.log "glow = 0.599\ngmid = 0.6\nghigh = 0.601\ngbodylo = 0.595\n"
    ilibs::prove::read_bias $fake_kit dev $dir
} -returnCodes error -match glob -result {*measures no gbodyhi}

test read-bias-falling {gate voltage that falls with the current} -body {
    ilibs::prove::read_bias $fake_kit dev [bias_log bias_falling 0.601 0.6 0.599]
} -returnCodes error -match glob -result {*does not rise with the drain current*}

test read-bias-equal {the same gate voltage at both currents} -body {
    ilibs::prove::read_bias $fake_kit dev [bias_log bias_equal 0.6 0.6 0.6]
} -returnCodes error -match glob -result {*does not rise with the drain current*}

test read-bias-word {measure that is not a number} -body {
    ilibs::prove::read_bias $fake_kit dev [bias_log bias_word 0.599 abc 0.601]
} -returnCodes error -match glob -result {*gives 'abc' for gmid, not a number}

test read-bias-missing-node {log without one measure} -body {
    set dir [file join [temporaryDirectory] bias_node]
    write_text bias_node/deck.log "glow = 0.5\nghigh = 0.7\n"
    ilibs::prove::read_bias $fake_kit dev $dir
} -returnCodes error -match glob -result {*measures no gmid}

# The decks: the gate swept over the kit's range in the device's sign,
# and each measure at the drain current with the source's sign
proc deck_lines {polarity what} {
    set kit $::fake_kit
    dict set kit devices dev polarity $polarity
    dict set kit vgs_min -0.4
    dict set kit vgs_max 1.5
    dict set kit instance {X@name @d @g @s @b @model w=@wu l=@lu}
    dict set kit models_path /models.lib
    set case [dict create name one device dev seed 7 \
                  request [dict create id 1e-6 corner tt temp 25 vsb -0.3]]
    set text [ilibs::prove::${what}_deck $kit $case {w 2 l 1}]
    return [split $text \n]
}

test bias-deck-nmos {NMOS sweep, body and currents} -body {
    set lines [deck_lines n bias]
    list [lsearch -inline -glob $lines {dc Vg *}] [lsearch -inline -glob $lines {Vbody *}] \
        [lsearch -inline -glob $lines {Vdm *}] [lsearch -all -inline -glob $lines {meas *}] \
        [lsearch -inline -glob $lines {Xm *}]
} -result {{dc Vg -0.4 1.5 0.001} {Vbody b 0 0.3} {Vdm dm 0 0.6} {{meas dc glow when i(Vdm)=-9.900000e-07 cross=last} {meas dc gmid when i(Vdm)=-1.000000e-06 cross=last} {meas dc ghigh when i(Vdm)=-1.010000e-06 cross=last} {meas dc gbodylo when i(Vdlo)=-1.000000e-06 cross=last} {meas dc gbodyhi when i(Vdhi)=-1.000000e-06 cross=last}} {Xm dm g 0 b fake_dev w=2.0000u l=1.0000u}}

test bias-deck-body {the two body-stepped devices sit 20 mV below and above the case's VSB} -body {
    set lines [deck_lines n bias]
    list [lsearch -all -inline -glob $lines {Vbody[lh]* *}] [lsearch -all -inline -glob $lines {X[lh]? *}]
} -result {{{Vbodylo blo 0 0.32} {Vbodyhi bhi 0 0.28}} {{Xlo dlo g 0 blo fake_dev w=2.0000u l=1.0000u} {Xhi dhi g 0 bhi fake_dev w=2.0000u l=1.0000u}}}

test bias-deck-pmos {PMOS sweep, body and currents in the other sign} -body {
    set lines [deck_lines p bias]
    list [lsearch -inline -glob $lines {dc Vg *}] [lsearch -inline -glob $lines {Vbody *}] \
        [lsearch -inline -glob $lines {Vdm *}] [lsearch -inline -glob $lines {meas dc gmid *}]
} -result {{dc Vg 0.4 -1.5 -0.001} {Vbody b 0 -0.3} {Vdm dm 0 -0.6} {meas dc gmid when i(Vdm)=1.000000e-06 cross=last}}

test bias-deck-section {the bias deck takes the corner's section from the kit} -body {
    set kit $::fake_kit
    dict set kit vgs_min -0.4
    dict set kit vgs_max 1.5
    dict set kit instance {X@name @d @g @s @b @model}
    dict set kit models_path /models.lib
    dict set kit sections {tt mos_tt ss mos_ss}
    set case [dict create name one device dev request [dict create id 1e-6 corner ss temp 25 vsb 0]]
    lindex [split [ilibs::prove::bias_deck $kit $case {w 2 l 1}] \n] 1
} -result {.lib "/models.lib" mos_ss}

test pair-deck {60 pairs from the mismatch section with the case's seed} -body {
    set lines [deck_lines n pair]
    list [lindex $lines 1] [lsearch -inline -glob $lines {.option seed=*}] \
        [llength [lsearch -all -glob $lines {X* fake_dev *}]] [llength [lsearch -all -glob $lines {meas dc g*}]] \
        [lsearch -inline -glob $lines {meas dc gb59 *}]
} -result {{.lib "/models.lib" mm} {.option seed=7} 120 120 {meas dc gb59 when i(Vdb59)=-1.000000e-06 cross=last}}

test check-log-good {log with the end marker} -body {
    ilibs::prove::check_log [file join [bias_log log_good 0.599 0.6 0.601] deck.log]
} -result {}

test check-log-short {log without the end marker} -body {
    ilibs::prove::check_log [file join [bias_log log_short 0.599 0.6 0.601 0] deck.log]
} -returnCodes error -match glob -result {*did not reach the end of the deck*}

test check-log-convergence {log reporting a failed operating point} -body {
    ilibs::prove::check_log [write_text log_gmin.log "Warning: gmin stepping failed\n$ilibs::prove::marker\n"]
} -returnCodes error -match glob -result {*reported 'Warning: gmin stepping failed'*}

test check-log-missing {no log} -body {
    ilibs::prove::check_log [file join [temporaryDirectory] none.log]
} -returnCodes error -match glob -result {ilibs: log * is missing}

test check-log-measure {log reporting a measure that found no crossing} -body {
    ilibs::prove::check_log [write_text log_meas.log " meas dc gmid when i(vdm)=-1.000000e-06 failed!\n$ilibs::prove::marker\n"]
} -returnCodes error -match glob -result {*reported 'meas dc gmid when i(vdm)=-1.000000e-06 failed!'*}

test read-pairs {sigma of 60 offsets of +1 and -1 mV} -body {
    set text ""
    for {set pair 0} {$pair < 60} {incr pair} {
        set offset [expr {$pair % 2 ? 0.001 : -0.001}]
        append text "ga$pair = [expr {0.6 + $offset}]\ngb$pair = 0.6\n"
    }
    write_text pairs/deck.log $text
    near [dict get [ilibs::prove::read_pairs $fake_kit dev [file join [temporaryDirectory] pairs]] sigma] \
        [expr {0.001 * sqrt(60.0 / 59.0)}] 1e-12
} -result ok

test read-pairs-short {59 pairs measured} -body {
    set text ""
    for {set pair 0} {$pair < 59} {incr pair} {
        append text "ga$pair = 0.6\ngb$pair = 0.6\n"
    }
    write_text pairs_short/deck.log $text
    ilibs::prove::read_pairs $fake_kit dev [file join [temporaryDirectory] pairs_short]
} -returnCodes error -match glob -result {*measures no ga59}

# Verdicts: a good case, a missing case, a refused case and a failed deck
set verdict_cases [list [dict create name good] [dict create name off] [dict create name refused] \
                       [dict create name broken] [dict create name unrun seed 1]]
set verdict_predictions [dict create good {vgs 0.6 gmid 10 gmb 0.2 sigma 1} off {vgs 0.7 gmid 10 gmb 0.2 sigma 1} \
                             broken {vgs 0.6 gmid 10 gmb 0.2 sigma 1} unrun {vgs 0.6 gmid 10 gmb 0.2 sigma 1}]
set verdict_outcomes [dict create "good bias" {ok {vgs 0.6 gmid 10 gmb 0.2}} "off bias" {ok {vgs 0.6 gmid 10 gmb 0.2}} \
                          "broken bias" {error {ilibs: ngspice reported 'Error: x'}} \
                          "unrun bias" {ok {vgs 0.6 gmid 10 gmb 0.2}}]

proc verdicts {listed} {
    return [ilibs::prove::verdicts fake $::verdict_cases $::verdict_predictions \
                [dict create refused "no table"] $::verdict_outcomes $listed]
}

test verdicts-unlisted {misses, refusals, failed and missing decks, none listed} -body {
    lassign [verdicts {}] report misses unexpected
    list $misses $unexpected
} -result {{off refused broken unrun} {}}

test verdicts-listed {every miss listed, and the good case too} -body {
    lassign [verdicts {off refused broken unrun good}] report misses unexpected
    list $misses $unexpected [llength [lsearch -all -glob $report "  MISS (listed as ilibs:fake:*)"]]
} -result {{} good 4}

test verdicts-report {a failed deck and a missing pair deck are printed with their reason} -body {
    lassign [verdicts {}] report
    list [lsearch -inline -glob $report "broken *"] [lsearch -inline -glob $report "unrun *"]
} -match glob -result {{broken * bias deck: ngspice reported 'Error: x'} {unrun * pairs deck: no result}}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

proc cli {args} {
    set program [file join $ilibs::root bin ilibs]
    if {![catch {exec [info nameofexecutable] $program {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return [list error $output]
    }
    return [list [lindex $code 2] $output]
}

foreach {name words status pattern} {
    size-help       {size --help}                                             0 {usage: ilibs size KIT DEVICE*}
    prove-help      {prove --help}                                            0 {usage: ilibs prove KIT*}
    size-good       {size sky130 nfet_01v8 --id 1e-6 --l 1 --ic 1}            0 {sky130 nfet_01v8 at tt, 25 C*ss*80.0*}
    size-nokit      {size nokit nfet_01v8 --id 1e-6 --l 1 --ic 1}             1 {*unknown kit 'nokit'*}
    size-no-device  {size sky130}                                             1 {*size needs a kit and a device*}
    size-past       {size sky130 nfet_01v8 --id 1e-6 --l 1 --ic 31}           1 {*inversion coefficient 31 lies outside*}
    size-word       {size sky130 nfet_01v8 --id 1uA --l 1 --ic 1}             1 {*drain current '1uA' is not a number*}
    size-no-table   {size sky130 pfet_01v8 --id 1e-6 --l 1 --ic 1 --data none} 1 {*pfet_01v8 of kit sky130 has no table*}
    request-missing {size --request none.tcl}                                 1 {*request none.tcl is missing*}
    request-option  {size --request none.tcl --corner ss}                     1 {*takes only --vdd and --data, not '--corner'*}
    prove-no-kit    {prove}                                                   2 {*prove needs a kit*}
    prove-nokit     {prove nokit}                                             1 {*unknown kit 'nokit'*}
    prove-option    {prove sky130 --speed 1}                                  1 {*prove has no option '--speed'*}
} {
    test cli-$name "ilibs $words" -body {
        lassign [cli {*}$words] code output
        list $code [string match $pattern $output]
    } -result [list $status 1]
}

test cli-request {the NVTCTRL request prints one row per device} -body {
    set request [file join [file dirname $ilibs::root] blocks nvtctrl sizing.tcl]
    set channel [open $request r]
    set devices [llength [regexp -all -inline -line {^device } [read $channel]]]
    close $channel
    lassign [cli size --request $request] code output
    list $code [expr {[llength [split [string trim $output] \n]] - $devices}]
} -result {0 1}

set failed $::tcltest::numTests(Failed)
foreach path [glob -nocomplain -directory $scratch *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
