drc off
load tile
units internal
snap internal
source [file join [file dirname [info script]] bitcell.tcl]

# Four columns of two groups of rows, taps below, between and above. The upper group starts
# mirrored, as in the column, so that BL and BLB each have one unshared contact on a tap row.
set columns 4
set groups {4 2}
set first 0
set y 0
set row 0
for {set c 0} {$c < $columns} {incr c} {
    tap_row [expr {$c * $cell_width}] 0
}
set y $tap_height
foreach count $groups {
    for {set c 0} {$c < $columns} {incr c} {
        cell_rows [expr {$c * $cell_width}] $y $count $first
    }
    set first 1
    for {set r 0} {$r < $count} {incr r} {
        pin WL$row metal1 0.05 [expr {$y + $r * $cell_height + $cell_wl_y}]
        incr row
    }
    set y [expr {$y + $count * $cell_height}]
    for {set c 0} {$c < $columns} {incr c} {
        tap_row [expr {$c * $cell_width}] $y
    }
    set y [expr {$y + $tap_height}]
}

# bit lines at the top, rails in the upper tap row
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $cell_width}]
    pin BL$c metal2 [expr {$x + $cell_bl}] [expr {$y - 0.05}]
    pin BLB$c metal2 [expr {$x + $cell_blb}] [expr {$y - 0.05}]
}
pin VSS metal1 0.05 [expr {$y - $tap_height / 2.0 - 0.4}]
pin VDDA metal1 0.05 [expr {$y - $tap_height / 2.0 + 0.4}]

# inner nodes of the cell in column 1, row 1 (mirrored), for the capacitance figures
set base [expr {$tap_height + $cell_height}]
cell_frame $cell_width $base 1
pin Q li [cx 1.2] [cy 0.455]
pin QB li [cx [expr {$cell_width - 1.2}]] [cy [expr {$cell_height - 0.455}]]

select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc listall count total]
puts "tile DRC errors: $errors"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    foreach b [lrange $boxes 0 2] { puts "    [lmap v $b {expr {$v / 200.0}}]" }
}

# pitch from the drawn tile, whose edges are those of its tap rows and columns
lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
set pitch [expr {($x2 - $x1) / $columns}]
set height [expr {($y2 - $y1 - [llength [concat 0 $groups]] * $tap_height) / $row}]
puts [format "cell pitch: %.3f um by %.3f um, %.3f um2" $pitch $height [expr {$pitch * $height}]]
if {$errors != 0} {
    puts stderr "tile: Magic's DRC finds $errors errors"
    exit 1
}

file mkdir build/layout/tile
cd build/layout/tile
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o tile.spice
cd ../../..
gds write build/layout/tile.gds
quit -noprompt
