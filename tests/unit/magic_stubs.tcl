# ------------------------------------------------------------------
# magic_stubs.tcl  Recording Magic commands for the layout tests
# ------------------------------------------------------------------

# Each stub records its call, so that the leaves and the tiler draw in
# plain tclsh. Source this after tcltest, because the stubs replace
# Tcl's own load.
set ::calls {}
proc stub {command} {
    proc $command {args} [format {lappend ::calls [list %s {*}$args]} [list $command]]
}
namespace eval ::magic {}
foreach command {box paint getcell identify load select erase property label port
                 ::magic::label ::magic::port} {
    stub $command
}

proc fresh {} {
    set ::calls {}
    tiler::begin test_top
}

proc painted {layer} {
    set count 0
    foreach call $::calls {
        if {[lindex $call 0] eq "paint" && [lindex $call 1] eq $layer} {
            incr count
        }
    }
    return $count
}

# boxes painted with a layer, in um
proc boxes {layer} {
    set box {}
    set result {}
    foreach call $::calls {
        switch -- [lindex $call 0] {
            box {
                set box [lmap value [lrange $call 1 end] {string map {um ""} $value}]
            }
            paint {
                if {[lindex $call 1] eq $layer} {
                    lappend result $box
                }
            }
        }
    }
    return $result
}
