set decoder_library 1
source layout/row_decoder.tcl
set column_library 1
source layout/column.tcl
drc off

# metal2 to metal3, the metal2 pad long in x or, with tall 1, in y
proc via2 {x y {tall 0}} {
    if {$tall} {
        spot m2 $x $y 0.16 0.19
    } else {
        spot m2 $x $y 0.19 0.16
    }
    spot via2 $x $y 0.14 0.14
    spot m3 $x $y 0.165 0.165
}

# metal1 up to metal3
proc stack3 {x y} {
    via $x $y
    via2 $x $y
}

# via1 inside a cell's gate landing, which its own metal1 already covers, and on to metal3
proc gate_via {x y} {
    spot via1 $x $y 0.13 0.13
    spot m2 $x $y 0.16 0.13
}
proc gate_via3 {x y} {
    spot via1 $x $y 0.13 0.13
    via2 $x $y
}

load replica
units internal
snap internal

# replica column: rows 0 to 11 idle, rows 12 to 15 active, every cell holding 0 on RBL
tap_row 0 0 1
set y [cell_rows 0 $tap_height 8 0 wordline 0 hold 0]
tap_row 0 $y
set y [cell_rows 0 [expr {$y + $tap_height}] 8 1 wordline 0 hold 0]
tap_row 0 $y
set y [expr {$y + $tap_height}]
set column_top [precharge 0 $y]

# The replica's own word line runs in the load row above the column's precharge, and its driver
# takes that row's slot in the decoder's width. The slot is drawn in the decoder's coordinates and
# placed over the decoder, whose WLEN, HOLD, VDDP and VSS lines it continues by abutment.
set load_tap $column_top
set load_row [expr {$load_tap + $tap_height}]
set slot_top [expr {$load_row + $cell_height}]
set rwl_y [expr {$load_row + $cell_wl_y}]
set slot_bottom $top
set slot_x [expr {-$right}]

# The slot's gates sit on the predecode grid moved so that XGATE1's WLEN gate lies over the
# decoder's WLEN line.
set grid_x0 0.2
proc gx {k} { global grid grid_x0; return [expr {$grid_x0 + $k * $grid}] }

# inverter_x4 as four fingers of 0.5 and 1.0 um, its outputs joined on the GATED track
proc slot_inverter4 {k track} {
    global pc_y
    pd_strip n $k [expr {$k + 4}] 0.5
    pd_strip p $k [expr {$k + 4}] 1.0
    foreach i {0 2 4} {
        pd_contact n [expr {$k + $i}] 0.5 rail
        pd_contact p [expr {$k + $i}] 1.0 rail
    }
    foreach i {1 3} {
        pd_contact n [expr {$k + $i}] 0.5 across
        pd_contact p [expr {$k + $i}] 1.0 self
        mcon [gx [expr {$k + $i}]] $track
    }
    foreach i {0.5 1.5 2.5 3.5} {
        pd_gate [expr {$k + $i}] 1.0
    }
    rect poly [gx [expr {$k + 0.5}]] [at [expr {$pc_y - 0.075}]] [gx [expr {$k + 3.5}]] \
        [at [expr {$pc_y + 0.075}]]
    pd_input [expr {$k + 0.5}]
    pd_link [expr {$k - 1}] [expr {$k + 0.5}]
}

load replica_driver
units internal
snap internal

# gate row under the band, upside down with its well on the decoder's edge
set pd_ntap 4.1
set gates_top 29.95
set base $gates_top
set sign -1
set vddp_rail [at 4.305]
set vss_rail [at 0.205]
set gated [at 1.0]
pd_rails 0.5 19
rect nwell [expr {[gx 0.5] - 0.58}] $slot_bottom [expr {[gx 19] + 0.58}] [at 3.8]

# XGATE1 with WLEN on A and VDDP on B and C, then XGATE2 onto GATED
pd_nand3 2 "" $vddp_rail $vddp_rail
mcon $wlen_x [at $pc_y]
via $wlen_x [at $pc_y]
rect m2 [expr {$wlen_x - 0.07}] $slot_bottom [expr {$wlen_x + 0.07}] [at $pc_y]
slot_inverter4 6 $gated

# the three fan-out nand2 of the gated line, B on VSS
foreach k {11 14 17} {
    pd_nand2 $k $gated $vss_rail
}
wire m1 [lindex $lower_x 0] $gated [gx 18.5] $gated 0.14

# final nand and driver in the load row, B on VDDP, A on GATED
driver_band $load_row 1 [lindex $upper_x 0] [lindex $lower_x 0] $rwl_y ""
set x [lindex $upper_x 0]
rect m2 [expr {$x - 0.07}] $vddp_rail [expr {$x + 0.07}] [expr {$load_row + $low}]
via $x $vddp_rail
set x [lindex $lower_x 0]
rect m2 [expr {$x - 0.07}] $gated [expr {$x + 0.07}] [expr {$load_row + $high}]
via $x $gated

# tap row under the band, the well and the power columns
decoder_taps $load_tap
rect nwell $nwell_x1 $load_tap $nwell_x2 $slot_top
foreach x [concat $vss_x $vddp_x] {
    rect m2 [expr {$x - 0.16}] $load_tap [expr {$x + 0.16}] $slot_top
}

# VDDP and VSS from the decoder through the gate row, which taps both
set x [lindex $vddp_x 0]
rect m2 [expr {$x - 0.16}] $slot_bottom [expr {$x + 0.16}] $load_tap
via $x $vddp_rail
set x [lindex $vss_x 1]
rect m2 [expr {$x - 0.16}] $slot_bottom [expr {$x + 0.16}] $load_tap
wire m1 [gx 19] $vss_rail $x $vss_rail 0.29
via $x $vss_rail
set x [lindex $vss_x 0]
rect m2 [expr {$x - 0.16}] [expr {$vss_rail - 0.16}] [expr {$x + 0.16}] $load_tap
via $x $vss_rail

# HOLD up the clamp line and across the tap row to the pull-up's line
set link [expr {$load_row - 0.31}]
rect m2 [expr {$clamp_x - 0.07}] $slot_bottom [expr {$clamp_x + 0.07}] [expr {$load_row + $low}]
rect m2 [expr {$hold_x - 0.07}] $link [expr {$hold_x + 0.07}] [expr {$load_row + $high}]
wire m1 $hold_x $link $clamp_x $link 0.14
via $hold_x $link
via $clamp_x $link

# the load row's VSS rail reaches the slot's last VSS column
set x [lindex $vss_x end]
rect m1 [expr {$x - 0.16}] [expr {$load_tap + 0.45}] $right [expr {$load_tap + 0.71}]
rect m1 [expr {$x - 0.16}] [expr {$load_tap + 0.45}] [expr {$x + 0.16}] [expr {$load_tap + 1.14}]

load replica
units internal
snap internal
box values [u $slot_x] 0 [u $slot_x] 0
getcell replica_driver child 0 0


# access-gate landings of each row, left and right
proc landing {r side} {
    global cell_height cell_gate_left cell_gate_right
    set mirror [expr {($r + $r / 8) % 2}]
    set point [expr {$side eq "left" ? $cell_gate_left : $cell_gate_right}]
    set y [lindex $point 1]
    if {$mirror} { set y [expr {$cell_height - $y}] }
    return [list [lindex $point 0] [expr {[row_base $r] + $y}]]
}

# idle gates on metal2 lines to the VSS rails of the two lower tap rows
foreach side {left right} {
    set x [lindex [landing 0 $side] 0]
    set end [lindex [landing 11 $side] 1]
    rect m2 [expr {$x - 0.07}] 0.58 [expr {$x + 0.07}] [expr {$end + 0.16}]
    foreach y [list 0.58 [expr {[row_base 8] - $tap_height + 0.58}]] {
        spot m2 $x $y 0.16 0.13
        spot via1 $x $y 0.13 0.13
    }
    for {set r 0} {$r < 12} {incr r} {
        gate_via {*}[landing $r $side]
    }
}

# active gates up metal3 to the load row's strap
foreach side {left right} {
    set x [lindex [landing 12 $side] 0]
    for {set r 12} {$r < 16} {incr r} {
        gate_via3 {*}[landing $r $side]
    }
    rect m3 [expr {$x - 0.165}] [expr {[lindex [landing 12 $side] 1] - 0.165}] [expr {$x + 0.165}] $rwl_y
    stack3 $x $rwl_y
}
rect m1 0 [expr {$rwl_y - 0.07}] $cell_width [expr {$rwl_y + 0.07}]

# load row: twelve cells on RWL with their bit-line contacts left out, and its tap row
# Nothing lies above the load row, so its well is carried past the contacts on its upper edge.
for {set i 1} {$i <= 12} {incr i} {
    set x [expr {$i * $cell_width}]
    bitcell $x $load_row 0 bitlines 0
    rect nwell [expr {$x + 1.475}] $slot_top [expr {$x + 2.945}] [expr {$slot_top + 0.4}]
}
for {set i 0} {$i <= 12} {incr i} {
    tap_row [expr {$i * $cell_width}] $load_tap
}

# VSS and VDDA past the precharge to the load row's tap row
set y [expr {[row_base 15] + $cell_height + $tap_height}]
rect m2 [expr {$cell_vss_right - 0.07}] $y [expr {$cell_vss_right + 0.07}] $load_tap
rect m2 [expr {$cell_vdda - 0.07}] $y [expr {$cell_vdda + 0.07}] $load_tap

# VDDP from the precharge's rail across to the slot and down the column on metal3
set vddp_y [expr {$column_top - $well_gap - 0.385}]
stack3 $cell_vss_left $vddp_y
set x [expr {$slot_x + [lindex $vddp_x 0]}]
via2 $x $vddp_y
rect m3 [expr {$x - 0.15}] [expr {$vddp_y - 0.15}] $cell_vss_left [expr {$vddp_y + 0.15}]

# the selected column's mux leg, on with SEL at VDDP and SEL_B at VSS
mux_leg 0
rect m2 [expr {[lindex $column_vddp 0] - 0.07}] -0.69 [expr {[lindex $column_vddp 0] + 0.07}] -0.38
wire m2 $column_sel -0.45 [lindex $column_vddp 0] -0.45 0.14
wire m2 $column_vss -0.45 $column_sel_b -0.45 0.14

# VDDP down the column's left edge on metal3 to the mux leg's rail
set x $cell_vss_left
rect m3 [expr {$x - 0.165}] -4.08 [expr {$x + 0.165}] $vddp_y
rect m3 $x -4.08 [expr {[lindex $column_vddp 0] + 0.165}] -3.75
via2 [lindex $column_vddp 0] -3.915 1

# trip inverter under the mux leg's well, its substrate tap below
set trip_gate 3.0
mos p 3.4 -5.85 1.0 0.15 1 -0.8
mos n 3.4 -7.25 0.5 0.15 1 -0.8
rect poly [expr {$trip_gate - 0.075}] -7.38 [expr {$trip_gate + 0.075}] -4.72
polycontact $trip_gate -6.3
mcon $trip_gate -6.3
rect li 3.315 -4.87 3.485 -3.83
rect li 3.315 -8.095 3.485 -7.23
rect li 2.515 -7.27 2.685 -4.83
rect nwell 0 -6.05 $cell_width -4.3
rect psd 0.6 -8.3 3.9 -7.89
rect li 0.7 -8.18 3.8 -8.01
foreach x {0.9 1.7 2.5 3.3} {
    spot psc $x -8.095 0.085 0.085
}
mcon $column_vss -8.095
via $column_vss -8.095
rect m2 [expr {$column_vss - 0.07}] -8.095 [expr {$column_vss + 0.07}] -4.3

# RBL down to the trip gate, RBL_TRIP down to the lower edge
rect m2 [expr {$cell_bl - 0.07}] -6.3 [expr {$cell_bl + 0.07}] -2.72
via $cell_bl -6.3
wire m1 $cell_bl -6.3 $trip_gate -6.3 0.14
mcon 2.6 -5.35
via 2.6 -5.35

# Dummy data line below. RDL and RDLB run down the column's edges on metal2, VSS down its middle
# and VDDP on metal3 beside it.
set rdl $column_dl
set rdlb $column_dlb
set vddp_x3 3.2
set low_end -27.6
rect m2 2.53 $low_end 2.67 -5.35
rect m2 [expr {$rdl - 0.07}] -17.68 [expr {$rdl + 0.07}] -4.3
rect m2 [expr {$rdlb - 0.07}] -17.68 [expr {$rdlb + 0.07}] -4.3
rect m2 [expr {$column_vss - 0.07}] -24.41 [expr {$column_vss + 0.07}] -8.095
rect m3 [expr {$cell_vss_left - 0.165}] -7.665 [expr {$cell_vss_left + 0.165}] -4.08
rect m3 [expr {$cell_vss_left - 0.165}] -7.665 [expr {$vddp_x3 + 0.165}] -7.335
rect m3 [expr {$vddp_x3 - 0.165}] -26.89 [expr {$vddp_x3 + 0.165}] -7.335

# data line to a contact column of a strip, on metal1 at y
proc to_line {line x y} {
    mcon $x $y
    via $line $y
    wire m1 $line $y $x $y 0.14
}

# strip of gates on one net, joined by a poly bridge under it that reaches a contact at xc
proc bridged {x0 yb w n pitch xc} {
    set g0 [expr {$x0 + 0.5 * $pitch}]
    set g1 [expr {$x0 + ($n - 0.5) * $pitch}]
    for {set i 0} {$i < $n} {incr i} {
        set g [expr {$x0 + ($i + 0.5) * $pitch}]
        rect poly [expr {$g - 0.075}] [expr {$yb - 0.225}] [expr {$g + 0.075}] $yb
    }
    rect poly [expr {min($g0, $xc) - 0.075}] [expr {$yb - 0.225}] [expr {max($g1, $xc) + 0.075}] [expr {$yb - 0.075}]
    polycontact $xc [expr {$yb - 0.15}]
}

# substrate tap stripe on VSS
proc vss_tap {y} {
    global column_vss
    rect psd 0.45 [expr {$y - 0.205}] 3.97 [expr {$y + 0.205}]
    rect li 0.5 [expr {$y - 0.085}] 3.945 [expr {$y + 0.085}]
    foreach x {0.9 1.7 2.5 3.3} {
        spot psc $x $y 0.085 0.085
    }
    mcon $column_vss $y
    via $column_vss $y
}

# VDDP from the metal3 line to metal1 at y
proc vddp_drop {y} {
    global vddp_x3
    via $vddp_x3 $y
    via2 $vddp_x3 $y 1
}

# three off mux legs' pfets, gates on VDDP: RDL VDDP RDL VDDP RDLB VDDP RDLB
set ntap_y -8.895
rect nsd 0.6 [expr {$ntap_y - 0.205}] 3.82 [expr {$ntap_y + 0.205}]
rect li 0.65 [expr {$ntap_y - 0.085}] 3.945 [expr {$ntap_y + 0.085}]
foreach x {0.9 1.7 2.5 3.3} {
    spot nsc $x $ntap_y 0.085 0.085
}
mcon $vddp_x3 $ntap_y
vddp_drop $ntap_y
rect nwell 0.29 -10.58 4.1 -8.51
mos p 0.62 -10.4 1.0 0.15 6 0.46
bridged 0.62 -10.4 1.0 6 0.46 3.86
rect li 3.775 -10.55 3.945 $ntap_y

# three off mux legs' nfets, gates on VSS, sources on VDDP like the pfets'
mos n 0.62 -12.48 1.5 0.15 6 0.46
bridged 0.62 -12.48 1.5 6 0.46 3.86
foreach x {1.08 2.0 2.92} {
    rect li [expr {$x - 0.085}] -12.5 [expr {$x + 0.085}] $ntap_y
}
foreach y {-9.9 -11.73} {
    to_line $rdl 0.62 $y
    to_line $rdl 1.54 $y
    to_line $rdlb 2.46 $y
    to_line $rdlb 3.38 $y
}
set tap_a -13.315
vss_tap $tap_a
rect li 3.775 $tap_a 3.945 -12.63

# dummy write driver stacks RDL E NA DB VSS D NB E RDLB, WDEN and D on VSS, DB on VDDP
rect ndiff 0.935 -16.15 3.065 -14.15
foreach i {0 1 2 3} {
    set g [expr {1.08 + ($i + 0.5) * 0.46}]
    rect poly [expr {$g - 0.075}] -16.28 [expr {$g + 0.075}] -14.02
}
foreach x {1.08 2.0 2.92} {
    set cut_top [expr {$x == 2.0 ? -14.29 : -14.21}]
    rect ndc [expr {$x - 0.085}] -16.09 [expr {$x + 0.085}] $cut_top
    rect li [expr {$x - 0.085}] -16.17 [expr {$x + 0.085}] [expr {$cut_top + 0.08}]
}
bridged 1.08 -16.15 2.0 1 0.46 0.62
bridged 2.0 -16.15 2.0 2 0.46 3.38
rect poly 1.695 -14.02 1.845 -13.685
polycontact 1.77 -13.85
mcon 1.77 -13.85
wire m1 1.77 -13.85 $vddp_x3 -13.85 0.14
vddp_drop -13.85
to_line $rdl 1.08 -15.15
to_line $rdlb 2.92 -15.15
set tap_b -16.985
vss_tap $tap_b
foreach x {0.62 3.38} {
    rect li [expr {$x - 0.085}] $tap_b [expr {$x + 0.085}] -16.3
}
rect li 1.915 $tap_b 2.085 -16.13

# dummy latch input pair XA RDL TAIL RDLB XB, gates contacted above
mos n 1.5 -20.82 3.0 0.4 2 0.71
foreach {x line} [list 1.855 $rdl 2.565 $rdlb] {
    rect poly [expr {$x - 0.2}] -17.82 [expr {$x + 0.2}] -17.355
    spot li $x -17.52 0.085 0.165
    spot pc $x -17.52 0.085 0.085
    mcon $x -17.52
    via $line -17.52
    wire m1 $line -17.52 $x -17.52 0.14
}

# tail on VSS below the pair
mos n 2.21 -23.3 2.0 0.15 1 0.46
rect poly 2.365 -23.65 2.515 -23.3
polycontact 2.44 -23.65
rect li 2.125 -23.32 2.295 -20.8
set tap_c -24.25
vss_tap $tap_c
rect li 2.355 $tap_c 2.755 -23.485
rect li 2.585 $tap_c 2.755 -23.3

# XA and XB held at VDDP by the latch's precharge pfets, gates on VSS
set ntap_z -26.7
mos p 1.5 -25.81 0.5 0.15 2 0.71
rect poly 1.78 -24.925 2.64 -24.595
foreach x {1.855 2.565} {
    rect poly [expr {$x - 0.075}] -25.31 [expr {$x + 0.075}] -24.925
}
spot pc 2.21 -24.78 0.085 0.085
rect li 2.125 -24.945 2.295 $tap_c
rect nwell 0.9 -27.085 3.62 -25.13
rect nsd 1.1 [expr {$ntap_z - 0.205}] 3.42 [expr {$ntap_z + 0.205}]
rect li 1.15 [expr {$ntap_z - 0.085}] 3.37 [expr {$ntap_z + 0.085}]
foreach x {1.4 2.0 2.6 3.2} {
    spot nsc $x $ntap_z 0.085 0.085
}
mcon $vddp_x3 $ntap_z
vddp_drop $ntap_z
rect li 2.125 $ntap_z 2.295 -25.79
foreach x {1.5 2.92} {
    mcon $x -19.32
    mcon $x -25.56
    wire m1 $x -19.32 $x -25.56 0.23
}

# port labels, on metal of this cell
proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}
port WLEN m2 [expr {$slot_x + $wlen_x - 0.07}] $slot_bottom [expr {$slot_x + $wlen_x + 0.07}] [expr {$slot_bottom + 0.3}]
port HOLD m2 [expr {$slot_x + $clamp_x - 0.07}] $slot_bottom [expr {$slot_x + $clamp_x + 0.07}] [expr {$slot_bottom + 0.3}]
port RBL_TRIP m2 2.53 $low_end 2.67 [expr {$low_end + 0.3}]
port PRE_B m1 0 [expr {$precharge_pre_b - 0.07}] 0.3 [expr {$precharge_pre_b + 0.07}]
port VSS m1 0 0.45 0.3 0.71
port VDDA m1 0 1.25 0.3 1.51
port VDDP m1 0 [expr {$vddp_y - 0.13}] 0.3 [expr {$vddp_y + 0.13}]

gds write build/layout/replica.gds
quit -noprompt
