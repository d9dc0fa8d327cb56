drc off
load slice
units internal
snap internal
set column_library 1
source [file join [file dirname [info script]] column.tcl]

# the slice's own column at the left of its bit group
set top [column 0]
column_pins 0 $top
pin PRE_B metal1 0.05 $precharge_pre_b
pin SEL metal2 $column_sel [expr {0.05 - $mux_height}]
pin SEL_B metal2 $column_sel_b [expr {0.05 - $mux_height}]
pin DL metal2 $column_dl -2.0
pin DLB metal2 $column_dlb -2.0

# The periphery spans the group's four pitches about its axis. Its own data-line and supply
# straps sit on the tracks of the columns' metal2 stubs, so that in the array each strap simply
# continues a column's stub through the rails below.
set group [expr {4 * $cell_width}]
set axis [expr {$group / 2.0}]
set dl [expr {$cell_width + $column_dl}]
set dlb [expr {2 * $cell_width + $column_dlb}]
set vss_left $column_vss
set vss_right [expr {3 * $cell_width + $column_vss}]
set vddp_left [lindex $column_vddp 1]
set vddp_right [expr {3 * $cell_width + [lindex $column_vddp 0]}]

# The write driver and latch keep their drawing about an axis at 3.7 and a top at -5.9 from
# the first slice, moved under the group and below the rails.
proc X {x} { global axis; return [expr {$x - 3.7 + $axis}] }
proc Y {y} { return [expr {$y - 1.0}] }

# Rails under the columns: VDDP and VSS across the group, DL from the first column's DL to the
# fourth's, DLB from the first column's DLB to the fourth's. DL runs beside VDDP and DLB beside
# VSS, so that each data line has one supply rail along it.
set rail_vddp -4.47
set rail_dl -5.13
set rail_dlb -5.79
set rail_vss -6.45
rect m1 0 [expr {$rail_vddp - 0.13}] $group [expr {$rail_vddp + 0.13}]
rect m1 0 [expr {$rail_vss - 0.13}] $group [expr {$rail_vss + 0.13}]
rect m1 [expr {$column_dl - 0.16}] [expr {$rail_dl - 0.13}] \
    [expr {3 * $cell_width + $column_dl + 0.16}] [expr {$rail_dl + 0.13}]
rect m1 [expr {$column_dlb - 0.16}] [expr {$rail_dlb - 0.13}] \
    [expr {3 * $cell_width + $column_dlb + 0.16}] [expr {$rail_dlb + 0.13}]
proc railvia {x y} {
    spot via1 $x $y 0.13 0.13
    spot m2 $x $y 0.16 0.13
    rect m2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] [expr {-$::mux_height}]
}
for {set c 0} {$c < 4} {incr c} {
    set x0 [expr {$c * $cell_width}]
    railvia [expr {$x0 + $column_dl}] $rail_dl
    railvia [expr {$x0 + $column_dlb}] $rail_dlb
    railvia [expr {$x0 + $column_vss}] $rail_vss
    foreach x $column_vddp {
        railvia [expr {$x0 + $x}] $rail_vddp
    }
}

# supply straps down the periphery
rect m2 [expr {$vss_left - 0.07}] [Y -31.0] [expr {$vss_left + 0.07}] $rail_vss
rect m2 [expr {$vss_right - 0.07}] [Y -31.0] [expr {$vss_right + 0.07}] $rail_vss
rect m2 [expr {$vddp_left - 0.07}] [Y -26.9] [expr {$vddp_left + 0.07}] $rail_vddp
rect m2 [expr {$vddp_right - 0.07}] [Y -26.9] [expr {$vddp_right + 0.07}] $rail_vddp

# Data-line straps down to below the input pair. Each crosses one of the pair's drain buses, DL
# the XA bus and DLB the XB bus, so that the crossings match.
rect m2 [expr {$dl - 0.07}] [Y -18.6] [expr {$dl + 0.07}] $rail_dl
rect m2 [expr {$dlb - 0.07}] [Y -18.6] [expr {$dlb + 0.07}] $rail_dlb

# write driver stacks, enable device next to the data line
mos n $dl [Y -8.4] 2.0 0.15 2 0.51
mos n $dlb [Y -8.4] 2.0 0.15 2 -0.51
foreach x [list $dl $dlb] {
    mcon $x [Y -7.4]
    via $x [Y -7.4]
}
set left [expr {$dl + 0.18}]
set right [expr {$dlb - 0.18}]
rect poly $left [Y -6.05] $right [Y -5.9]
rect poly $left [Y -6.27] [expr {$left + 0.15}] [Y -5.9]
rect poly [expr {$right - 0.15}] [Y -6.27] $right [Y -5.9]
polycontact $axis [Y -5.975]
mcon $axis [Y -5.975]
pin WDEN metal1 [expr {$axis - 0.12}] [Y -5.975]

# write driver VSS
foreach x [list [expr {$dl + 1.02}] [expr {$dlb - 1.02}]] {
    rect li [expr {$x - 0.085}] [Y -8.83] [expr {$x + 0.085}] [Y -8.38]
    mcon $x [Y -8.75]
}
wire m1 $vss_left [Y -8.75] $vss_right [Y -8.75] 0.29
foreach x [list $vss_left $vss_right] {
    ptap $x [Y -8.75]
    mcon $x [Y -8.75]
    via $x [Y -8.75]
}

# data inverter
mos n [X 3.445] [Y -10.4] 0.42 0.15 1 0.51
mos p [X 3.445] [Y -12.0] 0.84 0.15 1 0.51
rect poly [X 3.625] [Y -10.53] [X 3.775] [Y -11.03]
rect poly [X 3.625] [Y -10.825] [X 4.435] [Y -10.675]
polycontact [X 4.35] [Y -10.75]
mcon [X 4.35] [Y -10.75]

# DB across to the stack, VSS and VDDP up and down
set db [expr {$dl + 0.765}]
set d [expr {$dlb - 0.765}]
rect li [X 3.36] [Y -11.18] [X 3.53] [Y -9.515]
rect li [expr {$db - 0.085}] [Y -9.6] [X 3.53] [Y -9.43]
rect li [X 3.87] [Y -9.98] [X 4.04] [Y -8.75]
mcon [X 3.955] [Y -8.75]
rect li [X 3.87] [Y -12.4] [X 4.04] [Y -11.98]
mcon [X 3.955] [Y -12.4]

# stack gates on D and DB
rect poly [expr {$db - 0.075}] [Y -9.3] [expr {$db + 0.075}] [Y -8.53]
polycontact $db [Y -9.3]
rect poly [expr {$d - 0.075}] [Y -9.3] [expr {$d + 0.075}] [Y -8.53]
polycontact $d [Y -9.3]
mcon $d [Y -9.3]
wire m1 [X 4.35] [Y -10.75] $d [Y -10.75] 0.23
wire m1 $d [Y -10.75] $d [Y -9.3] 0.23

# write driver VDDP
wire m1 $vddp_left [Y -12.4] $vddp_right [Y -12.4] 0.29
foreach x [list $vddp_left $vddp_right] {
    ntap $x [Y -11.6]
    mcon $x [Y -11.6]
    via $x [Y -11.6]
    via $x [Y -12.4]
}
rect nwell [expr {$vddp_left - 0.385}] [Y -12.3] [expr {$vddp_right + 0.385}] [Y -10.8]

# A well tap beside the data inverter, since the taps at the straps lie 6.0 um from its pmos.
ntap [X 4.75] [Y -11.6]
rect li [X 4.665] [Y -12.485] [X 4.835] [Y -11.6]
mcon [X 4.75] [Y -12.4]

# latch tail, two fingers on SAE
mos n [X 3.19] [Y -14.6] 1.0 0.15 2 0.51
rect poly [X 2.465] [Y -12.975] [X 4.935] [Y -12.825]
rect poly [X 3.37] [Y -13.47] [X 3.52] [Y -12.825]
rect poly [X 3.88] [Y -13.47] [X 4.03] [Y -12.825]
foreach x {2.6 4.8} {
    polycontact [X $x] [Y -12.9]
    mcon [X $x] [Y -12.9]
    via [X $x] [Y -12.9]
    rect m2 [expr {[X $x] - 0.16}] [Y -24.985] [expr {[X $x] + 0.16}] [Y -12.74]
}
foreach x {3.19 4.21} {
    rect li [expr {[X $x] - 0.085}] [Y -13.58] [expr {[X $x] + 0.085}] [Y -13.265]
    mcon [X $x] [Y -13.35]
}
wire m1 $vss_left [Y -13.35] $vss_right [Y -13.35] 0.29
foreach x [list $vss_left $vss_right] {
    ptap $x [Y -13.35]
    mcon $x [Y -13.35]
    via $x [Y -13.35]
}
rect li [X 3.615] [Y -15.085] [X 3.785] [Y -14.58]
mcon $axis [Y -15.0]

# substrate taps beside the tail
foreach x {2.36 5.04} {
    ptap [X $x] [Y -14.1]
    rect li [expr {[X $x] - 0.085}] [Y -14.1] [expr {[X $x] + 0.085}] [Y -13.265]
    mcon [X $x] [Y -13.35]
}

# Common-centroid input pair, letters A B B A in two diffusions, A B and B A. Each letter is two
# fingers around its drain with TAIL outside, and a dummy at each end of a diffusion has TAIL on
# both sides. Each diffusion is its own mirror image with A and B exchanged, so A and B fingers
# sit at the same distances from the diffusion ends. A B B A B A A B in one diffusion would need
# fingers of 0.375 um for 3 um a side, under the kit's 0.42 um transistor width (diff/tap.2).
set islands {{A B} {B A}}
set pitch 0.76
set finger 0.75
set length 0.4
set centre [Y -16.7]
set bottom [expr {$centre - $finger / 2.0}]
set half [expr {3.5 * $pitch}]

# region i of diffusion k, gate i of diffusion k (0 and 5 are dummies) and its letter
proc region {k i} {
    global axis pitch half
    return [expr {$axis + (2 * $k - 1) * $half + ($i - 3) * $pitch}]
}
proc gate {k i} { global pitch; return [expr {[region $k $i] + $pitch / 2.0}] }
proc letter {k i} {
    global islands
    if {$i == 0 || $i == 5} { return D }
    return [lindex $islands $k [expr {($i - 1) / 2}]]
}
foreach k {0 1} {
    mos n [region $k 0] $bottom $finger $length 6 $pitch
}

# each letter's distances from the ends of its diffusion
proc mean {values} { return [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}] }
foreach name {A B} {
    set near {}
    set far {}
    foreach k {0 1} {
        set left [expr {[region $k 0] - 0.145}]
        set right [expr {[region $k 6] + 0.145}]
        for {set i 0} {$i < 6} {incr i} {
            if {[letter $k $i] ne $name} { continue }
            lappend near [format %.3f [expr {[gate $k $i] - $length / 2.0 - $left}]]
            lappend far [format %.3f [expr {$right - [gate $k $i] - $length / 2.0}]]
        }
    }
    puts "input pair $name: fingers from the left end $near um, from the right end $far um,\
        means [format %.3f [mean $near]] and [format %.3f [mean $far]] um"
}

# drains of each letter, and TAIL columns to the rails above and below
foreach k {0 1} {
    for {set i 0} {$i <= 6} {incr i} {
        set x [region $k $i]
        if {$i != 2 && $i != 4} {
            rect li [expr {$x - 0.085}] [Y -18.485] [expr {$x + 0.085}] [Y -14.915]
            mcon $x [Y -15.0]
            mcon $x [Y -18.4]
        } elseif {[letter $k [expr {$i - 1}]] eq "A"} {
            rect li [expr {$x - 0.085}] [Y -16.4] [expr {$x + 0.085}] [Y -15.415]
            mcon $x [Y -15.5]
        } else {
            rect li [expr {$x - 0.085}] [Y -17.985] [expr {$x + 0.085}] [Y -17.0]
            mcon $x [Y -17.9]
        }
    }
}
wire m1 [region 0 0] [Y -15.0] [region 1 6] [Y -15.0] 0.29
wire m1 [region 0 0] [Y -18.4] [region 1 6] [Y -18.4] 0.29

# A gates contacted above and B gates below
foreach k {0 1} {
    for {set i 1} {$i < 5} {incr i} {
        set x [gate $k $i]
        if {[letter $k $i] eq "A"} {
            rect poly [expr {$x - 0.2}] [Y -16.195] [expr {$x + 0.2}] [Y -15.835]
            polycontact $x [Y -16.0]
            mcon $x [Y -16.0]
        } else {
            rect poly [expr {$x - 0.2}] [Y -17.565] [expr {$x + 0.2}] [Y -17.205]
            polycontact $x [Y -17.4]
            mcon $x [Y -17.4]
        }
    }
}

# XA, DL, DLB and XB buses of one length, from the DL strap to the DLB strap
foreach y {-15.5 -16.0 -17.4 -17.9} {
    wire m1 $dl [Y $y] $dlb [Y $y] 0.29
}

# DL lands on the upper bus and DLB on the lower one
via $dl [Y -16.0]
via $dlb [Y -17.4]

# Dummy gates go to TAIL, not VSS, so that each dummy has gate, source and drain on one
# net and LVS drops it. With the gate at its source it is off all the same.
foreach {k i} {0 0 0 5 1 0 1 5} {
    set x [gate $k $i]
    rect poly [expr {$x - 0.2}] [Y -19.065] [expr {$x + 0.2}] $bottom
    polycontact $x [Y -18.9]
    mcon $x [Y -18.9]
    wire m1 $x [Y -18.9] $x [Y -18.4] 0.29
}

# XA and XB straps of equal length
rect m2 [X 1.64] [Y -24.31] [X 1.96] [Y -15.34]
rect m2 [X 5.44] [Y -24.31] [X 5.76] [Y -15.34]
via [X 1.8] [Y -15.5]
via [X 5.6] [Y -17.9]

# cross-coupled nmos mirrored about the axis
mos n [X 1.8] [Y -21.0] 1.0 0.15 1 1.02
mos n [X 5.6] [Y -21.0] 1.0 0.15 1 -1.02
via [X 1.8] [Y -20.5]
mcon [X 1.8] [Y -20.5]
via [X 5.6] [Y -20.5]
mcon [X 5.6] [Y -20.5]

# cross-coupled pmos on the same gates
mos p [X 1.8] [Y -23.2] 1.0 0.15 1 1.02
mos p [X 5.6] [Y -23.2] 1.0 0.15 1 -1.02
rect poly [X 2.235] [Y -23.33] [X 2.385] [Y -19.87]
rect poly [X 5.015] [Y -23.33] [X 5.165] [Y -19.87]

# SB and RB columns, gates crossed on metal1
rect li [X 2.735] [Y -25.585] [X 2.905] [Y -20.96]
rect li [X 4.495] [Y -25.585] [X 4.665] [Y -20.96]
polycontact [X 2.31] [Y -21.28]
polycontact [X 5.09] [Y -21.72]
mcon [X 2.31] [Y -21.28]
mcon [X 4.58] [Y -21.28]
wire m1 [X 2.31] [Y -21.28] [X 4.58] [Y -21.28] 0.29
mcon [X 2.82] [Y -21.72]
mcon [X 5.09] [Y -21.72]
wire m1 [X 2.82] [Y -21.72] [X 5.09] [Y -21.72] 0.29

# cross-coupled pmos VDDP
mcon [X 1.8] [Y -22.7]
mcon [X 5.6] [Y -22.7]
wire m1 $vddp_left [Y -22.7] $vddp_right [Y -22.7] 0.29

# Well and substrate taps at the axis keep the latch's devices within 6 um of a tap. The
# substrate tap takes VSS on metal2 down the axis from the tail's VSS line.
ntap $axis [Y -22.7]
mcon $axis [Y -22.7]
ptap $axis [Y -20.5]
mcon $axis [Y -20.5]
via $axis [Y -20.5]
via $axis [Y -13.35]
rect m2 [expr {$axis - 0.07}] [Y -20.5] [expr {$axis + 0.07}] [Y -13.35]

# precharge pmos on SAE
mos p [X 1.8] [Y -24.4] 0.5 0.15 2 0.51
mos p [X 5.6] [Y -24.4] 0.5 0.15 2 -0.51
via [X 1.8] [Y -24.15]
mcon [X 1.8] [Y -24.15]
via [X 5.6] [Y -24.15]
mcon [X 5.6] [Y -24.15]
foreach {x end} [list 2.31 $vddp_left 5.09 $vddp_right] {
    rect li [expr {[X $x] - 0.085}] [Y -23.92] [expr {[X $x] + 0.085}] [Y -23.465]
    mcon [X $x] [Y -23.55]
    wire m1 [X $x] [Y -23.55] $end [Y -23.55] 0.29
}
rect poly [X 1.98] [Y -24.9] [X 5.72] [Y -24.75]
foreach x {2.055 2.565 4.835 5.345} {
    rect poly [expr {[X $x] - 0.075}] [Y -24.9] [expr {[X $x] + 0.075}] [Y -24.53]
}
polycontact [X 3.7] [Y -24.825]
mcon [X 3.7] [Y -24.825]
wire m1 [X 2.6] [Y -24.825] [X 4.8] [Y -24.825] 0.29
via [X 2.6] [Y -24.825]
via [X 4.8] [Y -24.825]

# SB and RB across to the SR latch inputs
rect li [X 2.735] [Y -25.585] [X 3.405] [Y -25.415]
rect li [X 3.995] [Y -25.585] [X 4.665] [Y -25.415]

# SR latch nands sharing VDDP and VSS at the axis
mos p [X 2.18] [Y -27.9] 2.0 0.15 4 0.76
mos n [X 2.18] [Y -31.5] 2.0 0.15 4 0.76
foreach x {2.56 3.32 4.08 4.84} {
    rect poly [expr {[X $x] - 0.075}] [Y -29.63] [expr {[X $x] + 0.075}] [Y -27.77]
}
rect poly [X 3.245] [Y -25.77] [X 3.395] [Y -25.5]
rect poly [X 4.005] [Y -25.77] [X 4.155] [Y -25.5]
polycontact [X 3.32] [Y -25.5]
polycontact [X 4.08] [Y -25.5]

# SR latch VDDP and VSS
wire m1 $vddp_left [Y -26.9] $vddp_right [Y -26.9] 0.29
foreach x {2.18 3.7 5.22} {
    mcon [X $x] [Y -26.9]
}
foreach x [list $vddp_left $vddp_right] {
    ntap $x [Y -26.9]
    mcon $x [Y -26.9]
    via $x [Y -26.9]
    via $x [Y -22.7]
    via $x [Y -23.55]
}
rect nwell [expr {$vddp_left - 0.385}] [Y -28.3] [expr {$vddp_right + 0.385}] [Y -21.7]
wire m1 $vss_left [Y -30.5] $vss_right [Y -30.5] 0.29
mcon [X 3.7] [Y -30.5]
ptap $axis [Y -31.975]
rect li [expr {$axis - 0.085}] [Y -31.975] [expr {$axis + 0.085}] [Y -31.5]
foreach x [list $vss_left $vss_right] {
    ptap $x [Y -30.5]
    mcon $x [Y -30.5]
    via $x [Y -30.5]
}

# SR latch outputs and their cross-coupling
rect li [X 2.095] [Y -29.52] [X 2.265] [Y -28.115]
rect li [X 2.855] [Y -28.285] [X 3.025] [Y -27.88]
rect li [X 2.095] [Y -28.285] [X 3.025] [Y -28.115]
rect li [X 5.135] [Y -29.52] [X 5.305] [Y -28.115]
rect li [X 4.375] [Y -28.985] [X 4.545] [Y -27.88]
rect li [X 4.375] [Y -28.285] [X 5.305] [Y -28.115]
rect li [X 4.115] [Y -28.985] [X 4.545] [Y -28.815]
polycontact [X 2.56] [Y -28.9]
polycontact [X 4.84] [Y -28.9]
mcon [X 2.94] [Y -28.2]
mcon [X 4.84] [Y -28.9]
wire m1 [X 2.94] [Y -28.2] [X 4.84] [Y -28.2] 0.29
wire m1 [X 4.84] [Y -28.2] [X 4.84] [Y -28.9] 0.29
mcon [X 4.2] [Y -28.9]
mcon [X 2.56] [Y -28.9]
wire m1 [X 2.56] [Y -28.9] [X 4.2] [Y -28.9] 0.29

# remaining port labels
pin OUT metal1 [X 3.5] [Y -28.2]
pin OUT_B metal1 [X 3.3] [Y -28.9]
pin D metal1 [X 4.9] [Y -10.75]
pin SAE metal1 [X 3.2] [Y -24.825]

block_size slice
gds write build/layout/slice.gds
quit -noprompt
