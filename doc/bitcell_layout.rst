Bit-cell layout
===============

The cell is drawn by ``layout/bitcell.tcl`` with the schematic's devices: pull-down 1.0/0.15 um,
access 0.64/0.15 um and pull-up 0.42/0.15 um. Its diffusions run parallel to the bit lines.
The left half holds the BL side's pull-down and access device on one n diffusion and its
pull-up on one p diffusion; the right half is the left half turned 180 degrees about the cell's
centre. Q and QB, BL and BLB, and the two access gates are therefore images of each other, and
so are their wiring capacitances. The cell is 4.42 um wide and 1.20 um high, 5.304 um2.

Rows are mirrored, so the VSS, VDDA and bit-line contacts on a row's edge are shared with the
row beyond it. Columns sit side by side without mirroring. BL and BLB run on metal2 at
x = 0.82 and 3.60 um, VSS on metal2 at 0.30 and 4.12 um, VDDA on metal2 at 2.21 um. The word
line is two poly gates, one per access device, both contacted in every cell to a metal1 strap
0.14 um wide at the row's centre, which runs from edge to edge so that a row of cells is one net.
No tap sits in the cell.

Width
-----

Across each half, from the cell edge to the centre:

.. list-table::
   :header-rows: 1

   * - Part
     - um
     - Set by
   * - Edge to the n diffusion
     - 0.135
     - half the 0.27 um diffusion spacing to the next column
   * - Pull-down width
     - 1.000
     - schematic
   * - n diffusion to n-well
     - 0.340
     - diff/tap.9
   * - n-well over p diffusion
     - 0.180
     - diff/tap.8
   * - Pull-up width
     - 0.420
     - schematic
   * - p diffusion to the centre
     - 0.135
     - half the 0.27 um spacing between the two pull-ups
   * - Half width
     - 2.210
     -

The access device's 0.64 um diffusion sits on the inner side of the pull-down's 1.0 um, so each
pull-down faces the neighbouring column's narrower access diffusion. The outer 0.36 um of the
pull-down's drain reaches 0.10 um past the row's centre, and the neighbour's turned drain as far
the other way, so that the two diffusions stand side by side over 0.20 um of height, 0.27 um
apart, and their n implants overlap 0.45 um in height. Stopped at the centre, the implants of two
upright cells met corner to corner in a neck 0.25 um high, which the kit's KLayout deck reports
as nsdm.2 (0.38 um minimum width). The strip adds 0.036 um2 of junction to Q and to QB alike.

Height
------

.. list-table::
   :header-rows: 1

   * - Part
     - um
     - Set by
   * - Lower edge to the inverter gates
     - 0.24
     - the gate contacts of two mirrored rows, 0.27 um pads 0.21 um apart (poly.2)
   * - Inverter gate to the access gate
     - 0.72
     - the far gate's contact 0.19 um beyond the pull-up's drain (licon.14), and the access gate's metal1 landing 0.14 um clear of the strap
   * - Access gate to the upper edge
     - 0.24
     - as the lower edge
   * - Height
     - 1.20
     -

Without the metal1 landing that the replica cell needs on its access gates, the middle part
could be 0.635 um and the cell 1.115 um high.

Tap rows
--------

Substrate taps on VSS and a well tap on VDDA sit in tap rows 1.96 um high below row 0, between
rows 7 and 8 and above row 15. VSS and VDDA cross each tap row on metal1 and continue into the
next column. The taps stand 0.63 um inside the row, so that their implants keep 0.38 um from the
cells' (nsdm.2, psdm.2 in the kit's KLayout deck). Row 8 is mirrored, so that each tap row faces
BL and BLB alike and the two bit lines get the same number of contacts. In the column,
``layout/column.tcl``, the mux leg lies below the lower tap row and the precharge above the upper
one, each in a VDDP n-well 1.27 um from the cells' n-well.

Replica variants
----------------

``bitcell`` takes three options for the replica column. ``wordline 0`` leaves the strap
unconnected and gives each access gate a metal1 landing at (1.41, 0.96) and (3.01, 0.24) um in an
upright cell, where a via1 reaches a vertical metal2 line. ``bitlines 0`` leaves out the bit-line
contacts. ``hold 0`` ties the BL side's inverter input to VDDA, so that Q holds 0.

Figures
-------

``make layout`` draws a tile of four columns by six rows with three tap rows
(``layout/tile.tcl``), runs Magic's full DRC on it and extracts it with capacitance only. The
columns sit side by side in three upright and three mirrored rows, so that the kit's KLayout
deck, run on the tile through signoff's drc check, sees every way two cells meet.
``python3 -m reveille.tile build/layout/tile/tile.spice`` checks that each word line reaches both
access gates of every column and each bit line every row, and measures the cell in row 1,
column 1. ``python3 scripts/tap_distance.py`` gives each block's largest distance from a
diffusion to a tap of its own well.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Magic DRC errors in the tile
     - 0
     - 0
   * - KLayout DRC items in the tile, the kit's deck
     - 0
     - 0
   * - Q wiring
     - 0.632 fF
     -
   * - QB wiring
     - 0.632 fF
     -
   * - Q against QB
     - 0.01 %
     - 5 %
   * - Word line into BL
     - 0.070 fF
     -
   * - Word line into BLB
     - 0.070 fF
     -
   * - BL against BLB coupling
     - 0.00 %
     - 10 %
   * - Largest diffusion-to-tap distance, column and slice
     - 5.57 um
     - 6 um
