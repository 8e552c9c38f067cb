# ------------------------------------------------------------------
# build.tcl  Magic batch build of the floorplans named on the line
# ------------------------------------------------------------------

# magic -dnull -noconsole -rcfile KIT.magicrc layout/build.tcl [--out DIR] KIT FLOORPLAN ...
set root [file dirname [file dirname [file normalize [info script]]]]
set arguments [lrange $argv [lsearch -exact $argv [info script]]+1 end]
set out build
if {[lindex $arguments 0] eq "--out"} {
    set out [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
}
if {[llength $arguments] < 2} {
    puts stderr "build: usage: build.tcl \[--out DIR\] KIT FLOORPLAN ..."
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

set gds_dir [file join $root $out gds]
set mag_dir [file join $root $out mag]
set log_dir [file join $root $out layout]
file mkdir $gds_dir $mag_dir $log_dir
set cells [open [file join $log_dir cells.txt] w]
cd $mag_dir

# A floorplan must draw the cell that it is named after, so that its old
# GDS can be removed before it is sourced and a failed or crashed build
# never leaves a previous GDS in place.
foreach floorplan [lrange $arguments 1 end] {
    set cell [file rootname [file tail $floorplan]]
    set gds [file join $gds_dir $cell.gds]
    file delete $gds
    set ::tiler::top_name {}
    if {[catch {
        source [file join $root $floorplan]
        if {[tiler::top] ne $cell} {
            error "the floorplan draws cell '[tiler::top]' instead of '$cell'"
        }
        tiler::finish $gds_dir
        if {![file isfile $gds] || [file size $gds] == 0} {
            error "no GDS written to $gds"
        }
        lassign [tiler::cell_box $cell] x1 y1 x2 y2
        set width  [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
    } message]} {
        file delete $gds
        flush stdout
        puts stderr $::errorInfo
        puts stderr "build: $floorplan: $message"
        exit 1
    }
    puts $cells [format "layout: %-12s %7.2f x %6.2f um %7.0f um^2  %s" \
                     $cell $width $height [expr {$width * $height}] [file join $out gds $cell.gds]]
    flush $cells
    puts "build: wrote [file join $out gds $cell.gds]"
}
close $cells
exit 0
