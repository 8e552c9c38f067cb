# ------------------------------------------------------------------
# request.tcl  Sizing requests and the printed sizing tables
# ------------------------------------------------------------------

namespace eval ilibs::request {
    variable options {--id --l --ic --gmid --w --vsb --corner --temp}
}

# Options of one device, as given on the command line or in a request
proc ilibs::request::parse {words} {
    variable options
    if {[llength $words] % 2} {
        error "ilibs: option [lindex $words end] needs a value"
    }
    set request [dict create]
    foreach {key value} $words {
        if {$key ni $options} {
            error "ilibs: size has no option '$key' (options: [join $options {, }])"
        }
        set name [string range $key 2 end]
        if {[dict exists $request $name]} {
            error "ilibs: option $key is given twice"
        }
        dict set request $name $value
    }
    foreach key {id l} {
        if {![dict exists $request $key]} {
            error "ilibs: size needs --$key"
        }
    }
    return $request
}

# Evaluates a list file in a safe interpreter that knows only the given
# commands, each a name and the procedure it calls
proc ilibs::request::evaluate {path what commands} {
    if {![file readable $path]} {
        error "ilibs: $what $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set reader [interp create -safe]
    foreach {name target} $commands {
        interp alias $reader $name {} $target
    }
    set status [catch {$reader eval $text} message]
    interp delete $reader
    if {$status} {
        error "ilibs: $what $path does not read: [regsub {^ilibs: } $message {}]"
    }
}

# A block's request file: kit NAME, an optional vdd V, then device NAME
# DEVICE --option value ...
proc ilibs::request::read {path} {
    set ::ilibs::request::loaded [dict create kit "" devices {}]
    evaluate $path request {kit ilibs::request::set_kit vdd ilibs::request::set_vdd device ilibs::request::add_device}
    set loaded $::ilibs::request::loaded
    if {[dict get $loaded kit] eq ""} {
        error "ilibs: request $path names no kit"
    }
    if {[llength [dict get $loaded devices]] == 0} {
        error "ilibs: request $path holds no device"
    }
    return $loaded
}

proc ilibs::request::set_kit {name} {
    if {[dict get $::ilibs::request::loaded kit] ne ""} {
        error "the kit is named twice"
    }
    dict set ::ilibs::request::loaded kit $name
    return
}

proc ilibs::request::set_vdd {args} {
    if {[llength $args] != 1} {
        error "usage: vdd VOLTS"
    }
    if {[dict exists $::ilibs::request::loaded vdd]} {
        error "the supply is given twice"
    }
    dict set ::ilibs::request::loaded vdd [supply [lindex $args 0]]
    return
}

proc ilibs::request::add_device {args} {
    if {[llength $args] < 2} {
        error "usage: device NAME DEVICE --option value ..."
    }
    set words [lassign $args name device]
    foreach entry [dict get $::ilibs::request::loaded devices] {
        if {[lindex $entry 0] eq $name} {
            error "device $name is named twice"
        }
    }
    if {[catch {parse $words} request]} {
        error "device $name: [regsub {^ilibs: } $request {}]"
    }
    dict lappend ::ilibs::request::loaded devices [list $name $device $request]
    return
}

# ------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------

proc ilibs::request::supply {value} {
    return [ilibs::solve::positive $value "supply voltage"]
}

# Empty when the answer's gate drive fits under the supply, else the reason
proc ilibs::request::headroom {kit device result vdd} {
    set vgs [dict get $result vgs]
    if {abs($vgs) <= $vdd} {
        return ""
    }
    set name [expr {[dict get $kit devices $device polarity] eq "p" ? "VSG" : "VGS"}]
    return [format "%s %.1f mV lies above the %s V supply" $name [expr {$vgs * 1e3}] $vdd]
}

# ------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------

proc ilibs::request::figures {result} {
    return [format "%8.3f %7.3f %8.4f %9.1f %8.2f %7.3f %9.3f" [dict get $result w] [dict get $result l] \
                [dict get $result ic] [expr {[dict get $result vgs] * 1e3}] [dict get $result gmid] \
                [dict get $result gmb] [expr {[dict get $result sigma] * 1e3}]]
}

set ilibs::request::heading [format "%8s %7s %8s %9s %8s %7s %9s" "W um" "L um" IC "VGS mV" "gm/ID" "gmb/gm" "Vos mV"]

# One device: the asked point, then every stored corner and temperature
proc ilibs::request::single {kit sizing request} {
    variable heading
    set vsb [expr {[dict exists $request vsb] ? [dict get $request vsb] : 0}]
    set lines [list [format "%s %s at %s, %s C, ID %.4g uA, VSB %s V (VGS and VSB in the device's own sign)" \
                         [dict get $kit name] [dict get $sizing device] [dict get $sizing corner] \
                         [dict get $sizing temp] [expr {[dict get $request id] * 1e6}] $vsb]]
    lappend lines "" $heading [figures [dict get $sizing main]] ""
    lappend lines "The same W and L at every stored corner and temperature:"
    lappend lines [format "%-6s %6s %s" corner "T C" $heading]
    foreach entry [dict get $sizing spread] {
        lassign $entry corner temp result
        if {[dict exists $result error]} {
            lappend lines [format "%-6s %6s %s" $corner $temp [dict get $result error]]
        } else {
            lappend lines [format "%-6s %6s %s" $corner $temp [figures $result]]
        }
    }
    return $lines
}

# A block: one row per device at the request's point, with the span of
# VGS over every stored corner and temperature. Returns the lines and one
# message for each row whose gate drive lies above the supply.
proc ilibs::request::block {kit entries vdd {folder ""}} {
    variable heading
    set lines [list [format "%-12s %-14s %8s %s %15s" name device "ID uA" $heading "VGS span mV"]]
    set failures {}
    foreach entry $entries {
        lassign $entry name device request
        if {[catch {ilibs::solve::size $kit $device $request $folder} sizing]} {
            error "ilibs: device $name: [regsub {^ilibs: } $sizing {}]"
        }
        set gates {}
        set refused 0
        foreach spread [dict get $sizing spread] {
            set result [lindex $spread 2]
            if {[dict exists $result error]} {
                incr refused
            } else {
                lappend gates [dict get $result vgs]
            }
        }
        set span none
        if {[llength $gates]} {
            set span [format "%.0f to %.0f" [expr {1e3 * [tcl::mathfunc::min {*}$gates]}] \
                          [expr {1e3 * [tcl::mathfunc::max {*}$gates]}]]
        }
        if {$refused} {
            append span " ($refused refused)"
        }
        lappend lines [format "%-12s %-14s %8.3f %s %15s" $name $device [expr {[dict get $request id] * 1e6}] \
                           [figures [dict get $sizing main]] $span]
        set reason [headroom $kit $device [dict get $sizing main] $vdd]
        if {$reason ne ""} {
            lappend failures "ilibs: device $name: $reason"
        }
    }
    return [list $lines $failures]
}
