# captune_sizer

captune_sizer is our generator for a tunable channel filter on sky130A. Its central block is the fully differential digitally programmable current conveyor (DPCCII) of "New CCII-based Field Programmable Analog Array and its Application to a Sixth-Order Butterworth LPF" (Radioengineering, 2013), sections 3.2 and 4. The tool writes the ngspice netlist, the GDS and the LEF of each cell from one circuit tree. The plan of the whole block and its open items are in `signoff/pending`.

## The DPCCII block

The block `dpccii` is two CCIIs around two ladders, one ladder for each signal polarity. `ccii_in` copies the differential Y voltage to X, where the X resistor `rx` turns it into a current, and its Z copy of that current enters each ladder through a series resistor `rs`. Each half of `rx` is a ladder unit at the X end in series with a res_high_po segment, and each `rs` is one segment of the same size. Z then sees `rs` and the ladder input, one unit at every code, as X sees its half of `rx`, so the two loads track over process, supply and temperature and the Z copy is left with mismatch alone. Each ladder sends alpha = code/8 of it to `o1`, which the X of `ccii_out` holds at `vcm`, and the Z outputs of `ccii_out` are the block's outputs. A bias block, a common-mode loop at Z and three code inverters complete it. The tool writes a netlist file for each cell, which holds the cell and every subcircuit below it: `netlist/dpccii.spice` for the block, `netlist/ccii_in.spice` and `netlist/ccii_out.spice` for the CCIIs, and one for each drawn cell. Every cell is drawn, and so is the block (see The block layout).

| Port | Direction | Function |
|---|---|---|
| yp, yn | in | Y, differential voltage input at `vcm` |
| xp, xn | inout | X of `ccii_in`, with `rx` between them. Alpha holds for the current of `rx` alone, with at most the follower row's 1 pF from each X to `vss` |
| zp, zn | out | Z of `ccii_out`, differential current output |
| c2, c1, c0 | in | code at the block's own `vdd` and `vss`, c2 is the MSB |
| vcm | in | signal common mode, 0.30 V, which also takes the ladders' o2 current |
| ibias | in | 10 uA reference current sunk by the block |
| vdd, vss | supply | 1.62 to 1.98 V |

The Z copy of `ccii_in` is an uncascoded NMOS sink, which copies exactly only while its drain swings with the X drain. The block arranges that through `rs` and the ladder input, so current driven into X or drawn from it outside `rx` reaches Z below code/8. Each ladder leg's `o1` switch takes the code on its gate, while the series, upper and termination units and, through the inverters, the `o2` switches sit at `vdd`, so a code high below `vdd` moves alpha. We ran three probe copies of the alpha deck, which are not in the tree, on the schematic at our nine corners (`signoff sim --schematic` of 2026-12-25 on commit a25db16).

| Case | Code | Alpha error at tt | At ss_hot | Corners past 0.03 |
|---|---|---|---|---|
| Y at `vcm`, +-10 uA driven differentially into the X pins | 111 | 0.044 | 0.091 | 8 of 9 |
| the same | 100 | 0.025 | 0.052 | 4 of 9 |
| Y driven, 10 kOhm added between the X pins, Z over the whole X current | 111 | 0.038 | 0.091 | 5 of 9 |
| Y driven, code high at 1.62 V | 100 | 0.026 | 0.0002 | 3 of 9, 0.050 at ff_cold |

With the code at 1.62 V the three corners past the bound are those at 1.98 V (ff_cold, fs_hot and sf_cold_high), and at code 111 the error there was 0.033 to 0.034.

Each CCII is two matched halves. A half has a PMOS pair in its own n-well folded into NMOS cascodes with a cascoded PMOS mirror load. The first stage drives the NMOS sinks of X and Z directly and their cascoded PMOS sources through a 1 pF MIM coupling capacitor, whose DC bias comes through 2 MOhm of res_xhigh_po from a replica. A Miller capacitor with a nulling resistor compensates each half. The pair's X input is a port of its own, `xsp` or `xsn`, which the block ties to X and the loop bench breaks. The bias block makes every bias line from `ibias` with one diode and one current source per branch. The common-mode loop compares zp and zn with `vcm` in two PMOS pairs and sets an equal correction sink of 2 uA at each Z, against a standing source. Its sinks, and the diode and mirror that drive them, are 8 um long, since their mismatch current enters Z directly.

`captune_sizer size` sizes all of it from the design file `designs/dpccii.toml`, our sign-off configuration `signoff/dpccii.toml` with the locked limits that it includes, and the gm/ID and passive tables. It takes every model and budget at the nine corners of that configuration, and `make sizing-report` writes `reports/dpccii_sizing.md`. That note lists every device with its predicted operating point, the ladder unit and `rx` at every corner, the choice of `rx`, the common-mode window, the follower model, the search for the output devices of `ccii_in`, `ccii_out` at every code, the alpha, Z offset and current budgets, each figure that misses its target, and the bench comparisons and design attempts recorded in `designs/dpccii_runs.md`.

`rx` spreads with R_u and the poly, from 7.4 kOhm at ff_cold to 14.3 kOhm at ss_hot for 10 kOhm at tt. The design file lists candidates for `rx` at tt, and the sizer takes the least one whose hd3 stays 3 dB inside its row at every corner and for which a sizing of `ccii_in` meets the follower aim and the current row. A smaller `rx` carries more signal current and refers less Z offset to Y. hd3 is predicted from the design file's hd3 run at each corner by 40 dB per decade of the peak X current, which `rx` at the corner sets. Held against runs of the hd3 bench at 8 kOhm, the prediction from the runs at 10 kOhm lay 0.5 dB below the bench at ff_cold, the binding corner, and up to 2.0 dB above it at the hot corners, where it errs on the safe side. 9 kOhm is predicted at -47.9 dBc at ff_cold, so the sizer takes 10 kOhm.

The sinks and sources of `ccii_in` load its first-stage output, so the sizer chooses their lengths and current from the follower. It sizes the whole block at each length of the table and each current of the design file's list, gives each point the least Cc that holds 2 dB of peaking and the design file's phase margin in its model, and aims at 48 MHz at every corner. The model takes Cc, the coupling capacitor and the nulling resistor at each corner's passives, the pole of the mirror load in the feedback path, and `rx`/2 as R_u at the corner plus one segment. It also holds half of each alpha bound at every corner, the code-independent Z offset terms of `ccii_in` and the current row, with its alpha mismatch line fitted to two alpha_mc runs and taken with the gm/ID of the output devices at each corner, which rises at cold. Where no point meets the aim and all the holds, it takes the point with the most alpha margin that meets the binding rows in its models, and the note says so. `captune_sizer size --output SINK_L,SOURCE_L,QUIESCENT` sizes one point instead, for a study.

Tests in `tests/sizing.rs` hold the sizer to ngspice. An operating point of the whole block at tt agrees with every predicted gm and ID above 1 uA, and every conducting ladder unit's on-resistance with R_u, within 25%. The largest error was -7.5%, on the ID of a Z sink of `ccii_out`, in the test run of 2026-12-24 on the design with the replica in `rx`. The planted patch `tests/faults/predicted_gm_doubled.patch` doubles one predicted gm, and the check fails on a patched copy of the tree. The follower model's -3 dB frequency is held against an ngspice AC run of the block within 20%, and its peaking within 1 dB, at tt, ss_hot and ff_cold. In the same test run the model read 68.4, 53.2 and 93.6 MHz against 62.5, 50.1 and 82.3 MHz from AC, and 0.06, 0.00 and 0.44 dB of peaking against 0.38, 0.20 and 1.07 dB. The same test at fs_hot and ss_hot_passives_low, where the fourth review found the most peaking, is a listed miss: the bandwidth agreed within +2.5 and +9.8%, but the model read 0.45 and 0.71 dB of peaking against 1.63 and 1.66 dB. The model reads about 1 dB less peaking than AC, so the design file asks 54 degrees of the model's phase margin for the Cc of `ccii_in`, which keeps the schematic's AC peaking within 2 dB at every corner. It does not hold the RC-extracted block within 2 dB at four corners (see Benches on the extracted block). Each term of the Z offset budget is held within 25% of the z_offset_terms run that the design file records, and the common-mode loop's term, at 0.78 times the bench, is a listed miss. The written netlist is held to the replica: each `rs` has the width and length of each segment of `rx`, both units of `rx` equal the ladder unit with gate on `vdd` and bulk on `vss`, and the chain runs `xp`, unit, segment, segment, unit, `xn`. An ngspice operating point of `rx` alone gave 9935 Ohm against the sizer's 10000 Ohm at tt. Further cases hold the hd3 prediction against a hand calculation and the choice of `rx` just inside and just past its margin. Our ngspice runs use the kit's HSPICE compatibility, as signoff does, since the kit bins a device by its width per finger only in that mode.

### Benches

Each row of the specification has a plain ngspice deck in `benches/`, which `signoff` runs on the block (the loop bench on `ccii_out` and `bias`, both extracted with wire resistance) at the seven locked corners and our own corners ss_hot_passives_low and sf_cold_high, and on 40 mismatch samples where the row asks for them. sf_cold_high (sf, 1.98 V, -40 C, high resistors and capacitors) holds the point of the operating range where alpha over mismatch missed its bound before the replica in `rx`. Every deck has a calibration test that runs it on a behavioural stand-in of controlled sources (`tests/cases/dpccii_standin.sp` and its variants) and holds the printed figure to a hand calculation (`tests/benches_alpha.rs`, `tests/benches_static.rs`, `tests/benches_dynamic.rs`, `tests/benches_loop.rs`). The decks hold no limits.

On some mismatch samples the first Newton step of an operating point overflows in the body model of a res_xhigh_po segment of the 2 MOhm bias. ngspice then reports an error and goes on with gmin stepping, and signoff voids the run. The alpha_mc, offset and z_offset decks therefore start every operating point with gmin stepping (`.option noopiter`), as the loop deck does. The cdn_deviation deck needs no such start, since the ladder holds no poly resistor. We ran every sample of the four mismatch rows at tt, where they run, with `signoff sim --schematic` on 2026-12-24, 480 runs in all. Before the change one run reported an error (alpha_mc, code 111, sample 25), and after it none did. Every figure of the 480 runs agreed within 1e-8 of itself between the two decks, that of the voided run included.

| Bench | Prints | Row |
|---|---|---|
| alpha | error of the differential and each side's alpha, leakage at code 000 | alpha_error, leakage |
| alpha_mc | signed deviation of the differential alpha | alpha_mismatch |
| follower | bw_hz | follower_bw |
| hd3 | hd3_dbc, and hd3_off_dbc at code 000 | hd3, hd3_off |
| hd3_lowf | hd3_dbc at 20 kHz | hd3_lowf |
| quiescent | iq_max, spread | iq, iq_spread |
| offset | vos | x_offset |
| xres | rx | x_resistance |
| drift | drift | alpha_drift |
| z_offset | vos_y | z_offset, ours |
| step | ringing | settling, ours |
| cmfb | vcm_error | cmfb_settle, ours |
| loop | phase_margin of `ccii_out` alone, X loaded by the ladder at each code | loop, ours |
| x_impedance | x_impedance of `ccii_out` alone at 1 MHz, the ladders' current taken out | none, the sizing note |
| z_offset_terms | vos_y and its five terms from the drain currents at X and Z | none, the sizing note |
| follower_ccii_in | bw_hz and peaking_db of `ccii_in` alone with `rx` and the Z loads as ideal elements | none, see The CCIIs |

CI leaves the block's layout out of the whole `signoff` run, so there `signoff` holds the block's schematic to each row (see The block layout for the reason). Each row of the block then fails on its missing layout, and `signoff/pending` lists each such row by name with that reason. No pending row covers a `/schematic` item that is met, so such an item fails CI when it errs or regresses. The loop row runs on the extracted `ccii_out` and `bias` (see The CCIIs). The `signoff run` of 2026-12-24 in CI's form (`-D dpccii_layout=`, 4 cores) on the design with the replica in `rx` gave these worst figures over the nine corners of our configuration. The column before gives the run of the same day on the design of commit 75f0c42, which had one `rx` of 8 kOhm and a centred `rs`, over its eight corners, and for alpha_mismatch_corners `signoff sim` of that design at the nine corners.

| Row | Worst figure | Where | Before | Bound |
|---|---|---|---|---|
| alpha_error | 0.00056 | ff_cold, code 111 | 0.0190 at ss_hot_passives_low | 0.03 |
| alpha_mismatch | -0.0143 to 0.0140 | tt, code 111 | 0.0250 | +-0.03 |
| alpha_mismatch_corners, ours | -0.0211 to 0.0203 | ff_cold, code 111 | 0.0383 at sf_cold_high, missed | +-0.03 |
| leakage | 0 | tt | 3.6e-9 | 1e-3 |
| follower_bw | 49.3 MHz | ff_hot_low | 46.8 MHz | 40 MHz |
| hd3 | -50.0 dBc | ff_cold, code 111 | -46.7 dBc at ss_cold | -45 dBc |
| hd3_off | -112 dBc | ss_hot | -112 dBc | -45 dBc |
| iq | 525 uA | fs_hot | 492 uA | 600 uA |
| iq_spread | 0.0006 | ff_hot_low | 0.0006 | 0.05 |
| x_offset | -12.7 to 11.5 mV | tt | -12.7 to 11.5 mV | +-15 mV |
| z_offset | -69.6 to 59.4 mV, missed, out of reach | tt, code 001 | -49.9 mV | +-15 mV |
| settling | 7.4e-5 | ss_hot_passives_low, code 010 | 4.0e-5 | 0.01 |
| loop, on the RC-extracted `ccii_out` | 48.3 degrees | fs_hot, code 000 | 48.3 degrees | 45 degrees |
| cmfb_settle | 0.60 mV | fs_hot | 0.60 mV | 1 mV |
| x_resistance, stretch | 1.5 Ohm | ff_hot_low | 1.9 Ohm | 100 Ohm |
| alpha_drift, stretch | 0.00044 | ss_cold | 0.0160, missed | 0.01 |
| hd3_lowf, stretch | -65.1 dBc | ss_cold | -52.5 dBc | -45 dBc |

The follower bench also prints its peaking. It was at most 1.66 dB, at ss_hot_passives_low, and 1.63 dB at fs_hot, against 1.69 dB at ff_cold before (`signoff sim` of 2026-12-24 on both designs). Our row alpha_mismatch_corners runs the alpha_mc bench at code 111 on 40 samples at every corner of the configuration but tt, which the locked alpha_mismatch row already holds with the same samples. Over its eight corners it adds 320 runs, about 3.9 minutes of CPU time or 1.9 minutes on CI's two cores, by the `signoff sim` of 2026-12-24 that took 261 s of CPU for 360 such runs at nine corners. We aim at 0.02 there on the schematic, so that a third of the bound is left for layout. The aim is missed by 0.0011 at ff_cold and 0.0003 at ss_cold (`signoff sim` of alpha_mc of 2026-12-24), where the output devices of `ccii_in` copy with the higher gm/ID of the cold corners.

The Z offset misses because the offsets of `ccii_out` drive currents through the ladder, 10.5 times their own at code 001, and because the output devices of `ccii_in` add a floor that is the same at every code. Four recorded attempts took the row from -110 to -46.5 mV, measured on the design of commit 29348c6. The last put the fold sinks of `ccii_out` at 8 um and its mirror loads at 2 um, and cut the common-mode loop's correction currents, whose mismatch had been a third of the offset. The z_offset_terms bench now splits the offset into the five terms of the sizer's budget. With the replica in `rx`, on 120 samples, four terms of the budget lie within 0.86 to 1.23 times the bench and the common-mode loop's term at 0.78 times. The two terms of `ccii_in` alone make 25.5 mV, more than the whole row, and the rest would need area where the follower, the loop and hd3 forbid it. The row is therefore marked `out_of_reach` in `signoff/dpccii.toml` with the four records in `designs/z_offset/`, and it stays printed as missed under `dpccii:spec:z_offset/schematic` in `signoff/pending`. `designs/dpccii_runs.md` gives the analysis. With the replica in `rx` the alpha error stays below 0.0006 at every corner and alpha_mismatch within 0.0143, inside 0.015, the half of their bound that the plan keeps for layout.

The z_offset row now reads -69.6 mV at tt and -59.1 mV at ss_hot_passives_low, both at code 001, where it read -49.9 mV at tt before the replica in `rx` (`signoff run` and `signoff sim` of 2026-12-24). vos_y is referred to Y through `rx`, which rose from 8 to 10 kOhm at tt for hd3 at ff_cold and now spreads with R_u, and the four devices of the new `rx` draw mismatch of their own, which changes the numbers that the other devices draw. Attempt 4 measured -46.5 mV on commit 29348c6, and the split of the bias resistors in commit 13f2271 moved it to -49.9 mV by such a change of draws (`designs/z_offset/attempt_4.md`, Later runs). A sigma taken from 40 samples has a relative spread of its own of one over the square root of 78, near 11%.

### Characterisation

`make characterisation` runs every bench on the schematic at the 51 corners of `signoff/characterisation.toml` and the 9 of our configuration, 60 in all: the five processes at 1.62, 1.80 and 1.98 V and at -40, 27 and 125 C with nominal resistors and capacitors, the locked corners, our own two, and the locked corners with their passives at the other extreme. The loop row runs there on the RC-extracted `ccii_out` and `bias`, as in CI. `captune_sizer characterisation` then writes `reports/characterisation.md` from the run's `spec/values.csv`, with each row's worst figure, where it falls and its margin, a histogram of each row over the grid, alpha against code at tt, ss_hot and ff_cold, the comparison with the paper, and the time of each bench. The grid is not part of CI.

The run of 2026-12-24 at commit 8adbca1, whose design is that of 98ccb0e with the replica in `rx`, took 3964 s of wall time on 8 cores. The loop bench took 23867 s of its benches' time, 50 s a run on the extracted `ccii_out`, and the step bench 2257 s. The report gives every bench's time.

Over the grid only the z_offset row misses, at all 14 of its values. The stretch row alpha_drift, which missed at 14 of 59 corners before the replica, now reads at most 0.00044. The follower's worst is 49.3 MHz at ff_hot_low. hd3's worst is -50.0 dBc at ff_cold, code 111, 5.0 dB inside its bound, where the design before had -46.7 dBc at ss_cold. The alpha error is worst at ff_1.62_-40, at 0.00061, where it was 0.0190 at ss_hot_passives_low before, and iq reaches 529 uA at ss_1.98_125. alpha_mismatch_corners reaches 0.0211 at ff_cold. Against the paper's Table 2, our block's alpha error at tt lies between 0.00000 and 0.00027 over the codes, where the paper gives 0.004 to 0.049.

### Mutations of the schematic

Random draws of single-device mutations of the schematic, run outside CI with fixed seeds on 2026-12-23 and 2026-12-24, left four mutations that no row caught at any corner. Each is now a case in `tests/mutations.rs`. A case applies its mutation to a copy of `netlist/dpccii.spice`, runs one bench on the copy and on the netlist at the point where the mutation moves a figure most, and prints both figures. We found those points with `signoff sim --schematic` of every bench that has a row, at all eight corners and on 40 samples where the row asks for them, on the netlist and on each mutated copy (runs of 2026-12-24). Most means the largest move towards the bound as a share of the row's margin at that point. The cases printed the same figures as those runs (`cargo test` of 2026-12-24). The table gives the figures that the cases printed on the design with the replica in `rx` (`cargo test` of 2026-12-24), at the points found on the design before it. The replica took the alpha_mismatch row at tt from 0.0250 to 0.0143, so the replica feed at half its width no longer leaves it there (0.0293). Our row alpha_mismatch_corners catches it at ss_cold, and the case now runs that point.

| Mutation | Figure moved most | Netlist | Mutated | Bound | Case |
|---|---|---|---|---|---|
| `Xbias_p_4` of `ccii_out` at twice its L | hd3_lowf, ff_cold | -70.57 dBc | -70.61 dBc | -45 dBc | the row still holds |
| `Xreplica_feed` of `ccii_in` at half its W | alpha_mismatch_corners, ss_cold, code 111 | -0.0203 | -0.0376 | +-0.03 | caught |
| `Xnulling_p` of `ccii_in` at half its width | follower_bw, ff_hot_low | 49.3 MHz | 44.1 MHz | 40 MHz | listed miss |
| `Xload_cascode_y_p` of `ccii_out` at twice its W | cmfb_settle, ss_cold | 0.08 mV | 0.94 mV | 1 mV | listed miss |

- The bias resistor carries no DC current. A segment at twice its length turns 2.0 MOhm into 2.2 MOhm in the p half of `ccii_out`, which moves only the corner of that half's coupling capacitor, and by less than the resistor's own corners move it (res_xhigh_po sheet resistance +-15%). No figure of a met row moved by more than 0.12% of its margin, and the two missed rows did not move. No row should see it, and the case holds that hd3_lowf still meets its row.
- Before the replica in `rx`, alpha_mismatch caught the replica feed of `ccii_in` at half its width at tt, with 0.0380. The old alpha_mc deck gave the same 0.0380 on the mutated copy with no ngspice error, so our run does not reproduce the draw's finding. The draw's runs are not in the tree, and we do not know how it ran the mismatch rows. The same mutation cut the follower to 44.0 MHz at ss_hot.
- Half of 0.69 um lies under the kit's least width of 0.35 um, so the nulling resistor case takes the kit's 0.35 um subcircuit at the same length. The follower lost 7 to 10% of its bandwidth over the corners and kept 2.2 MHz of margin on the schematic before the replica, and 4.1 MHz with it. Extraction costs the follower another 13 to 16% (see The block layout), so by our estimate the extracted block would miss the row with this mutation, but CI holds only the schematic.
- The load cascode at twice its width gives `ccii_out` an offset, which moved the mean of z_offset at code 001 from -3.7 to -0.7 mV over the 40 samples. z_offset is the only row that bounds an offset of `ccii_out`, and it is already missed. The figure moved most is cmfb_settle at ss_cold, which stays 0.06 mV inside its bound. We have not traced how the offset reaches the common mode of that bench.

## The ladder cell

The first cell is `cdn`, the 3-bit MOS current-division ladder of Bult and Geelen ("An inherently linear and compact MOST-only current division technique", IEEE JSSC 1992). A current entering `in` leaves through `o1` as alpha = code/8 of it, and the rest leaves through `o2`. Both outputs must sit at the same potential, which in the DPCCII is the common mode of 0.30 V. One cell serves both signal polarities.

Every device is one unit nfet_01v8 of W = 4.98 um in one finger and L = 2 um, with its body on `vss`. The sizer sets W from the unit's on-resistance at tt, 2 kOhm in the design file, which is also the ladder's input resistance.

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
| c2, c1, c0 | in | code at the cell's own `vdd` and `vss`, c2 is the MSB |
| cb2, cb1, cb0 | in | complements of the code, at the same levels |
| vdd | supply | gate level of the series, upper and termination units |
| vss | supply | body of every unit and the guard ring |

The layout places the 13 units in one row at one pitch, all in the same orientation, with a dummy unit at each end whose gate, source and drain sit on `vss`. Sources and drains run down on metal 1 to 0.8 um metal 2 tracks below the row, each joined by two vias. Gates run up to tracks above the row. A p-tap guard ring encloses the row and both channels. Every port is a metal 2 track that reaches both side edges, labelled and drawn as a pin in the top cell.

The cell measures 1118.5 um2 and holds 13 devices. On the extracted netlist with wire resistance, the `signoff run` of 2026-12-23 on commit 29348c6 measured a largest division error of 0.0006 (at ff_cold) over the eight corners, a largest code-000 leakage of 1.7e-5 (at fs_hot), and a mismatch spread at codes 100 and 111 between -0.0014 and 0.0005 (mean plus and minus 3 sigma of 40 samples). The test `tests/ladder_division.rs` prints the schematic's division at tt for every code.

## The small cells

`bias`, `cmfb` and `inverter` are drawn by one floorplan generator from the same circuit tree as their netlists. The module of each cell in `src/cells/` gives its circuit, the kind of each port and its floorplan, which names the groups of transistors and the rows of each group by instance name. The build holds one table of these modules, `build::CELLS`, which also lists the cells that have a netlist alone.

- A group holds transistors of one polarity on one body net, in rows, inside one guard ring. An NMOS group sits in a p-tap ring on `vss`. A PMOS group sits in an n-well of its own with an n-tap ring, which is tied to the group's body net, the well's own potential: `vdd`, or the common source of a pair.
- A row places its devices side by side 0.6 um apart, of any length and finger count. A dummy stands at each end, one finger of its neighbour's width and length, with gate, source and drain on the body net.
- Sources and drains run down to metal 2 tracks below the row and gates up to tracks above it, as in the ladder. Each body track is tied to the ring on both sides.
- A tap band crosses the ring between each two rows, so no diffusion of a wide group stands further than the latch-up rules allow (15 um) from a tap. Its contacts stand 2 um apart, since each is a node of the RC extraction.
- The groups are stacked from the bottom, 1.5 um apart. To their right, a bank of metal 3 columns (0.4 um wide at 0.8 um pitch) holds one column for each port and for each net that two tracks share. Each track runs on to its net's column and a via2. A port's column spans the cell's height and is its labelled pin.
- MIM capacitors (cap_mim_m3_1) stand in a column 2 um to the right of the bank. A grid of via3 at 4 um pitch joins each capm to its metal 4, and a via3 column sits on a landing of the bottom plate. Both plates reach their columns on metal 4. A dense via field would put about 13000 vias on one 47 um plate, each a resistor of the RC extraction.

The sizer puts every finger and every MIM side on the 5 nm manufacturing grid, so a W is a whole number of fingers on the grid.

| Cell | Groups, from the bottom | Devices | Area (um2) |
|---|---|---|---|
| `cdn` | the ladder's row in a p-tap ring (see The ladder cell) | 13 | 1118.5 |
| `bias` | NMOS: feed_vbp, reference, feed_vbpc, diode_vbnc. PMOS: diode_vbp, feed_vbnc, diode_vbpc | 7 | 765.6 |
| `cmfb` | NMOS: the correction sinks with the diode and its mirror between them. Each PMOS pair in the n-well of its own tail. PMOS on `vdd`: each tail in a row with its standing source. Two MIM capacitors of 31.47 um | 14 | 12343 |
| `inverter` | one NMOS and one PMOS, each with its dummies | 2 | 182.6 |

The areas are those of the `signoff run` of 2026-12-23 on commit 29348c6, but for `cmfb`, whose PMOS group gained a tap band between its rows in commit 13f2271. `cmfb` is large because each standing source is 29 fingers of 5 um at L = 4 um, a row of 125 um, and the narrower groups and the MIM column leave space beside it.

In the run of 29348c6 all four cells passed the kit's DRC in KLayout and in Magic with no error, and matched their netlists in LVS with their pins and device sizes. `bias` and `cmfb` are extracted with wire resistance. The loop row then ran on the schematic of `ccii_out` with the extracted `bias`, and its least phase margin was 51.9 degrees at ss_hot_passives_low, code 000, against 45 degrees. With the schematic of `bias` in its place (`signoff sim signoff/dpccii.toml loop --schematic`, the same day), the least margin was 51.3 degrees at fs_hot, code 000. The extraction moved each corner's least margin by -0.7 to +1.3 degrees.

### Layout check

`captune_sizer layout-check` reads the GDS of every drawn cell. It fails when a transistor lies in no closed guard ring of its kind, a p-tap ring for NMOS and an n-tap ring for PMOS, when a PMOS lies outside an n-well, when a row lacks a dummy at either end, and when an end dummy is not as long as its neighbour. A ring is closed when no path from outside the cell reaches the transistor without crossing tap. A row is the transistors on one line, split where two stand more than 2 um apart, and a dummy is a device whose instance name starts with `dummy`. Each fault is a line that names the cell and the device or row. It also reads the input pairs drawn as units, whose instances are named `{device}_unit{k}`. Each unit device must share its rows with exactly one other, in two rows that read A B B A below B A A B, with equal unit counts and sizes and with both centroids within 5 nm of each other. A GDS that can't be read, a turned or mirrored reference and a cell with no transistor fail too. A cell that places cells, as the block does, is read through them, with each device named by its path of instances, such as `ccii_in/pair_x_p_unit0`. `make test` runs it on every drawn cell.

Unit tests in `src/layout/check.rs` hold a ring with a gap of one tap pitch (0.34 um), a ring of the other kind, a missing dummy at either end, a dummy of another length, a device just inside and just past the 2 um row break, and a missing or garbled GDS. Further unit tests hold the pair order (A B A B, A B B A above A B B A, one row, three rows, a unit with no partner, unequal counts in both orders, a unit moved by 5 nm, which passes, and by 6 and 10 nm, which fail). `tests/layout_check.rs` applies three planted patches to a copy of the tree and builds it. `tests/faults/guard_ring_removed.patch` takes the tap band out of the PMOS ring of `bias`, `tests/faults/pair_dummy_removed.patch` leaves the right dummy out of the first pair row of `cmfb`, and `tests/faults/pair_unit_swapped.patch` swaps the last two units of the lower row of every common-centroid pair. The check fails on each copy with a line that names the cell. The same patches are `[[fault]]` entries of `signoff/dpccii.toml`, which `signoff run` plants and `make layout-check` must catch. All three were caught in the `signoff run` of 2026-12-23 on the working tree that became commit 13f2271.

`make pictures` writes a picture of each drawn cell to `build/pictures/` with KLayout.

## The CCIIs

`ccii_in` and `ccii_out` come from one module, `src/cells/ccii.rs`, with their own sizes. Each half is drawn from the bottom up.

- The NMOS group in a p-tap ring: the fold sinks, the cascodes and the X and Z sinks.
- The input pair in an n-well of its own, tied to the half's tail, inside an n-tap ring. Each device of the pair is four units of a quarter of its fingers, A B B A with B A A B above, with a dummy at each end of both rows.
- The PMOS group on `vdd`: the tail, the mirror loads and their cascodes, and the sources of X and Z with their cascodes.
- The poly resistors side by side. The 2 MOhm bias resistor is ten equal res_xhigh_po segments of 0.35 um by 27.145 um, joined on metal 1 in a snake. The netlist repeats the segment instance ten times, with no m=, so LVS compares segment by segment. The nulling resistor is one res_high_po segment of 0.69 um.
- Cc and the coupling capacitor over the groups, beside the half's bank, with nothing of ours on metal 3 or above beneath them. Their stubs leave towards the bank.

Matched devices stand side by side in one row where the row is no wider than the group's widest device, and in rows one above the other where not. The second half is the mirror image of the first about the cell's axis, with the two banks of columns side by side there. The replica, which both halves share, stands on the axis below them, and its tracks reach the columns of both banks. Each net with a column in both banks is joined below everything by a metal 2 strap. Each port is a labelled metal 3 pin, two pins for a net that both halves use.

Each poly resistor segment is a straight body between two contact heads of 0.19 um by 2.0 um licon slots, in the kit's RPM or URPM, PSDM and NPC. The kit's width subcircuits (`sky130_fd_pr__res_high_po_0p69` and the like) are what Magic extracts, so our netlists name them too. ngspice does not carry m through them, so a resistor's multiplier must be 1. The test `tests/generated_devices.rs` draws a res_high_po segment, a chain of ten res_xhigh_po segments and a MIM capacitor with the generators, reads the GDS back, writes each device's line, and holds its ngspice value equal to that of the requested device and within 25% of a hand figure. The hand figure uses the sheet resistance over the kit's effective width, which for 0.35 um is 0.079 um narrower than drawn, and 2 fF/um2 for the MIM.

| Cell | Devices | Area (um2) |
|---|---|---|
| `ccii_in` | 63 | 22843 |
| `ccii_out` | 63 | 37652 |

The areas and the DRC and LVS results below are those of the `signoff run` of 2026-12-23 on the working tree that became commit 13f2271, with the same GDS. Both cells pass the kit's DRC in KLayout and in Magic with no error, and match their netlists in LVS with pins and sizes. Both are extracted with wire resistance. The cells of the block add up to 76400 um2 (two `cdn`, `bias`, `cmfb`, three inverters and both CCIIs). With 15% for the wiring between them, which is our estimate and not a drawing, the block comes near 88000 um2 against the 40000 um2 of the area stretch row. The CCIIs waste room where a half's groups differ in width, and the NMOS group of `ccii_in` stands in five rows of single narrow devices.

### The loop on the extracted cells

The loop row runs on the RC-extracted `ccii_out` and `bias`. In `signoff sim signoff/dpccii.toml loop` of 2026-12-23 on 13f2271 the least phase margin was 48.3 degrees at fs_hot, code 000, against 45 degrees. On the schematics of the same commit (`--schematic`) it was 51.2 degrees at the same corner and code. The next least extracted margin was 49.3 degrees at ss_hot_passives_low, code 000.

The extracted `ccii_out` holds about 32000 resistors, mostly on `vdd`, `vss` and the pair tails, and its operating point needs gmin stepping. The first Newton step overflowed in the body model of a resistor, which ngspice prints as an error and `signoff` counts as a failed run. The loop deck therefore asks for KLU and for gmin stepping from the start, and takes 20 points a decade. On the extracted cell at tt, code 000, one run took 187 s with the default solver and 46 s with KLU, and 100 points a decade moved the margin by 0.02 degrees.

### The follower of `ccii_in` alone

`benches/follower_ccii_in.sp` drives `ccii_in` alone, with 10 kOhm between the X, 1 pF from each X to `vss` and 5 kOhm from each Z to `vcm`. No row holds it. We ran it with `signoff sim` on 2026-12-23 on 13f2271.

| Corner | Extracted, bandwidth | Extracted, peaking | Schematic, bandwidth | Schematic, peaking |
|---|---|---|---|---|
| tt | 52.7 MHz | 2.79 dB | 62.9 MHz | 1.28 dB |
| ss_hot | 41.6 MHz | 1.61 dB | 47.7 MHz | 0.43 dB |

The extraction costs the follower 13 to 16% of its bandwidth and adds 1.2 to 1.5 dB of peaking. The follower row of the block (40 MHz) is met by 1.6 MHz at ss_hot in this bench, and the block adds `rs` and the ladder to the Z load. The extracted block holds the row (see Benches on the extracted block).

## The block layout

`src/dpccii.rs` draws the block from the same circuit tree as `netlist/dpccii.spice`. It places each cell below it whole, as that cell's own module draws it, and keeps the cell's pins only as metal, so that the block's labels alone name nets.

- The CCIIs stand in the upper row, `ccii_out` on the left.
- The lower row holds the resistors with the units of `rx`, `cmfb`, the two ladders one above the other, `bias` and the three inverters. The resistors stand at the left edge beside the ports' pins, so that the pins of `xp` and `xn` meet the tracks of `rx` where its current runs.
- `rs_p`, the two segments of `rx` and `rs_n` are res_high_po segments of 1.41 um by 11.82 um, upright and side by side in that order under one RPM, so that they track. The two segments of `rx` join on metal 1 at `rx_middle`.
- The two units of `rx` stand in a row of their own below the resistors, with a dummy at each end, in a p-tap ring on `vss`. They are the ladder's own unit cell in the ladder's orientation, so that they match its units. A metal 1 jog joins each segment's free end to its unit's source and carries the label of `rx_p` or `rx_n`, which the benches probe and an extraction keeps.
- A channel between the rows holds one metal 2 track for each net, 0.6 um wide and 3 um for `vdd` and `vss`. Every pin column of a cell reaches its net's track on metal 3, and each metal 2 rail of a ladder takes a metal 3 drop of its own.
- A cell of the lower row moves right until none of its columns stands within 0.7 um of a drop from the upper row. The router fails when two drops of different nets meet, and its unit tests in `src/layout/channel.rs` hold that case from one side and from both.
- Each port's track ends at the block's left edge in a labelled metal 2 pin.

| Cell | Cells and devices | Transistors | Area (um2) |
|---|---|---|---|
| `dpccii` | 9 cells, 4 resistor segments and 2 units of `rx` | 267 in 58 rows, 4 common-centroid pairs | 95014 |

In `signoff run signoff/dpccii.toml --only drc,lvs` of 2026-12-24 on the working tree with the replica in `rx`, the block passed the kit's DRC in KLayout and Magic with no error and matched its netlist in LVS with pins and sizes. The layout check reads the block through its cells and passes. The block is 329.0 um by 288.8 um, and the area is 2.4 times the 40000 um2 of the area stretch row. The channel takes about 36 um of the block's height, and the lower row leaves room beside the ladders and the inverters.

Two planted layout faults are `[[fault]]` entries. `tests/faults/x_resistor_open.patch` leaves the `xn` drain of the unit `rx_unit_n` without its track, and signoff's LVS of the block fails with "port xn lacks 1 nfet_01v8 source/drain". `tests/faults/res_high_po_spacing_cut.patch` puts neighbouring resistor segments 0.15 um apart, and signoff's DRC fails on poly.2 in the block (and in both CCIIs). Since CI leaves the block's layout out of the whole run, each entry runs `signoff run` with the layout and only the one check. Both failed so on patched copies of the tree on 2026-12-23.

### Benches on the extracted block

The alpha, alpha_mc and drift benches read the X current across the poly of `rx`, between the nets `rx_p` and `rx_n` that the block labels, over the poly's resistance measured in the same run. With the block unpowered, so that `ccii_in` lets go of X and the units of `rx` turn off, a test source in the deck, connected to `xdut.rx_n` and `xdut.rx_p` by their hierarchical names, drives +12 and -12 uA through the two segments alone. The bench fails when the poly reads outside 100 Ohm to 1 MOhm, and when the poly moves by less than 10 mV between the two driven points, where a working `rx` takes about 120 mV. The units of `rx` are left out of the reading, since their resistance moves with the signal. Before the replica the benches read the X ports over all of `rx`, and before that the body resistor of `rx` inside the block, which has no name after extraction. The table gives the move of 2026-12-23 from the body resistor to the ports, on the schematic at tt.

| Code | Before, rx current read inside | After, rx measured unpowered |
|---|---|---|
| 001 | 0.00092499 | 0.00092473 |
| 100 | 0.0035457 | 0.0035445 |
| 111 | 0.0062061 | 0.0062034 |

We ran a few benches on the RC-extracted block with `signoff sim` on 2026-12-23, on two floorplans. In the first, which commit 406eae0 drew, the resistors stood right of `cmfb`. The X pins then met the X tracks far from `rx`, so the unpowered measurement took about 80 Ohm of track into `rx`, 1% of it by our estimate from the track lengths, which the driven points never see. The resistors now stand at the left edge.

| Figure | First floorplan | Resistors at the left edge | Schematic |
|---|---|---|---|
| alpha error, tt, code 111, differential | 0.0075 | 0.0012 | 0.0062 |
| alpha error, tt, code 111, p side | 0.0129 | 0.0041 | 0.0062 |
| alpha error, tt, code 111, n side | 0.0021 | 0.0064 | 0.0062 |
| alpha error, ss_hot_passives_low, code 111, differential | not run | 0.0274 | 0.0190 |
| alpha error, ss_hot_passives_low, code 111, p side | not run | 0.0238 | 0.0190 |
| alpha error, ss_hot_passives_low, code 111, n side | not run | 0.0309 | 0.0190 |
| alpha error, ff_cold, code 111, differential | not run | 0.0017 | 0.0080 |
| alpha error, ff_cold, code 111, p side | not run | 0.0050 | 0.0080 |
| alpha error, ff_cold, code 111, n side | not run | 0.0085 | 0.0080 |
| follower_bw, tt | 50.4 MHz | 50.6 MHz | 59.6 MHz |
| follower_bw, ss_hot | 40.7 MHz | 40.9 MHz | 46.8 MHz |

The n side misses the alpha_error row at ss_hot_passives_low, 0.0309 against 0.03, where the schematic has 0.0190, so the row is met on the schematic and missed after extraction. At that corner the differential error rose by 0.0084. On the schematic at tt both sides' alpha lie 0.0062 below code/8. After extraction the two sides lie on opposite sides of code/8, 0.0041 and 0.0064 away, so one side has moved by about 1%. We have not found which wire moves it. The wires from each ladder's o1 to the X of `ccii_out` and from its o2 to `vcm` differ between the polarities, and the ladder's division depends on o1 and o2 sitting at one voltage, but our estimate of that difference gives only about 0.2%.

The operating point of the extracted block is not always the same one. On the first floorplan, a probe deck at tt, code 111, with Y 100 mV apart, found the n half of `ccii_out` with its first-stage output at 0.12 V and `o1n` at 0.265 V, 35 mV below `vcm`, while the same deck with fewer probes found 0.62 V and 0.300 V, as on the schematic. The two decks differ only in what they print. We take it that signoff's netlist then differs in the order of its nets and that ngspice's gmin stepping ends at one point or the other, but we have not checked that. A supply ramp of 20 us from zero in a transient run of the same extraction ended with `o1n` at 0.298 V and that output at 0.26 V, still settling through the 2 MOhm bias of the coupling capacitors, and not in the low state. On the left-edge floorplan the deck that had found the low state found the normal one. A bench on the extraction can therefore land in the low state, and none of ours checks for it yet.

We ran the follower bench on the RC-extracted block and on its schematic at our nine corners (`signoff sim signoff/dpccii.toml follower`, with and without `--schematic`, of 2026-12-25 on commit a25db16). The extracted run took 12 minutes on 8 cores. The row holds after extraction, with 3.4 MHz of margin at ff_hot_low. The extraction costs 12 to 20% of the bandwidth and adds 0.5 to 2.3 dB of peaking, which passes 2 dB at four corners. No row bounds the peaking.

| Corner | Extracted, bandwidth | Extracted, peaking | Schematic, bandwidth | Schematic, peaking |
|---|---|---|---|---|
| tt | 52.8 MHz | 1.72 dB | 62.5 MHz | 0.38 dB |
| ss_hot | 43.4 MHz | 1.46 dB | 50.1 MHz | 0.20 dB |
| ff_cold | 66.5 MHz | 2.71 dB | 82.3 MHz | 1.07 dB |
| sf_cold | 50.2 MHz | 0.50 dB | 57.3 MHz | 0.00 dB |
| fs_hot | 52.2 MHz | 3.89 dB | 65.4 MHz | 1.63 dB |
| ss_cold | 61.2 MHz | 2.53 dB | 75.8 MHz | 1.02 dB |
| ff_hot_low | 43.4 MHz | 1.13 dB | 49.3 MHz | 0.09 dB |
| ss_hot_passives_low | 50.1 MHz | 3.68 dB | 62.7 MHz | 1.66 dB |
| sf_cold_high | 56.7 MHz | 0.84 dB | 64.9 MHz | 0.01 dB |

The extracted block holds 62838 resistors and 3983 capacitors over 10342 equations. Each operating point from the start needs dynamic gmin stepping after a first Newton step that overflows in a resistor body model, 1149 iterations and about 41 s of analysis on one core at tt. The options gminfactor, gminsteps, noopiter and rshunt left the count near 1100. A whole sign-off on the extraction would take many CPU hours, more than CI's hour on two cores, and signoff runs every locked row at every locked corner. CI therefore runs the block's rows on its schematic (`-D dpccii_layout=`) and the DRC, LVS, extraction and LEF of the block in a second run, and `make signoff-extracted` runs the whole sign-off on the extraction. That run has not been made.

## The gm/ID tables

Sizing reads gm/ID tables that the tool builds itself. `captune_sizer tables` sweeps one nfet_01v8 and one pfet_01v8 of W = 5 um in ngspice at the five process corners and at -40, 27 and 125 C, over seven lengths from 0.15 to 8 um, Vgs in 10 mV steps, two drain voltages and three body voltages. It runs one ngspice process per corner and temperature, as many at once as there are cores, and writes the tables to `build/gmid/`. They are never committed. The same command measures res_high_po, res_xhigh_po and cap_mim_m3_1 at the nominal, high and low passive corners and the three temperatures into `build/gmid/passives.tsv`, from which the sizer takes resistor lengths and capacitor sides. `tests/passives.rs` holds three points of it against fresh ngspice operating points, which agreed within 0.003% in the run of 2026-12-22. `reports/gmid_tables.md` describes the grid and gives Vth, gm/ID and Vdsat at 1 uA/um at every corner, with plots at tt.

A lookup takes the device, corner, temperature, L, Vds and Vsb, and one of Vgs, gm/ID or current density. It prints every quantity in SI units.

```
captune_sizer lookup --device nfet_01v8 --corner tt --temp 27 --l 1 --vds 0.3 --vsb 0 --gmid 15
```

A bias past the table's edge is an error. In `tests/gmid_tables.rs`, lookups by gm/ID off the grid in Vgs, Vds and Vsb agreed with fresh ngspice operating points at ss and 125 C as follows (runs of 2026-12-22, and of 2026-12-23 at L = 8 um).

| Device | L (um) | Vds (V) | Vsb (V) | gm/ID (1/V) | ID/W error | gm/ID error |
|---|---|---|---|---|---|---|
| nfet_01v8 | 1 | 0.60 | 0.15 | 15 | +1.3% | -0.6% |
| pfet_01v8 | 0.5 | 0.75 | 0.45 | 12 | +0.6% | -0.3% |
| nfet_01v8 | 8 | 0.45 | 0.15 | 14 | +1.3% | -0.6% |
| pfet_01v8 | 8 | 0.75 | 0.45 | 9 | +0.6% | -0.4% |

`captune_sizer window` prints the window of the signal common mode at every locked corner and at the corners of the operating range. The top of the window is VDD less the tail, the input pair's Vsg at its density and the swing. The bottom is the output sink's Vdsat plus the swing. `make` fails when `vcm` falls outside any window, which is taken with every sink length that the sizer's search may choose. In the `make` run of 2026-12-23 the least margins were 36.0 mV below `vcm` (ss_hot) and 63.5 mV above it (sf_cold).

The gm/ID table build took 80.5 s of wall time on 2 cores and 21.7 s on 8 cores of this machine (`make table-speed`, runs of 2026-12-23 with the seven lengths). The same benchmark ran 50 points of one corner and length as one ngspice process per point, at 7.8 to 8.8 s of CPU time each, mostly spent reading the kit's models. Extrapolated to the 250740 points of the full grid at the same number of workers, that way would take about 12200 times as long as the build on 2 cores and 12700 times as long on 8 cores.

## Set-up

The project needs Rust with cargo, ngspice 45, Magic, Netgen, KLayout and sky130A under `PDK_ROOT`, and `signoff`, the machine's sign-off command. `signoff` is the project's sign-off: the last line of its run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

Two commands cover normal work.

```
make          # gm/ID and passive tables, the vcm window, the sized netlists, and the GDS and LEF of each drawn cell, under build/
make test     # unit, ngspice and calibration tests, the layout check, then signoff run signoff/dpccii.toml
              # with the block's rows on its schematic, and the checks of the block's layout
```

`make test` fails when any part fails. CI runs `bash .ci/run`, which installs what it uses, calls `make` and `make test`, runs the listed misses, and prints `signoff/pending` and the wall time of each stage. `make views` copies the built netlists and LEF over the committed ones in `netlist/` and `lef/`, which `signoff` holds equal to a fresh build. `make predictions` runs the operating-point check on its own. `make signoff-extracted` runs the whole sign-off with every row on the RC-extracted block.

## Files

| Folder | Contents |
|---|---|
| `src/` | the tool: `pdk`, `device`, `circuit`, `netlist`, `layout` (device generators, floorplan and the layout check), `lef`, `gmid`, `window`, `sizing`, a module for each drawn cell in `cells` (the CCIIs in `cells::ccii`), the block in `dpccii`, and the table of cells in `build` |
| `reports/` | notes written by the tool, with their images: the gm/ID tables, the sizing and the characterisation |
| `examples/` | the table build benchmark |
| `designs/` | our own design choices, and the record of bench runs and design attempts |
| `netlist/`, `lef/` | views written by the tool and committed |
| `benches/` | ngspice decks that `signoff` runs on the extracted cells |
| `signoff/` | the sign-off configuration, the characterisation grid, the locked limits and the pending list |
| `scripts/` | the KLayout script of `make pictures` |
| `studies/` | short ngspice decks of the design study, run with `studies/run DECK` |
| `tests/` | tests, with their inputs in `tests/cases/`, a small tt table made by the tool in `tests/fixtures/` and planted faults in `tests/faults/` |
| `doc/` | the design review table |

## Listed misses

A listed miss is a test case that fails and stays in. It is an ignored test, which `make misses` and CI run and print without failing the build.

| Test | Case | Figure, run of 2026-12-22 |
|---|---|---|
| `lookup_between_table_lengths_agrees` | lookup at L = 0.7 and 0.35 um, between the table's lengths, against ngspice | ID/W off by -3.6% (nfet) and +13.7% (pfet), since the kit's models are binned in L |
| `drain_conductance_between_the_drain_grid_agrees` | gds/ID at Vds between the table's two drain voltages | off by +19.9% (nfet) and +9.8% (pfet) |
| `ccii_out_takes_its_own_pair_fold_and_load` | `ccii_out` with the pair, fold sinks and mirror loads of Z offset attempt 3 (`tests/cases/ccii_out_overrides.toml`) | no Cc up to 5 pF gives the model's 54 degrees, run of 2026-12-23, where the loop bench measured 39.8 degrees on that design. The model's mirror pole reads the long loads too slow. The same overrides with loads at L = 1 um size and hold their fold current |
| `nulling_resistor_of_ccii_in_at_half_its_width_is_caught` | `Xnulling_p` of `ccii_in` at the kit's 0.35 um width, follower bench at ff_hot_low (see Mutations of the schematic) | 44.1 MHz against the 40 MHz of follower_bw, run of 2026-12-24 on the design with the replica in `rx` |
| `load_cascode_of_ccii_out_at_twice_its_width_is_caught` | `Xload_cascode_y_p` of `ccii_out` at twice its W, cmfb bench at ss_cold | 0.94 mV against the 1 mV of cmfb_settle, run of 2026-12-24 |
| `follower_model_agrees_with_ac_where_the_replica_peaks` | follower model against ngspice AC at fs_hot and ss_hot_passives_low | peaking 0.45 and 0.71 dB in the model against 1.63 and 1.66 dB in AC, run of 2026-12-24 |
| `z_offset_budget_loop_term_agrees_with_the_bench_split` | the common-mode loop's term of the Z offset budget against z_offset_terms on 120 samples | 2.53 mV against 3.24 mV at code 001, 0.78 times, run of 2026-12-24 |
| `drift_with_rx_units_on_unpowered_fails` | a stand-in whose units of `rx` stay on unpowered while X is held, so the poly reads 1.5 kOhm inside the bench's window | the drift bench passes with a drift of 2.8e-17, while every alpha reads a quarter of its value. The real units are off unpowered, which the netlist test holds through their gates on `vdd` |

The sizer, not built yet, is therefore to take its lengths from the table and read gds at a table drain voltage.
