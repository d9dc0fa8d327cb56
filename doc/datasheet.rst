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
     - High turns the header off and clamps every word line low, always-on domain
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

The chip ends the last access, raises PD and then lowers VDDA to 1.0 V. PD turns the header off
and raises HOLD at once. HOLD clamps every word line low, the replica's too, and resets the input
latches, the cycle latch, WDEN, the SAE path and the output latch. VDDP then decays through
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
     - Worst 0.124 ns at ss_n40C_1v62 and 0.053 ns at ff_085C_1v98, both for CE rising
   * - Hold of CE, WE, A and D after CLK rising
     - t_H
     - 0.6 ns min
     - Worst 0.340 ns at ss_n40C_1v62 and 0.192 ns at ff_085C_1v98, for falling inputs
   * - CLK high of a write
     - t_CKHW
     - 0.5 ns min
     - 0.175 ns at ss_n40C_1v62, 0.114 ns at ff_085C_1v98, 0.177 ns at fs_n40C_1v62
   * - CLK high of a read
     - t_CKHR
     - not characterised
     - CLK falling ends a read's word line as it ends a write's, so CLK must stay high past SAE.
       SAE follows CLK by 1.28 ns at ss_n40C_1v62 and code 1 in the checkerboard run. Only
       10 ns was simulated.
   * - CLK rising to Q
     - t_ACC
     - 5.0 ns max
     - Worst read 1.89 ns at ss_n40C_1v62 and 1.00 ns at ff_085C_1v98 (macro, ``checkerboard``)
   * - PD falling to the first CLK rising
     - t_PDCK
     - 12 ns min
     - The wake bench's first edge, at which every corner reads correctly
   * - PD falling to Q of the first read
     - t_WAKE
     - 20 ns max
     - 13.7 ns at ss_n40C_1v62 and 12.9 ns at ff_085C_1v98 (macro, ``wake``)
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

TRIM[2:0] sets the delay from the replica's trip to SAE. Code 0 is the shortest delay, and code 7
comes 104 to 144 ps later, depending on the corner. The steps between neighbouring codes are 4 to
40 ps and not equal, but every code is later than the one below it (row ``trim_monotonic`` and the
``model`` bench's block run of trim_delay). The code is static and is set once for each die by
the procedure below, which ``reveille/trim.py`` carries out on the tester's reads.

1. Hold VDD and VDDA at 1.62 V and the die at 85 C, the condition of least split.
2. Write the checkerboard, then read all 64 words in address order at code 0, at code 1 and so on
   up to code 7, and record every read as a row ``code,expected,read`` of a UTF-8 text file, the
   words in hexadecimal or decimal. Lines that begin with ``#`` are comments.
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
corner (run on commit 6605d82), trims the die at the first and reads it at the second. The guard step is the data-line
split that the guard code adds at the trim condition, and the loss is the split that the die's
smallest passing code loses from the trim condition to the corner, a negative loss being a gain.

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
     - log10 failure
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
     - -85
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
     - -42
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
     - -136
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
     - -78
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
     - -48

At every process the trim condition gives the least split of the two, so the guard step of
14 to 34 mV (6.2 to 12.5 ps) stands above a loss that is zero or negative. A die with its offset at 6 sigma
reads at its shipped code at every corner with at least 1085 mV of data-line split to
spare. The model puts the probability that one read fails at 1e-42 or less at the shipped
code, a figure set by the far tail of the cell-current spread. It means only that no read failure
is expected from the offset, the noise and the current spread modelled here, and it says nothing
of defects, which the self-test is for.

Read model
----------

``reveille/model.py`` predicts, for each trim code at a corner, the bit-line split at SAE and the
probability that a read fails. Its parameters come from block runs that the ``model`` bench makes
at the same corner, and the same bench reads every code on the read path in transistors to check
it. The parameters are named as below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Block run
   * - ``cell_current``
     - Read current I(V_BL, V_WL) of an open cell of the array on bench-held bit lines, swept over
       the bit-line voltage from 0 V to VDD at 13 word-line levels
   * - ``word_line_rise``
     - Rise of the word line from the row decoder into the cells of 16 columns, the 20 % to 80 %
       time over 0.6
   * - ``cell_current_sigma``
     - Relative spread of the read current at VDD over 40 mismatch samples of the cell
   * - ``bit_line_capacitance``, ``data_line_capacitance``
     - Small-signal capacitance of BL and DL of a bit group as in the macro, the slice from its
       extracted layout and three schematic columns, averaged over four bias levels from VDD to
       VDD/4
   * - ``mux_conductance``
     - Conductance of the selected mux leg against the bit-line voltage
   * - ``trip_delay``, ``sae_delay``
     - The replica's trip detector, trim_delay at every code and the SAE gate and buffer with
       four latches of load, driven by a ramp at the replica bit line's slope
   * - ``latch_offset_mean``, ``latch_offset_sigma``
     - Input offset of 40 mismatch samples of the sense latch, and the offset of the drawn latch
       against the schematic's
   * - ``latch_noise_rms``
     - ``.noise`` of the latch with SAE high and its pair held at its balance point, integrated over
       the band of its integrating nodes. ngspice has no periodic noise analysis, so this figure
       is an estimate.

The bit line and the data line behind the selected mux leg follow

.. math::

   C_{BL} \frac{dV_{BL}}{dt} = -I(V_{BL}, V_{WL}(t)) - g(V_{BL}) (V_{BL} - V_{DL}), \qquad
   C_{DL} \frac{dV_{DL}}{dt} = g(V_{BL}) (V_{BL} - V_{DL})

from VDD, with the word line a linear ramp through VDD/2 at t = 0 and the cell current zero once
the bit line reaches 0 V. The current is read from its table, because a constant current would
predict 2.2 V at ss and code 1 where the transistors give 1.5 V. The replica bit line follows the
same equations with four cells on the same column load, and SAE fires at

.. math::

   t_{SAE} = t_{RBL} + t_{trip} + t_{SAE}(code)

where t_RBL is the replica bit line's fall to VDD/2. The split at the latch is the data-line
split V_DD - V_DL at t_SAE, which lags the bit-line split through the mux leg. A read fails when
that split, with the cell's current drawn from its spread, falls below the latch's offset plus
its noise. With s(x) the data-line split of a cell whose current lies x sigma from nominal,

.. math::

   P_{fail} = \int \varphi(x)\, Q\left(\frac{s(x) - |\mu_{os}|}{\sqrt{\sigma_{os}^2 + \sigma_n^2}}\right) dx

integrated on a grid of x that reaches the draw at which the cell has no current left. A die
whose latch offset lies at 6 sigma needs a data-line split of at least
|mu_os| + 6 sqrt(sigma_os^2 + sigma_n^2).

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

Every figure below comes from one ``make check`` on a clean clone of commit 1d365de, the run that
``.ci/run`` makes, unless its row names another run. The Source column says what was simulated.
"Macro" is the whole macro in transistors with its four slices from their extracted layout
(capacitance only) and every other block from its schematic with estimated wire loads.
"Schematic" is a bench of schematic blocks, "slice" the extracted slice alone, "model" the Python
model on block runs at the corner, and "logic" the controller's RTL or its routed netlist. The
margins are the least of 100 mismatch samples at 1.62 V. The model's offset sigma comes from 40
mismatch samples. Every other figure comes from nominal devices.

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
     - 1.27
     - 1.89
     - 1.00
     - 1.56
     - 1.57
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
     - 1582
     - 1484
     - 1703
     - 1452
     - 1379
     - macro
     - trim
   * - Wake-up, PD to Q of the first read (ns)
     - 20 max
     - 13.1
     - 13.7
     - 12.9
     - 13.5
     - 13.4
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
     - 98.5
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
     - 2.07
     - 1.49
     - 3.76
     - 1.84
     - 3.58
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
     - 9.5
     - 6.3
     - 14.7
     - 8.6
     - 6.0
     - macro
     - wake
   * - VDDP at release (mV)
     - 100 max
     - 13.9
     - 15.4
     - 15.8
     - 18.5
     - 7.9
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

The ``model`` bench also prints the figures below at each corner. The offset is the input offset
of the sense latch, its mean over 40 mismatch samples plus the drawn latch's offset against the
schematic's, which the bench resolves to 8 mV.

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
   * - Cell current spread, sigma (%)
     - 4.6
     - 6.0
     - 3.7
     - 5.0
     - 6.2
   * - Bit-line and data-line capacitance (fF)
     - 17.0, 19.7
     - 18.0, 20.3
     - 15.8, 19.1
     - 16.1, 19.2
     - 18.2, 20.4
   * - Word-line rise, 0 to VDD (ps)
     - 138
     - 188
     - 113
     - 171
     - 141
   * - Latch offset, mean of samples and drawn (mV)
     - 13.2, -8
     - 5.6, 8
     - 19.6, 0
     - 9.6, 8
     - 8.2, 0
   * - Latch offset, sigma (mV)
     - 32.5
     - 31.4
     - 27.1
     - 26.9
     - 29.4
   * - Latch input noise, estimate (mV rms)
     - 0.74
     - 0.45
     - 1.16
     - 0.95
     - 0.43
   * - Data-line split a 6-sigma die needs (mV)
     - 200
     - 202
     - 182
     - 179
     - 184
   * - Least 6-sigma margin over the codes (mV)
     - 1289
     - 1192
     - 1423
     - 1218
     - 1053
   * - Model against transistors, split at the data lines (%)
     - 3.3
     - 2.1
     - 7.0
     - 3.2
     - 3.9
   * - log10 of the read-failure probability at code 1
     - -85
     - -42
     - -136
     - -78
     - -48

The latch's offset sigma of 27 to 33 mV is larger than its input pair alone would give, because
the cross-coupled pairs and the precharge devices add their own mismatch. A 6-sigma die still
needs only about 200 mV of the 1.2 V or more that the data lines carry at SAE.

Curves
------

Each curve below was drawn by ``make datasheet-plots`` (``scripts/plot_datasheet.py``) from the
runs of the clean-clone ``make check`` named above. The slice layout was drawn from the GDS that
``make layout`` builds.

.. figure:: butterfly_sf.png

   Read butterfly at sf_085C_1v62, the corner of least RSNM, on the mismatch sample with the least
   RSNM of 100, both bit lines held at VDD (schematic, ``margins`` bench).

.. figure:: margins_samples.png

   RSNM and write margin of 100 mismatch samples at each corner, at 1.62 V (schematic,
   ``margins`` bench).

.. figure:: trim_split.png

   Bit-line split at SAE against the trim code, model and transistor read path, and the model's
   read-failure probability (``model`` bench).

.. figure:: access_corners.png

   Access time of the 128 reads of the checkerboard and its inverse at each corner (macro,
   ``checkerboard`` bench).

.. figure:: wake_waveform.png

   Wake-up at ss_n40C_1v62 from the retention state, PD falling to Q of the first read (macro,
   ``wake`` bench).

.. figure:: slice_layout.png

   The column slice, 8.89 um by 64.83 um, drawn by ``layout/slice.tcl``.
