# ------------------------------------------------------------------
# build.tcl  Magic batch build of the floorplans named on the line
# ------------------------------------------------------------------

# magic -dnull -noconsole -rcfile KIT.magicrc layout/build.tcl KIT FLOORPLAN ...
set root [file dirname [file dirname [file normalize [info script]]]]
set arguments [lrange $argv [lsearch -exact $argv [info script]]+1 end]
if {[llength $arguments] < 2} {
    puts stderr "build: usage: build.tcl KIT FLOORPLAN ..."
    exit 2
}
set kit [lindex $arguments 0]
set kit_dir [file join $root layout $kit]
if {![file isdirectory $kit_dir]} {
    puts stderr "build: no layout rules for kit '$kit' (no $kit_dir)"
    exit 2
}

drc off
snap internal
source [file join $root layout $kit rules.tcl]
foreach part [lsort [glob -directory [file join $root layout tiler] *.tcl]] {
    source $part
}
foreach leaf [lsort [glob -directory [file join $kit_dir leaf] *.tcl]] {
    source $leaf
}

set gds_dir [file join $root build gds]
set mag_dir [file join $root build mag]
file mkdir $gds_dir $mag_dir
cd $mag_dir
foreach floorplan [lrange $arguments 1 end] {
    if {[catch {source [file join $root $floorplan]} message]} {
        puts stderr "build: $floorplan: $message\n$::errorInfo"
        exit 1
    }
    tiler::finish $gds_dir
    puts "build: wrote [file join build gds [tiler::top].gds]"
}
exit 0
