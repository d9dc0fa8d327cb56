# microns to internal units of 5 nm
proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc spot {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# li to metal1
proc mcon {x y} {
    spot li $x $y 0.085 0.085
    spot m1 $x $y 0.145 0.145
    spot mcon $x $y 0.085 0.085
}

# metal1 to metal2
proc via {x y} {
    spot m1 $x $y 0.16 0.16
    spot m2 $x $y 0.16 0.16
    spot via1 $x $y 0.13 0.13
}

# poly contact with a vertical li pad
proc polycontact {x y} {
    spot poly $x $y 0.135 0.165
    spot li $x $y 0.085 0.165
    spot pc $x $y 0.085 0.085
}

proc ptap {x y} {
    spot psd $x $y 0.205 0.205
    spot li $x $y 0.085 0.165
    spot psc $x $y 0.085 0.085
}

proc ntap {x y} {
    spot nsd $x $y 0.205 0.205
    spot li $x $y 0.085 0.165
    spot nsc $x $y 0.085 0.085
}

# straight wire of width w
proc wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Transistor row, n vertical gates between contacted regions. Regions sit at x0 + i * pitch,
# and a negative pitch draws the row leftwards for the mirrored half.
proc mos {kind x0 yb w l n pitch} {
    if {$kind eq "n"} {
        set diff ndiff
        set cont ndc
    } else {
        set diff pdiff
        set cont pdc
    }
    set xe [expr {$x0 + $n * $pitch}]
    set yt [expr {$yb + $w}]
    rect $diff [expr {min($x0, $xe) - 0.145}] $yb [expr {max($x0, $xe) + 0.145}] $yt
    for {set i 0} {$i < $n} {incr i} {
        set g [expr {$x0 + ($i + 0.5) * $pitch}]
        rect poly [expr {$g - $l / 2.0}] [expr {$yb - 0.13}] [expr {$g + $l / 2.0}] [expr {$yt + 0.13}]
    }
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        rect li [expr {$x - 0.085}] [expr {$yb - 0.02}] [expr {$x + 0.085}] [expr {$yt + 0.02}]
        rect $cont [expr {$x - 0.085}] [expr {$yb + 0.06}] [expr {$x + 0.085}] [expr {$yt - 0.06}]
    }
}

proc pin {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# Cell pitch. Every figure below is in an unmirrored cell with its origin at the lower left corner.
set cell_width 4.42
set cell_height 1.2
set tap_height 1.96

# metal2 columns and the word line's metal1 strap
set cell_vss_left 0.3
set cell_bl 0.82
set cell_vdda 2.21
set cell_blb 3.6
set cell_vss_right 4.12
set cell_wl_y 0.6
set cell_wl_width 0.14

# Contact points of the access gates, left (BL side) and right. With the word-line contact left
# out, a via1 on the metal1 landing at either point reaches a vertical metal2 line at its x.
set cell_gate_left {1.41 0.96}
set cell_gate_right {3.01 0.24}

# Placement of the cell being drawn. Its right half is the left half turned about the cell's
# centre, so Q and QB, BL and BLB, and the two ends of the word line are images of each other.
proc cell_frame {x0 y0 mirror} {
    global frame_x frame_y frame_mirror frame_turn
    set frame_x $x0
    set frame_y $y0
    set frame_mirror $mirror
    set frame_turn 0
}
proc cx {x} {
    global frame_x frame_turn cell_width
    if {$frame_turn} { set x [expr {$cell_width - $x}] }
    return [expr {$frame_x + $x}]
}
proc cy {y} {
    global frame_y frame_turn frame_mirror cell_height
    if {$frame_turn} { set y [expr {$cell_height - $y}] }
    if {$frame_mirror} { set y [expr {$cell_height - $y}] }
    return [expr {$frame_y + $y}]
}
proc crect {layer x1 y1 x2 y2} { rect $layer [cx $x1] [cy $y1] [cx $x2] [cy $y2] }
proc cspot {layer x y hx hy} { spot $layer [cx $x] [cy $y] $hx $hy }
proc cmcon {x y} { mcon [cx $x] [cy $y] }
proc cvia {x y} { via [cx $x] [cy $y] }
proc cstack {x y} {
    cmcon $x $y
    cvia $x $y
}

# Draws one cell at (x0, y0); mirror 1 turns it upside down, so that mirrored rows share the
# contacts on their common edge. Options for the replica column:
#   wordline 0   the access gates keep their poly contacts and a metal1 landing, but the strap passes over them unconnected
#   bitlines 0   no contact from BL or BLB to the access devices
#   hold 0       the BL side's inverter takes VDDA at its input, so Q holds 0
proc bitcell {x0 y0 mirror args} {
    global frame_turn cell_width cell_height cell_wl_y cell_wl_width
    global cell_vss_left cell_bl cell_vdda cell_blb cell_vss_right
    array set option {wordline 1 bitlines 1 hold 1}
    array set option $args
    cell_frame $x0 $y0 $mirror

    foreach frame_turn {0 1} {
        # pull-down and access diffusion, 1.0 um under the pull-down and 0.64 um under the access gate
        crect ndiff 0.135 -0.145 1.135 0.6
        crect ndiff 0.495 0.6 1.135 1.345

        # The drain's outer strip reaches 0.10 past the row's centre, and a neighbour's turned strip as
        # far the other way, so that their n-implants overlap 0.45 in height. Stopped at the centre,
        # they met corner to corner in a 0.25 neck (nsdm.2) in upright rows. Only the inner node's
        # junction grows, by 0.036 um2 on Q and QB alike, and no gate moves.
        crect ndiff 0.135 0.6 0.495 0.7

        # pull-up diffusion
        crect pdiff 1.655 -0.145 2.075 0.6

        # inverter gate across both diffusions, contacted beyond the far pull-up
        crect poly 0.005 0.165 2.47 0.315
        crect poly 2.305 0.105 2.635 0.375
        cspot pc 2.47 0.24 0.085 0.085

        # access gate with its contact to the right of the diffusion
        crect poly 0.365 0.885 1.41 1.035
        crect poly 1.245 0.825 1.575 1.095

        # VSS, VDDA and the inner node's contacts
        cspot ndc $cell_vss_left 0 0.085 0.085
        cspot pdc 1.865 0 0.085 0.085
        cspot ndc 0.815 0.455 0.085 0.085
        cspot pdc 1.865 0.455 0.085 0.085
        crect li 0.215 -0.165 0.385 0.165
        crect li 1.78 -0.165 1.95 0.165
        cstack $cell_vss_left 0
        cmcon 1.865 0
        crect m1 1.72 -0.16 2.37 0.16
        cvia $cell_vdda 0

        # inner node to the far inverter's gate
        crect li 0.65 0.37 2.035 0.54
        crect li 1.785 0.875 2.115 1.045
        if {$option(hold) || $frame_turn == 0} {
            crect li 1.865 0.54 2.035 0.875
        }

        if {$option(bitlines)} {
            cspot ndc $cell_bl $cell_height 0.085 0.085
            crect li [expr {$cell_bl - 0.085}] 1.035 [expr {$cell_bl + 0.085}] 1.365
            cstack $cell_bl $cell_height
        }

        # access gate's contact, tied to the strap or left on a landing for a via1
        cspot pc 1.41 0.96 0.085 0.085
        crect li 1.245 0.875 1.575 1.045
        cmcon 1.41 0.96
        if {$option(wordline)} {
            crect m1 1.295 $cell_wl_y 1.525 1.075
        } else {
            crect m1 1.25 0.81 1.57 1.12
        }
    }

    # Q held at 0: the BL side's gate goes to the VDDA strap on the lower edge
    set frame_turn 0
    if {!$option(hold)} {
        cmcon 2.47 0.24
        crect m1 2.325 0 2.615 0.385
    }

    # word-line strap, n-well and the metal2 columns
    crect m1 0 [expr {$cell_wl_y - $cell_wl_width / 2.0}] $cell_width [expr {$cell_wl_y + $cell_wl_width / 2.0}]
    crect nwell 1.475 0 2.945 $cell_height
    foreach x [list $cell_vss_left $cell_bl $cell_vdda $cell_blb $cell_vss_right] {
        crect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $cell_height
    }
}

# Tap row of one column pitch between two cells whose edges face it: substrate taps under the n
# diffusions on VSS, a well tap in the cells' n-well on VDDA, and both rails in metal1 across the
# pitch so that they continue into the next column. With split 1, the row below the cells hands
# VSS down on the middle metal2 track, whose upper half still carries VDDA to the cells.
proc tap_row {x0 y0 {split 0}} {
    global cell_width tap_height cell_vss_left cell_bl cell_vdda cell_blb cell_vss_right
    cell_frame $x0 $y0 0
    set middle [expr {$tap_height / 2.0}]
    set low [expr {$middle - 0.205}]
    set high [expr {$middle + 0.205}]
    set vss [expr {$middle - 0.4}]
    set vdda [expr {$middle + 0.4}]

    # substrate taps, continuous across the column boundary
    crect psd 0 $low 1.26 $high
    crect psd 3.16 $low $cell_width $high
    foreach x [list $cell_vss_left $cell_bl $cell_blb $cell_vss_right] {
        cspot psc $x $middle 0.085 0.085
    }
    crect li 0.135 [expr {$middle - 0.085}] 0.99 [expr {$middle + 0.085}]
    crect li 3.43 [expr {$middle - 0.085}] 4.285 [expr {$middle + 0.085}]
    foreach x [list $cell_vss_left $cell_vss_right] {
        crect li [expr {$x - 0.085}] [expr {$vss - 0.085}] [expr {$x + 0.085}] $middle
        cspot mcon $x $vss 0.085 0.085
        cspot via1 $x $vss 0.13 0.13
        crect m2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $tap_height
    }

    # well tap
    crect nwell 1.475 0 2.945 $tap_height
    crect nsd 1.655 $low 2.765 $high
    foreach x {1.865 2.21 2.555} {
        cspot nsc $x $middle 0.085 0.085
    }
    crect li 1.7 [expr {$middle - 0.085}] 2.72 [expr {$middle + 0.085}]
    crect li 2.125 $middle 2.295 [expr {$vdda + 0.085}]
    cspot mcon $cell_vdda $vdda 0.085 0.085
    cspot via1 $cell_vdda $vdda 0.13 0.13
    if {$split} {
        crect m2 2.05 [expr {$vdda - 0.13}] 2.37 $tap_height
        cspot via1 $cell_vdda $vss 0.13 0.13
        crect m2 2.05 [expr {$vss - 0.13}] 2.37 [expr {$vss + 0.13}]
        crect m2 2.14 0 2.28 $vss
    } else {
        crect m2 2.05 0 2.37 $tap_height
    }

    # VSS and VDDA rails
    crect m1 0 [expr {$vss - 0.13}] $cell_width [expr {$vss + 0.13}]
    crect m1 0 [expr {$vdda - 0.13}] $cell_width [expr {$vdda + 0.13}]
    foreach x [list $cell_bl $cell_blb] {
        crect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $tap_height
    }
}

# Rows of cells in one column, each row the mirror of the one below so that they share the
# contacts on their common edge; first is 1 when the lowest row is mirrored. Returns the y of the
# group's upper edge.
proc cell_rows {x0 y0 count first args} {
    global cell_height
    for {set r 0} {$r < $count} {incr r} {
        bitcell $x0 [expr {$y0 + $r * $cell_height}] [expr {($r + $first) % 2}] {*}$args
    }
    return [expr {$y0 + $count * $cell_height}]
}

# width, height and area of the cell being drawn, from its bounding box
proc block_size {name} {
    select top cell
    lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    puts [format "%s: %.2f um by %.2f um, %.1f um2, from (%.3f, %.3f) to (%.3f, %.3f)" \
        $name $width $height [expr {$width * $height}] $x1 $y1 $x2 $y2]
}
