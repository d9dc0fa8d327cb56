reveille-ram datasheet
======================

reveille-ram is a single-port synchronous SRAM hard macro of 64 words by 4 bits on SKY130
(sky130A, ``nfet_01v8`` and ``pfet_01v8`` under logic rules). It holds the line buffer of a
duty-cycled image sensor. The array of 16 rows by 16 six-transistor cells sits on its own rail,
VDDA, which the chip lowers to 1.0 V between frames while a PMOS header turns the periphery off.
A read is timed by a replica bit line whose trip passes through a current-starved delay with a
3-bit trim before it fires the four StrongARM sense latches. A March C- self-test controller in
synthesisable SystemVerilog comes with the macro.

Block diagram
-------------

::

    CLK CE WE A[5:0] D[3:0] TRIM[2:0]                          PD
      |                                                          |
    control: input latches (open while CLK is low and idle),     power_control (always on):
      |      predecode, cycle gate, WLEN, PRE_B, SEL, WDEN,       header VDD -> VDDP,
      |      SAE gating, output driver                            VDDP detector -> HOLD
      |--- WLEN --> row_decoder --> WL[15:0] --> array 16 x 16 on VDDA
      |--- PRE_B, SEL[3:0], WDEN --> columns: precharge, mux leg, write driver, sense latch --> Q[3:0]
      |--- WLEN --> replica word line --> replica column (4 cells, dummy mux leg) --> RBL trip
      +<-- SAE <-- trim_delay (TRIM) <----------------------------------------------------+

Each bit b of a word lies in four adjacent columns 4b to 4b + 3, and A[1:0] selects one of them
through the bit's column mux. The four columns of a bit share one write driver and one sense
latch. No block is self-biased and none is a feedback amplifier, so no stability or start-up
figure applies to the macro.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - Rising edge takes CE, WE, A and D and starts an access
   * - CE
     - input
     - Access enable, high for an access
   * - WE
     - input
     - High for a write, low for a read
   * - A[5:0]
     - input
     - A[5:2] selects the row, A[1:0] the column within each bit
   * - D[3:0]
     - input
     - Write data
   * - TRIM[2:0]
     - input
     - Sense-enable delay code, static, 0 is the shortest delay
   * - PD
     - input
     - High turns the header off and clamps every word line low, always-on domain. CE, WE, A and D
       must be low while PD is high
   * - Q[3:0]
     - output
     - Read data, held until the next read, 0 after wake-up, undefined while PD is high
   * - VDD
     - supply
     - Periphery and always-on supply
   * - VDDA
     - supply
     - Array rail, VDD in operation and 1.0 V in retention
   * - VSS
     - ground
     -

Operation
---------

While CLK is low and the previous access has ended, the input latches are open, so the row
address is predecoded and the column select decoded before the edge. At the rising edge with CE
high the latches shut and the cycle starts. PRE_B rises and turns the precharge off, then WLEN
raises the selected word line and the replica word line together.

A read discharges one bit line of each selected column. The replica column discharges its bit
line with four cells, and when it trips, the trim delay starts. Its output fires SAE, and the
four sense latches drive Q through their SR latches and the output drivers. The cycle then ends
on its own, the word line falls and the bit lines precharge, well before CLK falls. Q holds the
word until the next read.

A write drives the low side of each selected column through the write driver and the column mux.
SAE does not fire, so Q keeps the last word read. The word line of a write stays on until CLK
falls, which sets the least CLK high time of a write. The input latches stay shut after CLK falls
until the word line is off, so data for the next cycle may arrive as soon as the hold time has
passed.

Retention and wake-up
---------------------

The chip ends the last access, raises PD and then lowers VDDA to 1.0 V. CE, WE, A[5:0] and D[3:0]
must be held low while PD is high. An input held high feeds VDDP through its input latch, so VDDP
does not decay and the pin draws current from its driver. PD turns the header off and raises HOLD
at once. HOLD clamps every word line low, the replica's too, and resets the input latches, the
cycle latch, WDEN, the SAE path and the output latch. With those inputs low, VDDP decays through
leakage. The array keeps its data on VDDA.

At release the chip lowers PD and ramps VDDA back to VDD within 5 ns. The header recharges VDDP,
and HOLD falls once the VDDP detector sees VDDP near 0.75 VDD and a short always-on delay has let
the bit lines precharge. No word line, write driver or sense latch can act before HOLD falls.
The first rising CLK edge may come t_PDCK after PD falls, and Q reads 0 until the first read.

Timing
------

::

              t_SU  t_H
             |<-->|<->|
    CE WE A D ====X====X=======================X====X=========
                       |                            |
    CLK      __________/‾‾‾‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾‾‾‾‾‾
                       |<-- t_CKH (write) -->|
                       |<-- t_ACC -->|
    Q (read) =====================X=============================
                                  word read, held to the next read

    PD       ‾‾‾‾\_____________________________
                 |<------ t_PDCK ------>|
    CLK      ___________________________/‾‾‾‾‾‾\____
    VDDA     1.0 V /‾‾ VDD within 5 ns

The inputs' figures were measured on the control block with its loads from the macro, in
schematic, by ``make timing`` (``doc/input_timing.rst`` holds every input group and both
directions). The datasheet's limits add margin for the header's drop on VDDP, mismatch of the
latches, the drawn wiring and the search step of 20 ps. The macro benches themselves change
every input 1 ns after the rising edge and hold CLK high for 10 ns.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 44

   * - Parameter
     - Symbol
     - Limit
     - Measured
   * - Clock period
     - t_CYC
     - 20 ns min
     - Every macro bench runs at 50 MHz. No shorter period was simulated.
   * - Setup of CE, WE, A and D to CLK rising
     - t_SU
     - 0.5 ns min
     - Worst 0.103 ns at ss_n40C_1v62 and 0.033 ns at ff_085C_1v98, both for CE rising
   * - Hold of CE, WE, A and D after CLK rising
     - t_H
     - 0.6 ns min
     - Worst 0.340 ns at ss_n40C_1v62 and 0.192 ns at ff_085C_1v98, for falling inputs
   * - CLK high of a write
     - t_CKHW
     - 0.8 ns min
     - 0.415 ns at ss_n40C_1v62, 0.258 ns at ff_085C_1v98, 0.380 ns at fs_n40C_1v62, since WDEN
       waits for PRE_B
   * - CLK high of a read
     - t_CKHR
     - not characterised
     - CLK falling ends a read's word line as it ends a write's, so CLK must stay high past SAE.
       SAE follows CLK by 1.69 ns at ss_n40C_1v62 and code 1 in the checkerboard run of d51f2c0
       with the array extracted. Only 10 ns was simulated.
   * - CLK rising to Q
     - t_ACC
     - 5.0 ns max
     - Worst read 2.34 ns at ss_n40C_1v62 and 1.17 ns at ff_085C_1v98 (macro with the array
       extracted, ``checkerboard``)
   * - PD falling to the first CLK rising
     - t_PDCK
     - 12 ns min
     - The wake bench's first edge, at which every corner reads correctly
   * - PD falling to Q of the first read
     - t_WAKE
     - 20 ns max
     - 14.2 ns at ss_n40C_1v62 and 13.1 ns at ff_085C_1v98 (macro with the array extracted,
       ``wake``)
   * - VDDA ramp from 1.0 V to VDD at release
     - t_RAMP
     - 5 ns max
     - The wake bench's ramp

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD
     - 1.62 V to 1.98 V
   * - VDDA in operation
     - equal to VDD
   * - VDDA in retention
     - 1.0 V, with PD high
   * - VDDA ramp at release
     - back to VDD within 5 ns of PD falling
   * - CE, WE, A and D while PD is high
     - low
   * - Junction temperature
     - -40 C to 85 C
   * - Clock
     - 50 MHz, CLK high half the period, 100 ps edges in the benches
   * - TRIM
     - static, set from the trim procedure below

The specification's five corners, on which every figure below is simulated, are tt_027C_1v80,
ss_n40C_1v62, ff_085C_1v98, sf_085C_1v62 and fs_n40C_1v62. The kit's ``sf`` section models fast
NMOS and slow PMOS, and ``fs`` the reverse.

Trim
----

TRIM[2:0] sets the delay from the replica's trip to SAE. On the ``trim_delay`` bench
(schematic), trim_delay's output at code 7 comes 120 to 182 ps after code 0, depending on the
corner, and each code comes 13 to 39 ps after the one below it (row ``trim_monotonic``). The ``model`` bench's block run from the replica's trip to SAE, which adds
the SAE gate and buffer and the extracted array's wiring on RBL_TRIP and SAE, gives 88 to 122 ps
from code 0 to code 7. In that run code 1 comes 1.1 ps before code 0 at tt_027C_1v80, and every
other step is 5.5 to 28.1 ps. Both figures come from ``signoff sim`` runs of commit 864d519, whose
circuits are those of d51f2c0. The code is static and is set once for each die by the procedure
below, which ``reveille/trim.py`` carries out on the tester's reads.

1. Hold VDD and VDDA at 1.62 V and the die at 85 C, the condition of least split.
2. Write the checkerboard, in which cell (row, column) holds (row + column) mod 2, so that word A
   holds 0xF when A[2] xor A[0] is 1 and 0x0 otherwise. Then read all 64 words in address order
   at code 0, at code 1 and so on up to code 7, and record every read as a row
   ``code,expected,read`` of a UTF-8 text file, the words in hexadecimal or decimal. Lines that
   begin with ``#`` are comments.
3. Run ``python3 -m reveille.trim FILE``. It takes the smallest code at which every read is
   right and adds one guard code.
4. Program the code it prints as ``code = N``.

A longer code gives the bit lines more time, so a die on which a longer code fails where a
shorter one reads carries a defect. The procedure therefore rejects the die when no code reads,
when only code 7 reads, or when any code from the guard code up to code 7 fails. A pass map of
``FPPPPPPP`` ships code 2, and ``PPFFFFFF`` or ``FPPFPPPP`` is rejected.

The log must hold the checkerboard's 64 reads at every code. A log with fewer or more reads at a
code, with an expected word that is not the checkerboard's word at that address, with a line that
is not a code and two words, or with bytes that are not UTF-8 text is not judged. The procedure
then prints one line naming the file and the first fault found, and exits with its own status,
so that the tester can tell a log to be taken again from a die to be scrapped.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Exit status
     - Meaning
   * - 0
     - The die ships. The pass map and ``code = N`` are printed.
   * - 1
     - The die is rejected. The pass map is printed, and the reason on standard error.
   * - 2
     - The log cannot be judged (missing, unreadable, not UTF-8, malformed, or without the full
       checkerboard at every code), or the command line is wrong. One line on standard error
       says why, and the die is neither shipped nor rejected.

.. code-block:: text

    $ python3 -m reveille.trim tests/cases/trim_log_guarded.csv
    pass map FPPPPPPP (codes 0 to 7)
    code = 2

The guard code must cover the split that a die loses between the trim condition and the corner
it later works at. On this 16-row bit line the split at SAE is 1.2 to 1.9 V at every code and at
every corner, because the bit line keeps falling at several millivolts a picosecond after the
trip, so the trim decides no read on this array. A nominal die reads at code 0 and ships with
code 1, and so does a die whose latch offset lies at 6 sigma. The trim is kept as a timing guard
for the deeper array of later work, where it will decide reads.

The model checks the procedure for a die whose latch offset lies at 6 sigma. ``make trim-guard``
runs the model bench at 1.62 V and 85 C for each process and at the process's specification
corner, trims the die at the first and reads it at the second. The table below was made on
commit 6605d82, with the model and bench of that commit, and ``make trim-guard`` has not been
run again since the model moved to die level. The guard step is the data-line split that the
guard code adds at the trim condition, and the loss is the split that the die's smallest passing
code loses from the trim condition to the corner, a negative loss being a gain.

.. list-table::
   :header-rows: 1

   * - Process
     - Trim run
     - Corner run
     - Pass map
     - Code
     - Needed at trim (mV)
     - Split at trim (mV)
     - Guard step (mV)
     - Guard step (ps)
     - Lost to corner (mV)
     - Needed at corner (mV)
     - Split at corner (mV)
     - Margin (mV)
   * - tt
     - tt_085C_1v62
     - tt_027C_1v80
     - PPPPPPPP
     - 1
     - 182
     - 1290
     - 14
     - 6.2
     - -213
     - 200
     - 1523
     - 1322
   * - ss
     - ss_085C_1v62
     - ss_n40C_1v62
     - PPPPPPPP
     - 1
     - 185
     - 1232
     - 27
     - 12.3
     - -189
     - 202
     - 1424
     - 1222
   * - ff
     - ff_085C_1v62
     - ff_085C_1v98
     - PPPPPPPP
     - 1
     - 193
     - 1368
     - 28
     - 11.9
     - -266
     - 182
     - 1682
     - 1500
   * - sf
     - sf_085C_1v62
     - sf_085C_1v62
     - PPPPPPPP
     - 1
     - 179
     - 1416
     - 18
     - 9.9
     - 0
     - 179
     - 1416
     - 1237
   * - fs
     - fs_085C_1v62
     - fs_n40C_1v62
     - PPPPPPPP
     - 1
     - 214
     - 1142
     - 34
     - 12.5
     - -129
     - 184
     - 1270
     - 1085


At every process the trim condition gives the least split of the two, so the guard step of
14 to 34 mV (6.2 to 12.5 ps) stands above a loss that is zero or negative. A die with its offset
at 6 sigma reads at its shipped code at every corner with at least 1085 mV of data-line split to
spare. The die-level figures of the model at the shipped code are in the section Read model.

Read model
----------

``reveille/model.py`` predicts, for each trim code at a corner, the bit-line and data-line split
at SAE of a nominal cell, and the same split for the weakest cell of a die at the die's yield
sigma, with the split the die's worst latch needs and the die's chance of failing a read. Its
parameters come from block runs that the ``model`` bench makes at the same corner, and the same
bench reads every code on the array in transistors to check it. The parameters are named as
below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Block run
   * - ``cell_current``
     - Read current I(V_BL, V_WL) of an open cell of the array on bench-held bit lines, swept over
       the bit-line voltage from 0 V to VDD at 13 word-line levels
   * - ``cell_current_spread``
     - Relative spread sigma_I(V_BL, V_WL) of the read current over 40 mismatch samples of the
       cell, at 7 bit-line levels from VDD/10 to VDD and 4 word-line levels from 5/8 VDD to VDD,
       the side that holds 1 on a bit line held at VDD
   * - ``word_line_rise``
     - Rise of row 5's word line in the extracted array as WLEN opens a read with SAE held off,
       every control net driven as in the read path, the 20 % to 80 % time over 0.6
   * - ``replica_word_line_rise``, ``replica_word_line_lag``
     - Rise of the replica's word line in the same run, and its lag behind the row's at VDD/2
   * - ``bit_line_capacitance``, ``data_line_capacitance``
     - Load of the falling BL and DL of bit group 0 in the extracted array, precharge and word
       lines off and column 0 selected, from the charge its source takes as every line that falls
       in a read of row 5 is pulled from VDD to VDD/10 in 1 ns and the lines that stay high float
   * - ``replica_bit_line_capacitance``, ``replica_data_line_capacitance``
     - The same for the replica's RBL and its dummy data line, pulled down together before the
       group's lines while those stay at VDD
   * - ``bit_line_sag``, ``data_line_sag``
     - Share of the group's fall that the floating BL and DL of column 0 follow in the same run.
       The data lines of a pair run side by side, so the falling one pulls the held one down
   * - ``mux_conductance``
     - Conductance of the selected mux leg against the bit-line voltage
   * - ``trip_delay``, ``sae_delay``
     - The replica's trip detector, trim_delay at every code and the SAE gate and buffer with
       four latches, wire and control's gates of load, driven by the model's own replica bit line.
       RBL_TRIP and SAE carry the extracted array's wiring capacitance of those nets, to VSS and
       coupling counted in full
   * - ``timing_sigma``
     - Spread of the trip detector and trim_delay at every code over 20 mismatch samples, each
       loaded by its own SAE gate and RBL_TRIP's wiring and driven by the model's replica bit line
   * - ``latch_offset_mean``, ``latch_offset_sigma``, ``latch_hysteresis``
     - Input offset and hysteresis of 40 mismatch samples of the sense latch, and the offset of
       the drawn latch against the schematic's, from two staircases of input difference 80 mV
       apart taken in turn (see below)
   * - ``latch_noise_estimate_rms``
     - ``.noise`` of the latch with SAE high and its pair held at its balance point, integrated over
       the band of its integrating nodes. ngspice has no periodic noise analysis, so this figure
       is an estimate, and the model names it so.

Split of one cell
~~~~~~~~~~~~~~~~~

The bit line and the data line behind the selected mux leg follow

.. math::

   C_{BL} \frac{dV_{BL}}{dt} = -I(V_{BL}, V_{WL}(t))\,\bigl(1 + x\,\sigma_I(V_{BL}, V_{WL}(t))\bigr)
   - g(V_{BL}) (V_{BL} - V_{DL}), \qquad
   C_{DL} \frac{dV_{DL}}{dt} = g(V_{BL}) (V_{BL} - V_{DL})

from VDD, with the word line a linear ramp through VDD/2 at t = 0 and the cell current zero once
the bit line reaches 0 V. A cell whose current lies x sigma from nominal moves by the spread of
each bias point that the read passes through, not by the spread at VDD alone: at ss_n40C_1v62
sigma_I is 6.0 % with both lines at VDD and 28 % with the word line at 5/8 VDD. Below 5/8 VDD the
model takes the spread of that level. The replica bit line follows the same equations with four
cells, whose summed current spreads by sigma_I / 2, on its own line loads and its own word line,
and SAE fires at

.. math::

   t_{SAE} = t_{RBL} + t_{trip} + t_{SAE}(code)

where t_RBL is the replica bit line's fall to VDD/2. The replica path's spread sigma_SAE(code) is
the root sum of squares of the replica cells' share, the change of t_RBL for a draw of one sigma,
and ``timing_sigma`` of that code. The line that stays high is not held: it floats once the
precharge ends and follows its falling partner by the share s_DL, so the split at the latch is
(1 - s_DL)(V_DD - V_DL) at t_SAE, and the bit-line split likewise with s_BL.

The die
~~~~~~~

A die holds four latches, each reading 64 cells. Each cell is read as a 0 through one half and as
a 1 through the other, and a latch's offset helps one polarity and hurts the other, so a die has
512 half-cells, each with its own draw, read by four latches whose offsets stay fixed for the
die's life. The replica path is one draw a die and moves SAE for every read.

At the die's yield sigma Y = 3, which one die in 741 falls short of, the model prints per code:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition
   * - Weakest cell's split
     - Data-line split of the half-cell at the draw x_w reached by the weakest of 512 on one die
       in 741, 1 - (1 - Phi(x_w))^512 = Q(3), so x_w = -4.55, with SAE 3 sigma_SAE early
   * - Split the latch needs
     - The offset v that the worst of the four latches passes on one die in 741, either polarity,
       1 - (1 - Q((v - mu)/sigma) - Q((v + mu)/sigma))^4 = Q(3), plus an allowance a of 8.22
       sigma_n, which covers 1e16 reads of the noise estimate, and half the hysteresis
   * - Margin in sigma
     - The difference of the two over the latch's offset sigma
   * - Die failure, fitted
     - The chance that a die fails a read with every draw within 6 sigma, where the fitted
       distributions hold
   * - Die failure, bound
     - The fitted figure plus the chance that any of the die's 517 draws lies beyond 6 sigma,
       1 - (1 - 2 Q(6))^517 = 1.02e-6

With s(w, z) the data-line split of a half-cell at draw w when SAE lies z sigma_SAE from
nominal, h_64 the density of the weakest of 64 draws and Q_6(u) = max(Q(u) - Q(6), 0), the
fitted figure is

.. math::

   P_{die} = \int_{-6}^{6} \varphi(z) \left[1 - \left(1 - P_{latch}(z)\right)^4\right] dz, \qquad
   P_{latch}(z) = \int_{-6}^{6} h_{64}(w) \left[Q_6\!\left(\frac{s(w,z) - a - \mu}{\sigma}\right)
   + Q_6\!\left(\frac{s(w,z) - a + \mu}{\sigma}\right)\right] dw

where the two polarities add, which is exact while no offset can fail both. No figure is read
from a Gaussian tail beyond 6 sigma: there the model gives only the bound.

Latch offset
~~~~~~~~~~~~

The latch leans towards the word it last read. At ff_085C_1v98 a nominal latch repeats its last
decision for any input within 13 mV of zero, and at ss_n40C_1v62 the lean is within the 10 mV
step of the bench. The offset bench first swept one rising staircase, so every decision near a
sample's offset followed decisions of 0, and each sample read half its hysteresis high. That is
what gave the 40 samples a mean offset of 5.6 to 19.6 mV at the five corners, 1.1 to 4.6
standard errors from zero. It came from the bench and is removed. The bench now takes two rising
staircases in turn, the upper one 80 mV above the lower, so that near the lower one's crossing
each level follows a decision of 1 and near the upper one's a decision of 0. A sample's offset is
the mean of its two crossings and its hysteresis their difference, and the model adds half the
mean hysteresis to the split a read needs, since a read may follow one of the other value. The
failure note "Latch offset measured on one staircase" holds the runs.

Check against the array
~~~~~~~~~~~~~~~~~~~~~~~

The bench's read path is the ``array`` subcircuit, with trim_delay, the SAE gate and buffer and
their loads as in control, and an output gate on each latch, every control net driven through two
inverters. It reads rows 5 and 6 of column 0 by turns, one read at each code, with the array
preset to the checkerboard. The array runs from its reduced extraction, as in every macro bench.
Every block parameter that depends on the array's wiring comes from the same extraction: the word
lines and the line loads from short runs on the array itself, and the wiring of RBL_TRIP and SAE,
28.5 fF on SAE and 4.1 fF on RBL_TRIP, from the capacitors of its netlist. The word-line run
holds SAE off, and the line-load run keeps every word line off. The model is compared with the read path on four figures, each the
worst code's error, from ``signoff sim signoff/reveille.toml model`` on commit 4aaa575 (model and
read path on the array extracted).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
     - sf_085C_1v62
     - fs_n40C_1v62
   * - ``model_agreement`` (locked)
     - Bit-line split at SAE
     - 15 % max
     - 1.93
     - 1.95
     - 1.69
     - 2.86
     - 1.80
   * - ``model_replica_trip``
     - Word line at VDD/2 to RBL_TRIP at VDD/2
     - 15 % max
     - 8.49
     - 10.35
     - 9.07
     - 7.51
     - 12.46
   * - ``model_sae_time``
     - Word line at VDD/2 to SAE at VDD/2
     - 15 % max
     - 4.90
     - 4.37
     - 4.84
     - 3.31
     - 6.68
   * - ``model_data_split``
     - Data-line split at SAE
     - 15 % max
     - 4.17
     - 3.46
     - 4.67
     - 5.50
     - 3.73

Until commit 4aaa575 the replica's word line and lines came from the schematic replica with no
wiring, and the row's word line from a 3.6 fF estimate. Against the extracted array at ss_n40C_1v62
(commit 36c9f88) that left the model's replica trip 47 % early and its SAE 28 % early. At that
corner the drawn word line rises in 410 ps (20 % to 80 % over 0.6) against 188 ps from the
estimate, and the replica's RBL carries 20.9 fF. The line that stays high sagged by about 130 mV by
SAE, mostly through the 2.7 fF between DL and DLB, which the model did not know. It now takes that
share, 8.9 to 9.4 % over the corners.

The model's replica trip stays 7.5 to 12.5 % early at every corner: its fall to VDD/2 is 14 to 22 %
early against the slower of the two rows, and its trip detector 3 to 6 %. The model's word lines
are linear ramps fitted between 20 % and 80 %, and the drawn word line approaches VDD slowly. At
ss_n40C_1v62 the replica's ramp stands 5 % of VDD above the replica word line 100 ps after the
row's VDD/2 and 11 % at 150 ps, while the replica's four cells are still pulling RBL down. The trip
detector of the block run is the schematic inverter.

The planted fault ``tests/faults/bitcell_access_minimum.patch`` sets the schematic cell's access
device to 0.42 um. Applied as it stands, it fails the model rows without a run: the array's
schematic reaches that cell through the bit cell and the replica, so its extraction no longer
matches and signoff refuses it. The fault is therefore listed in the array's configuration,
whose LVS catches it, and the model-moving fault stands open in ``signoff/pending``. On a copy of commit 4aaa575 with the patch applied and the array's
bit cell and replica kept on the 0.64 um device, which is the fault as its description states it,
``model_agreement`` reads 14.1 % at ss_n40C_1v62, 13.5 % at tt_027C_1v80 and 20.2 % at
fs_n40C_1v62, and ``model_data_split`` 14.6, 13.4 and 22.5 %. Of these three corners only
fs_n40C_1v62 catches it. The model's replica takes the same weaker cell and fires SAE later, which
takes back part of the split that the weaker cell loses.

Figures at ss_n40C_1v62
~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the model on the ``model`` bench's block runs at ss_n40C_1v62, in the
same run on commit 4aaa575 (array extracted). The replica trip time is 0.244 ns at every code. The
latch's offset is 4.1 mV mean (over the samples, the drawn latch reading 0 mV against the
schematic's to 5 mV) and 31.2 mV sigma, its hysteresis 3.2 mV and its noise estimate 0.45 mV rms.

.. list-table::
   :header-rows: 1

   * - Code
     - SAE (ns)
     - sigma_SAE (ps)
     - Data-line split (mV)
     - Weakest cell's split at 3 sigma (mV)
     - Split needed (mV)
     - Margin (sigma)
     - Die failure, fitted
     - Die failure, bound
   * - 0
     - 0.663
     - 6.2
     - 1389
     - 1091
     - 118
     - 31.2
     - 0
     - 1.02e-06
   * - 1
     - 0.666
     - 5.9
     - 1391
     - 1098
     - 118
     - 31.4
     - 0
     - 1.02e-06
   * - 2
     - 0.694
     - 7.3
     - 1410
     - 1145
     - 118
     - 32.9
     - 0
     - 1.02e-06
   * - 3
     - 0.711
     - 9.2
     - 1420
     - 1166
     - 118
     - 33.6
     - 0
     - 1.02e-06
   * - 4
     - 0.731
     - 7.8
     - 1429
     - 1208
     - 118
     - 35.0
     - 0
     - 1.02e-06
   * - 5
     - 0.754
     - 6.4
     - 1439
     - 1252
     - 118
     - 36.4
     - 0
     - 1.02e-06
   * - 6
     - 0.771
     - 7.1
     - 1444
     - 1272
     - 118
     - 37.0
     - 0
     - 1.02e-06
   * - 7
     - 0.784
     - 7.0
     - 1448
     - 1290
     - 118
     - 37.6
     - 0
     - 1.02e-06

The weakest cell of a die at 3 sigma keeps more than 1 V of data-line split beyond what the worst
latch needs at every code, so no die fails a read with every draw within 6 sigma, and the die's
failure probability is bounded by 1.02e-6, the chance that one of its draws lies beyond the
range the 40 samples can speak for. The bound says nothing of defects, which the self-test is
for.

Self-test controller
--------------------

``rtl/reveille_bist.sv`` holds ``reveille_bist``, a synthesisable March C- controller that tests
all 64 words through the macro's own ports. It runs the six elements below, in which each write
stores 0x0 or 0xF and each read expects one of them.

.. list-table::
   :header-rows: 1

   * - Element
     - Order
     - Operations
   * - 0
     - up
     - w0
   * - 1
     - up
     - r0, w1
   * - 2
     - up
     - r1, w0
   * - 3
     - down
     - r0, w1
   * - 4
     - down
     - r1, w0
   * - 5
     - up
     - r0

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - The macro's CLK, 50 MHz
   * - reset
     - input
     - Active high, asynchronous assert
   * - start
     - input
     - Starts one test while idle. A start held high runs one test, and the next waits until
       start has been low.
   * - q[3:0]
     - input
     - The macro's Q
   * - ce, we, address[5:0], data[3:0]
     - output
     - To the macro's CE, WE, A and D
   * - busy
     - output
     - High while a test runs
   * - done
     - output
     - Rises when a test ends and stays high until the next start
   * - fail
     - output
     - High when any read of the test miscompared, valid with done
   * - fail_address[5:0], fail_bits[3:0]
     - output
     - Word of the first miscompare, and a 1 for each wrong bit of that read

The controller drives the macro's inputs from registers on the falling edge of clk, so they
change half a period after each rising edge and meet the macro's setup and hold times. It
compares Q at the rising edge one cycle after each read's edge, when the read word has been
on Q for at least the period less t_ACC. A test takes 642 cycles, 640 accesses and two cycles
for the last compare, or 12.84 us at 50 MHz.

The ``bist`` bench runs the controller in Icarus around ``rtl/reveille_macro_model.sv``, a
behavioural model of the macro that follows the cycle stated above and makes its word or Q
unknown when an input moves within its setup or hold time. It passes the clean macro and flags
each planted model fault at the first failing word that March C- must find.

.. list-table::
   :header-rows: 1

   * - Fault in the model
     - First failing word and bits
   * - Bit 0 of word 10 stuck at 1
     - word 10, bits 0001
   * - Bit 2 of word 37 stuck at 0
     - word 37, bits 0100
   * - Word 12 aliased onto word 44
     - word 44, bits 1111
   * - A change of bit 1 of word 20 inverts bit 1 of word 21
     - word 21, bits 0010
   * - Q[3] stuck at 0
     - word 0, bits 1000

A reset test drives reset with start and q unknown and counts every output bit that is unknown
after reset. ``flow/run.py`` takes the controller through the kit's stock OpenROAD flow on
sky130hd at 50 MHz, timed at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
corners of the standard-cell library with a 5 % derate.

Results
-------

Every figure below comes from one ``make check`` on a clean clone of commit d51f2c0, the run that
``.ci/run`` makes, unless its row names another run. The Source column says what was simulated.
"Macro" is the whole macro in transistors with the array (row decoder, replica, slices and
columns) from its extracted layout (capacitance only, with parallel fingers merged and couplings
under 0.01 fF grounded) and control, trim delay and power control from their schematics with
estimated wire loads. "Schematic" is a bench of schematic blocks, "array" and "slice" the
extracted block alone, "model" the Python model on block runs at the corner, and "logic" the
controller's RTL or its routed netlist. The margins are the least of 100 mismatch samples at
1.62 V. The model's offset sigma comes from 40 mismatch samples. Every other figure comes from
nominal devices.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
     - sf_085C_1v62
     - fs_n40C_1v62
     - Source
     - Bench
   * - Checkerboard and inverse at typical, bits correct
     - 512 min
     - 512
     -
     -
     -
     -
     - macro
     - checkerboard
   * - Checkerboard and inverse, bits correct
     - 512 min
     - 512
     - 512
     - 512
     - 512
     - 512
     - macro
     - checkerboard
   * - Access time, worst read (ns)
     - 5.0 max
     - 1.53
     - 2.34
     - 1.17
     - 1.84
     - 1.83
     - macro
     - checkerboard
   * - RSNM at 1.62 V, least of 100 samples (mV)
     - 90 min
     - 297
     - 323
     - 264
     - 228
     - 355
     - schematic
     - margins
   * - Write margin at 1.62 V, least of 100 samples (mV)
     - 250 min
     - 547
     - 522
     - 569
     - 651
     - 440
     - schematic
     - margins
   * - Bit-line split at SAE at the shipped code (mV)
     - 120 min
     - 1456
     - 1397
     - 1559
     - 1336
     - 1300
     - macro
     - trim
   * - Wake-up, PD to Q of the first read (ns)
     - 20 max
     - 13.4
     - 14.2
     - 13.1
     - 13.8
     - 13.7
     - macro
     - wake
   * - Array-rail current in retention (uA)
     - 4 max
     -
     -
     - 0.42
     -
     -
     - macro
     - retention
   * - Supply current at 50 MHz (uA)
     - 150 max
     - 123.0
     -
     -
     -
     -
     - macro
     - power
   * - Hold SNM at 0.9 V, stretch (mV)
     - 80 min
     - 384
     - 402
     - 355
     - 353
     - 336
     - schematic
     - hold
   * - Model against transistors, split at SAE (%)
     - 15 max
     - 2.02
     - 2.19
     - 1.61
     - 2.96
     - 1.97
     - model against read path
     - model
   * - Self-test bench, failures
     - 0 max
     - 0
     -
     -
     -
     -
     - logic
     - bist
   * - Outputs unknown after reset
     - 0 max
     - 0
     -
     -
     -
     -
     - logic
     - bist
   * - Routed controller, violations
     - 0 max
     - 0
     -
     -
     -
     -
     - logic
     - flow
   * - Routed controller, worst setup slack (ns)
     - 0 min
     - 3.621
     -
     -
     -
     -
     - logic
     - flow
   * - Routed controller, worst hold slack (ns)
     - 0 min
     - 0.180
     -
     -
     -
     -
     - logic
     - flow
   * - Address pass, bits correct
     - 256 min
     - 256
     -
     -
     -
     -
     - macro
     - address
   * - Q held through writes
     - 64 min
     - 64
     - 64
     - 64
     - 64
     - 64
     - macro
     - checkerboard
   * - Cells kept through wake-up
     - 256 min
     - 256
     - 256
     - 256
     - 256
     - 256
     - macro
     - wake
   * - Word-line peak before the first edge (mV)
     - 100 max
     - 19.1
     - 18.1
     - 25.2
     - 15.0
     - 16.9
     - macro
     - wake
   * - VDDP at release (mV)
     - 100 max
     - 11.4
     - 12.5
     - 12.7
     - 14.4
     - 7.1
     - macro
     - wake
   * - Word lines wrong, row decoder
     - 0 max
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
     - row_decoder
   * - Bit group reads correct
     - 4 min
     - 4
     - 4
     - 4
     - 4
     - 4
     - schematic
     - column
   * - Trim delay rises with the code
     - 1 min
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
     - trim_delay
   * - Release to VDDP detector (ns)
     - 5 max
     - 1.89
     - 2.68
     - 1.42
     - 2.37
     - 2.29
     - schematic
     - power_control
   * - Release to HOLD low (ns)
     - 8 max
     - 3.55
     - 5.12
     - 2.70
     - 4.64
     - 4.23
     - schematic
     - power_control
   * - Model against transistors, replica trip (%)
     - 15 max
     - 8.53
     - 10.67
     - 10.37
     - 7.59
     - 12.51
     - model against read path
     - model
   * - Model against transistors, SAE time (%)
     - 15 max
     - 4.30
     - 3.96
     - 5.26
     - 3.31
     - 6.75
     - model against read path
     - model
   * - Model against transistors, data-line split (%)
     - 15 max
     - 4.06
     - 3.75
     - 4.72
     - 5.71
     - 4.05
     - model against read path
     - model
   * - Array alone, bits correct
     - 16 min
     - 16
     - 16
     - 16
     - 16
     - 16
     - array
     - array_rw
   * - Slice alone, reads correct
     - 4 min
     - 4
     - 4
     - 4
     - 4
     - 4
     - slice
     - slice_rw

The self-test and flow rows have no corner, since RTL simulation has none and the flow times its
own slow and fast corners. Their one run stands in the tt_027C_1v80 column. The split row is
the trim bench's split at the code that its search ships, code 1 at every corner.

The ``model`` bench also prints the figures below at each corner. They come from ``signoff sim
signoff/reveille.toml model`` at the five corners on commit ed38ace, with the die-level model and
the read path on the array, and not from the clean-clone run of the table above. The offset is
the input offset of the sense latch over 40 mismatch samples, and the drawn latch's offset
against the schematic's, which the bench resolves to 5 mV. Every corner draws the same 40
samples, which is why the samples' mean lies on the same side at all five.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
     - sf_085C_1v62
     - fs_n40C_1v62
   * - Cell read current at VDD (uA)
     - 212.9
     - 154.5
     - 285.2
     - 170.8
     - 160.2
   * - Cell current spread at VDD, largest over the read (%)
     - 4.6, 14.6
     - 6.0, 28.3
     - 3.7, 9.5
     - 5.0, 14.1
     - 6.2, 36.2
   * - Bit-line and data-line capacitance (fF)
     - 17.0, 19.7
     - 18.0, 20.3
     - 15.8, 19.1
     - 16.1, 19.2
     - 18.2, 20.4
   * - Replica bit-line and data-line capacitance (fF)
     - 17.7, 15.8
     - 18.2, 16.4
     - 16.9, 15.4
     - 16.5, 15.3
     - 18.7, 16.5
   * - Word-line rise, 0 to VDD (ps)
     - 139
     - 188
     - 112
     - 172
     - 142
   * - Replica word line behind the row's at VDD/2 (ps)
     - 0.1
     - 0.4
     - 0.5
     - 1.1
     - 0.1
   * - SAE spread from the replica's cells, from the trip path at worst code (ps)
     - 1.5, 2.4
     - 2.4, 6.0
     - 1.1, 1.4
     - 2.0, 3.0
     - 1.8, 3.1
   * - Latch offset, mean of samples and drawn (mV)
     - 5.5, 5
     - 4.1, 5
     - 4.6, 5
     - 4.9, 0
     - 4.8, 5
   * - Latch offset, samples' mean in standard errors
     - 1.0
     - 0.8
     - 1.0
     - 1.1
     - 1.0
   * - Latch offset sigma, hysteresis (mV)
     - 33.4, 16.0
     - 31.2, 3.2
     - 28.1, 31.2
     - 26.9, 9.8
     - 29.4, 6.5
   * - Latch input noise, estimate (mV rms)
     - 0.74
     - 0.45
     - 1.16
     - 0.95
     - 0.43
   * - Data-line split the worst latch needs at 3 sigma (mV)
     - 139
     - 121
     - 131
     - 111
     - 117
   * - Least margin of the weakest cell at 3 sigma (mV, sigma)
     - 1134, 34.0
     - 1032, 33.1
     - 1308, 46.5
     - 1123, 41.8
     - 808, 27.5
   * - Die failure at code 1, fitted and bound
     - 0, 1.02e-06
     - 0, 1.02e-06
     - 0, 1.02e-06
     - 0, 1.02e-06
     - 0, 1.02e-06
   * - Model against the array, bit-line split (%)
     - 3.36
     - 2.92
     - 4.11
     - 3.28
     - 2.85
   * - Model against the array, replica trip (%)
     - 3.17
     - 7.61
     - 3.61
     - 3.66
     - 7.73
   * - Model against the array, SAE time (%)
     - 9.48
     - 10.47
     - 10.66
     - 9.31
     - 9.66
   * - Model against the array, data-line split (%)
     - 4.66
     - 3.33
     - 7.04
     - 4.54
     - 3.48
   * - Reads correct on the array
     - 8 of 8
     - 8 of 8
     - 8 of 8
     - 8 of 8
     - 8 of 8

The latch's offset sigma of 27 to 33 mV is larger than its input pair alone would give, because
the cross-coupled pairs and the precharge devices add their own mismatch. A die at 3 sigma
needs 111 to 139 mV at its worst latch, against 0.92 V or more that its weakest cell keeps at
SAE at every code.

Layout
------

The array is drawn by the Magic scripts in ``layout/`` and assembled by abutment in
``layout/array.tcl``: the row decoder, the replica column with its load row, and sixteen columns
whose every fourth is a slice with its bit group's write driver and sense latch below. It is DRC
and LVS clean as one block and every macro figure below is simulated with the array from its
capacitance-only extraction. The figures in this section come from the layout at commit 36c9f88.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Bit cell
     - 4.42 um by 1.20 um, 5.304 um2
   * - Array
     - 101.45 um by 67.17 um, 6,814.6 um2
   * - Cells' share of the array
     - 1,357.8 um2, 19.9 %
   * - Largest diffusion-to-tap distance, own well
     - 5.57 um (limit 6 um)
   * - Word line, wiring
     - 24.6 fF
   * - Replica word line, wiring
     - 22.8 fF
   * - Bit line, wiring
     - 7.2 fF
   * - Replica bit line, wiring
     - 9.3 fF

The macro's benches take the extraction with the decoder's parallel fingers merged and couplings
under 0.01 fF grounded at both nets, which moved the rising edges of RBL_TRIP, SAE and Q by at most
10 ps on the trim bench at ss_n40C_1v62 against the full extraction.

Curves
------

Each curve below was drawn by ``make datasheet-plots`` (``scripts/plot_datasheet.py``) from the
runs of the clean-clone ``make check`` named above. The layout pictures were drawn by
``make layout-plots`` (``scripts/plot_layout.py``) from the GDS that ``make layout`` builds.

.. figure:: butterfly_sf.png

   Read butterfly at sf_085C_1v62, the corner of least RSNM, on the mismatch sample with the least
   RSNM of 100, both bit lines held at VDD (schematic, ``margins`` bench).

.. figure:: margins_samples.png

   RSNM and write margin of 100 mismatch samples at each corner, at 1.62 V (schematic,
   ``margins`` bench).

.. figure:: trim_split.png

   Bit-line split at SAE against the trim code, model and the read path on the array, and the
   margin of a die at 3 sigma in latch offset sigmas (model, ``model`` bench at the five corners
   with the array extracted).

.. figure:: access_corners.png

   Access time of the 128 reads of the checkerboard and its inverse at each corner (macro,
   ``checkerboard`` bench).

.. figure:: wake_waveform.png

   Wake-up at ss_n40C_1v62 from the retention state, PD falling to Q of the first read (macro,
   ``wake`` bench).

.. figure:: array_layout.png

   The array, 101.45 um by 67.17 um, assembled by ``layout/array.tcl``.

.. figure:: slice_layout.png

   The column slice, 17.68 um by 62.22 um, drawn by ``layout/slice.tcl`` on the column of
   ``layout/column.tcl``.

.. figure:: write_precharge.png

   The first write of the ``power`` bench at ss_n40C_1v62 and ff_085C_1v98: WDEN rises after
   PRE_B has turned the precharge off (``make write-waveform`` on commit c52d285, slices
   extracted, the rest schematic).
