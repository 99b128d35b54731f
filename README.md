# captune_sizer

captune_sizer is our generator for a tunable channel filter on sky130A. Its central block is the fully differential digitally programmable current conveyor (DPCCII) of "New CCII-based Field Programmable Analog Array and its Application to a Sixth-Order Butterworth LPF" (Radioengineering, 2013), sections 3.2 and 4. The tool writes the ngspice netlist, the GDS and the LEF of each cell from one circuit tree. The plan of the whole block and its open items are in `signoff/pending`.

## The ladder cell

The first cell is `cdn`, the 3-bit MOS current-division ladder of Bult and Geelen ("An inherently linear and compact MOST-only current division technique", IEEE JSSC 1992). A current entering `in` leaves through `o1` as alpha = code/8 of it, and the rest leaves through `o2`. Both outputs must sit at the same potential, which in the DPCCII is the common mode of 0.30 V. One cell serves both signal polarities.

Every device is one unit nfet_01v8 of W = 19 um in two fingers and L = 1 um, with its body on `vss`. The design file `designs/dpccii.toml` sets the unit until the sizer takes it over.

| Part | Units | Gate |
|---|---|---|
| Series element between two nodes | 1 | `vdd` |
| Leg, upper unit | 1 | `vdd` |
| Leg, switch to `o1` | 1 | `c[i]` |
| Leg, switch to `o2` | 1 | `cb[i]` |
| Termination to `o2` | 2 in series | `vdd` |

| Port | Direction | Function |
|---|---|---|
| in | inout | ladder input, node of bit 2 |
| o1 | inout | output that takes alpha of the input current |
| o2 | inout | output that takes the rest |
| c2, c1, c0 | in | code, CMOS levels, c2 is the MSB |
| cb2, cb1, cb0 | in | complements of the code |
| vdd | supply | gate level of the series, upper and termination units |
| vss | supply | body of every unit and the guard ring |

The layout places the 13 units in one row at one pitch, all in the same orientation, with a dummy unit at each end whose gate, source and drain sit on `vss`. Sources and drains run down on metal 1 to 0.8 um metal 2 tracks below the row, each joined by two vias. Gates run up to tracks above the row. A p-tap guard ring encloses the row and both channels. Every port is a metal 2 track that reaches both side edges, labelled and drawn as a pin in the top cell.

In the `make` run of this commit the cell measures 1461 um2 and holds 13 devices. On the extracted netlist with wire resistance, the `signoff run` of 2026-12-22 measured a largest division error of 0.0021 (at ff_cold) over the seven corners, a largest code-000 leakage of 1.8e-5 (at fs_hot), and a mismatch spread at codes 100 and 111 between -0.0021 and 0.0001 (mean plus and minus 3 sigma of 40 samples). The test `tests/ladder_division.rs` prints the schematic's division at tt for every code.

## Set-up

The project needs Rust with cargo, ngspice 45, Magic, Netgen, KLayout and sky130A under `PDK_ROOT`, and `signoff`, the machine's sign-off command. `signoff` is the project's sign-off: the last line of its run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

Two commands cover normal work.

```
make          # netlist, GDS and LEF of every cell of the default design, under build/
make test     # unit, ngspice and calibration tests, then signoff run signoff/dpccii.toml
```

`make test` fails when either part fails. CI runs `bash .ci/run`, which installs what it uses, calls `make` and `make test`, and prints `signoff/pending` and the wall time of each stage. `make views` copies the built netlists and LEF over the committed ones in `netlist/` and `lef/`, which `signoff` holds equal to a fresh build.

## Files

| Folder | Contents |
|---|---|
| `src/` | the tool: `pdk`, `device`, `circuit`, `netlist`, `layout`, `lef`, the ladder in `cdn` |
| `designs/` | our own design choices |
| `netlist/`, `lef/` | views written by the tool and committed |
| `benches/` | ngspice decks that `signoff` runs on the extracted cells |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `studies/` | short ngspice decks of the design study, run with `studies/run DECK` |
| `tests/` | tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design review table |
