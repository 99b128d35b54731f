We compare the sizer's figures with the benches on the schematic here, and we mend a row that the schematic misses in the design file and record each attempt, with the runs that measured it. `captune_sizer size` copies this record into the sizing note.

### The alpha line at every corner

The sizer's systematic alpha budget at code 111 is held against the alpha bench with Y driven. At the first sizing, with `rs` centred on the seven locked corners, the budget summed to 0.0085 at ss_hot, of which the Z copy after `rs` gave 0.0080 (finding A5), and the bench measured 0.0084 there in the `signoff run` of 2026-12-22.

At the sizing of follower_bw attempt 2 below, with `rs` centred on all eight corners of our configuration, the `signoff run` of 2026-12-23 on the design of commit 9a82ab8 measured these errors on the schematic.

| Corner | Sizer | Bench |
|---|---|---|
| tt | 0.0067 | 0.0063 |
| ss_hot | 0.0063 | 0.0053 |
| ff_cold | 0.0096 | 0.0083 |
| sf_cold | 0.0108 | 0.0092 |
| fs_hot | 0.0045 | 0.0035 |
| ss_cold | 0.0033 | 0.0025 |
| ff_hot_low | 0.0028 | 0.0011 |
| ss_hot_passives_low | 0.0199 | 0.0196 |

The sizer reads 0.0003 to 0.0017 above the bench at every corner, so it does not hide an error.

### cmfb_settle, attempt 1

The first common-mode loop compared zp and zn with `vcm` in two PMOS pairs, summed the `vcm` sides into an NMOS diode and mirrored that current into a 2 uA correction sink at each Z, against a 2 uA standing PMOS source. The `signoff run --only spec` of 2026-12-22 on the schematic measured a Z common-mode error of 2.7 to 59.5 mV over the seven corners (worst at ss_cold) against 1 mV. The loop's gain was that of the sense pairs alone, so a mismatch of a few percent between the standing source and the mirrored sink, whose drains sit at different voltages, left tens of millivolts.

We replaced it by an error amplifier. The `vcm` sides now load the mirror of the Z sides' diode, the mirror's node drives the correction sinks, and a Miller capacitor across each sink compensates the loop. With 0.5 pF, 5 uA tails and 2 uA sinks the loop oscillated at tt. With 4 uA tails, 10 uA sinks and 2 pF the cmfb bench on the schematic settled within 0.02 mV at tt and at ss_cold (runs of 2026-12-22), and the design file now holds these values.

### follower_bw, attempt 1

With a nulling resistor of 1/gm_out in series with the Miller capacitor of `ccii_in`, the follower bench on the schematic measured 25.4 MHz at ss_hot and 27.6 MHz at fs_hot against 40 MHz (runs of 2026-12-22). In the sizer's model neither a larger tail (up to 200 uA) nor a larger output current (up to 60 uA) reached 40 MHz at ss_hot, because the X node with 1 pF, the pair's gate and `rx`/2 and the output stage's gm set the limit. A larger nulling resistor moves the zero of the Miller path into the left half plane and lets a smaller Cc hold the peaking. At 8/gm_out the sizer chose 0.56 pF, and the follower bench measured 43.5 MHz at tt, 36.6 MHz at ss_hot, 33.4 MHz at fs_hot and 37.4 MHz at ff_hot_low (runs of 2026-12-22).

The `signoff run` of 2026-12-22 with that resistor then measured a ringing of 0.25 to 0.43 of the code 111 step at code 111 on every corner, against 0.01, where the design with 1/gm_out had rung at 8e-6 at tt. Above the zero the compensation branch is a plain resistor, so the loop gain stops falling and the poles that the two-node model leaves out (the folding nodes, the mirror and the coupled source gate) take the phase. The sizer's model showed no peaking even with X unloaded. We went back to 1/gm_out, and the row stays missed. The model needs the first stage's inner poles before the nulling resistor can be used as a lever.

### follower_bw, attempt 2

The first sizing kept the sinks of `ccii_in` at L = 4 um and its sources at 2 um, and in the sizer's model those gates put 1.85 pF on the first-stage output at ss_hot, more than Cc. The sizer now chooses the lengths of both and their quiescent current among the table's lengths (0.5, 1, 2 and 4 um each, 30 to 45 uA in steps of 3 uA), with the least Cc that holds 2 dB of peaking and the design file's phase margin in its model at every corner. It aims at 48 MHz at every corner of our configuration, the locked ones and our own, and holds half of each alpha bound, the code-independent Z offset terms of `ccii_in` at 10.6 mV and the current row. `rs` is now centred on the residue over all eight corners, so it fell from 1.73 to 1.39 kOhm and the residue spans -0.60 to +0.60 R_u(tt).

The first search took sinks at L = 2 um, sources at L = 1 um, 30 uA and Cc of 0.70 pF. The `signoff run` of 2026-12-23 on it met every binding row, with the follower at 46.1 MHz at worst and hd3 at -47.0 dBc at ss_hot_passives_low. ngspice AC runs of the block at every corner, with the deck of `tests/sizing.rs`, which now also prints the peaking, then showed 3.4 dB of peaking at tt and 4.9 dB at ff_cold, where the model gave 1.2 and 1.1 dB. ngspice AC runs of a copy of that netlist with a larger Cc, outside the sizer, needed about 1.05 pF for 2 dB at ff_cold, and then the follower fell to 36.5 MHz at ss_hot. We dropped that point and mended the model in two places.

- The model took Cc, the coupling capacitor and the nulling resistor at their tt values at every corner. It now takes each at the corner's resistors and capacitors from the passive table.
- The feedback current of the first stage enters at the X side of the pair and passes the mirror node of the PMOS load, whose gates and drain take a pole of gm over twice Cgg of one load device. The Y side reaches the output without it. The model now carries that pole in the X path only.

With both, the model's peaking lay within 1.4 dB of ngspice AC at every corner of that netlist, mostly above it, and its bandwidth was 12 to 14% high at the slow corners. The mirror pole now limited every candidate, so we shortened the mirror load of `ccii_in` from L = 1 to 0.5 um at the same gm/ID, which raises that pole several times. At the old aim of 45 degrees the sizer then took sinks and sources at L = 1 um and 42 uA with 0.74 pF, which peaked by 3.0 dB at ff_cold in AC. So `ccii_in` now holds 51 degrees in the model, the least aim that kept the AC peaking within 2 dB at every corner (50 degrees left 2.02 dB at ff_cold, 51 degrees 1.71 dB). Our ngspice runs also lacked the kit's HSPICE compatibility, which signoff uses and which bins a device by its width per finger. Without it the replica of the new sizing fell into a pfet bin whose parameters ngspice refuses. Our runs now set it too, and we rebuilt the gm/ID tables with it. Of the rebuilt tables we compared two with the earlier ones. nfet_01v8 at tt and 27 C came out the same above 10 nA/um, and pfet_01v8 at ss and 125 C moved by up to 5% at L = 0.25 um.

No candidate met the follower aim with both alpha halves, since every one that reached 48 MHz in the model kept an alpha error of 0.0174 or more at ss_hot_passives_low. The sizer took the candidate with the most alpha margin among those that meet the binding rows in its models. That is sinks and sources at L = 1 um, 42 uA and Cc of 0.88 pF, whose model gives 51.3 MHz at worst, an alpha error of 0.0199 and a fitted alpha_mismatch of 0.0198. The sizing note lists all 96 candidates and why each was dropped.

The `signoff run` of 2026-12-23 on the design of commit 9a82ab8 measured the following on the schematic.

| Row | First sizing (runs of 2026-12-22) | Attempt 2 | Bound |
|---|---|---|---|
| follower_bw, worst | 24.6 MHz at ss_hot_passives_low | 47.7 MHz at ff_hot_low | at least 40 MHz |
| hd3 at ss_hot_passives_low, code 111 | -44.5 dBc | -48.4 dBc | at most -45 dBc |
| alpha_error, worst | 0.020 at ss_hot_passives_low | 0.0196 at ss_hot_passives_low | 0.03 |
| alpha_mismatch | 0.0075 | 0.0207 | 0.03 |
| iq, worst | 486 uA | 527 uA at fs_hot | 600 uA |
| x_offset | 7.6 mV | 9.8 mV | 15 mV |
| settling, worst | 3.7e-4 | 8.1e-5 at fs_hot, code 011 | 0.01 |
| loop, least | 50.9 degrees | 51.2 degrees at fs_hot, code 000 | 45 degrees |
| cmfb_settle, worst | 0.72 mV | 0.51 mV at fs_hot | 1 mV |
| z_offset at code 001 | 108 mV | 110 mV | 15 mV |

An ngspice AC run of the same netlist gave at most 1.71 dB of peaking, at ff_cold. The follower row and the hd3 row are met at every corner. The cost is in the alpha rows and the Z offset. The alpha error at ss_hot_passives_low stays above 0.015, the half of its bound that the plan keeps clear for layout, as the plan's own runs foresaw, since the sink runs out of headroom at the negative peak there. alpha_mismatch rose to 0.0207, also above its half. The z_offset bench (`signoff sim` of 2026-12-23, 40 samples at tt) measured sigma of vos_y of 35.8 mV at code 001 and 7.99 mV at code 111, against 35.0 and 6.06 mV at the first sizing. Fitted to the two codes, the code-independent floor of `ccii_in` is 18.6 mV at 3 sigma, against about 12 mV with the long output devices and the short mirror load, so the short devices and the short load together cost the code-independent part of the row about half again.

### loop, attempt 1

The loop bench breaks the follower loop of `ccii_out` at the p half's X sense input and takes the loop gain from a voltage and a current injection. With the Cc that the sizer chose for 2 dB of peaking alone (1.44 pF), the bench measured 40.8 degrees at code 000 and 66 to 70 degrees at the other codes at tt (runs of 2026-12-22). The sizer's two-node model read 49.9 degrees at code 000, 9 degrees too high. The sizer now also holds the model's phase margin at every corner and code to an aim in the design file. At an aim of 55 degrees it chose 2.12 pF, and the bench measured 53.2 degrees at tt, 55.1 at ss_hot and 57.7 at ff_hot_low at code 000 (runs of 2026-12-22). The larger Cc raises the X impedance of `ccii_out` at 1 MHz from 412 to 481 Ohm at tt, which was already above its limit of 88 Ohm.

### loop, attempt 2

The `signoff run` of 2026-12-22 with the 55 degree aim, on the extracted ladders, measured 41.1 degrees at fs_hot, 44.2 at ss_cold and 45.4 at ff_cold, at code 000. The model read those corners 10 to 14 degrees high. At an aim of 62 degrees the sizer chose 3.00 pF, and the loop bench on the schematic measured 51.6 degrees at fs_hot, 55.6 at ss_cold and 57.6 at ff_cold at code 000 (runs of 2026-12-22). The X impedance of `ccii_out` at 1 MHz rose to 569 Ohm at tt. The design file now holds the 62 degree aim.


### loop, the aim after the model's mending

The mirror pole and the corner's passives of follower_bw attempt 2 also apply to `ccii_out`. With them the model read 54.5 degrees at fs_hot and code 000 at the Cc of 3.00 pF, where the loop bench had measured 50.9 degrees, and 46.6 degrees at 2.12 pF, where it had measured 41.1. It now reads 4 to 6 degrees high there, against 10 to 14 before. An aim of 62 degrees would have taken Cc to 4.6 pF, so the aim is now 54 degrees, which gives 3.04 pF. The `signoff run` of 2026-12-23 on the design of commit 9a82ab8 measured at least 51.2 degrees, at fs_hot and code 000.

### z_offset, attempts 1 to 3

The Z offset at code 001 comes from two terms of `ccii_out` of similar size. Its X offset drives a current through the ladder, 10.5 times its own referred to Y, and the quiescent mismatch between its X and Z copies is referred through rx over alpha. With the first sizing the z_offset bench measured -108 to 102 mV (mean and 3 sigma of 40 samples at tt, `signoff run` of 2026-12-22). Each attempt below changed `ccii_out` alone and was measured by `signoff sim` of the z_offset bench at tt on the schematic, on 2026-12-22.

| Attempt | Change | Sizer's budget at code 001 | Bench, worst of codes 001 to 111 |
|---|---|---|---|
| 1 | pair density 0.03 uA/um, three times the pair's area | 139.4 mV | 103.1 mV |
| 2 | and fold sinks at L = 4 um, mirror loads at gm/ID 6 and L = 4 um | 61.7 mV | 62.7 mV |
| 3 | and 5 uA folded branches | 58.6 mV | 61.8 mV |

The longer fold sinks of attempts 2 and 3 cost the loop its margin. The loop bench measured 41.5 degrees (attempt 2) and 39.8 degrees (attempt 3, whose Cc reached 4.06 pF) at fs_hot and code 000, against 51.0 degrees for attempt 1. The sizer's model, which leaves out the folding nodes, did not see it, and no Cc up to 5 pF held a higher aim. The design file therefore keeps the first sizing, and the row stays missed at 108 mV. What is left after attempt 3 is the quiescent copy term of `ccii_out` (41 mV in the budget) and its X offset (40 mV). In strong inversion a copy's mismatch current grows with the square root of its current and falls only with L, and the output devices already sit at L = 4 um, the longest length of the tables. The class-A rule keeps their current at 19.3 uA or more. So neither term falls below about 38 mV at code 001 without longer devices than the tables cover or another way to hold the Z offset, and the best figure, 61.8 mV, came with a loop that the row loop does not accept.

### cmfb_settle, attempt 2

The z_offset runs found that the correction sinks of the common-mode loop, nfet_01v8 of 3.5 um2 at 10 uA each, put about 18 mV sigma on vos_y at code 001, since their mismatch current enters Z directly and is referred through `rx` over alpha. The loop only has to absorb the Z common-mode current of `ccii_out`, which the sizer's quiescent copy line puts near 0.5 uA at three sigma, and the spread of its own standing current over the corners. We cut the correction and standing currents from 10 to 2 uA at each Z, put the correction sinks at L = 8 um and the standing sources at L = 4 um. The diode and mirror of the sensing amplifier now share the sinks' length, so that the control node sits at the diode's voltage at every corner. Each change below was measured by `signoff sim` of the cmfb bench on the schematic at every corner (runs of 2026-12-23, with `ccii_out` of Z offset attempt 4).

| Tail | Correction | Sinks | Diode and mirror | Cc | cmfb_settle, worst |
|---|---|---|---|---|---|
| 4 uA | 3 uA | gm/ID 8, L = 8 um | L = 1 um | 2 pF | 0.31 V at ff_cold, not settled |
| 2 uA | 3 uA | gm/ID 14, L = 8 um | L = 1 um | 2 or 4 pF | 2.8 mV at fs_hot, the same from both starts |
| 2 uA | 3 uA | at the diode's voltage, L = 8 um | L = 1 um | 2 or 4 pF | 1.08 mV at fs_hot, the same from both starts |
| 2 uA | 3 uA | L = 8 um | L = 8 um | 2 pF | 0.61 mV at fs_hot |
| 4 uA | 3 uA | L = 8 um | L = 8 um | 4 pF | 0.29 V at ff_cold, not settled |
| 2 uA | 2 uA | L = 8 um | L = 8 um | 2 pF | 19 mV at ff_cold |
| 1 uA | 3 uA | L = 8 um | L = 8 um | 1 or 2 pF | 0.67 mV at fs_hot |
| 1 uA | 2 uA | L = 8 um | L = 8 um | 2 pF | 0.59 mV at fs_hot |

The settled errors with sinks at L = 8 and the diode at L = 1 um came from the control node, which sat away from the diode's voltage at the corners, so the mirror's drains differed. The loop has two high-impedance nodes, and a Miller capacitor from the control node to Z with a right-half-plane zero at the sinks' gm over Cc. It settles only where the sinks' gm is well above the sensing pairs', which the 1 uA tails give at both correction currents. The design file takes the last row, and the term split below puts the loop's share of z_offset at 2.0 mV at code 001, against about 42 mV before.

### The Z offset budget against the term split

The z_offset_terms bench splits vos_y of each sample into the five terms of the sizer's budget by the drain currents at X and Z, and its residual against vos_y stays below 2 nV. At the first run on attempt 4, the budget's four current terms read 1.8 to 2.4 times the bench, and the X offset of `ccii_in` read 1.01 times. vos_y takes half the difference of the halves' Z currents, so a current term with independent halves enters with one over the square root of 2. The budget had taken the square root of 2 for every term, as it must for the X offset of `ccii_in`, which lies between the two halves' Y. With the current terms mended, each term lies within 0.89 to 1.2 times the bench at codes 001 and 111 (sizing note), and `tests/sizing.rs` holds them within 25%. The earlier budgets in this record, attempts 1 to 3 included, are those of the unmended budget.

### z_offset, attempt 4

We extended the gm/ID tables to L = 8 um, with the common-mode loop of cmfb_settle attempt 2 above, and tried these sizings of `ccii_out`. Each kept the NMOS sinks at L = 4 um (T2), took the Cc that the sizer chose for the model's aim, and ran at the output devices of `ccii_in` of 1 um, 1 um and 42 uA. The runs are `signoff sim` of 2026-12-23 on the schematic, z_offset with 40 samples at tt, hd3 at code 111 at every corner and loop at every corner and code.

| Pair area | Fold sinks | Mirror loads | PMOS sources | Cc | z_offset at 001, 3 sigma | hd3, worst | loop, least |
|---|---|---|---|---|---|---|---|
| 2 times | 8 um | gm/ID 6, 2 um | 8 um | 4.92 pF | 40.5 mV | -40.8 dBc at ss_cold | 51.5 degrees |
| 4 times, aim 50 degrees | 8 um | gm/ID 6, 2 um | 8 um | 4.94 pF | 37.8 mV | not run | 46.0 degrees |
| 2 times | 8 um | gm/ID 6, 2 um | 4 um | 4.28 pF | 42.6 mV | -45.7 dBc at ss_cold | not run |
| 2 times | 8 um | gm/ID 4, 2 um | 4 um | 4.34 pF | 42.3 mV | -41.7 dBc at ss_cold | not run |
| 2 times | 8 um | gm/ID 10, 1 um | 4 um | 3.52 pF | 57.6 mV | -47.6 dBc at ss_cold | not run |
| 1 time | 8 um | gm/ID 10, 1 um | 4 um | 3.04 pF | 60.9 mV | -48.0 dBc at ss_cold | not run |
| 2 times | 8 um | gm/ID 8, 2 um | 4 um | 4.44 pF | 42.9 mV | -46.7 dBc at ss_cold | 51.3 degrees |

A pair of four times the first area left the model no Cc up to 5 pF at the 54 degree aim, and at a 50 degree aim the loop bench gave 46.0 degrees. A larger coupling capacitor in `ccii_out` (2 to 6 pF) also left no Cc. The PMOS sources at 8 um sit behind the 1 pF coupling capacitor with about 10 pF of gate, so their share of the output current falls and hd3 at ss_cold lost 5 dB, while the z_offset moved by less than 2 mV. Mirror loads at gm/ID 6 and below cost hd3 at ss_cold through the headroom of the load and its cascode. The design file takes the last row, and the search then moved the output devices of `ccii_in` from 42 to 39 uA.

The `signoff run` of 2026-12-23 on that design measured the following on the schematic.

| Row | Before attempt 4 | Attempt 4 | Bound |
|---|---|---|---|
| z_offset at code 001 | -110 mV | -46.5 mV | 15 mV |
| hd3, worst | -48.4 dBc at ss_hot_passives_low | -46.7 dBc at ss_cold | -45 dBc |
| loop, least | 51.2 degrees | 51.2 degrees at fs_hot, code 000 | 45 degrees |
| cmfb_settle, worst | 0.51 mV | 0.60 mV at fs_hot | 1 mV |
| settling, worst | 8.1e-5 | 3.9e-5 at fs_hot, code 001 | 0.01 |
| follower_bw, worst | 47.7 MHz | 46.8 MHz at ff_hot_low | 40 MHz |
| iq, worst | 527 uA | 491 uA at fs_hot | 600 uA |

Every other binding row holds as well. The x_impedance bench measured 849 Ohm at tt and 1192 Ohm at ss_hot at 1 MHz, against 689 and 1002 Ohm before, since Cc grew from 3.04 to 4.44 pF. The sizing note prints both against the model, which reads 0.81 to 0.85 of the bench.

The z_offset_terms bench put the X offset of `ccii_out` at 30.3 mV at code 001, its quiescent copy at 20.3 mV, the common-mode loop at 2.0 mV, the Z copy of `ccii_in` at 11.5 mV and its X offset at 9.6 mV. The two terms of `ccii_in` do not depend on the code and make 15.0 mV together, the whole row at every code (T3). The sizing note gives the gate area of each term's devices and the area that each would need. If every term fell with the square root of its area at the same currents, about 28000 um2 of gates would meet 15 mV at code 001, with 9200 um2 of MIM capacitors besides, against the 40000 um2 of the area row. That area would have to go where the other rows forbid it.

- The output devices of `ccii_in` would need about eleven times their area and its first stage five times. Longer output devices cut the follower below its aim (attempt 2 above), and a larger first stage lowers its mirror pole.
- The quiescent copy of `ccii_out` sits mostly in its NMOS sinks, whose gates load its first-stage output (T2), and its PMOS sources at 8 um cost hd3 5 dB.
- The first stage of `ccii_out` would need nine times its area, where a pair of four times the area already left no compensation, and longer loads cost hd3 at ss_cold.

The row is therefore out of reach while the block has no offset trim. Its records are `designs/z_offset/attempt_1.md` to `attempt_4.md`, `signoff/dpccii.toml` names them in the row's `out_of_reach`, and the row stays printed as missed. It reads -49.9 mV on the design of commit 75f0c42, since the split of the bias resistors in commit 13f2271 drew other mismatch samples (`designs/z_offset/attempt_4.md`, Later runs). A trim of `ccii_out` is a matter for release 3.

### Alpha over corners and mismatch, the replica in rx

The locked alpha_mismatch row runs at tt alone. On the design of commit 75f0c42, with one `rx` of 8 kOhm and `rs` centred over the corners, the alpha_mc bench at code 111 on 40 samples reached 0.0383 at our new corner sf_cold_high and missed the bound at four corners (the row figure is the larger magnitude of the mean plus and minus 3 sigma) (`signoff sim` of 2026-12-24). The generator now writes each half of `rx` as a ladder unit and a res_high_po segment, and each `rs` as one segment of the same size, so that X and Z of `ccii_in` see the same load at every corner. The sizer takes `rx` = 10 kOhm at tt from hd3 (see the choice of `rx` in the sizing note), and the search keeps the sinks of `ccii_in` at L = 1 um, shortens its sources from 1 to 0.5 um and raises their current from 39 to 45 uA. The runs below are `signoff sim --schematic` of 2026-12-24 on both designs, alpha at every code and alpha_mc at code 111.

| Corner | alpha error at 111, before | after | alpha_mc, row figure, before | after |
|---|---|---|---|---|
| tt | 0.0062 | 0.0002 | 0.0250 | 0.0143 |
| ss_hot | 0.0051 | 0.0003 | 0.0173 | 0.0181 |
| ff_cold | 0.0080 | 0.0006 | 0.0337 | 0.0211 |
| sf_cold | 0.0090 | 0.0004 | 0.0342 | 0.0196 |
| fs_hot | 0.0033 | 0.0000 | 0.0164 | 0.0130 |
| ss_cold | 0.0023 | 0.0004 | 0.0274 | 0.0203 |
| ff_hot_low | 0.0010 | 0.0002 | 0.0140 | 0.0160 |
| ss_hot_passives_low | 0.0190 | 0.0005 | 0.0310 | 0.0155 |
| sf_cold_high | 0.0136 | 0.0005 | 0.0383 | 0.0191 |

The systematic error falls below 0.0006 at every corner, within our aim of 0.005. Over mismatch the row figure stays within 0.0211, inside the bound of 0.03, but above our aim of 0.02 at ff_cold by 0.0011 and at ss_cold by 0.0003. It fell at every corner but ss_hot and ff_hot_low, where the systematic error of the other sign had hidden part of the copy mismatch. The sizer's mismatch line, fitted again to alpha_mc runs with the replica and taken at every corner with the gm/ID of the output devices there, reads 0.90 to 1.32 times the bench, and above it at every corner but ss_hot.

The follower's X load now moves with R_u, from 3.6 kOhm at ff_cold to 6.6 kOhm at ss_hot per side in the model. With the 51 degrees of the earlier design file the follower peaked by 2.18 dB at ss_hot_passives_low and 2.07 dB at fs_hot in AC. At 54 degrees the peaking stays within 1.66 dB at every corner, with 49.3 MHz at ff_hot_low the least bandwidth, and at 57 degrees the search moves the sinks to 0.5 um. We keep 54 degrees.

