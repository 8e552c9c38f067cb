# ------------------------------------------------------------------
# ilibs_hand.test  Stored figures against a second method
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
namespace eval ilibs {
    variable root [file join $::root ilibs]
}
source [file join $root ilibs lib ekv.tcl]
source [file join $root ilibs lib table.tcl]
source [file join $root ilibs lib kit.tcl]
source [file join $root ilibs lib spice.tcl]
source [file join $root ilibs lib runner.tcl]

namespace eval hand {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
    variable eps0      8.8541878128e-12
    variable committed [file join $::root ilibs data sky130]
    variable subset    [file join $::root build ilibs subset]
    variable raw       [file join $::root build ilibs subset_work]
    variable files     [dict create]
    # the hand figures are for the W = 4 um device
    variable width     4
    variable widths    [dict get [ilibs::kit::read_file [file join $::root ilibs kits sky130.tcl]] \
                            devices nfet_01v8 widths]
}

# ------------------------------------------------------------------
# Tables and reporting
# ------------------------------------------------------------------

proc hand::ut {temp_c} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp_c + 273.15) / $charge}]
}

proc hand::row {path corner temp length} {
    variable width
    lassign [ilibs::table::read $path] names rows
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row temp_c] == $temp
            && [dict get $row l_um] == $length && [dict get $row w_um] == $width} {
            return $row
        }
    }
    error "hand: $path has no row for $corner, $temp C, L = $length um, W = $width um"
}

# Prints one comparison and returns an empty string, or the reason it fails
proc hand::compare {what stored second tolerance} {
    set ratio [expr {$stored / $second}]
    puts [format "  %-40s stored %9.4g  second %9.4g  ratio %6.3f" $what $stored $second $ratio]
    if {abs($ratio - 1.0) > $tolerance} {
        return [format "%s: stored %.4g against %.4g, ratio %.3f, outside %.0f %%" \
                    $what $stored $second $ratio [expr {100.0 * $tolerance}]]
    }
    return ""
}

# ------------------------------------------------------------------
# Raw sweeps of the CI subset
# ------------------------------------------------------------------

# VGS and drain current magnitude of each raw row, W = 4 um of the one
# length of the subset
proc hand::raw_sweep {corner temp} {
    variable raw
    variable width
    variable widths
    set column [expr {[lsearch -real -exact $widths $width] + 1}]
    set path [file join $raw sweep_nfet_01v8_$corner sweep_t${temp}_b0.0.dat]
    if {![file exists $path]} {
        error "hand: raw sweep $path is missing; the CI subset\
               (ilibs characterise sky130 --devices nfet_01v8 --corners tt,ss --temps -40,80\
               --lengths 1 --out build/ilibs/subset --work build/ilibs/subset_work) must run first"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set points {}
    foreach line [lrange $lines 1 end] {
        set vgs [lindex $line 0]
        set current [lindex $line $column]
        lappend points [list $vgs [expr {abs($current)}]]
    }
    if {[llength $points] < 10} {
        error "hand: raw sweep $path holds [llength $points] rows"
    }
    return $points
}

# Raw point whose current lies nearest to the target on a log scale
proc hand::nearest {points target} {
    set best {}
    set distance Inf
    foreach point $points {
        set current [lindex $point 1]
        if {$current <= 0} {
            continue
        }
        set gap [expr {abs(log($current / $target))}]
        if {$gap < $distance} {
            set distance $gap
            set best $point
        }
    }
    return $best
}

# ------------------------------------------------------------------
# PDK model files
# ------------------------------------------------------------------

proc hand::model_path {name} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "hand: PDK_ROOT is not set, so the SKY130 model files cannot be read"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined $name]
    if {![file exists $path]} {
        error "hand: model file $path is missing"
    }
    return $path
}

proc hand::model_text {name} {
    variable files
    if {![dict exists $files $name]} {
        set channel [open [model_path $name] r]
        dict set files $name [read $channel]
        close $channel
    }
    return [dict get $files $name]
}

# SPICE expression in Tcl. AGAUSS draws become the name draw, and a name
# without a value raises an error rather than reading as zero.
proc hand::evaluate {expression values} {
    set body [string map {\{ ( \} )} [string tolower $expression]]
    regsub -all {agauss\([^)]*\)} $body draw body
    set pattern {\m([a-z_]\w*)\M(?!\s*\()}
    foreach {- name} [regexp -all -inline $pattern $body] {
        if {![dict exists $values $name]} {
            error "hand: no value for '$name' in '$expression'"
        }
    }
    array set value $values
    regsub -all $pattern $body {$value(\1)} body
    return [expr $body]
}

proc hand::number {text values} {
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    return [evaluate $text $values]
}

# .param values of one section of sky130.lib.spice
proc hand::section {name} {
    set text [model_text sky130.lib.spice]
    if {![regexp -indices "\n\\.lib\\s+$name\\s*\n" $text found]} {
        error "hand: sky130.lib.spice has no section $name"
    }
    set body [string range $text [lindex $found 1] [string first "\n.endl" $text [lindex $found 1]]]
    set values [dict create]
    foreach {- key value} [regexp -all -inline -line {^\.param\s+(\w+)\s*=\s*(\S+)} $body] {
        dict set values [string tolower $key] [expr {double($value)}]
    }
    return $values
}

# Critical-dimension shifts at tt. The Monte Carlo terms are evaluated with
# a unit draw, so the section's own switch has to zero them.
proc hand::tt_shifts {} {
    set values [dict merge [section tt] {draw 1.0}]
    set text [model_text continuous/parameters_fet_tt.spice]
    set shifts [dict create]
    foreach name {sw_activecd sw_polycd} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(.*)\$" $text -> expression]} {
            error "hand: parameters_fet_tt.spice does not set $name"
        }
        dict set shifts $name [evaluate $expression $values]
    }
    return $shifts
}

# Matching constants (one device, V um) of models_global.spice
proc hand::matching {} {
    set text [model_text continuous/models_global.spice]
    set constants [dict create]
    foreach {- name value} [regexp -all -inline -line {^\+\s*(sw_mm_vth0_\w+)\s*=\s*([-+.0-9eE]+)} $text] {
        dict set constants [string tolower $name] [expr {double($value)}]
    }
    return $constants
}

# Logical lines of one subcircuit, comments dropped and continuations joined
proc hand::subckt {name} {
    set text [model_text continuous/models_fet.spice]
    if {![regexp -indices "\n\\.subckt\\s+$name\\s" $text found]} {
        error "hand: models_fet.spice has no subcircuit $name"
    }
    set end [string first "\n.ends" $text [lindex $found 1]]
    set block [string range $text [lindex $found 0] $end]
    regsub -all -line {^\*.*\n} $block {} block
    regsub -all {\n\+} $block { } block
    return [split $block \n]
}

proc hand::parameters {text} {
    set parameters [dict create]
    foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|[^\s\{]+)} $text] {
        dict set parameters [string tolower $key] $value
    }
    return $parameters
}

# Each card of a subcircuit as a list of name and parameters
proc hand::cards {lines} {
    set cards {}
    foreach line $lines {
        if {[regexp -nocase {^\.model\s+(\S+)\s+\w+(.*)$} $line -> name rest]} {
            lappend cards [list $name [parameters $rest]]
        }
    }
    return $cards
}

# ngspice counts both bin edges in and keeps the last card that holds the
# size, so L = 1 um lands in the 0.5 to 1 um bin and not the 1 to 2 um one.
proc hand::bin {cards length_um width_um} {
    set length [expr {$length_um * 1e-6}]
    set width [expr {$width_um * 1e-6}]
    set chosen {}
    foreach card $cards {
        set parameters [lindex $card 1]
        foreach key {lmin lmax wmin wmax} {
            set $key [expr {double([dict get $parameters $key])}]
        }
        if {$length >= $lmin * (1 - 1e-9) && $length <= $lmax * (1 + 1e-9)
            && $width >= $wmin * (1 - 1e-9) && $width <= $wmax * (1 + 1e-9)} {
            set chosen $card
        }
    }
    if {$chosen eq ""} {
        error "hand: no bin holds W = $width_um um, L = $length_um um"
    }
    return $chosen
}

# Parameter with its length, width and area terms, as BSIM4 bins it
proc hand::binned {parameters key leff weff values} {
    set unit [expr {[dict exists $parameters binunit] && [dict get $parameters binunit] == 1 ? 1e6 : 1.0}]
    set length [expr {$leff * $unit}]
    set width [expr {$weff * $unit}]
    set total [number [dict get $parameters $key] $values]
    foreach prefix {l w p} scale [list [expr {1.0 / $length}] [expr {1.0 / $width}] [expr {1.0 / ($length * $width)}]] {
        if {[dict exists $parameters $prefix$key]} {
            set total [expr {$total + [number [dict get $parameters $prefix$key] $values] * $scale}]
        }
    }
    return $total
}

# ------------------------------------------------------------------
# Second methods
# ------------------------------------------------------------------

# Long-channel specific current per square, 2 n mu Cox UT^2, in nA
proc hand::ispec_sq {device model length width n temp_c} {
    variable eps0
    set shifts [tt_shifts]
    lassign [bin [cards [subckt sky130_fd_pr__$device]] $length $width] name parameters
    if {![string match $model.* $name]} {
        error "hand: sky130_fd_pr__$device selects card $name, not a $model bin"
    }
    set lint [number [dict get $parameters lint] $shifts]
    set wint [number [dict get $parameters wint] $shifts]
    set leff [expr {$length * 1e-6 - 2.0 * $lint}]
    set weff [expr {$width * 1e-6 - 2.0 * $wint}]

    # u0 and ute carry length, width and area terms (in metres for binunit 2).
    # The bare u0 of a card is not the bin's mobility.
    set u0 [binned $parameters u0 $leff $weff $shifts]
    set ute [binned $parameters ute $leff $weff $shifts]
    set tnom [expr {[number [dict get $parameters tnom] {}] + 273.15}]
    set mobility [expr {$u0 * pow(($temp_c + 273.15) / $tnom, $ute)}]

    set epsrox [expr {[dict exists $parameters epsrox] ? [number [dict get $parameters epsrox] {}] : 3.9}]
    set cox [expr {$epsrox * $eps0 / [number [dict get $parameters toxe] {}]}]
    set geometry [expr {($weff / $leff) / ($width / double($length))}]
    set ut [ut $temp_c]
    set ispec [expr {2.0 * $n * $mobility * $cox * $ut * $ut * $geometry * 1e9}]
    puts [format "  %s card %s: u0 %.5g m2/Vs, ute %.3f, tnom %.2f C, mu %.5g m2/Vs, Cox %.5g F/m2, Weff/Leff over W/L %.4f" \
              $device $name $u0 $ute [expr {$tnom - 273.15}] $mobility $cox $geometry]
    return $ispec
}

# One-device VT sigma (V) of the subcircuit's delvto at one size, the
# difference between a unit mismatch draw and none
proc hand::vt_sigma {device length width} {
    set lines [subckt sky130_fd_pr__$device]
    set own [dict create]
    set delvto {}
    foreach line $lines {
        if {[regexp -nocase {^\.param\s} $line]} {
            set own [dict merge $own [parameters $line]]
        } elseif {[regexp -nocase {^m\S*\s} $line]} {
            set delvto [dict get [parameters $line] delvto]
        }
    }
    if {$delvto eq ""} {
        error "hand: sky130_fd_pr__$device has no delvto"
    }

    # process and corner offsets are constant, so they cancel
    set values [dict merge [section tt_mm] [matching] \
                    [dict create l [expr {double($length)}] w [expr {double($width)}] mult 1.0 nf 1.0]]
    foreach name [regexp -all -inline {\msw_vth0_\w+} [string tolower [join $lines]]] {
        dict set values $name 0.0
    }

    set shifts {}
    foreach draw {0.0 1.0} {
        dict set values draw $draw
        if {[dict exists $own swx_vth]} {
            dict set values swx_vth [evaluate [dict get $own swx_vth] $values]
        }
        lappend shifts [evaluate $delvto $values]
    }
    return [expr {[lindex $shifts 1] - [lindex $shifts 0]}]
}

# Pair A_VT (mV um) the card gives at one size
proc hand::avt_expected {device length width} {
    return [expr {1000.0 * sqrt(2.0) * [vt_sigma $device $length $width] * sqrt($length * $width)}]
}

# ------------------------------------------------------------------
# Slope factor from the subthreshold swing
# ------------------------------------------------------------------

# Raw points nearest 100 pA and 1 nA on a log scale. For nfet_01v8 at
# W/L = 4 these lie over a hundred times above the leakage floor (about
# 0.6 pA) and below IC = 0.01 (about 30 nA at -40 C). Both bounds are
# checked against the sweep and the table.
set swing_low  100e-12
set swing_high 1e-9

puts "Slope factor from the swing, nfet_01v8 tt, L = 1 um"
foreach temp {-40 80} {
    foreach source {subset committed} {
        test swing-tt-[string map {- m} $temp]-$source "n from two raw points at tt, $temp C, against the $source table" -body {
            set points [hand::raw_sweep tt $temp]
            set reference [hand::row [file join [set hand::$source] nfet_01v8.tsv] tt $temp 1]
            lassign [hand::nearest $points $swing_low] v1 i1
            lassign [hand::nearest $points $swing_high] v2 i2
            set floor [lindex $points 0 1]
            set ceiling [expr {0.01 * [dict get $reference ispec_sq_na] * 1e-9 * 4.0}]
            if {$i1 < 100.0 * $floor || $i2 > $ceiling} {
                error [format "hand: points %.3g A and %.3g A leave the window %.3g A to %.3g A" \
                           $i1 $i2 [expr {100.0 * $floor}] $ceiling]
            }
            set swing [expr {($v2 - $v1) / log10($i2 / $i1)}]
            set n [expr {$swing / ([hand::ut $temp] * log(10.0))}]
            puts [format "  %s, %d C: %.3f V at %.4g A, %.3f V at %.4g A, S = %.2f mV/decade" \
                      $source $temp $v1 $i1 $v2 $i2 [expr {1000.0 * $swing}]]
            hand::compare "n, $source table, tt $temp C" [dict get $reference n] $n 0.10
        } -result {}
    }
}

# ------------------------------------------------------------------
# Specific current from mobility and oxide
# ------------------------------------------------------------------

# W = 4 um, L = 1 um selects nshort_model.21, nlowvt_model.21 and
# plowvt_model.20 of the tt models. The stored n is used, which the swing
# tests hold against the raw sweeps.
#
# All three miss by 1.8 to 3.3 times and stand in signoff/pending under the
# key given here. A listed case passes while it misses and fails once it
# meets the tolerance, so that its row is taken off the list.
set listed [dict create \
    nfet_01v8     ilibs:sky130:ispec_hand \
    nfet_01v8_lvt ilibs:sky130:ispec_hand \
    pfet_01v8_lvt ilibs:sky130:ispec_hand]

puts "Specific current per square, tt 25 C, W = 4 um, L = 1 um"
foreach {device model} {
    nfet_01v8     nshort_model
    nfet_01v8_lvt nlowvt_model
    pfet_01v8_lvt plowvt_model
} {
    test ispec-$device "Ispec per square of $device against 2 n mu Cox UT^2" -body {
        set reference [hand::row [file join $hand::committed $device.tsv] tt 25 1]
        set ispec [hand::ispec_sq $device $model 1 4 [dict get $reference n] 25]
        set miss [hand::compare "ispec_sq_na, $device" [dict get $reference ispec_sq_na] $ispec 0.10]
        if {![dict exists $listed $device]} {
            return $miss
        }
        if {$miss eq ""} {
            return "listed miss [dict get $listed $device] now meets its tolerance"
        }
        puts "  MISS (listed as [dict get $listed $device]) $miss"
        return ""
    } -result {}
}

# ------------------------------------------------------------------
# Specific current from the square law
# ------------------------------------------------------------------

namespace eval hand {
    variable square_folder [file join $::root build ilibs square_law]
    variable square_length 4
    variable square_stop   1.8
    variable square_step   0.002
    variable square_outcome {}
    # fit window above the stored VT0 (V)
    variable square_low    0.2
    variable square_high   0.5
    variable square_fewest 10
}

proc hand::square_count {} {
    variable square_stop
    variable square_step
    return [expr {int(round($square_stop / $square_step)) + 1}]
}

# Each device diode-connected in its own sign, source and body at 0, so a
# PMOS is swept to negative gate and drain voltages
proc hand::square_deck {} {
    variable width
    variable square_length
    variable square_stop
    variable square_step

    # source and drain end 0.285 um past the gate, as the unit leaves draw them
    set area [expr {$width * 0.285}]
    set perimeter [expr {2.0 * ($width + 0.285)}]
    set junctions "ad=$area as=$area pd=$perimeter ps=$perimeter"

    set lines [list "* ilibs hand test, square law of diode-connected devices" \
                   ".lib \"[model_path sky130.lib.spice]\" tt" ".temp 25"]
    set sweeps {}
    foreach {device sign} {nfet_01v8 1 pfet_01v8 -1} {
        lappend lines "V$device $device 0 0" \
            "X$device $device $device 0 0 sky130_fd_pr__$device w=$width l=$square_length $junctions"
        lappend sweeps "destroy all" \
            "dc V$device 0 [expr {$sign * $square_stop}] [expr {$sign * $square_step}]" \
            "wrdata square_$device.dat i(V$device)"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        {*}$sweeps "echo \"$ilibs::spice::done\"" ".endc" ".end"
    return [join $lines \n]\n
}

# One output of the deck as {VGS ID} pairs, both positive in the device's
# own sign, read by the tool's own reader
proc hand::square_curve {path sign} {
    lassign [ilibs::spice::read_output $path 1 [square_count] $sign] vgs vectors
    return [lmap v $vgs i [lindex $vectors 0] {list $v $i}]
}

proc hand::square_read {dir} {
    return [dict create nfet_01v8 [square_curve [file join $dir square_nfet_01v8.dat] 1] \
                pfet_01v8 [square_curve [file join $dir square_pfet_01v8.dat] -1]]
}

# The deck runs once, through the tool's runner and log check, for both
# devices, and its failure fails each of them
proc hand::square_points {device} {
    variable square_folder
    variable square_outcome
    if {$square_outcome eq ""} {
        set status [catch {
            set kit [ilibs::kit::load sky130]
            set deck [dict create name "square law" dir $square_folder text [square_deck] \
                          reader hand::square_read]
            dict get [ilibs::runner::run [list $deck] 1 [ilibs::kit::simulator $kit]] "square law"
        } result]
        set square_outcome [list $status $result]
    }
    lassign $square_outcome status result
    if {$status} {
        error $result
    }
    return [dict get $result $device]
}

# Least-squares line of sqrt(ID) against VGS from low to high (V). Returns
# its slope (sqrt(A)/V) and the VGS at which it meets zero.
proc hand::square_slope {points low high} {
    variable square_fewest
    set top [tcl::mathfunc::max {*}[lmap point $points {lindex $point 0}]]
    if {$high > $top + 1e-9} {
        error [format "hand: the sweep ends at %.3f V, below the top of the fit at %.3f V" $top $high]
    }
    set count 0
    set sum_v 0.0
    set sum_y 0.0
    set sum_vv 0.0
    set sum_vy 0.0
    foreach point $points {
        lassign $point vgs current
        if {$vgs < $low - 1e-9 || $vgs > $high + 1e-9} {
            continue
        }
        set root [expr {sqrt($current)}]
        incr count
        set sum_v [expr {$sum_v + $vgs}]
        set sum_y [expr {$sum_y + $root}]
        set sum_vv [expr {$sum_vv + $vgs * $vgs}]
        set sum_vy [expr {$sum_vy + $vgs * $root}]
    }
    if {$count < $square_fewest} {
        error [format "hand: %d points from %.3f V to %.3f V, fewer than %d" $count $low $high $square_fewest]
    }
    set slope [expr {($count * $sum_vy - $sum_v * $sum_y) / ($count * $sum_vv - $sum_v * $sum_v)}]
    if {!($slope > 0)} {
        error [format "hand: sqrt(ID) does not rise from %.3f V to %.3f V" $low $high]
    }
    return [list $slope [expr {($sum_v - $sum_y / $slope) / $count}]]
}

# Ispec_sq (nA) and beta_sq (A/V^2) from the slope, n and W/L
proc hand::square_figures {slope n ratio temp_c} {
    set ut [ut $temp_c]
    set beta [expr {2.0 * $n * $slope * $slope / $ratio}]
    return [list [expr {2.0 * $n * $beta * $ut * $ut * 1e9}] $beta]
}

# Ispec_sq (nA) from the window set by VT0 and the offsets (V) above it
proc hand::square_ispec {points vt0 n ratio temp_c low high} {
    lassign [square_slope $points [expr {$vt0 + $low}] [expr {$vt0 + $high}]] slope
    return [lindex [square_figures $slope $n $ratio $temp_c] 0]
}

# Synthetic curves of the sweep's gate voltages. The square law is zero
# below VT0, and the EKV curve is the reduction's own relation.
proc hand::square_law_curve {n ispec_sq vt0 ratio temp_c} {
    variable square_step
    set scale [expr {$ispec_sq * 1e-9 * $ratio / (4.0 * $n * $n * [ut $temp_c] ** 2)}]
    set points {}
    for {set k 0} {$k < [square_count]} {incr k} {
        set vgs [expr {$k * $square_step}]
        lappend points [list $vgs [expr {$vgs > $vt0 ? $scale * ($vgs - $vt0) ** 2 : 0.0}]]
    }
    return $points
}

proc hand::ekv_curve {n ispec_sq vt0 ratio temp_c} {
    variable square_step
    set ut [ut $temp_c]
    set points {}
    for {set k 0} {$k < [square_count]} {incr k} {
        set vgs [expr {$k * $square_step}]
        set ic [ilibs::ekv::ic_of_overdrive [expr {($vgs - $vt0) / ($n * $ut)}]]
        lappend points [list $vgs [expr {$ic * $ispec_sq * 1e-9 * $ratio}]]
    }
    return $points
}

# Own reduction on synthetic curves and files
close [file tempfile hand::scratch]
file delete $hand::scratch
file mkdir $hand::scratch

proc hand::write_scratch {name text} {
    variable scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

foreach n {1.2 1.6} {
    test square-synthetic-$n "Ispec_sq, beta_sq and VT0 of a square-law curve with n = $n" -body {
        set ut [hand::ut 25]
        set points [hand::square_law_curve $n 1141.6 0.60127 2.5 25]
        lassign [hand::square_slope $points 0.80127 1.10127] slope threshold
        lassign [hand::square_figures $slope $n 2.5 25] ispec beta
        set expected [expr {1141.6e-9 / (2.0 * $n * $ut * $ut)}]
        list [expr {abs($ispec / 1141.6 - 1.0) < 1e-3}] [expr {abs($beta / $expected - 1.0) < 1e-3}] \
            [expr {abs($threshold - 0.60127) < 1e-4}]
    } -result {1 1 1}
}

test square-ekv-below "the ideal EKV curve reads 75 to 90 % of its Ispec_sq through the fit" -body {
    set points [hand::ekv_curve 1.4526 1141.6 0.60127 1.0 25]
    set ispec [hand::square_ispec $points 0.60127 1.4526 1.0 25 $hand::square_low $hand::square_high]
    expr {$ispec > 0.75 * 1141.6 && $ispec < 0.90 * 1141.6}
} -result 1

# Stored figures 1.39 and 1.41 times the curve's, and 0.61 and 0.59 times
foreach {scale expected} {1.39 1 1.41 0 0.61 1 0.59 0} {
    test square-limit-$scale "stored Ispec_sq $scale times the square-law figure" -body {
        set points [hand::square_law_curve 1.4526 1000.0 0.6 1.0 25]
        set ispec [hand::square_ispec $points 0.6 1.4526 1.0 25 $hand::square_low $hand::square_high]
        expr {[hand::compare "limit case $scale" [expr {$scale * 1000.0}] $ispec 0.40] eq ""}
    } -result $expected
}

test square-fewest "a window of 10 points is read" -body {
    set points [hand::square_law_curve 1.4526 1000.0 0.6 1.0 25]
    llength [hand::square_slope $points 0.8 0.818]
} -result 2

test square-too-few "a window of 9 points fails" -body {
    set points [hand::square_law_curve 1.4526 1000.0 0.6 1.0 25]
    hand::square_slope $points 0.8 0.816
} -returnCodes error -result {hand: 9 points from 0.800 V to 0.816 V, fewer than 10}

# the end of the sweep is its greatest VGS, whatever the order of the rows
foreach order {rising falling} {
    test square-past-sweep-$order "a window past the end of a $order sweep fails" -body {
        set points [hand::square_law_curve 1.4526 1000.0 1.4 1.0 25]
        if {$order eq "falling"} {
            set points [lreverse $points]
        }
        hand::square_slope $points 1.6 1.9
    } -returnCodes error -result {hand: the sweep ends at 1.800 V, below the top of the fit at 1.900 V}
}

test square-flat "a current that does not rise fails" -body {
    set points [lmap point [hand::square_law_curve 1.4526 1000.0 0.6 1.0 25] {list [lindex $point 0] 1e-6}]
    hand::square_slope $points 0.8 1.1
} -returnCodes error -result {hand: sqrt(ID) does not rise from 0.800 V to 1.100 V}

test square-read "a wrdata file in the PMOS sign reads in the device's own sign" -setup {
    set saved $hand::square_stop
    set hand::square_stop 0.004
} -body {
    hand::square_curve [hand::write_scratch pmos.dat " v-sweep i(Vp)\n 0.0 1e-15\n-2.0e-03 2.5e-12\n-4.0e-03 3.0e-12\n"] -1
} -cleanup {
    set hand::square_stop $saved
} -result {{-0.0 1e-15} {0.002 2.5e-12} {0.004 3e-12}}

test square-missing "a missing output file fails" -body {
    hand::square_curve [file join $hand::scratch gone.dat] 1
} -returnCodes error -match glob -result {ilibs: output *gone.dat is missing}

test square-garbled "a row that is not a number fails" -setup {
    set saved $hand::square_stop
    set hand::square_stop 0.004
} -body {
    hand::square_curve [hand::write_scratch garbled.dat " v-sweep i(Vn)\n 0.0 1e-15\n 2.0e-03 nan\n 4.0e-03 3.0e-12\n"] 1
} -cleanup {
    set hand::square_stop $saved
} -returnCodes error -match glob -result {ilibs: line 3 of *garbled.dat holds 'nan', not a number}

test square-short "a file with rows missing fails" -body {
    hand::square_curve [hand::write_scratch short.dat " v-sweep i(Vn)\n 0.0 1e-15\n 2.0e-03 2e-12\n"] 1
} -returnCodes error -match glob -result {ilibs: output *short.dat has 2 rows, not 901}

file delete -force $hand::scratch

# Against the stored tables. W/L = 1 and the stored n is used. On an ideal
# EKV curve the fit reads about 0.8 of Ispec_sq, because IC = q^2 + q
# still bends over the window (q of 2.7 to 6.7 for nfet_01v8), so the
# limit is 40 %, which leaves room for that and still catches a factor of 2.
set listed [dict create nfet_01v8 ilibs:sky130:ispec_square pfet_01v8 ilibs:sky130:ispec_square]

puts "Specific current per square from the square law, tt 25 C, W = L = 4 um"
foreach device {nfet_01v8 pfet_01v8} {
    test square-$device "Ispec per square of $device against the slope of sqrt(ID)" -body {
        set path [file join $hand::committed $device.tsv]
        if {![file exists $path]} {
            error "hand: table $path is missing, so the square-law Ispec_sq of $device has nothing to meet"
        }
        set reference [hand::row $path tt 25 $hand::square_length]
        set n [dict get $reference n]
        set vt0 [expr {[dict get $reference vt0_mv] / 1000.0}]
        set stored [dict get $reference ispec_sq_na]
        set ratio [expr {double($hand::width) / $hand::square_length}]
        set points [hand::square_points $device]

        set low [expr {$vt0 + $hand::square_low}]
        set high [expr {$vt0 + $hand::square_high}]
        lassign [hand::square_slope $points $low $high] slope threshold
        lassign [hand::square_figures $slope $n $ratio 25] ispec beta
        puts [format "  %s: n %.4f, VT0 %.2f mV, fit %.3f to %.3f V, slope %.5g sqrt(A)/V, line at zero %.3f V, beta_sq %.4g uA/V^2" \
                  $device $n [expr {1000.0 * $vt0}] $low $high $slope $threshold [expr {1e6 * $beta}]]

        set moved {}
        foreach shift {-0.1 0.1} {
            set other [hand::square_ispec $points $vt0 $n $ratio 25 \
                           [expr {$hand::square_low + $shift}] [expr {$hand::square_high + $shift}]]
            lappend moved [format "%+.1f V: %.1f nA (%+.1f %%)" $shift $other [expr {100.0 * ($other / $ispec - 1.0)}]]
        }
        set ideal [hand::square_ispec [hand::ekv_curve $n $stored $vt0 $ratio 25] $vt0 $n $ratio 25 \
                       $hand::square_low $hand::square_high]
        puts "  $device: window moved by [join $moved {, by }]"
        puts [format "  %s: the stored row's ideal EKV curve through the same fit gives %.1f nA" $device $ideal]

        set miss [hand::compare "ispec_sq_na square law, $device" $stored $ispec 0.40]
        if {![dict exists $listed $device]} {
            return $miss
        }
        if {$miss eq ""} {
            return "listed miss [dict get $listed $device] now meets its tolerance"
        }
        puts "  MISS (listed as [dict get $listed $device]) $miss"
        return ""
    } -result {}
}

# ------------------------------------------------------------------
# A_VT against the matching constants
# ------------------------------------------------------------------

# lvt mismatch term sits outside the size factors
foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
    test avt-flat-$device "the card's A_VT of $device is the same at every size" -body {
        set small [hand::avt_expected $device 0.5 0.42]
        set large [hand::avt_expected $device 4 64]
        expr {abs($small / $large - 1.0) < 1e-9}
    } -result 1
}

# Geometric mean over a length's mismatch widths of stored A_VT (tt, 25 C
# row) over the card's, which the command prefix gives for a width
proc hand::avt_mean {path device length expected_command} {
    lassign [ilibs::table::read $path] names rows
    set reference [row $path tt 25 $length]
    set sum 0.0
    set count 0
    foreach name $names {
        if {[regexp {^avt_w(.+)_mv_um$} $name -> width]} {
            set stored [dict get $reference $name]
            set expected [{*}$expected_command $width]
            puts [format "  %s L = %s W = %s: stored %.3f  card %.3f  ratio %.3f" \
                      $device $length $width $stored $expected [expr {$stored / $expected}]]
            set sum [expr {$sum + log($stored / $expected)}]
            incr count
        }
    }
    if {$count == 0} {
        error "hand: $path has no A_VT column"
    }
    return [compare "avt geometric mean, $device L = $length" [expr {exp($sum / $count)}] 1.0 0.15]
}

puts "A_VT of a pair, stored against the card, tt_mm 25 C"
foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
    foreach length {0.5 1 2 4} {
        test avt-$device-$length "A_VT of $device at L = $length um, geometric mean over the widths" -body {
            hand::avt_mean [file join $hand::committed $device.tsv] $device $length \
                [list hand::avt_expected $device $length]
        } -result {}
    }
}

# small nfet_01v8 mismatch exceeds Pelgrom scaling
test avt-nfet-small "nfet_01v8 A_VT at 0.42 x 0.5 um over 64 x 4 um, stored and card" -body {
    set small [dict get [hand::row [file join $hand::committed nfet_01v8.tsv] tt 25 0.5] avt_w0.42_mv_um]
    set large [dict get [hand::row [file join $hand::committed nfet_01v8.tsv] tt 25 4] avt_w64_mv_um]
    set stored [expr {$small / $large}]
    set card [expr {[hand::avt_expected nfet_01v8 0.5 0.42] / [hand::avt_expected nfet_01v8 4 64]}]
    puts [format "  nfet_01v8 A_VT small over large: stored %.3f  card %.3f" $stored $card]
    list [expr {$stored > 1.3}] [expr {$card > 1.3}]
} -result {1 1}

# SG13G2: the mismatch cards give one VT sigma per device, delvto_mm over
# sqrt(W L) in um, so the pair's A_VT is sqrt(2) delvto_mm at every size
proc hand::sg13g2_avt {device} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    if {![file readable $path]} {
        error "hand: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set kind [string map {sg13_lv_ ""} $device]
    if {![regexp -line "^\\.param\\s+sg13g2_lv_${kind}_delvto_mm\\s*=\\s*(\\S+)" $text -> sigma]
        || ![string is double -strict $sigma]} {
        error "hand: $path holds no delvto_mm for $device"
    }
    return [expr {sqrt(2.0) * $sigma * 1000.0}]
}

puts "A_VT of a pair, stored against the card, SG13G2 mos_tt_mismatch 25 C"
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    foreach length {0.5 1 2 4} {
        test avt-$device-$length "A_VT of $device at L = $length um, geometric mean over the widths" -body {
            set card [hand::sg13g2_avt $device]
            hand::avt_mean [file join $::root ilibs data sg13g2 $device.tsv] $device $length \
                [list apply {{card width} {return $card}} $card]
        } -result {}
    }
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
