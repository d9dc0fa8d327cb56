# reveille-ram

reveille-ram is a single-port synchronous SRAM hard macro of 64 words by 4 bits on SKY130
(sky130A, `nfet_01v8` and `pfet_01v8` under logic rules). It holds the line buffer of a
duty-cycled image sensor. The array of 16 rows by 16 six-transistor cells sits on its own rail,
VDDA, which the chip lowers to 1.0 V between frames while a PMOS header turns the periphery off.
A read is timed by a replica bit line whose trip passes through a current-starved delay with a
3-bit trim before it fires the four StrongARM sense latches. A March C- self-test controller in
synthesisable SystemVerilog comes with the macro.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the macro's reference manual: its
ports, timing parameters, operating conditions, the shipped trim procedure, the read model, the
self-test controller, every row's figure at every corner and the main curves.

```
 CLK CE WE A[5:0] D[3:0] TRIM[2:0]                          PD
   |                                                          |
 control: input latches (open while CLK is low and idle),     power_control (always on):
   |      predecode, cycle gate, WLEN, PRE_B, SEL, WDEN,       header VDD -> VDDP,
   |      SAE gating, output driver                            VDDP detector -> HOLD
   |--- WLEN --> row_decoder --> WL[15:0] --> array 16 x 16 on VDDA
   |--- PRE_B, SEL[3:0], WDEN --> columns: precharge, mux leg, write driver, sense latch --> Q[3:0]
   |--- WLEN --> replica word line --> replica column (4 cells, dummy mux leg) --> RBL trip
   +<-- SAE <-- trim_delay (TRIM) <----------------------------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Rising edge takes CE, WE, A and D and starts an access |
| CE | input | Access enable, high for an access |
| WE | input | High for a write, low for a read |
| A[5:0] | input | A[5:2] selects the row, A[1:0] the column within each bit group |
| D[3:0] | input | Write data |
| TRIM[2:0] | input | Sense-enable delay code, static, 0 is the shortest delay |
| PD | input | High turns the header off and clamps every word line low. CE, WE, A and D must be low while PD is high |
| Q[3:0] | output | Read data, held until the next read, 0 after wake-up |
| VDD | supply | 1.62 V to 1.98 V |
| VDDA | supply | Array rail, VDD in operation and 1.0 V in retention |
| VSS | ground | |

Bit b of the word at column address s lies in physical column 4b + s. The input latches are
open while CLK is low and the previous access has ended, and shut from the rising edge until
the word line of that access is off, so the inputs may change one hold time (1 ns in the
benches) after the rising edge.

## Results

Every figure below was printed by the bench named in its row during one `make check` on a clean
clone of commit d51f2c0, the run that `.ci/run` makes, on a machine with 8 cores. It ended
`SIGNOFF PASS array`, `SIGNOFF PASS reveille` and `SIGNOFF PASS slice`, and every planted fault
listed was caught. The array (row decoder, replica column, four slices and twelve columns) is
simulated from its extracted layout (capacitance only, with parallel fingers merged and couplings
under 0.01 fF grounded), and control, trim delay and power control from the schematic with
estimated wire loads, which the Source column calls "macro". The margins are the least of 100
mismatch samples at each corner, on the schematic cell. The model rows compare the Python model
on its block runs with the read path in transistors on the extracted array. The self-test and flow
rows have no corner and stand in the first column. Every other figure comes from nominal devices.
The datasheet gives the same figures with the model's parameters at each corner.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | sf_085C_1v62 | fs_n40C_1v62 | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Checkerboard and inverse at typical, bits correct | 512 min | 512 |  |  |  |  | macro | checkerboard |
| Checkerboard and inverse, bits correct | 512 min | 512 | 512 | 512 | 512 | 512 | macro | checkerboard |
| Access time, worst read (ns) | 5.0 max | 1.53 | 2.34 | 1.17 | 1.84 | 1.83 | macro | checkerboard |
| RSNM at 1.62 V, least of 100 samples (mV) | 90 min | 297 | 323 | 264 | 228 | 355 | schematic | margins |
| Write margin at 1.62 V, least of 100 samples (mV) | 250 min | 547 | 522 | 569 | 651 | 440 | schematic | margins |
| Bit-line split at SAE at the shipped code (mV) | 120 min | 1456 | 1397 | 1559 | 1336 | 1300 | macro | trim |
| Wake-up, PD to Q of the first read (ns) | 20 max | 13.4 | 14.2 | 13.1 | 13.8 | 13.7 | macro | wake |
| Array-rail current in retention (uA) | 4 max |  |  | 0.42 |  |  | macro | retention |
| Supply current at 50 MHz (uA) | 150 max | 123.0 |  |  |  |  | macro | power |
| Hold SNM at 0.9 V, stretch (mV) | 80 min | 384 | 402 | 355 | 353 | 336 | schematic | hold |
| Model against transistors, split at SAE (%) | 15 max | 2.02 | 2.19 | 1.61 | 2.96 | 1.97 | model against read path | model |
| Self-test bench, failures | 0 max | 0 |  |  |  |  | logic | bist |
| Outputs unknown after reset | 0 max | 0 |  |  |  |  | logic | bist |
| Routed controller, violations | 0 max | 0 |  |  |  |  | logic | flow |
| Routed controller, worst setup slack (ns) | 0 min | 3.621 |  |  |  |  | logic | flow |
| Routed controller, worst hold slack (ns) | 0 min | 0.180 |  |  |  |  | logic | flow |
| Address pass, bits correct | 256 min | 256 |  |  |  |  | macro | address |
| Q held through writes | 64 min | 64 | 64 | 64 | 64 | 64 | macro | checkerboard |
| Cells kept through wake-up | 256 min | 256 | 256 | 256 | 256 | 256 | macro | wake |
| Word-line peak before the first edge (mV) | 100 max | 19.1 | 18.1 | 25.2 | 15.0 | 16.9 | macro | wake |
| VDDP at release (mV) | 100 max | 11.4 | 12.5 | 12.7 | 14.4 | 7.1 | macro | wake |
| Word lines wrong, row decoder | 0 max | 0 | 0 | 0 | 0 | 0 | schematic | row_decoder |
| Bit group reads correct | 4 min | 4 | 4 | 4 | 4 | 4 | schematic | column |
| Trim delay rises with the code | 1 min | 1 | 1 | 1 | 1 | 1 | schematic | trim_delay |
| Release to VDDP detector (ns) | 5 max | 1.89 | 2.68 | 1.42 | 2.37 | 2.29 | schematic | power_control |
| Release to HOLD low (ns) | 8 max | 3.55 | 5.12 | 2.70 | 4.64 | 4.23 | schematic | power_control |
| Model against transistors, replica trip (%) | 15 max | 8.53 | 10.67 | 10.37 | 7.59 | 12.51 | model against read path | model |
| Model against transistors, SAE time (%) | 15 max | 4.30 | 3.96 | 5.26 | 3.31 | 6.75 | model against read path | model |
| Model against transistors, data-line split (%) | 15 max | 4.06 | 3.75 | 4.72 | 5.71 | 4.05 | model against read path | model |
| Array alone, bits correct | 16 min | 16 | 16 | 16 | 16 | 16 | extracted array | array_rw |
| Slice alone, reads correct | 4 min | 4 | 4 | 4 | 4 | 4 | extracted slice | slice_rw |

Against the clean-clone run of 1d365de, where twelve columns, the decoder and the replica ran
from schematic with estimated loads, the whole extracted array moved three figures. The access
time rose by 17 to 24 % (1.89 to 2.34 ns at ss_n40C_1v62), mostly on the word line, whose
extracted wiring is 24.6 fF where the schematic columns and the four drawn slices gave about
6.6 fF, so that WLEN to the word line now takes 0.56 ns at ss_n40C_1v62 against 0.35 ns. The
split at SAE fell by 6 to 9 %, since the drawn bit line is heavier and the replica's trip later.
The supply current rose from 98.5 to 123.0 uA. WDEN waiting for PRE_B accounts for about 4 uA of
it at ss_n40C_1v62 (the written cell first reads its old value onto the bit line that the driver
leaves alone), and the drawn wiring for the rest: word lines, bit lines, data lines, the select
straps and the replica's lines all carry more capacitance than their estimates. Every figure
stays within its limit.

The read butterfly holds both bit lines at VDD with bench sources while the rest of the column
stays attached. The write margin ramps one bit line of a closed cell from VDD to 0 V in 400 ns at
its own node while the other is held at VDD, and reports the bit line's voltage where the
storage nodes cross. Both sides are ramped and the lesser is reported. At ss_n40C_1v62 on
nominal devices the bench gives 370.7 mV RSNM and 584.7 mV write margin, against 370.4 mV and
about 591 mV from DC sweeps of the same deck in 2 mV steps.

The trim search returns code 1 at every corner, because a nominal die reads at every code. Over
all codes and corners the trim bench gives a split of 549 to 702 mV at the replica trip and
1347 to 1837 mV at SAE, so on this 16-row bit line no code decides a read. The supply-current
bench writes the inverse of each word it holds, and reads alternate between 0xF and 0x0. With
the slices as schematic it read 88.9 uA at tt_027C_1v80, so the extracted slices add about
10 uA.

### Read model, trim and self-test

The `model` bench takes the model's parameters from block runs at each corner and reads every trim
code on the array in transistors, with trim_delay and the SAE path as in the macro. The model works
at die level: the weakest of the die's 512 half-cells, each latch's offset fixed for the die, both
polarities, the cell-current spread over the bias range of a read and the replica path's spread
from mismatch samples. Since the array is drawn, the model takes every parameter that depends on
its wiring from the extraction: the row's and the replica's word lines and the line loads from
short runs on the extracted array, the sag of the line that stays high (8.9 to 9.4 %, mostly
through the 2.7 fF between DL and DLB), and the wiring of SAE and RBL_TRIP. From `signoff sim
signoff/reveille.toml model` at the five corners on commit 4aaa575 (array extracted), a die at
3 sigma keeps 26 to 42 sigma of latch offset between its weakest cell's data-line split and the 111
to 135 mV that its worst latch needs, no die fails within 6 sigma of every draw, and the die's
failure probability is bounded by 1.02e-6. Against the read path the model is within 1.7 to 2.9 %
on the bit-line split (the locked row), 7.5 to 12.5 % on the replica trip, 3.3 to 6.7 % on SAE time
and 3.5 to 5.5 % on the data-line split, the last three being rows of the project's own. The bench
takes 144 to 202 s a corner. The latch samples' former mean offset of 5.6 to 19.6 mV came from the
bench's one-way staircase meeting the latch's lean towards its last decision (up to 31 mV of
hysteresis at ff_085C_1v98). The bench now takes two staircases in turn, and the mean is 4.1 to
5.5 mV, within about one standard error of zero. `make trim-guard` trims a die with its latch
offset at 6 sigma at 1.62 V and 85 C for each process and reads it at its specification corner: on
commit 6605d82, before the model moved to die level, it shipped with code 1 and kept at least
1085 mV above its need.

The shipped procedure is `python3 -m reveille.trim FILE`. It rejects a die on which any code from
its guard code up fails, and a log without the checkerboard's 64 reads at every code is not
judged. It exits 0 for a shipped die, 1 for a rejected die and 2 for a log that cannot be judged
(datasheet, section Trim).

The March C- controller passes the clean macro model and flags each of six planted model faults
at the first word that March C- must find, one of them seen only by its last element. It routes
on sky130hd at 50 MHz with no violation, 3.62 ns of setup slack and 0.18 ns of hold slack at the
library's slow and fast corners with a 5 % derate. The control block's worst setup is 0.10 ns and
worst hold 0.34 ns at ss_n40C_1v62, and a write needs 0.42 ns of CLK high, since WDEN now waits
for PRE_B (`make timing` on bc8682f, schematic, doc/input_timing.rst).

### Access path at the first read

The checkerboard bench also prints the time of each stage of the first read, each from the
previous one, in the same run. At ss_n40C_1v62 the replica bit line to SAE takes 0.65 ns against
the budget's 0.60 ns, and the whole access 2.34 ns stays within the budget's total of 3.50 ns.

| Stage (ns) | Budget at ss | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | sf_085C_1v62 | fs_n40C_1v62 |
|---|---|---|---|---|---|---|
| CLK to WLEN | 0.35 | 0.25 | 0.36 | 0.20 | 0.30 | 0.30 |
| WLEN to word line | 0.85 | 0.36 | 0.56 | 0.27 | 0.44 | 0.43 |
| Word line to replica bit line at VDD/2 | 0.60 | 0.07 | 0.11 | 0.04 | 0.07 | 0.09 |
| Replica bit line to SAE, code 1 | 0.60 | 0.40 | 0.65 | 0.32 | 0.51 | 0.48 |

### Layout

The array is drawn whole by Magic scripts in `layout/`, one block a file, and assembled by
abutment in `layout/array.tcl`: the row decoder on the left, the replica column beside it, then
sixteen columns, of which every fourth is a slice whose write driver and sense latch span its
bit group's four pitches below. `bitcell.tcl` holds the device procedures, the cell with its
replica variants and the tap row. `column.tcl`, `slice.tcl`, `row_decoder.tcl` and `replica.tcl`
draw the blocks, and `tile.tcl` draws four columns of six rows with their tap rows, runs Magic's
DRC on them and extracts them (doc/bitcell_layout.rst). The word-line straps run in metal1 from
each driver through every cell, and pass over the replica's cells, which have no word-line
contact. A vertical RWL on metal3 ties the replica's four active cells to the twelve load cells
in a row above the precharge, driven from the decoder's slot below it. The column selects run
on metal3 straps over the slices' write drivers, and WDEN and SAE on metal3 across the four
slices. Tap rows lie below row 0, between rows 7 and 8 and above row 15 in every column, the
replica and the decoder.

The array passes the kit's KLayout DRC deck and Magic's full rules with no error and matches its
schematic in LVS as one block, under its own configuration `signoff/array.toml`, whose bench
`array_rw` writes both values through every bit group and reads them back with the sense
timed by the replica, from the array's extraction at every corner. The planted fault
`replica_word_line_contact` gives the replica's upper cells the plain word-line contact, which
LVS catches. The slice keeps its own configuration and row.

| Figure | Value |
|---|---|
| Bit cell | 4.42 um by 1.20 um, 5.304 um2 (column and row pitch) |
| Array | 101.45 um by 67.17 um, 6,814.6 um2 (signoff's `array.area_um2`) |
| Cells' share of the array | 256 cells, 1,357.8 um2, 19.9 % |
| Slice | 17.68 um by 62.22 um drawn, signoff's `slice.area_um2` 1110.1 um2 |
| Row decoder | 26.2 um by 46.1 um |
| Tap row | 1.96 um high |
| Largest diffusion-to-tap distance, own well | 5.57 um in the array, column, slice and replica, 5.21 um in the decoder, 3.17 um in the tile |

`scripts/tap_distance.py` measures every diffusion's distance to the nearest tap of its own well
(a well tap for diffusion inside the n-well, a substrate tap outside), because signoff's DRC
checks the kit's 15 um latch-up distance, while a macro that may sit anywhere on a chip must keep
6 um. The row `tap_distance_6um` in `signoff/pending` records it.

The cell's right half is its left half turned 180 degrees about the centre, so Q and QB and the
two bit lines are images of each other. `make check` prints the extracted tile: Q and QB carry
0.6317 and 0.6316 fF of wiring (0.01 % apart) and the word line couples 0.0702 fF into BL and
into BLB alike, against the 5 % and 10 % that the cell must keep.

The sense latch's input pair is a row of two diffusions, A B and B A, so that the letters read
A B B A about the row's centre. Each letter is two 0.75/0.4 um fingers around a shared drain
with TAIL outside, and a dummy at each end of each diffusion has TAIL on both sides. Each
diffusion is its own mirror image with A and B exchanged, so A and B fingers sit at the same
distances from the ends of their diffusion. A B B A B A A B in one diffusion would need eight
fingers of 0.375 um a side, under the kit's 0.42 um transistor width (diff/tap.2). The layout
script prints each finger's distance from the ends of its diffusion.

| Letter | From the left end (um) | From the right end (um) | Mean |
|---|---|---|---|
| A | 1.085, 1.845, 2.605, 3.365 | 3.365, 2.605, 1.845, 1.085 | 2.225, 2.225 |
| B | 2.605, 3.365, 1.085, 1.845 | 1.845, 1.085, 3.365, 2.605 | 2.225, 2.225 |

`make check` prints the extracted wiring capacitance of the slice's matched nets and of the
array's lines, each net's capacitance to VSS and to every other net counted in full (device
junctions and gates are not included).

| Net, slice's extraction | To VSS (fF) | Coupling (fF) | Total (fF) |
|---|---|---|---|
| BL | 2.835 | 4.268 | 7.103 |
| BLB | 2.834 | 4.261 | 7.095 |
| DL | 2.396 | 6.025 | 8.420 |
| DLB | 3.263 | 5.347 | 8.610 |
| XA | 0.416 | 3.956 | 4.373 |
| XB | 0.398 | 3.986 | 4.384 |

BL and BLB differ by 0.10 %, DL and DLB by 2.22 % and XA and XB by 0.27 %, against the 5 % that
the layout must keep.

| Net, array's extraction | To VSS (fF) | Coupling (fF) | Total (fF) |
|---|---|---|---|
| Word line 0 | 5.331 | 19.249 | 24.580 |
| Word line 15 | 7.368 | 17.199 | 24.567 |
| Replica word line | 7.869 | 14.952 | 22.821 |
| Bit line 0 | 2.828 | 4.381 | 7.209 |
| Bit line 15 | 2.713 | 4.450 | 7.163 |
| Replica bit line | 4.535 | 4.744 | 9.279 |
| Data line of bit 0 | 2.044 | 10.205 | 12.249 |
| SAE | 9.933 | 18.589 | 28.522 |

The replica word line carries 93 % of a word line's wiring, and the replica bit line 29 % more
than a bit line, since it also runs down to the trip inverter, which makes the trip later and
the split at SAE larger. These figures come from the array's layout at commit 36c9f88.

Every macro bench runs the array from its extraction. Magic's extraction of the array doubled
the power bench's run time against fcd44bd, so `make extracted` merges the decoder's parallel
fingers into single instances with a multiplier and grounds couplings under 0.01 fF at both
nets, which keeps every net's total capacitance. On the trim bench at ss_n40C_1v62 this moved
the rising edges of RBL_TRIP, SAE and Q by at most 3.2, 9.9 and 9.3 ps against the full
extraction (doc/failures/array_extraction_cost.rst). The array's own configuration runs Magic's
extraction as it is.

![array layout](doc/array_layout.png)

![slice layout](doc/slice_layout.png)

### Run time

`make check` prints, for every bench, its runs, its longest run, the sum of its runs and its peak
memory, as ngspice's own `rusage` reports them, then the sum over all benches and the sign-off's
wall time with the machine's core count. ngspice 45 here prints the elapsed time of a run and no
CPU time. It equals the CPU time only while each run has a core to itself, which holds when
signoff runs as many simulations as there are cores. Machines of one kind differ about twofold in
speed, so the architecture's CI budget is a ratio to fcd44bd on the same machine: at most 115 %
with the array drawn. Both clean clones below ran on one machine with 8 cores, one after the
other with nothing else running.

| Bench | Runs | Longest run (s) | All runs (s) | Peak memory (MB) | fcd44bd, all runs (s) |
|---|---|---|---|---|---|
| checkerboard | 5 | 1457.5 | 6832.1 | 2032 | 5961.6 |
| margins | 500 | 3.3 | 1133.0 | 337 | 1150.0 |
| model | 45 | 78.4 | 822.6 | 1803 | 245.1 |
| planted fault bitcell_access_minimum (model) |  |  |  |  | 239.0 |
| address | 1 | 642.6 | 642.6 | 2028 | 621.0 |
| trim | 5 | 141.1 | 627.9 | 2025 | 516.2 |
| array_rw | 5 | 112.0 | 534.0 | 2276 |  |
| wake | 5 | 44.2 | 189.2 | 2025 | 147.1 |
| row_decoder | 5 | 25.4 | 124.7 | 577 | 150.6 |
| planted fault row_decoder_a3_low | 5 | 25.2 | 124.2 | 576 | 140.5 |
| power | 1 | 96.3 | 96.3 | 2025 | 75.1 |
| column | 5 | 20.7 | 87.5 | 716 | 98.2 |
| trim_delay | 5 | 7.8 | 37.6 | 227 | 36.8 |
| retention | 1 | 24.9 | 24.9 | 2024 | 19.9 |
| slice_rw | 5 | 4.1 | 19.4 | 159 | 19.2 |
| power_control | 5 | 1.9 | 8.7 | 141 | 8.1 |
| hold | 5 | 1.3 | 6.1 | 109 | 5.7 |
| All ngspice runs | 603 | 1457.5 | 11310.9 | | 9434.0 |

The clean-clone `.ci/run` of d51f2c0 took 31 minutes 23 s, with 1,857 s of sign-off wall time,
and that of fcd44bd 25 minutes 49 s. The sum of 11,310.9 s is 119.9 % of fcd44bd's 9,434.0 s,
over the 115 % that the array's landing may take, and stands in `signoff/pending` as
`ci_budget`. A second clean clone, of 77a3ba4, which changes only documents, summed 11,917.4 s
(126.3 %) in 33 minutes 9 s, and benches that nothing changed moved by up to 44 % between the two
runs, so the ratio is known to within several percent only. A third, of 1b1e8b8, summed
11,981.2 s (127.0 %) in 32 minutes 34 s. The extracted array costs the checkerboard 870 s more, the model bench, which now
reads the extracted array and takes its word lines and line loads from it, 339 s more than the
bench and its planted fault took before, and the array's own bench adds 534 s.
doc/failures/ci_budget_array.rst records what was tried. Before the array went into the macro's
benches, the power bench at tt_027C_1v80 was timed beside the same bench on fcd44bd: Magic's
extraction of the array as it comes took 139.3 s against 71.6 s, and the reduced extraction that
the benches now take 97.0 s against 81.6 s. A 2-core machine was not tried. From the sum it
would need about 95 minutes of the 120 that a landing allows, on a machine as fast as that one.

A second machine with 8 cores, about 1.7 times slower on the checkerboard, ran clean clones of
8a7878f (the circuits of d51f2c0 with documents changed) and of fcd44bd one after the other, with
no other simulation running. The clone of 8a7878f took 52 minutes 41 s, with 3,110 s of sign-off
wall time, and summed 19,001.6 s over 603 runs. The clone of fcd44bd took 50 minutes 11 s and
summed 18,870.4 s over 633 runs. On that machine the ratio is 100.7 %. The checkerboard took
11,629.6 s against 11,921.1 s and the margins 1,736.9 s against 2,044.4 s, so there the spread
between runs is larger than the array's cost. `ci_budget` stays open, because the three runs on
the first machine were over 115 %.

The transient decks of the macro use `.option klu` and a 2 ns step ceiling. The retention bench
keeps a 0.4 ns ceiling, because at 2 ns its array current settled at 8.5 uA instead of 0.42 uA.
The block benches keep their own ceilings with KLU, because a 2 ns ceiling left measure windows
without time points. The macro benches that start from a preset state preset only Q of each
cell, which halved the cost of their operating point.

## Running it

Two commands do all the set-up on a fresh machine that has the project's tools (below). The
first runs the main job, the checkerboard and its inverse at typical, and draws its waveforms
into `doc/checkerboard_tt.png`. The second runs the tests and the whole sign-off.

    make checkerboard
    make check

`make check` regenerates the typed-out netlists and decks and fails if they differ from the
committed ones, runs the unit tests (`python3 -m unittest discover -s tests -t .`), builds the
GDS of the bit-cell tile, the column, the slice, the row decoder, the replica and the array from
`layout/` with Magic (`make layout`), extracts the array and reduces its extraction for the
macro's benches (`make extracted`), then runs `signoff run` on each configuration in `signoff/`:
`array`, `reveille` and `slice`. It prints each bench's run time and their sum, the slice's
matched-net capacitances, the array's line capacitances, the tile's figures, each drawn block's
largest diffusion-to-tap distance, the sign-off's wall time with the machine's core count, and
`signoff/pending`. `.ci/run` installs the distribution packages it needs and calls `make check`.

These targets run outside CI, and their results are recorded in the documents named.

| Target | What it runs | Recorded in |
|---|---|---|
| `make crossings` | Each block's shortest bench at the corners that cross the supply and temperature ranges | doc/corner_crossings.rst |
| `make timing` | Setup, hold and the least CLK high of a write on the control block at ss, ff and fs | doc/input_timing.rst |
| `make trim-guard` | The model bench at 1.62 V and 85 C for each process and at the specification's corners, and the shipped code of a 6-sigma die | doc/datasheet.rst, Trim |
| `make datasheet-plots` | The datasheet's curves from the last `make check` | doc/*.png |
| `make write-waveform` | The power bench's first write at ss_n40C_1v62 and ff_085C_1v98 | doc/write_precharge.png |
| `make layout-plots` | Pictures of the array and the slice from their GDS | doc/array_layout.png, doc/slice_layout.png |

## Tools

The project needs ngspice, Magic, GNU make, Python 3 with venv, Icarus Verilog, Yosys,
OpenROAD with the OpenROAD flow scripts (`FLOW_HOME`, `/opt/orfs/flow` when unset), and
`signoff`, the sign-off command that judges every bench against the specification's rows and
runs the DRC (KLayout and Magic) and LVS (Magic and netgen) of the drawn array and slice. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`. The Python packages (NumPy, Matplotlib and KLayout's module) are
installed by the Makefile into `build/venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written SPICE. `column`, `slice`, `array` and `reveille_ram` are typed out by `scripts/generate_netlists.py` and say so. |
| `layout/` | Magic scripts, one block a file: `bitcell.tcl` (device procedures, cell and its replica variants, tap row), `column.tcl`, `slice.tcl`, `row_decoder.tcl`, `replica.tcl`, the assembly `array.tcl` and the checked tile `tile.tcl`. Their GDS and extractions are built, never committed. |
| `benches/` | ngspice decks. `checkerboard`, `address`, `margins`, `array_rw` and the whole-macro state benches are typed out by `scripts/generate_benches.py`. |
| `reveille/` | Measurement code: waveform tables, the bit checker and access-edge finder, the butterfly square and write-margin flip finder, the capacitance report of extracted nets, the bit-cell tile's connectivity and capacitance report, the reduction of the array's extraction, the names of the macro's inner nets, the read model and its bench, the trim procedure and its check against the model, the self-test bench, the input-timing benches, and the deck text that the bench generator and the command benches share. |
| `rtl/` | The March C- self-test controller, the behavioural macro model, the self-checking bench and the reset test. |
| `flow/` | The OpenROAD flow settings, constraints and script for the self-test controller. |
| `tests/` | Unit tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/`. |
| `signoff/` | The sign-off configurations of the macro, the array and the slice, the copies of the locked limits, the array's own limits and the pending list. |
| `crossings/` | The configurations of the crossing corners and of the trim condition, outside CI. |
| `characterisation/` | The configuration of the input-timing benches, outside CI. |
| `doc/` | Datasheet, design review, cell sizing, corner crossings, input timing, notes on design failures and the plots. |
