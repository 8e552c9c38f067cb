# ------------------------------------------------------------------
# kit.tcl  Kit descriptions and their paths under PDK_ROOT
# ------------------------------------------------------------------

namespace eval ilibs::kit {
    variable required {name pdk models corners mismatch mismatch_corner vdd vgs_min vgs_max temps instance devices}
    variable device_keys {polarity model lengths widths mismatch_widths floor}
    # optional: sections (corner to model section, where the names differ)
    # and env (variables that the kit's init file reads)
}

proc ilibs::kit::known {} {
    set names {}
    foreach path [glob -nocomplain -directory [file join $::ilibs::root kits] *.tcl] {
        lappend names [file rootname [file tail $path]]
    }
    return [lsort $names]
}

# The kit's description, with its model and init files resolved
proc ilibs::kit::load {name} {
    variable required
    variable device_keys
    if {![regexp {^[a-z0-9_]+$} $name] || $name ni [known]} {
        error "ilibs: unknown kit '$name' (known: [join [known] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "ilibs: PDK_ROOT is not set"
    }
    set kit [read_file [file join $::ilibs::root kits $name.tcl]]
    foreach key $required {
        if {![dict exists $kit $key]} {
            error "ilibs: kit $name has no '$key'"
        }
    }
    dict for {device facts} [dict get $kit devices] {
        foreach key $device_keys {
            if {![dict exists $facts $key]} {
                error "ilibs: device $device of kit $name has no '$key'"
            }
        }
        set floor [dict get $facts floor]
        if {![string is double -strict $floor] || !($floor > 0)} {
            error "ilibs: device $device of kit $name has current floor '$floor', not a positive number"
        }
        if {[dict get $facts polarity] ni {n p}} {
            error "ilibs: device $device of kit $name has polarity '[dict get $facts polarity]', not n or p"
        }
    }
    if {[dict exists $kit sections]} {
        foreach corner [concat [dict get $kit corners] [list [dict get $kit mismatch_corner]]] {
            if {![dict exists $kit sections $corner]} {
                error "ilibs: kit $name names no model section for corner '$corner'"
            }
        }
    }
    if {[dict exists $kit env] && [catch {dict size [dict get $kit env]}]} {
        error "ilibs: the env of kit $name is not a list of names and values"
    }
    set base [file join $::env(PDK_ROOT) [dict get $kit pdk]]
    if {![file isdirectory $base]} {
        error "ilibs: kit $name is not installed: $base is missing"
    }
    foreach key {models spiceinit} {
        if {![dict exists $kit $key]} {
            continue
        }
        set path [file join $base [dict get $kit $key]]
        if {![file readable $path]} {
            error "ilibs: the $key file of kit $name is missing: $path"
        }
        dict set kit ${key}_path $path
    }
    return $kit
}

# The model section that holds a corner
proc ilibs::kit::section {kit corner} {
    if {[dict exists $kit sections]} {
        return [dict get $kit sections $corner]
    }
    return $corner
}

# What the runner needs besides the deck: the init file and the environment
proc ilibs::kit::simulator {kit} {
    set setup [dict create]
    if {[dict exists $kit spiceinit_path]} {
        dict set setup spiceinit [dict get $kit spiceinit_path]
    }
    if {[dict exists $kit env]} {
        dict set setup env [dict get $kit env]
    }
    return $setup
}

# Sources a kit file in a scope of its own and returns its dict
proc ilibs::kit::read_file {path} {
    set kit [dict create]
    if {[catch {source $path} message]} {
        error "ilibs: kit file $path does not read: $message"
    }
    return $kit
}
