Input timing
============

The control block takes CE, WE, A[5:0] and D[3:0] through twelve transparent latches. A latch is
open while CLK is low and the previous access has ended, and it shuts when CLK rises. Its
window signal OPEN comes from CLK through an inverter_x1, a nand3_x1 (OPEN_B) and an
inverter_x4. The same edge starts the cycle gate, whose output WLEN enables the row decoder's
gated predecode, the write driver enable WDEN and, through the replica and the trim delay, the
sense enable SAE. This page gives the setup and hold of every input group and the least CLK high
time of a write, at the slow and fast corners, and the values that the datasheet should carry.

Definitions
-----------

Every time is taken between 50 % crossings at the control block's pins, after the bench's
drivers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Setup
     - The least time from the input's crossing to CLK's rising crossing at which the access still
       takes the new value. The latched node inside control settles to the new value, the access
       reaches the right word line, cells and outputs, and no event of the access comes more than
       5 % later after CLK than with the input a full half cycle (10 ns) ahead of the edge.
   * - Hold
     - The least time after CLK's rising crossing at which the input may change without the access
       taking the new value. The latched node and its complement stay on their side of VDD/2 until
       the latches reopen, and so do the nets that the latch drives.
   * - Least CLK high of a write
     - The least CLK high time at which a write of the inverse word flips all four cells, and the
       cells keep the new value after the word line has fallen below 10 % of VDD.

The events held to the 5 % push-out are the word line's rise for every access, WDEN's rise and
each cell's flip for a write, and SAE's rise for a read. A setup or hold may be negative and is
given as it comes.

Each group is switched as a whole. A[5:2] moves between rows 0 and 15, A[1:0] between column
addresses 0 and 3, and D[3:0] between 0x0 and 0xF, so the figure of a group is that of its
latest bit, and every other row or column is checked for a wrong word line or a wrong select.
"Rise" and "fall" name the direction of the input's change.

The bench
---------

Two command benches, ``reveille/input_timing.py`` and ``reveille/write_time.py``, simulate the
schematic of the control block in transistors with its loads from the macro.

.. list-table::
   :header-rows: 1

   * - Net
     - Load
   * - RA[3:0], WLEN
     - ``row_decoder``, whose sixteen word lines each carry sixteen cells' access devices
   * - WLEN, PRE_B, HOLD
     - ``replica`` and ``trim_delay`` at code 1, so SAE ends a read as in the macro
   * - PRE_B, SEL[3:0], SEL_B[3:0]
     - Sixteen columns built from ``circuits/column.spice`` with its estimated wire loads
   * - WDEN, DW[3:0], SAE
     - A ``write_driver`` and a ``sense_latch`` on each bit group's data lines, as
       ``benches/column.sp`` attaches them
   * - Q[3:0]
     - An inverter_x4 each, as in the macro benches

Rows 0 and 15 of every column hold whole 6T cells, which the benches preset, write and read.
The other fourteen rows hold only the cells' two access devices, sized from
``circuits/bitcell_half.spice``, with the storage side on the rail that a cell holding 0 puts
there. They load the word lines and bit lines as cells do and keep each run under a minute at
ss_n40C_1v62. VDDP comes from an ideal source at VDD and HOLD is held low, so the header's drop
is not in these figures. Every input and CLK is driven from a PWL source with 100 ps ramps
through an inverter_x1 and an inverter_x4 on the bench's rail. The write-time bench ramps its
clock source in 50 ps, so that pulses shorter than 0.1 ns still reach the pin.

The input timing bench gives each trial a 20 ns cycle of its own, five trials to a run, and no
two trials of a run use the same word. Each figure is found by bisection in seven steps, and
all ten figures of a kind advance together, two runs to a step. A search starts from a bracket of
-1.0 to 1.56 ns for setup and hold, which seven steps narrow to 20 ps, and from 0.06 to 0.70 ns
for the CLK high time, narrowed to 5 ps. The figure is the one measured at the pins at the least
passing candidate. A search that never passes, or never fails, ends the bench without a figure.
Before the setup searches, one run per batch takes every event's delay with the input a half
cycle ahead of the edge, and every trial must pass there.

The decks use KLU with ``trtol=1`` and a 1 ns step ceiling. At the default ``trtol`` of 7 the
word line rose 49 ps late at ss_n40C_1v62 even under a 0.2 ns ceiling. With ``trtol=1`` it rose
within 1 ps of a run held to 50 ps steps.

Results
-------

Every figure below was printed by one ``make timing`` run on the sources committed as bc8682f,
in which WDEN waits for PRE_B and the hold check of D watches the write driver's gates. All
figures come from the schematic of the control block with the loads above, on nominal devices.
The columns then still carried their estimated wire loads. Once the array was drawn, the bench
took the wiring of the array's extraction in their place, and ``write_time`` gave 0.410 ns at
ss_n40C_1v62 against 0.415 ns below.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - Bench
     - ss_n40C_1v62
     - ff_085C_1v98
     - fs_n40C_1v62
   * - Setup, CE rise
     - input_timing
     - 0.103
     - 0.033
     -
   * - Setup, CE fall
     - input_timing
     - -0.019
     - -0.013
     -
   * - Setup, WE rise
     - input_timing
     - -0.120
     - -0.107
     -
   * - Setup, WE fall
     - input_timing
     - -0.319
     - -0.173
     -
   * - Setup, A[5:2] rise
     - input_timing
     - -0.018
     - -0.027
     -
   * - Setup, A[5:2] fall
     - input_timing
     - 0.000
     - -0.013
     -
   * - Setup, A[1:0] rise
     - input_timing
     - -0.100
     - -0.087
     -
   * - Setup, A[1:0] fall
     - input_timing
     - -0.299
     - -0.153
     -
   * - Setup, D rise
     - input_timing
     - -0.120
     - -0.107
     -
   * - Setup, D fall
     - input_timing
     - -0.319
     - -0.172
     -
   * - Setup, worst (``setup_ns``)
     - input_timing
     - 0.103
     - 0.033
     -
   * - Hold, CE rise
     - input_timing
     - 0.139
     - 0.126
     -
   * - Hold, CE fall
     - input_timing
     - 0.340
     - 0.192
     -
   * - Hold, WE rise
     - input_timing
     - 0.139
     - 0.126
     -
   * - Hold, WE fall
     - input_timing
     - 0.340
     - 0.192
     -
   * - Hold, A[5:2] rise
     - input_timing
     - 0.139
     - 0.126
     -
   * - Hold, A[5:2] fall
     - input_timing
     - 0.339
     - 0.192
     -
   * - Hold, A[1:0] rise
     - input_timing
     - 0.139
     - 0.107
     -
   * - Hold, A[1:0] fall
     - input_timing
     - 0.340
     - 0.192
     -
   * - Hold, D rise
     - input_timing
     - 0.139
     - 0.126
     -
   * - Hold, D fall
     - input_timing
     - 0.340
     - 0.192
     -
   * - Hold, worst (``hold_ns``)
     - input_timing
     - 0.340
     - 0.192
     -
   * - Least CLK high of a write (``write_clk_high_ns``)
     - write_time
     - 0.415
     - 0.258
     - 0.380
   * - Word line below 10 % of VDD to the latches reopening (``reopen_after_word_line_ns``)
     - input_timing
     - 0.115
     - 0.044
     -

The printed names are ``setup_GROUP_DIRECTION_ns`` and ``hold_GROUP_DIRECTION_ns``, with the
groups ``ce``, ``we``, ``a_row``, ``a_col`` and ``d``. ``make timing`` prints every figure, and
``command.log`` in ``build/timing/spec/BENCH/CORNER`` lists the candidates of every search and
why each failing candidate failed.

At a half-cycle setup the word line rose 0.62 ns after CLK at ss_n40C_1v62 and 0.34 ns at
ff_085C_1v98, and SAE 1.17 ns and 0.62 ns after CLK in a read. The candidate just short of each setup
failed on the push-out of the word line for A[5:2], of WDEN or the word line for CE, and of
WDEN for WE rising. WE falling late let WDEN glitch to 0.99 V in a read. A[1:0] and D failed on
their latched node or on the push-out of a cell's flip. Every hold is set by the latch itself,
so it hardly depends on the group.

At the least CLK high time the word line of the write is high for 0.30 ns at ss_n40C_1v62,
0.25 ns at fs_n40C_1v62 and 0.16 ns at ff_085C_1v98, and the cell that rises crosses VDD/2
0.22 ns, 0.20 ns and 0.13 ns after the word line. One step shorter, the rising cell at
ss_n40C_1v62 crossed VDD/2 only after the word line had fallen and then fell back, and at the
other two corners the word line was too short for any cell to cross.

Datasheet values
----------------

The datasheet should give the values below. The margins cover what these runs leave out: the
header's drop on VDDP (32 to 54 mV under load at the crossing corners, in
``doc/corner_crossings.rst``), mismatch in the latches and the cycle
gate, the wire loads of the drawn control block, and the 20 ps step of the searches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Worst figure (ns)
     - Margin (ns)
     - Datasheet value (ns)
   * - Setup of CE, WE, A and D to CLK rising, least
     - 0.103
     - 0.397
     - 0.5
   * - Hold of CE, WE, A and D after CLK rising, least
     - 0.340
     - 0.260
     - 0.6
   * - CLK high in a write, least
     - 0.415
     - 0.385
     - 0.8

The macro benches change every input a half cycle ahead of the edge and hold it for 1 ns after
it. The half-cycle setup at 50 MHz is 10 ns, 9.5 ns above the datasheet value, and the 1 ns hold
is 0.4 ns above the datasheet value and 0.66 ns above the worst figure, so the macro benches
never run near the limits given here. Their 10 ns of CLK high is likewise far from the 0.42 ns
that a write needs.

The least CLK high of a read was not measured. A read's word line also ends when CLK falls, so
CLK high in a read must cover at least the time from CLK to SAE, 1.17 ns at ss_n40C_1v62 in these
runs, and the datasheet's CLK high should be set from a read bench before it is published.

Running the benches
-------------------

The benches run outside CI from ``characterisation/control_timing.toml``, which lies outside
``signoff/`` and does not include the locked limits. Its rows give each bench its corners and
compare the worst figures with the timing of the macro benches. ::

    make timing

The target runs ``signoff sim characterisation/control_timing.toml input_timing write_time -j 2
--out build/timing``, so no more than two ngspice runs share the machine, and then prints the
ngspice run time of each bench. The slice is not a cell in this configuration, so no layout is
built first.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Runs
     - Longest run (s)
     - All runs (s)
   * - input_timing, ss_n40C_1v62
     - 30
     - 36.5
     - 875.1
   * - input_timing, ff_085C_1v98
     - 30
     - 34.7
     - 782.2
   * - write_time, ss_n40C_1v62
     - 7
     - 8.8
     - 55.3
   * - write_time, ff_085C_1v98
     - 7
     - 8.1
     - 50.4
   * - write_time, fs_n40C_1v62
     - 7
     - 13.4
     - 80.0

The 81 runs took 1,843 s in all, and the whole target 963 s of wall time on 8 cores with two
simulations at a time. Each run held about 1.26 GB.

The control block
-----------------

The runs show three things about the control block that its description does not say.

The latches do not shut at the rising edge. OPEN crosses VDD/2 0.41 ns after CLK at
ss_n40C_1v62 and 0.22 ns after it at ff_085C_1v98, while WLEN rises 0.31 ns and 0.17 ns after
CLK. For 0.10 ns at ss_n40C_1v62 and 0.05 ns at ff_085C_1v98 after WLEN has risen, an input can
still pass to the decoder, the column select or the write driver. The hold figures come from this
window. OPEN_B is made by a
nand3_x1, whose 1 um pull-up drives the twelve latches' gates on OPEN_B (11 um) and the
inverter_x4 that makes OPEN (6 um).

Falling inputs need 0.2 ns more hold than rising ones at ss_n40C_1v62 (0.34 ns against 0.14 ns)
and 0.07 ns more at ff_085C_1v98. A falling input passes through the latch's NMOS gate, whose gate
OPEN is the last of the window signals to fall.

The latches reopen 0.123 ns after the word line has fallen below 10 % of VDD at ss_n40C_1v62, and
only 0.045 ns after it at ff_085C_1v98. The six-stage late copy of the cycle is there to outlast
the word line's fall, and at ff_085C_1v98 it does so by 45 ps. WLEN is already low when the
latches reopen, so no wrong word line or cell change followed in any run.
