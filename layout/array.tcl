source layout/bitcell.tcl
set column_library 1
source layout/column.tcl
drc off

# The blocks come from their own GDS, which make layout builds first.
foreach block {row_decoder replica slice column} {
    gds read build/layout/$block.gds
}

load array
units internal
snap internal

# block origins: the decoder at 0, the replica's column beside it, then columns 0 to 15
set replica_x 26.2
set pitch 4.42
set first_column [expr {$replica_x + $pitch}]
proc column_x {c} { global first_column pitch; return [expr {$first_column + $c * $pitch}] }
set group_width [expr {4 * $pitch}]
set right_edge [column_x 16]

proc place {cell x} {
    box values [u $x] 0 [u $x] 0
    getcell $cell child 0 0
}

place row_decoder 0
place replica $replica_x
for {set c 0} {$c < 16} {incr c} {
    place [expr {$c % 4 == 0 ? "slice" : "column"}] [column_x $c]
}

# A label in the top cell needs metal of its own under it, so each port label gets a small patch
# over the block's metal where it lies.
proc port {name layer x y} {
    spot $layer $x $y 0.07 0.07
    pin $name $layer $x $y
}

# metal2 to metal3
proc via2 {x y} {
    spot m2 $x $y 0.19 0.16
    spot via2 $x $y 0.14 0.14
    spot m3 $x $y 0.165 0.165
}

# Column selects. Each column's SEL and SEL_B leave its mux leg on metal2 at x 1.41 and 3.01,
# between bit lines and VDDP lines that leave no room for a via2 pad there. So every line is
# carried down past the slice's rail strip and WDEN, where the slice's periphery has no metal2 on
# these tracks, and jogs to a pad at 0.98 or 3.44 on its select's metal3 strap.
set select_via {0.98 3.44}
set select_line [list $column_sel $column_sel_b]
set select_track {{-7.70 -9.20 -10.70 -12.20} {-8.45 -9.95 -11.45 -12.95}}
set select_name {SEL SEL_B}
set column_bottom [expr {-$mux_height}]
for {set c 0} {$c < 16} {incr c} {
    set s [expr {$c % 4}]
    foreach line $select_line via $select_via tracks $select_track {
        set x [expr {[column_x $c] + $line}]
        set y [lindex $tracks $s]
        set to [expr {[column_x $c] + $via}]
        if {$y < $column_bottom} {
            rect m2 [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] $column_bottom
        }
        wire m2 $x $y $to $y 0.14
        via2 $to $y
    }
}
foreach name $select_name via $select_via tracks $select_track {
    for {set s 0} {$s < 4} {incr s} {
        set y [lindex $tracks $s]
        set left [expr {[column_x $s] + $via}]
        set right [expr {[column_x [expr {12 + $s}]] + $via}]
        wire m3 $left $y $right $y 0.3
        pin $name$s metal3 [expr {$right - 0.6}] $y
    }
}

# WDEN and SAE join the four slices on metal3 over their own pins
set wden_x 8.84
set wden_y -6.975
set sae_x 7.74
set sae_y -25.825
for {set b 0} {$b < 4} {incr b} {
    set x [expr {[column_x [expr {4 * $b}]] + $wden_x}]
    via $x $wden_y
    via2 $x $wden_y
    via2 [expr {[column_x [expr {4 * $b}]] + $sae_x}] $sae_y
}
wire m3 [expr {[column_x 0] + $wden_x}] $wden_y [expr {[column_x 12] + $wden_x}] $wden_y 0.3
wire m3 [expr {[column_x 0] + $sae_x}] $sae_y [expr {[column_x 12] + $sae_x}] $sae_y 0.3
pin WDEN metal3 [expr {[column_x 12] + $wden_x - 0.6}] $wden_y
pin SAE metal3 [expr {[column_x 12] + $sae_x - 0.6}] $sae_y

# each bit group's own ports on its slice's pins
for {set b 0} {$b < 4} {incr b} {
    set x [column_x [expr {4 * $b}]]
    port DW$b metal1 [expr {$x + 10.04}] -11.75
    port OUT$b metal1 [expr {$x + 8.64}] -29.2
    port OUT_B$b metal1 [expr {$x + 8.44}] -29.9
}

# decoder inputs on its lower edge, the replica's trip below its column
set decoder_bottom -21.03
foreach {name x} {RA0 3.8 RA1 5.4 WLEN 7.0 RA3 9.4 RA2 11.0 HOLD 25.35} {
    port $name metal2 $x [expr {$decoder_bottom + 0.05}]
}
port RBL_TRIP metal2 [expr {$replica_x + 2.6}] -27.45

# precharge, supplies and rails at the right edge of the last column
set inside [expr {$right_edge - 0.05}]
port PRE_B metal1 $inside 27.57
port VDDP metal1 $inside -3.915
port VSS metal1 $inside 0.58
port VDDA metal1 $inside 1.38

gds write build/layout/array.gds
quit -noprompt
