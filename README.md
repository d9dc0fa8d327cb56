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

RESULTS_TABLE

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
