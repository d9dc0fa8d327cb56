source layout/bitcell.tcl

# row pitch, tap-row height and word-line strap from the cell
set pitch $cell_height
set tap $tap_height
set strap $cell_wl_y

# gate pitch of the row devices, finger width and the band's three metal1 tracks
set gp 0.46
set fw 0.5
set low 0.23
set mid 0.58
set high 0.97

# rows 0 to 7 sit on the first tap row, rows 8 to 15 on the second
proc row_base {r} {
    global pitch tap
    return [expr {$r < 8 ? $tap + $r * $pitch : 2 * $tap + $r * $pitch}]
}
set top [expr {3 * $tap + 16 * $pitch}]

# The column mirrors odd rows below the middle tap row and even rows above it. The decoder's
# bands alternate so that the rows beside a tap row turn their diffusion's far side to it.
proc at {y} { global base sign; return [expr {$base + $sign * $y}] }
proc strap_y {r} {
    global pitch strap
    if {($r + $r / 8) % 2 == 0} {
        return [expr {[row_base $r] + $strap}]
    }
    return [expr {[row_base $r] + $pitch - $strap}]
}

# metal1 landing on li, long in x so that horizontal tracks can pass above and below
proc land {x y} {
    spot li $x $y 0.085 0.085
    spot mcon $x $y 0.085 0.085
    spot m1 $x $y 0.145 0.115
}

# diffusion strip of n fingers with contacts at every column, li over each contact
proc strip {kind x0 n} {
    global gp fw
    if {$kind eq "n"} {
        set diff ndiff
        set cont ndc
    } else {
        set diff pdiff
        set cont pdc
    }
    rect $diff [expr {$x0 - 0.145}] [at 0.33] [expr {$x0 + $n * $gp + 0.145}] [at [expr {0.33 + $fw}]]
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$x0 + $i * $gp}]
        rect $cont [expr {$x - 0.085}] [at 0.39] [expr {$x + 0.085}] [at [expr {0.27 + $fw}]]
        rect li [expr {$x - 0.085}] [at 0.31] [expr {$x + 0.085}] [at [expr {0.35 + $fw}]]
    }
}

# gates i to j of a strip, joined by a poly bridge below the diffusion that reaches x1 and x2
proc comb {x0 i j x1 x2} {
    global gp fw
    for {set k $i} {$k <= $j} {incr k} {
        set g [expr {$x0 + ($k + 0.5) * $gp}]
        rect poly [expr {$g - 0.075}] [at 0.105] [expr {$g + 0.075}] [at [expr {0.46 + $fw}]]
    }
    rect poly $x1 [at 0.105] $x2 [at 0.255]
}

# poly contact on a bridge, its li running up to y
proc bridge_contact {x y} {
    rect poly [expr {$x - 0.135}] [at 0.105] [expr {$x + 0.135}] [at 0.435]
    spot pc $x [at 0.27] 0.085 0.085
    rect li [expr {$x - 0.085}] [at 0.105] [expr {$x + 0.085}] [at [expr {max($y + 0.085, 0.435)}]]
}

# li of a contact column stretched to a track
proc reach {x y} {
    global fw
    rect li [expr {$x - 0.085}] [at [expr {min($y - 0.085, 0.31)}]] [expr {$x + 0.085}] \
        [at [expr {max($y + 0.085, 0.35 + $fw)}]]
    land $x [at $y]
}

proc contact_x {x0 i} { global gp; return [expr {$x0 + $i * $gp}] }
proc gate_left {x0 k} { global gp; return [expr {$x0 + ($k + 0.5) * $gp - 0.075}] }
proc gate_right {x0 k} { global gp; return [expr {$x0 + ($k + 0.5) * $gp + 0.075}] }

# predecode lines, power columns and hold lines
set upper_x {0.45 0.95 1.45 1.95}
set lower_x {4.75 5.25 5.75 6.25}
set nand_n 2.45
set nand_p 6.72
set b_far 9.05
set hold_x 9.65
set stack 10.12
set sel_x 21.65
set pull 22.1
set clamp_x 25.35
set jog 25.85
set right 26.2

# WLEN and HOLD continue to the upper edge for the replica's word-line driver above
set wlen_x 3.8
set vss_x [list [contact_x $nand_n 1] [contact_x $pull 0] [contact_x $pull 2] [contact_x $pull 4] [contact_x $pull 6]]
set vddp_x [list [contact_x $nand_p 0] [contact_x $nand_p 2] [contact_x $nand_p 4]]
for {set i 1} {$i < 12} {incr i 2} {
    lappend vddp_x [contact_x $stack $i]
}
set nwell_x1 [expr {$nand_p - 0.145 - 0.18}]
set nwell_x2 [expr {[contact_x $stack 24] + 0.145 + 0.18}]

# One row's final nand and word-line driver in a band from band_base, upside down when band_sign
# is -1. The nand's B gates take the line at ux and its A gates the line at lx; the word line leaves
# the right edge at wl_y.
proc driver_band {band_base band_sign ux lx wl_y name} {
    global base sign nand_n nand_p b_far hold_x stack sel_x pull clamp_x jog right low mid high
    set base $band_base
    set sign $band_sign

    # final nand, nmos M B VSS B M A Y A M and pmos V A Y A V B Y B V
    strip n $nand_n 4
    strip p $nand_p 4
    comb $nand_n 0 1 [expr {$ux - 0.135}] [gate_right $nand_n 1]
    comb $nand_n 2 3 [gate_left $nand_n 2] [gate_right $nand_p 1]
    comb $nand_p 0 1 [gate_left $nand_n 2] [gate_right $nand_p 1]
    comb $nand_p 2 3 [gate_left $nand_p 2] [expr {$b_far + 0.135}]

    # upper line on the B gates at both ends, lower line on the A gates between
    bridge_contact $ux $low
    land $ux [at $low]
    via $ux [at $low]
    bridge_contact $b_far $low
    land $b_far [at $low]
    wire m1 $ux [at $low] $b_far [at $low] 0.14
    bridge_contact $lx $high
    land $lx [at $high]
    via $lx [at $high]

    # series node on the upper track, VSS down to its column
    foreach i {0 2 4} {
        reach [contact_x $nand_n $i] $high
    }
    wire m1 [contact_x $nand_n 0] [at $high] [contact_x $nand_n 4] [at $high] 0.14
    reach [contact_x $nand_n 1] 0.6
    via [contact_x $nand_n 1] [at 0.6]

    # nand output to the driver's select gates
    foreach x [list [contact_x $nand_n 3] [contact_x $nand_p 1] [contact_x $nand_p 3]] {
        reach $x $mid
    }
    foreach i {0 2 4} {
        set x [contact_x $nand_p $i]
        reach $x $high
        via $x [at $high]
    }
    wire m1 [contact_x $nand_n 3] [at $mid] $sel_x [at $mid] 0.14

    # driver pull-up, HOLD device then select device sharing the series node
    strip p $stack 24
    comb $stack 0 11 [expr {$hold_x - 0.135}] [gate_right $stack 11]
    comb $stack 12 23 [gate_left $stack 12] [gate_right $pull 3]
    bridge_contact $hold_x $high
    land $hold_x [at $high]
    via $hold_x [at $high]
    for {set i 0} {$i <= 24} {incr i 2} {
        reach [contact_x $stack $i] $low
    }
    wire m1 [contact_x $stack 0] [at $low] [contact_x $stack 24] [at $low] 0.14
    for {set i 1} {$i < 12} {incr i 2} {
        set x [contact_x $stack $i]
        reach $x $high
        via $x [at $high]
    }
    for {set i 13} {$i < 24} {incr i 2} {
        reach [contact_x $stack $i] $high
    }

    # select contact between the wells
    bridge_contact $sel_x $mid
    land $sel_x [at $mid]

    # driver pull-down on SEL_B and clamp on HOLD
    strip n $pull 6
    comb $pull 0 3 [gate_left $pull 0] [gate_right $pull 3]
    comb $pull 4 5 [gate_left $pull 4] [expr {$clamp_x + 0.135}]
    foreach i {0 2 4 6} {
        set x [contact_x $pull $i]
        reach $x 0.5
        via $x [at 0.5]
    }
    foreach i {1 3 5} {
        reach [contact_x $pull $i] $high
    }
    bridge_contact $clamp_x $low
    land $clamp_x [at $low]
    via $clamp_x [at $low]

    # word line out at the cell's strap
    wire m1 [contact_x $stack 13] [at $high] $jog [at $high] 0.14
    wire m1 $jog [at $high] $jog $wl_y 0.14
    rect m1 [expr {$jog - 0.07}] [expr {$wl_y - 0.07}] $right [expr {$wl_y + 0.07}]
    if {$name ne ""} {
        pin $name metal1 [expr {$right - 0.1}] $wl_y
    }
}

proc decoder_row {r} {
    global pitch upper_x lower_x
    if {$r % 2 == 1} {
        set band_base [row_base $r]
        set band_sign 1
    } else {
        set band_base [expr {[row_base $r] + $pitch}]
        set band_sign -1
    }
    driver_band $band_base $band_sign [lindex $upper_x [expr {$r / 4}]] [lindex $lower_x [expr {$r % 4}]] \
        [strap_y $r] WL$r
}

# tap rows, substrate taps outside the well and well taps inside, tied to the power columns
proc decoder_taps {y0} {
    global tap nwell_x1 nwell_x2 right vss_x vddp_x
    set y [expr {$y0 + $tap / 2.0}]
    foreach {kind x1 x2 xs} [list psd 0.25 [expr {$nwell_x1 - 0.13}] [lrange $vss_x 0 0] \
            nsd [expr {$nwell_x1 + 0.18}] [expr {$nwell_x2 - 0.18}] $vddp_x \
            psd [expr {$nwell_x2 + 0.13}] [expr {$right - 0.3}] [lrange $vss_x 1 end]] {
        rect $kind $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
        rect li [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
        set cut [expr {$kind eq "psd" ? "psc" : "nsc"}]
        for {set x [expr {$x1 + 0.25}]} {$x <= $x2 - 0.25} {set x [expr {$x + 0.46}]} {
            spot $cut $x $y 0.085 0.085
        }
        foreach x $xs {
            mcon $x $y
            via $x $y
        }
    }
}
# Predecode. Row A holds the upper group, row B (mirrored, at the bottom edge) the lower group, and
# the address bus runs between them. Gates sit on a grid of 0.8 um so that their input stubs, the
# output risers and the lines from the bottom edge pass each other on metal2.
set grid 0.8
proc gx {k} { global grid; return [expr {0.6 + $k * $grid}] }
set gate_row_height 5.75
set pc_y 2.475
set pd_ntap 5.1

proc pd_strip {kind k0 k1 w} {
    if {$kind eq "n"} {
        rect ndiff [expr {[gx $k0] - 0.145}] [at 0.7] [expr {[gx $k1] + 0.145}] [at [expr {0.7 + $w}]]
    } else {
        rect pdiff [expr {[gx $k0] - 0.145}] [at 2.8] [expr {[gx $k1] + 0.145}] [at [expr {2.8 + $w}]]
    }
}

# contact at grid column k, its li to the rail, to the other device or only over itself
proc pd_contact {kind k w reach} {
    global pd_ntap
    set x [gx $k]
    if {$kind eq "n"} {
        set y0 0.7
        set cut ndc
    } else {
        set y0 2.8
        set cut pdc
    }
    set y1 [expr {$y0 + $w}]
    rect $cut [expr {$x - 0.085}] [at [expr {$y0 + 0.06}]] [expr {$x + 0.085}] [at [expr {$y1 - 0.06}]]
    switch $reach {
        rail {
            if {$kind eq "n"} {
                rect li [expr {$x - 0.085}] [at 0.12] [expr {$x + 0.085}] [at [expr {$y1 + 0.02}]]
            } else {
                rect li [expr {$x - 0.085}] [at [expr {$y0 - 0.02}]] [expr {$x + 0.085}] \
                    [at [expr {$pd_ntap + 0.29}]]
            }
        }
        self {
            rect li [expr {$x - 0.085}] [at [expr {$y0 - 0.02}]] [expr {$x + 0.085}] [at [expr {$y1 + 0.02}]]
        }
        across {
            rect li [expr {$x - 0.085}] [at 0.68] [expr {$x + 0.085}] [at 2.82]
            rect li [expr {$x - 0.085}] [at [expr {$y0 - 0.02}]] [expr {$x + 0.085}] [at [expr {$y1 + 0.02}]]
        }
    }
}

proc pd_gate {k wp} {
    set x [gx $k]
    rect poly [expr {$x - 0.075}] [at 0.57] [expr {$x + 0.075}] [at [expr {2.93 + $wp}]]
}

# gate contact in the middle zone, with a stub to the bus track at y when one is given
proc pd_input {k {track ""}} {
    global pc_y
    set x [gx $k]
    spot poly $x [at $pc_y] 0.135 0.165
    spot li $x [at $pc_y] 0.085 0.165
    spot pc $x [at $pc_y] 0.085 0.085
    if {$track ne ""} {
        mcon $x [at $pc_y]
        via $x [at $pc_y]
        rect m2 [expr {$x - 0.07}] [expr {min([at $pc_y], $track)}] [expr {$x + 0.07}] \
            [expr {max([at $pc_y], $track)}]
        via $x $track
    }
}

# li from a gate's output column to the next gate's input in the middle zone
proc pd_link {k1 k2} {
    global pc_y
    rect li [gx $k1] [at [expr {$pc_y - 0.085}]] [gx $k2] [at [expr {$pc_y + 0.085}]]
}

# rails over their taps, the well over the pmos
proc pd_rails {k0 k1} {
    global pd_ntap
    set x0 [expr {[gx $k0] - 0.4}]
    set x1 [expr {[gx $k1] + 0.4}]
    rect psd $x0 [at 0] $x1 [at 0.41]
    rect nsd $x0 [at $pd_ntap] $x1 [at [expr {$pd_ntap + 0.41}]]
    foreach y [list 0.205 [expr {$pd_ntap + 0.205}]] {
        rect li $x0 [at [expr {$y - 0.085}]] $x1 [at [expr {$y + 0.085}]]
        rect m1 $x0 [at [expr {$y - 0.145}]] $x1 [at [expr {$y + 0.145}]]
        for {set x [expr {$x0 + 0.3}]} {$x <= $x1 - 0.3} {set x [expr {$x + 0.8}]} {
            spot [expr {$y < 1 ? "psc" : "nsc"}] $x [at $y] 0.085 0.085
            spot mcon $x [at $y] 0.085 0.085
        }
    }
    rect nwell [expr {$x0 - 0.18}] [at 2.62] [expr {$x1 + 0.18}] [at [expr {$pd_ntap + 0.59}]]
}

# output column to metal2 at y, on the n or p side of the strip
proc pd_riser {k side y_end} {
    set x [gx $k]
    set y [at [expr {$side eq "n" ? 0.95 : 3.3}]]
    mcon $x $y
    via $x $y
    rect m2 [expr {$x - 0.07}] [expr {min($y, $y_end)}] [expr {$x + 0.07}] [expr {max($y, $y_end)}]
    via $x $y_end
}

proc pd_inverter {k in_track out_side out_end} {
    pd_strip n $k [expr {$k + 1}] 0.5
    pd_strip p $k [expr {$k + 1}] 1.0
    pd_contact n $k 0.5 rail
    pd_contact p $k 1.0 rail
    pd_contact n [expr {$k + 1}] 0.5 across
    pd_contact p [expr {$k + 1}] 1.0 self
    pd_gate [expr {$k + 0.5}] 1.0
    if {$in_track eq "link"} {
        pd_input [expr {$k + 0.5}]
        pd_link [expr {$k - 1}] [expr {$k + 0.5}]
    } else {
        pd_input [expr {$k + 0.5}] $in_track
    }
    pd_riser [expr {$k + 1}] $out_side $out_end
}

# nmos VSS B - A Y, pmos Y B V A Y
proc pd_nand2 {k a_track b_track} {
    pd_strip n $k [expr {$k + 2}] 1.0
    pd_strip p $k [expr {$k + 2}] 1.0
    pd_contact n $k 1.0 rail
    pd_contact n [expr {$k + 2}] 1.0 across
    pd_contact p $k 1.0 self
    pd_contact p [expr {$k + 1}] 1.0 rail
    pd_contact p [expr {$k + 2}] 1.0 self
    pd_gate [expr {$k + 0.5}] 1.0
    pd_gate [expr {$k + 1.5}] 1.0
    pd_input [expr {$k + 0.5}] $b_track
    pd_input [expr {$k + 1.5}] $a_track
    pd_bar $k [expr {$k + 2}] 3.3
}

# nmos VSS C - B - A Y, pmos V C Y B V A Y
proc pd_nand3 {k a_track b_track c_track} {
    pd_strip n $k [expr {$k + 3}] 1.5
    pd_strip p $k [expr {$k + 3}] 1.0
    pd_contact n $k 1.5 rail
    pd_contact n [expr {$k + 3}] 1.5 across
    pd_contact p $k 1.0 rail
    pd_contact p [expr {$k + 1}] 1.0 self
    pd_contact p [expr {$k + 2}] 1.0 rail
    pd_contact p [expr {$k + 3}] 1.0 self
    foreach i {0.5 1.5 2.5} {
        pd_gate [expr {$k + $i}] 1.0
    }
    pd_input [expr {$k + 0.5}] $c_track
    pd_input [expr {$k + 1.5}] $b_track
    pd_input [expr {$k + 2.5}] $a_track
    pd_bar [expr {$k + 1}] [expr {$k + 3}] 3.3
}

# two fingers each side, gates joined in the middle zone
proc pd_inverter4 {k out_end} {
    global pc_y
    pd_strip n $k [expr {$k + 2}] 1.0
    pd_strip p $k [expr {$k + 2}] 2.0
    pd_contact n $k 1.0 rail
    pd_contact n [expr {$k + 2}] 1.0 rail
    pd_contact p $k 2.0 rail
    pd_contact p [expr {$k + 2}] 2.0 rail
    pd_contact n [expr {$k + 1}] 1.0 across
    pd_contact p [expr {$k + 1}] 2.0 self
    pd_gate [expr {$k + 0.5}] 2.0
    pd_gate [expr {$k + 1.5}] 2.0
    rect poly [gx [expr {$k + 0.5}]] [at [expr {$pc_y - 0.075}]] [gx [expr {$k + 1.5}]] \
        [at [expr {$pc_y + 0.075}]]
    pd_input [expr {$k + 0.5}]
    pd_link [expr {$k - 1}] [expr {$k + 0.5}]
    pd_riser [expr {$k + 1}] p $out_end
}

# metal1 joining the pmos output columns
proc pd_bar {k1 k2 y} {
    mcon [gx $k1] [at $y]
    mcon [gx $k2] [at $y]
    wire m1 [gx $k1] [at $y] [gx $k2] [at $y] 0.29
}

# a block that sources this file for its procs sets decoder_library
if {[info exists decoder_library]} {
    return
}

drc off
load row_decoder
units internal
snap internal

for {set r 0} {$r < 16} {incr r} {
    decoder_row $r
}

foreach y0 [list 0 [expr {$tap + 8 * $pitch}] [expr {2 * $tap + 16 * $pitch}]] {
    decoder_taps $y0
}
rect nwell $nwell_x1 -0.2 $nwell_x2 $top

# power columns
foreach x [concat $vss_x $vddp_x] {
    rect m2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $top
}

# vertical plan below the rows: output tracks, row A, the bus, row B
set route_top -0.35
proc route_y {t} { global route_top; return [expr {$route_top - (10 - $t) * 0.46}] }
set row_a [expr {[route_y 0] - 0.3 - $gate_row_height}]
set bus_bottom [expr {$row_a - 4.28}]
set row_b [expr {$bus_bottom - $gate_row_height}]
set bottom $row_b
proc bus_y {t} { global bus_bottom; return [expr {$bus_bottom + 0.3 + $t * 0.46}] }
foreach {name t} {RA0 0 RA0_B 1 RA1 2 RA1_B 3 WLEN 4 RA2 5 RA2_B 6 RA3 7 RA3_B 8} {
    set track($name) [bus_y $t]
}
set output_end [route_y 0]

# row B: address inverters of RA0 and RA1, gated nand3 and inverter_x4
set base [expr {$row_b + $gate_row_height}]
set sign -1
pd_rails 0 31
pd_inverter 0 $track(RA0) n $track(RA0_B)
pd_inverter 2 $track(RA1) n $track(RA1_B)
foreach i {0 1 2 3} b {RA1_B RA1_B RA1 RA1} c {RA0_B RA0 RA0_B RA0} {
    set k [expr {4 + 7 * $i}]
    pd_nand3 $k $track(WLEN) $track($b) $track($c)
    pd_inverter4 [expr {$k + 4}] [route_y $i]
    set lower_riser($i) [gx [expr {$k + 5}]]
}

# row A: address inverters of RA2 and RA3, ungated nand2 and inverter_x1
set base $row_a
set sign 1
pd_rails 2 25
pd_inverter 2 $track(RA2) n $track(RA2_B)
pd_inverter 4 $track(RA3) n $track(RA3_B)
foreach i {0 1 2 3} a {RA3_B RA3_B RA3 RA3} b {RA2_B RA2 RA2_B RA2} {
    set k [expr {6 + 5 * $i}]
    pd_nand2 $k $track($a) $track($b)
    pd_inverter [expr {$k + 3}] link p [route_y [expr {4 + $i}]]
    set upper_riser($i) [gx [expr {$k + 4}]]
}

# bus tracks
foreach name [array names track] {
    wire m1 [expr {[gx 0] - 0.3}] $track($name) [expr {[gx 31] + 0.3}] $track($name) 0.14
}

# inputs from the bottom edge, supplies through both rows
foreach {name k} {RA0 4 RA1 6 WLEN 8 RA3 11 RA2 13} {
    set x [gx $k]
    rect m2 [expr {$x - 0.07}] $bottom [expr {$x + 0.07}] $track($name)
    via $x $track($name)
    pin $name metal2 $x [expr {$bottom + 0.2}]
}
set vss_riser [gx 12]
set vddp_riser [gx 14]
rect m2 [expr {$vss_riser - 0.07}] $bottom [expr {$vss_riser + 0.07}] [route_y 9]
rect m2 [expr {$vddp_riser - 0.07}] $bottom [expr {$vddp_riser + 0.07}] [route_y 10]
foreach y [list [expr {$row_b + $gate_row_height - 0.205}] [expr {$row_a + 0.205}] [route_y 9]] {
    via $vss_riser $y
}
foreach y [list [expr {$row_b + $gate_row_height - 5.305}] [expr {$row_a + 5.305}]] {
    via $vddp_riser $y
}

# the VDDP riser lands on the via of the power column beside it
rect m2 [lindex $vddp_x 4] [expr {[route_y 10] - 0.16}] $vddp_riser [expr {[route_y 10] + 0.16}]
pin VSS metal2 $vss_riser [expr {$bottom + 0.2}]
pin VDDP metal2 $vddp_riser [expr {$bottom + 0.2}]

# WLEN from its bus track to the upper edge
rect m2 [expr {$wlen_x - 0.07}] $track(WLEN) [expr {$wlen_x + 0.07}] $top
via $wlen_x $track(WLEN)

# HOLD up the clamp line, across to the pull-up line
rect m2 [expr {$clamp_x - 0.07}] $bottom [expr {$clamp_x + 0.07}] $top
rect m2 [expr {$hold_x - 0.07}] [route_y 8] [expr {$hold_x + 0.07}] [expr {$top - $tap}]
wire m1 $hold_x [route_y 8] $clamp_x [route_y 8] 0.14
via $hold_x [route_y 8]
via $clamp_x [route_y 8]
pin HOLD metal2 $clamp_x [expr {$bottom + 0.2}]

# predecode outputs across to the lines up the rows
foreach i {0 1 2 3} {
    foreach {from to t} [list $lower_riser($i) [lindex $lower_x $i] $i \
            $upper_riser($i) [lindex $upper_x $i] [expr {4 + $i}]] {
        set y [route_y $t]
        via $to $y
        wire m1 $from $y $to $y 0.14
        rect m2 [expr {$to - 0.07}] $y [expr {$to + 0.07}] [expr {$top - $tap}]
    }
}

# supply bars under the power columns
wire m1 0.3 [route_y 9] [expr {$right - 0.3}] [route_y 9] 0.29
wire m1 0.3 [route_y 10] [expr {$right - 0.3}] [route_y 10] 0.29
foreach x $vss_x {
    via $x [route_y 9]
    rect m2 [expr {$x - 0.16}] [route_y 9] [expr {$x + 0.16}] 0
}
foreach x $vddp_x {
    via $x [route_y 10]
    rect m2 [expr {$x - 0.16}] [route_y 10] [expr {$x + 0.16}] 0
}

gds write build/layout/row_decoder.gds
quit -noprompt
