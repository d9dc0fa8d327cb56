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

All figures below come from the schematic with estimated wire loads and nominal devices,
except the margins, which are the least of 100 mismatch samples at each corner. No block is
drawn yet, so no figure comes from an extracted layout. Every figure was printed by the bench
named in its row during one `make check` on a clean clone, which is the run that `.ci/run`
makes.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | sf_085C_1v62 | fs_n40C_1v62 | Bench |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, bits correct | 512 | 512 | 512 | 512 | 512 | 512 | checkerboard |
| Access time, worst read (ns) | 5.0 | 1.17 | 1.69 | 0.92 | 1.41 | 1.40 | checkerboard |
| RSNM at 1.62 V, least of 100 samples (mV) | 90 | 352 | 400 | 316 | 323 | 376 | margins |
| Write margin at 1.62 V, least of 100 samples (mV) | 250 | 371 | 354 | 380 | 431 | 306 | margins |
| Bit-line split at SAE after trim (mV) | 120 | 1650 | 1544 | 1775 | 1527 | 1471 | trim |
| Wake-up to first correct read (ns) | 20 | 13.1 | 13.7 | 12.9 | 13.3 | 13.4 | wake |
| Cells kept through wake-up | 256 | 256 | 256 | 256 | 256 | 256 | wake |
| Array-rail current in retention (uA) | 4 | | | 0.42 | | | retention |
| Supply current at 50 MHz (uA) | 150 | 86.7 | | | | | power |
| Hold SNM at 0.9 V, stretch (mV) | 80 | 384 | 402 | 355 | 353 | 336 | hold |
| Address pass, bits correct | 256 | 256 | | | | | address |

The trim search returns code 1 at every corner, because a nominal die reads at every code.
The split at SAE is near the rail at every code. Over all codes and corners the trim bench
gives a split of 660 to 860 mV at the replica trip and 1440 to 1890 mV at SAE.

The checkerboard bench records the bit lines of column 1 only, so the read of word 1 is the
one whose own bit line is in its waveform table. The figures of this paragraph were
interpolated from that table, at each corner of the run above, at the VDD/2 crossings of RBL
and of the trip inverter's output. No bench prints them. When RBL crosses VDD/2 the falling bit
line is 0.27 to 0.41 V below VDD, near the VDD/8 of the budget. The trip inverter switches 49
to 117 ps later, and by then the bit line is 0.92 to 1.13 V below VDD. The bit line falls at
6.8 to 14 mV/ps between 90 % and 50 % of VDD and still at 4.2 to 7.8 mV/ps over the first
100 ps after the trip, against the 1.5 to 3 mV/ps that the budget assumed. The trim's range in
picoseconds is therefore not yet set against the sense latch's offset.

### Access path at the first read

The checkerboard bench also prints the time of each stage of the first read, each from the
previous one.

| Stage (ns) | Budget at ss | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | sf_085C_1v62 | fs_n40C_1v62 |
|---|---|---|---|---|---|---|
| CLK to WLEN | 0.35 | 0.22 | 0.33 | 0.18 | 0.27 | 0.27 |
| WLEN to word line | 0.85 | 0.23 | 0.34 | 0.18 | 0.29 | 0.27 |
| Word line to replica bit line at VDD/2 | 0.60 | 0.06 | 0.09 | 0.04 | 0.06 | 0.08 |
| Replica bit line to SAE, code 1 | 0.60 | 0.34 | 0.47 | 0.27 | 0.40 | 0.38 |

### CPU time

A 16-cycle run of the macro at ss_n40C_1v62 took 171 s of CPU on a lightly loaded machine.
Under load, with four other simulations running, the same deck took 235 s to expand and parse
the netlist and 113 s for the transient, about 7 s a cycle. The plan of the CI run was set from
it. Only the checkerboard and the address pass write the array, and every other whole-macro
bench presets the cells.

The table gives the wall time of each bench in the `make check` run of the results above, with
up to eight single-threaded simulations sharing the machine's eight cores. The sign-off of the
rows took 5528 s and the planted fault 63 s, and the whole CI run on a clean clone took 93
minutes, well over the 30 minutes aimed at. The checkerboard at five corners is the longest
part.

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| checkerboard | 5 | 3297 | 15676 |
| margins | 500 | 55 | 14166 |
| trim | 5 | 582 | 1910 |
| address | 1 | 1627 | 1627 |
| wake | 5 | 135 | 425 |
| power | 1 | 488 | 488 |
| row_decoder | 5 | 89 | 336 |
| column | 5 | 44 | 213 |
| retention | 1 | 60 | 60 |
| trim_delay | 5 | 14 | 59 |
| power_control | 5 | 3 | 12 |
| hold | 5 | 2 | 8 |

## Running it

Two commands do all the set-up on a fresh machine that has the project's tools (below). The
first runs the main job, the checkerboard and its inverse at typical, and draws its waveforms
into `doc/checkerboard_tt.png`. The second runs the tests and the whole sign-off.

    make checkerboard
    make check

`make check` regenerates the typed-out netlists and decks and fails if they differ from the
committed ones, runs the unit tests of the measurement code (`python3 -m unittest discover -s
tests -t .`), then runs `signoff run` on each configuration in `signoff/`, prints each bench's
wall time and lists `signoff/pending`. `.ci/run` installs the distribution packages it needs and
calls `make check`.

## Tools

The project needs ngspice, GNU make, Python 3 with venv, and `signoff`, the sign-off command
that judges every bench against the specification's rows. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. The Python packages (NumPy and Matplotlib) are installed by the Makefile into
`build/venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One block a file, hand-written SPICE. `column`, `slice` and `reveille_ram` are typed out by `scripts/generate_netlists.py` and say so. |
| `benches/` | ngspice decks. `checkerboard`, `address` and the whole-macro state benches are typed out by `scripts/generate_benches.py`. |
| `reveille/` | Measurement code: waveform tables, the bit checker and access-edge finder, the butterfly square, the trim procedure. |
| `tests/` | Unit tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/`. |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the pending list. |
| `doc/` | Design review, cell sizing, notes on design failures and the plots. |
