We compare the sizer's figures with the benches on the schematic here, and we mend a row that the schematic misses in the design file and record each attempt, with the runs that measured it. `captune_sizer size` copies this record into the sizing note.

### The alpha line at ss_hot

The sizer's systematic alpha budget at ss_hot and code 111 sums to 0.0085, of which the Z copy after `rs` gives 0.0080 (finding A5). The alpha bench with Y driven measured an error of 0.0084 there on the schematic, in the `signoff run` of 2026-12-22, so the two differ by 0.0001.

### cmfb_settle, attempt 1

The first common-mode loop compared zp and zn with `vcm` in two PMOS pairs, summed the `vcm` sides into an NMOS diode and mirrored that current into a 2 uA correction sink at each Z, against a 2 uA standing PMOS source. The `signoff run --only spec` of 2026-12-22 on the schematic measured a Z common-mode error of 2.7 to 59.5 mV over the seven corners (worst at ss_cold) against 1 mV. The loop's gain was that of the sense pairs alone, so a mismatch of a few percent between the standing source and the mirrored sink, whose drains sit at different voltages, left tens of millivolts.

We replaced it by an error amplifier. The `vcm` sides now load the mirror of the Z sides' diode, the mirror's node drives the correction sinks, and a Miller capacitor across each sink compensates the loop. With 0.5 pF, 5 uA tails and 2 uA sinks the loop oscillated at tt. With 4 uA tails, 10 uA sinks and 2 pF the cmfb bench on the schematic settled within 0.02 mV at tt and at ss_cold (runs of 2026-12-22), and the design file now holds these values.

### follower_bw, attempt 1

With a nulling resistor of 1/gm_out in series with the Miller capacitor of `ccii_in`, the follower bench on the schematic measured 25.4 MHz at ss_hot and 27.6 MHz at fs_hot against 40 MHz (runs of 2026-12-22). In the sizer's model neither a larger tail (up to 200 uA) nor a larger output current (up to 60 uA) reached 40 MHz at ss_hot, because the X node with 1 pF, the pair's gate and `rx`/2 and the output stage's gm set the limit. A larger nulling resistor moves the zero of the Miller path into the left half plane and lets a smaller Cc hold the peaking. At 8/gm_out the sizer chose 0.56 pF, and the follower bench measured 43.5 MHz at tt, 36.6 MHz at ss_hot, 33.4 MHz at fs_hot and 37.4 MHz at ff_hot_low (runs of 2026-12-22).

The `signoff run` of 2026-12-22 with that resistor then measured a ringing of 0.25 to 0.43 of the code 111 step at code 111 on every corner, against 0.01, where the design with 1/gm_out had rung at 8e-6 at tt. Above the zero the compensation branch is a plain resistor, so the loop gain stops falling and the poles that the two-node model leaves out (the folding nodes, the mirror and the coupled source gate) take the phase. The sizer's model showed no peaking even with X unloaded. We went back to 1/gm_out, and the row stays missed. The model needs the first stage's inner poles before the nulling resistor can be used as a lever.

### loop, attempt 1

The loop bench breaks the follower loop of `ccii_out` at the p half's X sense input and takes the loop gain from a voltage and a current injection. With the Cc that the sizer chose for 2 dB of peaking alone (1.44 pF), the bench measured 40.8 degrees at code 000 and 66 to 70 degrees at the other codes at tt (runs of 2026-12-22). The sizer's two-node model read 49.9 degrees at code 000, 9 degrees too high. The sizer now also holds the model's phase margin at every corner and code to an aim in the design file. At an aim of 55 degrees it chose 2.12 pF, and the bench measured 53.2 degrees at tt, 55.1 at ss_hot and 57.7 at ff_hot_low at code 000 (runs of 2026-12-22). The larger Cc raises the X impedance of `ccii_out` at 1 MHz from 412 to 481 Ohm at tt, which was already above its limit of 88 Ohm.

### loop, attempt 2

The `signoff run` of 2026-12-22 with the 55 degree aim, on the extracted ladders, measured 41.1 degrees at fs_hot, 44.2 at ss_cold and 45.4 at ff_cold, at code 000. The model read those corners 10 to 14 degrees high. At an aim of 62 degrees the sizer chose 3.00 pF, and the loop bench on the schematic measured 51.6 degrees at fs_hot, 55.6 at ss_cold and 57.6 at ff_cold at code 000 (runs of 2026-12-22). The X impedance of `ccii_out` at 1 MHz rose to 569 Ohm at tt. The design file now holds the 62 degree aim.


### z_offset, attempts 1 to 3

The Z offset at code 001 comes from two terms of `ccii_out` of similar size. Its X offset drives a current through the ladder, 10.5 times its own referred to Y, and the quiescent mismatch between its X and Z copies is referred through rx over alpha. With the first sizing the z_offset bench measured -108 to 102 mV (mean and 3 sigma of 40 samples at tt, `signoff run` of 2026-12-22). Each attempt below changed `ccii_out` alone and was measured by `signoff sim` of the z_offset bench at tt on the schematic, on 2026-12-22.

| Attempt | Change | Sizer's budget at code 001 | Bench, worst of codes 001 to 111 |
|---|---|---|---|
| 1 | pair density 0.03 uA/um, three times the pair's area | 139.4 mV | 103.1 mV |
| 2 | and fold sinks at L = 4 um, mirror loads at gm/ID 6 and L = 4 um | 61.7 mV | 62.7 mV |
| 3 | and 5 uA folded branches | 58.6 mV | 61.8 mV |

The longer fold sinks of attempts 2 and 3 cost the loop its margin. The loop bench measured 41.5 degrees (attempt 2) and 39.8 degrees (attempt 3, whose Cc reached 4.06 pF) at fs_hot and code 000, against 51.0 degrees for attempt 1. The sizer's model, which leaves out the folding nodes, did not see it, and no Cc up to 5 pF held a higher aim. The design file therefore keeps the first sizing, and the row stays missed at 108 mV. What is left after attempt 3 is the quiescent copy term of `ccii_out` (41 mV in the budget) and its X offset (40 mV). In strong inversion a copy's mismatch current grows with the square root of its current and falls only with L, and the output devices already sit at L = 4 um, the longest length of the tables. The class-A rule keeps their current at 19.3 uA or more. So neither term falls below about 38 mV at code 001 without longer devices than the tables cover or another way to hold the Z offset, and the best figure, 61.8 mV, came with a loop that the row loop does not accept.
