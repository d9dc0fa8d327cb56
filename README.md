# reveille-ram

reveille-ram is a single-port synchronous SRAM hard macro of 64 words by 4 bits on SKY130
(sky130A, `nfet_01v8` and `pfet_01v8` under logic rules). It holds the line buffer of a
duty-cycled image sensor. The array of 16 rows by 16 six-transistor cells sits on its own rail,
VDDA, which the chip lowers to 1.0 V between frames while a PMOS header turns the periphery off.
A read is timed by a replica bit line whose trip passes through a current-starved delay with a
3-bit trim before it fires the four StrongARM sense latches.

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
| PD | input | High turns the header off and clamps every word line low |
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
clone of commit eec91da, the run that `.ci/run` makes, on a machine with 8 cores. The four slices
of the macro are simulated from their extracted layout (capacitance only) and the rest of the
macro from the schematic with estimated wire loads, which the Source column calls "macro". The
margins are the least of 100 mismatch samples at each corner, on the schematic cell. Every
other figure comes from nominal devices.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | sf_085C_1v62 | fs_n40C_1v62 | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, bits correct | 512 | 512 | 512 | 512 | 512 | 512 | macro | checkerboard |
| Access time, worst read (ns) | 5.0 | 1.27 | 1.89 | 1.00 | 1.56 | 1.57 | macro | checkerboard |
| RSNM at 1.62 V, least of 100 samples (mV) | 90 | 297 | 323 | 264 | 228 | 355 | schematic | margins |
| Write margin at 1.62 V, least of 100 samples (mV) | 250 | 547 | 522 | 569 | 651 | 440 | schematic | margins |
| Bit-line split at SAE after trim (mV) | 120 | 1582 | 1484 | 1703 | 1452 | 1379 | macro | trim |
| Wake-up to first correct read (ns) | 20 | 13.1 | 13.7 | 12.9 | 13.5 | 13.4 | macro | wake |
| Cells kept through wake-up | 256 | 256 | 256 | 256 | 256 | 256 | macro | wake |
| Array-rail current in retention (uA) | 4 | | | 0.42 | | | macro | retention |
| Supply current at 50 MHz (uA) | 150 | 98.5 | | | | | macro | power |
| Hold SNM at 0.9 V, stretch (mV) | 80 | 384 | 402 | 355 | 353 | 336 | schematic | hold |
| Address pass, bits correct | 256 | 256 | | | | | macro | address |
| Slice alone, reads correct | 4 | 4 | 4 | 4 | 4 | 4 | extracted slice | slice_rw |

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

The corners crossed outside CI (`make crossings`) are recorded in doc/corner_crossings.rst.
Every block works and meets its rows there.

### Access path at the first read

The checkerboard bench also prints the time of each stage of the first read, each from the
previous one.

| Stage (ns) | Budget at ss | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | sf_085C_1v62 | fs_n40C_1v62 |
|---|---|---|---|---|---|---|
| CLK to WLEN | 0.35 | 0.22 | 0.33 | 0.18 | 0.26 | 0.27 |
| WLEN to word line | 0.85 | 0.23 | 0.35 | 0.19 | 0.29 | 0.28 |
| Word line to replica bit line at VDD/2 | 0.60 | 0.05 | 0.09 | 0.04 | 0.06 | 0.08 |
| Replica bit line to SAE, code 1 | 0.60 | 0.37 | 0.51 | 0.29 | 0.44 | 0.41 |

### Slice layout

The column slice (16 cells, precharge and equaliser, one mux leg, the write driver and the sense
latch) is drawn by `layout/slice.tcl` and passes the kit's KLayout DRC deck and Magic's full
rules with no error, and LVS with 128 devices and 31 ports matched. The sense latch's input pair
is a common-centroid row of A A B B B B A A fingers, each letter two fingers around a shared
drain with TAIL outside, and a dummy finger at each end with TAIL on both sides.

| Figure | Value |
|---|---|
| Slice | 8.89 um by 64.83 um, 576.34 um2 |
| Bit cell | 7.4 um by 1.8 um, 13.32 um2, column pitch 7.4 um, row pitch 1.8 um |

The VDDP straps stand 0.745 um outside the column pitch on each side. Nothing abuts the slice
while the other twelve columns stay schematic, but a drawn neighbour would need them moved.
The twelve schematic columns keep the wire loads estimated before the slice was drawn. Their word
line carries 0.3 fF a column where the extracted slice has 0.76 fF, so every word line in the macro
runs about 5 fF light. Their bit lines carry 5.1 fF against the slice's 5.4 fF.
`make check` prints the extracted wiring capacitance of the matched nets, each net's capacitance
to VSS and to every other net counted in full (device junctions and gates are not included).

| Net | To VSS (fF) | Coupling (fF) | Total (fF) |
|---|---|---|---|
| BL | 2.203 | 3.197 | 5.400 |
| BLB | 2.110 | 3.275 | 5.384 |
| DL | 2.379 | 3.023 | 5.402 |
| DLB | 2.343 | 3.072 | 5.416 |
| XA | 0.535 | 3.068 | 3.603 |
| XB | 0.532 | 3.060 | 3.592 |

BL and BLB differ by 0.28 %, DL and DLB by 0.25 % and XA and XB by 0.30 %, against the 5 % that
the layout must keep.

![slice layout](doc/slice_layout.png)

### Run time

`make check` prints, for every bench, its runs, its longest run, the sum of its runs and its peak
memory, as ngspice's own `rusage` reports them. ngspice 45 here prints the elapsed time of a run
and no CPU time. It equals the CPU time only while each run has a core to itself, which holds
when signoff runs as many simulations as there are cores. The architecture's CI budget holds the
sum at most 11,000 s, aims at 8,000 s, and holds every run within 30 minutes.

| Bench | Runs | Longest run (s) | All runs (s) | Peak memory (MB) |
|---|---|---|---|---|
| checkerboard | 5 | 1279.5 | 6035.9 | 2037 |
| margins | 500 | 3.7 | 1151.6 | 337 |
| trim | 5 | 137.2 | 580.9 | 2031 |
| address | 1 | 571.5 | 571.5 | 2033 |
| wake | 5 | 39.2 | 154.9 | 2031 |
| row_decoder | 5 | 29.4 | 138.2 | 576 |
| planted fault row_decoder_a3_low | 5 | 26.9 | 130.0 | 576 |
| column | 5 | 19.2 | 87.0 | 716 |
| power | 1 | 86.1 | 86.1 | 2030 |
| trim_delay | 5 | 7.3 | 35.9 | 227 |
| retention | 1 | 18.8 | 18.8 | 2030 |
| slice_rw | 5 | 3.9 | 18.3 | 158 |
| power_control | 5 | 1.8 | 8.3 | 141 |
| hold | 5 | 1.2 | 5.7 | 109 |
| All benches | 553 | 1279.5 | 9023.2 | |

The sum of 9,023 s is within the ceiling and 1,023 s over the aim. The checkerboard at five
corners takes two thirds of it, at about 4.7 s a cycle of the whole macro, and its 256 cycles
are the specification's pattern. The longest run, the checkerboard at ss_n40C_1v62, took 21
minutes. A margins sample took 2.3 s on average and 3.7 s at the most with eight runs sharing
the cores. The whole `.ci/run` took 1,332 s (22 minutes) on 8 cores. A 2-core machine was not tried. From the
sum it would take about 80 minutes of the 120 that a landing allows.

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
committed ones, runs the unit tests of the measurement code (`python3 -m unittest discover -s
tests -t .`), builds the slice's GDS from `layout/slice.tcl` with Magic, then runs `signoff run`
on each configuration in `signoff/`. It prints each bench's run time, the slice's matched-net
capacitances and `signoff/pending`. `.ci/run` installs the distribution packages it needs and
calls `make check`.

`make crossings` runs each block's shortest bench once at the corners that cross the supply and
temperature ranges, from `crossings/reveille_crossings.toml`. CI does not run it.

## Tools

The project needs ngspice, Magic, GNU make, Python 3 with venv, and `signoff`, the sign-off
command that judges every bench against the specification's rows and runs the slice's DRC
(KLayout and Magic) and LVS (Magic and netgen). Only a last line of `SIGNOFF PASS` from `signoff
run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. The Python packages (NumPy and Matplotlib) are installed by the Makefile into
`build/venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written SPICE. `column`, `slice` and `reveille_ram` are typed out by `scripts/generate_netlists.py` and say so. |
| `layout/` | `slice.tcl`, the Magic script that draws the column slice. Its GDS is built, never committed. |
| `benches/` | ngspice decks. `checkerboard`, `address`, `margins` and the whole-macro state benches are typed out by `scripts/generate_benches.py`. |
| `reveille/` | Measurement code: waveform tables, the bit checker and access-edge finder, the butterfly square and write-margin flip finder, the trim procedure, the slice's capacitance report. |
| `tests/` | Unit tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/`. |
| `signoff/` | The sign-off configurations of the macro and the slice, the copies of the locked limits and the pending list. |
| `crossings/` | The configuration of the crossing corners, outside CI. |
| `doc/` | Design review, cell sizing, corner crossings, notes on design failures and the plots. |
