drc off
load slice
units internal
snap internal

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

# column pitch, row pitch and axis
set width 7.4
set row 1.8
set axis 3.7

# A sign of -1 draws the cell upside down, so that mirrored rows share their VSS, VDDA and
# bit-line contacts.
proc at {y} { global base sign; return [expr {$base + $sign * $y}] }
proc ax {x} { global flip width; return [expr {$flip ? $width - $x : $x}] }

proc bitcell {word} {
    global flip
    foreach flip {0 1} {
        # pull-down and access diffusion
        rect ndiff [ax 1.0] [at -0.145] [ax 2.0] [at 0.9]
        rect ndiff [ax 1.36] [at 0.9] [ax 2.0] [at 1.945]

        # pull-up diffusion
        rect pdiff [ax 2.52] [at -0.145] [ax 2.94] [at 1.045]

        # inverter gate and its contact pad
        rect poly [ax 0.87] [at 0.375] [ax 3.42] [at 0.525]
        rect poly [ax 3.15] [at 0.285] [ax 3.42] [at 0.615]

        # substrate tap
        spot psd [ax 0.36] [at 0] 0.205 0.205

        # VSS bar and bit-line li
        rect li [ax 0.195] [at -0.085] [ax 2.02] [at 0.085]
        rect li [ax 1.34] [at 1.715] [ax 2.02] [at 1.885]

        # contacts
        spot psc [ax 0.36] [at 0] 0.085 0.085
        rect ndc [ax 1.06] [at -0.085] [ax 1.94] [at 0.085]
        rect ndc [ax 1.42] [at 0.815] [ax 1.94] [at 0.985]
        rect ndc [ax 1.42] [at 1.715] [ax 1.94] [at 1.885]
        rect pdc [ax 2.58] [at -0.085] [ax 2.88] [at 0.085]
        rect pdc [ax 2.58] [at 0.815] [ax 2.88] [at 0.985]
        spot pc [ax 4.115] [at 0.45] 0.085 0.085

        # VSS and bit line up to metal2
        mcon [ax 0.36] [at 0]
        via [ax 0.36] [at 0]
        mcon [ax 1.68] [at 1.8]
        via [ax 1.68] [at 1.8]
    }

    # word line, contacted at the left end
    rect poly 0.845 [at 1.275] 6.17 [at 1.425]
    spot poly 0.98 [at 1.35] 0.135 0.165
    spot li 0.98 [at 1.35] 0.085 0.165
    spot pc 0.98 [at 1.35] 0.085 0.085
    mcon 0.98 [at 1.35]
    pin $word metal1 0.86 [at 1.35]

    # Q on li to the right gate, QB on metal1 to the left gate
    rect li 1.34 [at 0.815] 4.20 [at 0.985]
    rect li 4.03 [at 0.285] 4.20 [at 0.985]
    rect li 4.44 [at 0.815] 6.06 [at 0.985]
    spot li 3.285 [at 0.45] 0.085 0.165
    spot pc 3.285 [at 0.45] 0.085 0.085
    rect m1 3.14 [at 0.305] 3.43 [at 1.015]
    rect m1 3.14 [at 0.785] 4.815 [at 1.015]
    mcon 3.285 [at 0.45]
    mcon 4.67 [at 0.9]

    # VDDA bar, well tap and strap
    rect li 2.50 [at -0.085] 4.90 [at 0.085]
    spot nsd 3.7 [at 0] 0.205 0.205
    spot nsc 3.7 [at 0] 0.085 0.085
    mcon 3.7 [at 0]
    via 3.7 [at 0]
}

# array of 16 rows
for {set r 0} {$r < 16} {incr r} {
    if {$r % 2 == 0} {
        set base [expr {$r * $row}]
        set sign 1
    } else {
        set base [expr {($r + 1) * $row}]
        set sign -1
    }
    bitcell WL$r
}
set top [expr {16 * $row}]
rect nwell 2.34 -0.385 5.06 [expr {$top + 0.385}]

# VSS, BL, VDDA and BLB straps
rect m2 0.2 -31.0 0.52 [expr {$top + 0.16}]
rect m2 6.88 -31.0 7.2 [expr {$top + 0.16}]
rect m2 3.54 -0.16 3.86 [expr {$top + 0.16}]
rect m2 1.52 -4.26 1.84 32.87
rect m2 5.56 -4.26 5.88 32.87
pin VDDA metal2 3.7 [expr {$top / 2.0 + 0.9}]
pin BL metal2 1.68 [expr {$top / 2.0 + 0.9}]
pin BLB metal2 5.72 [expr {$top / 2.0 + 0.9}]
pin VSS metal2 0.36 [expr {$top / 2.0 + 0.9}]

# VDDP straps down both sides of the periphery
rect m2 7.6 -31.0 7.92 30.86
rect m2 -0.52 -31.0 -0.2 -3.94

# precharge pair and equaliser
mos p 1.68 31.0 0.84 0.15 2 2.02
mos p 1.68 32.5 0.42 0.15 1 4.04
rect poly 0.765 31.97 4.785 32.12
rect poly 3.625 32.12 3.775 32.37
polycontact 0.9 32.045
mcon 0.9 32.045
pin PRE_B metal1 0.78 32.045
foreach x {1.68 5.72} {
    mcon $x 31.42
    via $x 31.42
    mcon $x 32.71
    via $x 32.71
}
rect li 3.615 30.615 3.785 31.02
mcon 3.7 30.7
ntap 6.6 31.42
rect li 6.515 30.615 6.685 31.42
mcon 6.6 30.7
wire m1 3.7 30.7 7.76 30.7 0.29
via 7.76 30.7
rect nwell 1.3 30.46 7.0 33.2

# mux leg, a transmission gate on each bit line
foreach {dl bl} {1.04 1.68 6.36 5.72} {
    mos n $dl -2.5 1.5 0.15 1 [expr {$bl - $dl}]
    mos p $dl -4.6 1.0 0.15 1 [expr {$bl - $dl}]
    foreach y {-1.75 -4.1} {
        mcon $dl $y
        via $dl $y
        mcon $bl $y
        via $bl $y
    }
}

# SEL gates
rect poly 1.285 -2.93 6.115 -2.78
rect poly 1.285 -2.93 1.435 -2.63
rect poly 5.965 -2.93 6.115 -2.63
polycontact 3.7 -2.855
mcon 3.7 -2.855
pin SEL metal1 3.58 -2.855

# SEL_B gates and the well's taps
rect poly 1.285 -5.03 6.115 -4.88
rect poly 1.285 -5.03 1.435 -4.73
rect poly 5.965 -5.03 6.115 -4.73
polycontact 3.7 -4.955
mcon 3.7 -4.955
pin SEL_B metal1 3.58 -4.955
foreach x {-0.36 7.76} {
    ntap $x -4.1
    mcon $x -4.1
    via $x -4.1
}
rect nwell -0.745 -5.3 8.145 -3.3

# data lines
rect m2 0.88 -17.56 1.2 -1.59
rect m2 6.2 -17.56 6.52 -1.59
pin DL metal2 1.04 -3.0
pin DLB metal2 6.36 -3.0

# write driver stacks, enable device next to the data line
mos n 1.04 -8.4 2.0 0.15 2 0.51
mos n 6.36 -8.4 2.0 0.15 2 -0.51
mcon 1.04 -7.4
via 1.04 -7.4
mcon 6.36 -7.4
via 6.36 -7.4
rect poly 1.22 -6.05 6.18 -5.9
rect poly 1.22 -6.27 1.37 -5.9
rect poly 6.03 -6.27 6.18 -5.9
polycontact 3.7 -5.975
mcon 3.7 -5.975
pin WDEN metal1 3.58 -5.975

# write driver VSS
foreach x {2.06 5.34} {
    rect li [expr {$x - 0.085}] -8.83 [expr {$x + 0.085}] -8.38
    mcon $x -8.75
}
wire m1 0.36 -8.75 7.04 -8.75 0.29
foreach x {0.36 7.04} {
    ptap $x -8.75
    mcon $x -8.75
    via $x -8.75
}

# data inverter
mos n 3.445 -10.4 0.42 0.15 1 0.51
mos p 3.445 -12.0 0.84 0.15 1 0.51
rect poly 3.625 -10.53 3.775 -11.03
rect poly 3.625 -10.825 4.435 -10.675
polycontact 4.35 -10.75
mcon 4.35 -10.75

# DB across to the stack, VSS and VDDP up and down
rect li 3.36 -11.18 3.53 -9.515
rect li 1.72 -9.6 3.53 -9.43
rect li 3.87 -9.98 4.04 -8.75
mcon 3.955 -8.75
rect li 3.87 -12.4 4.04 -11.98
mcon 3.955 -12.4

# stack gates on D and DB
rect poly 1.73 -9.3 1.88 -8.53
polycontact 1.805 -9.3
rect poly 5.52 -9.3 5.67 -8.53
polycontact 5.595 -9.3
mcon 5.595 -9.3
wire m1 4.35 -10.75 5.595 -10.75 0.23
wire m1 5.595 -10.75 5.595 -9.3 0.23

# write driver VDDP
wire m1 -0.36 -12.4 7.76 -12.4 0.29
foreach x {-0.36 7.76} {
    ntap $x -11.6
    mcon $x -11.6
    via $x -11.6
    via $x -12.4
}
rect nwell -0.745 -12.3 8.145 -10.8

# latch tail, two fingers on SAE
mos n 3.19 -14.6 1.0 0.15 2 0.51
rect poly 2.465 -12.975 4.935 -12.825
rect poly 3.37 -13.47 3.52 -12.825
rect poly 3.88 -13.47 4.03 -12.825
foreach x {2.6 4.8} {
    polycontact $x -12.9
    mcon $x -12.9
    via $x -12.9
    rect m2 [expr {$x - 0.16}] -24.985 [expr {$x + 0.16}] -12.74
}
foreach x {3.19 4.21} {
    rect li [expr {$x - 0.085}] -13.58 [expr {$x + 0.085}] -13.265
    mcon $x -13.35
}
wire m1 0.36 -13.35 7.04 -13.35 0.29
foreach x {0.36 7.04} {
    ptap $x -13.35
    mcon $x -13.35
    via $x -13.35
}
rect li 3.615 -15.085 3.785 -14.58

# Common-centroid input pair. Regions from the left are TAIL TAIL XA TAIL XB TAIL XB TAIL XA
# TAIL TAIL, so every letter's outer diffusions are TAIL and the end dummies see TAIL on both sides.
set centre -16.7
set pitch 0.76
mos n [expr {$axis - 5 * $pitch}] [expr {$centre - 0.375}] 0.75 0.4 10 $pitch
proc region {i} { global axis pitch; return [expr {$axis + ($i - 5) * $pitch}] }
proc gate {i} { global axis pitch; return [expr {$axis + ($i - 4.5) * $pitch}] }

# tail tracks above and below
foreach i {0 1 3 5 7 9 10} {
    set x [region $i]
    rect li [expr {$x - 0.085}] -18.485 [expr {$x + 0.085}] -14.915
    mcon $x -15.0
    mcon $x -18.4
}
wire m1 [region 0] -15.0 [region 10] -15.0 0.29
wire m1 [region 0] -18.4 [region 10] -18.4 0.29

# XA above and XB below on equal tracks
foreach i {2 8} {
    set x [region $i]
    rect li [expr {$x - 0.085}] -16.4 [expr {$x + 0.085}] -15.415
    mcon $x -15.5
}
foreach i {4 6} {
    set x [region $i]
    rect li [expr {$x - 0.085}] -17.985 [expr {$x + 0.085}] -17.0
    mcon $x -17.9
}
wire m1 1.42 -15.5 5.98 -15.5 0.29
wire m1 1.42 -17.9 5.98 -17.9 0.29

# DL gates contacted above, DLB gates below
foreach i {1 2 7 8} {
    set x [gate $i]
    rect poly [expr {$x - 0.2}] -16.195 [expr {$x + 0.2}] -15.835
    polycontact $x -16.0
    mcon $x -16.0
}
foreach i {3 4 5 6} {
    set x [gate $i]
    rect poly [expr {$x - 0.2}] -17.565 [expr {$x + 0.2}] -17.205
    polycontact $x -17.4
    mcon $x -17.4
}
wire m1 1.04 -16.0 6.36 -16.0 0.29
wire m1 1.04 -17.4 6.36 -17.4 0.29

# DL lands on the upper bus and DLB on the lower one. Both straps run down to the lower bus so
# that their lengths match.
via 1.04 -16.0
via 6.36 -17.4

# Dummy gates go to TAIL, not VSS, so that each dummy has gate, source and drain on one
# net and LVS drops it. With the gate at its source it is off all the same.
foreach i {0 9} {
    set x [gate $i]
    rect poly [expr {$x - 0.2}] -19.065 [expr {$x + 0.2}] -17.205
    polycontact $x -18.9
    mcon $x -18.9
    wire m1 $x -18.9 $x -18.4 0.29
}

# XA and XB straps of equal length
rect m2 1.64 -24.31 1.96 -15.34
rect m2 5.44 -24.31 5.76 -15.34
via 1.8 -15.5
via 5.6 -17.9

# cross-coupled nmos mirrored about the axis
mos n 1.8 -21.0 1.0 0.15 1 1.02
mos n 5.6 -21.0 1.0 0.15 1 -1.02
via 1.8 -20.5
mcon 1.8 -20.5
via 5.6 -20.5
mcon 5.6 -20.5

# cross-coupled pmos on the same gates
mos p 1.8 -23.2 1.0 0.15 1 1.02
mos p 5.6 -23.2 1.0 0.15 1 -1.02
rect poly 2.235 -23.33 2.385 -19.87
rect poly 5.015 -23.33 5.165 -19.87

# SB and RB columns, gates crossed on metal1
rect li 2.735 -25.585 2.905 -20.96
rect li 4.495 -25.585 4.665 -20.96
polycontact 2.31 -21.28
polycontact 5.09 -21.72
mcon 2.31 -21.28
mcon 4.58 -21.28
wire m1 2.31 -21.28 4.58 -21.28 0.29
mcon 2.82 -21.72
mcon 5.09 -21.72
wire m1 2.82 -21.72 5.09 -21.72 0.29

# cross-coupled pmos VDDP
mcon 1.8 -22.7
mcon 5.6 -22.7
wire m1 -0.36 -22.7 1.8 -22.7 0.29
wire m1 5.6 -22.7 7.76 -22.7 0.29

# precharge pmos on SAE
mos p 1.8 -24.4 0.5 0.15 2 0.51
mos p 5.6 -24.4 0.5 0.15 2 -0.51
via 1.8 -24.15
mcon 1.8 -24.15
via 5.6 -24.15
mcon 5.6 -24.15
foreach {x end} {2.31 -0.36 5.09 7.76} {
    rect li [expr {$x - 0.085}] -23.92 [expr {$x + 0.085}] -23.465
    mcon $x -23.55
    wire m1 $x -23.55 $end -23.55 0.29
}
rect poly 1.98 -24.9 5.72 -24.75
foreach x {2.055 2.565 4.835 5.345} {
    rect poly [expr {$x - 0.075}] -24.9 [expr {$x + 0.075}] -24.53
}
polycontact 3.7 -24.825
mcon 3.7 -24.825
wire m1 2.6 -24.825 4.8 -24.825 0.29
via 2.6 -24.825
via 4.8 -24.825

# SB and RB across to the SR latch inputs
rect li 2.735 -25.585 3.405 -25.415
rect li 3.995 -25.585 4.665 -25.415

# SR latch nands sharing VDDP and VSS at the axis
mos p 2.18 -27.9 2.0 0.15 4 0.76
mos n 2.18 -31.5 2.0 0.15 4 0.76
foreach x {2.56 3.32 4.08 4.84} {
    rect poly [expr {$x - 0.075}] -29.63 [expr {$x + 0.075}] -27.77
}
rect poly 3.245 -25.77 3.395 -25.5
rect poly 4.005 -25.77 4.155 -25.5
polycontact 3.32 -25.5
polycontact 4.08 -25.5

# SR latch VDDP and VSS
wire m1 -0.36 -26.9 7.76 -26.9 0.29
foreach x {2.18 3.7 5.22} {
    mcon $x -26.9
}
foreach x {-0.36 7.76} {
    ntap $x -26.9
    mcon $x -26.9
    via $x -26.9
    via $x -22.7
    via $x -23.55
}
rect nwell -0.745 -28.3 8.145 -21.7
wire m1 0.36 -30.5 7.04 -30.5 0.29
mcon 3.7 -30.5
foreach x {0.36 7.04} {
    ptap $x -30.5
    mcon $x -30.5
    via $x -30.5
}

# SR latch outputs and their cross-coupling
rect li 2.095 -29.52 2.265 -28.115
rect li 2.855 -28.285 3.025 -27.88
rect li 2.095 -28.285 3.025 -28.115
rect li 5.135 -29.52 5.305 -28.115
rect li 4.375 -28.985 4.545 -27.88
rect li 4.375 -28.285 5.305 -28.115
rect li 4.115 -28.985 4.545 -28.815
polycontact 2.56 -28.9
polycontact 4.84 -28.9
mcon 2.94 -28.2
mcon 4.84 -28.9
wire m1 2.94 -28.2 4.84 -28.2 0.29
wire m1 4.84 -28.2 4.84 -28.9 0.29
mcon 4.2 -28.9
mcon 2.56 -28.9
wire m1 2.56 -28.9 4.2 -28.9 0.29

# remaining port labels
pin OUT metal1 3.5 -28.2
pin OUT_B metal1 3.3 -28.9
pin VDDP metal2 7.76 0.0
pin D metal1 4.9 -10.75
pin SAE metal1 3.2 -24.825

gds write build/layout/slice.gds
quit -noprompt
