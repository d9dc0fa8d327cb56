source [file join [file dirname [info script]] bitcell.tcl]

# metal2 tracks below the cells, and the height of the mux leg region
set column_dl 0.34
set column_dlb 4.08
set column_vddp {1.8 2.62}
set column_sel 1.41
set column_sel_b 3.01
set column_vss 2.21
set mux_height 4.3

# the precharge's n-well must keep 1.27 um from the cells' n-well on VDDA
set well_gap 1.27

# y of each row's lower edge from the column's origin at the bottom of the lower tap row
proc row_base {r} {
    global cell_height tap_height
    return [expr {$tap_height * (1 + $r / 8) + $cell_height * $r}]
}

# Mux leg below the lower tap row, y from -mux_height to 0: nfets on SEL next to the taps, pfets
# on SEL_B in their own VDDP well beneath, with the VDDP rail along the lower edge.
proc mux_leg {x0} {
    global cell_width cell_bl cell_blb column_dl column_dlb column_vddp column_sel column_sel_b
    global column_vss mux_height

    foreach {dl bl} [list $column_dl $cell_bl $column_dlb $cell_blb] {
        set x [expr {$x0 + $dl}]
        set pitch [expr {$bl - $dl}]
        mos n $x -1.6 1.5 0.15 1 $pitch
        mos p $x -3.22 1.0 0.15 1 $pitch
        foreach y {-0.85 -2.72} {
            mcon $x $y
            via $x $y
            mcon [expr {$x0 + $bl}] $y
            via [expr {$x0 + $bl}] $y
        }
    }

    # SEL and SEL_B gates
    set left [expr {$x0 + ($column_dl + $cell_bl) / 2.0 - 0.075}]
    set right [expr {$x0 + ($column_dlb + $cell_blb) / 2.0 + 0.075}]
    rect poly $left -1.88 $right -1.73
    rect poly $left -3.5 $right -3.35
    polycontact [expr {$x0 + $column_sel}] -1.805
    mcon [expr {$x0 + $column_sel}] -1.805
    via [expr {$x0 + $column_sel}] -1.805
    polycontact [expr {$x0 + $column_sel_b}] -3.425
    mcon [expr {$x0 + $column_sel_b}] -3.425
    via [expr {$x0 + $column_sel_b}] -3.425

    # VDDP well, its tap and rail
    rect nwell $x0 [expr {-$mux_height}] [expr {$x0 + $cell_width}] -1.95
    rect nsd [expr {$x0 + 0.7}] -4.12 [expr {$x0 + 3.72}] -3.71
    rect li [expr {$x0 + 0.7}] -4.0 [expr {$x0 + 3.72}] -3.83
    foreach x {0.9 1.41 2.21 3.01 3.52} {
        spot nsc [expr {$x0 + $x}] -3.915 0.085 0.085
        spot mcon [expr {$x0 + $x}] -3.915 0.085 0.085
    }
    rect m1 $x0 -4.045 [expr {$x0 + $cell_width}] -3.785
    foreach x $column_vddp {
        spot via1 [expr {$x0 + $x}] -3.915 0.13 0.13
        spot m2 [expr {$x0 + $x}] -3.915 0.16 0.13
    }

    # metal2 tracks to the lower edge
    foreach x [concat $column_dl $column_dlb $column_vddp] {
        rect m2 [expr {$x0 + $x - 0.07}] [expr {-$mux_height}] [expr {$x0 + $x + 0.07}] -0.69
    }
    foreach x [list $column_sel $column_sel_b] {
        rect m2 [expr {$x0 + $x - 0.07}] [expr {-$mux_height}] [expr {$x0 + $x + 0.07}] -0.14
    }
    rect m2 [expr {$x0 + $column_vss - 0.07}] [expr {-$mux_height}] [expr {$x0 + $column_vss + 0.07}] 0
    foreach x [list $cell_bl $cell_blb] {
        rect m2 [expr {$x0 + $x - 0.07}] -2.72 [expr {$x0 + $x + 0.07}] 0
    }
}

# Precharge pair and equaliser from y0, the upper tap row's top edge, in a VDDP well that
# spans the pitch. Returns the y of the column's upper edge.
proc precharge {x0 y0} {
    global cell_width cell_bl cell_blb cell_vdda column_vddp well_gap precharge_pre_b
    set well [expr {$y0 + $well_gap}]
    set pair [expr {$well + 0.23}]
    set bar [expr {$pair + 0.915}]
    set equal [expr {$bar + 0.25}]
    set tap [expr {$equal + 0.91}]
    set top [expr {$tap + 0.385}]

    # pair from each bit line to VDDP at the middle, equaliser across
    set x [expr {$x0 + $cell_bl}]
    set pitch [expr {($cell_blb - $cell_bl) / 2.0}]
    mos p $x $pair 0.84 0.15 2 $pitch
    mos p $x $equal 0.42 0.15 1 [expr {2 * $pitch}]
    foreach bit [list $cell_bl $cell_blb] {
        set x [expr {$x0 + $bit}]
        foreach y [list [expr {$pair + 0.42}] [expr {$equal + 0.21}]] {
            mcon $x $y
            via $x $y
        }
        rect m2 [expr {$x - 0.07}] $y0 [expr {$x + 0.07}] [expr {$equal + 0.21}]
    }
    set y [expr {$pair + 0.42}]
    mcon [expr {$x0 + $cell_vdda}] $y
    wire m1 [expr {$x0 + [lindex $column_vddp 0]}] $y [expr {$x0 + [lindex $column_vddp 1]}] $y 0.29
    foreach x $column_vddp {
        via [expr {$x0 + $x}] $y
    }

    # PRE_B gates joined by a bar between the rows, contacted at the left
    rect poly [expr {$x0 + 0.105}] $bar [expr {$x0 + $cell_width - 0.105}] [expr {$bar + 0.15}]
    set g [expr {$x0 + $cell_vdda}]
    rect poly [expr {$g - 0.075}] [expr {$bar + 0.1}] [expr {$g + 0.075}] [expr {$equal - 0.13}]
    set ym [expr {$bar + 0.075}]
    set precharge_pre_b $ym
    spot poly [expr {$x0 + 0.25}] $ym 0.135 0.165
    spot li [expr {$x0 + 0.25}] $ym 0.165 0.085
    spot pc [expr {$x0 + 0.25}] $ym 0.085 0.085
    spot mcon [expr {$x0 + 0.25}] $ym 0.085 0.085
    rect m1 $x0 [expr {$ym - 0.07}] [expr {$x0 + $cell_width}] [expr {$ym + 0.07}]
    spot m1 [expr {$x0 + 0.25}] $ym 0.145 0.115

    # VDDP well tap and rail
    rect nsd [expr {$x0 + 0.7}] [expr {$tap - 0.205}] [expr {$x0 + 3.72}] [expr {$tap + 0.205}]
    rect li [expr {$x0 + 0.7}] [expr {$tap - 0.085}] [expr {$x0 + 3.72}] [expr {$tap + 0.085}]
    foreach x {0.9 1.41 2.21 3.01 3.52} {
        spot nsc [expr {$x0 + $x}] $tap 0.085 0.085
        spot mcon [expr {$x0 + $x}] $tap 0.085 0.085
    }
    rect m1 $x0 [expr {$tap - 0.13}] [expr {$x0 + $cell_width}] [expr {$tap + 0.13}]
    foreach x $column_vddp {
        spot via1 [expr {$x0 + $x}] $tap 0.13 0.13
        spot m2 [expr {$x0 + $x}] $tap 0.16 0.13
        rect m2 [expr {$x0 + $x - 0.07}] $y0 [expr {$x0 + $x + 0.07}] [expr {$tap + 0.13}]
    }
    rect nwell $x0 $well [expr {$x0 + $cell_width}] $top
    return [expr {$top + $well_gap}]
}

# One column: mux leg, tap row, rows 0 to 7, tap row, rows 8 to 15, tap row, precharge. The
# upper group starts mirrored so that BL and BLB each see one tap row with an unshared contact.
# Returns the y of the upper edge.
proc column {x0} {
    global cell_width tap_height column_vddp
    mux_leg $x0
    tap_row $x0 0 1
    set y [cell_rows $x0 $tap_height 8 0]
    tap_row $x0 $y
    set y [cell_rows $x0 [expr {$y + $tap_height}] 8 1]
    tap_row $x0 $y
    set y [expr {$y + $tap_height}]

    # VDDP from the precharge down to the mux leg
    foreach x $column_vddp {
        rect m2 [expr {$x0 + $x - 0.07}] -0.69 [expr {$x0 + $x + 0.07}] $y
    }
    return [precharge $x0 $y]
}

# pins of the column drawn at x0
proc column_pins {x0 top} {
    global cell_width cell_bl cell_blb cell_wl_y column_dl column_dlb column_sel column_sel_b
    global mux_height tap_height
    for {set r 0} {$r < 16} {incr r} {
        pin WL$r metal1 [expr {$x0 + 0.05}] [expr {[row_base $r] + $cell_wl_y}]
    }
    pin BL metal2 [expr {$x0 + $cell_bl}] 5.0
    pin BLB metal2 [expr {$x0 + $cell_blb}] 5.0
    pin VSS metal1 [expr {$x0 + 0.05}] [expr {$tap_height / 2.0 - 0.4}]
    pin VDDA metal1 [expr {$x0 + 0.05}] [expr {$tap_height / 2.0 + 0.4}]
    pin VDDP metal1 [expr {$x0 + 0.05}] -3.915
}

if {![info exists column_library]} {
    drc off
    load column
    units internal
    snap internal
    set top [column 0]
    column_pins 0 $top
    set low [expr {-$mux_height}]
    pin DL metal2 $column_dl [expr {$low + 0.05}]
    pin DLB metal2 $column_dlb [expr {$low + 0.05}]
    pin SEL metal2 $column_sel [expr {$low + 0.05}]
    pin SEL_B metal2 $column_sel_b [expr {$low + 0.05}]
    pin PRE_B metal1 0.05 $precharge_pre_b
    block_size column
    gds write build/layout/column.gds
    quit -noprompt
}
