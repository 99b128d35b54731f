# Z offset, attempt 4

## Change

The gm/ID tables now reach L = 8 um. In `ccii_out` we put the fold sinks at L = 8 um, the mirror loads at gm/ID 8 and L = 2 um, and the input pair at twice the area of the first sizing (0.05 uA/um). The NMOS sinks and the PMOS sources stay at L = 4 um. The sizer chose Cc of 4.44 pF for the model's 54 degrees. The common-mode loop's correction and standing currents fell from 10 to 2 uA, its correction sinks, diode and mirror went to L = 8 um, its standing sources to 4 um and its tails to 1 uA. The output devices of `ccii_in` moved from 42 to 39 uA, where the search now lands.

## Measured

| Figure | Value | Run |
|---|---|---|
| z_offset | -46.5 mV at code 001 (3 sigma 42.9 mV) | `signoff run` of 2026-12-23 on the schematic of the design that this record ships with |
| z_offset, on the design of commit 75f0c42 | -49.9 mV at code 001 (3 sigma 46.3 mV) | `signoff run` of 2026-12-24 in CI's form, with the decks that start each operating point with gmin stepping |
| z_offset at code 111 | 3 sigma 17.4 mV | `signoff sim` of z_offset_terms on 2026-12-23, 40 samples at tt |
| loop, least | 51.2 degrees at fs_hot, code 000 | `signoff run` of 2026-12-23 |
| hd3, worst | -46.7 dBc at ss_cold, code 111 | `signoff run` of 2026-12-23 |
| cmfb_settle, worst | 0.60 mV at fs_hot | `signoff run` of 2026-12-23 |
| X impedance of ccii_out at 1 MHz, tt | 849 Ohm, against 689 Ohm before | `signoff sim` of x_impedance on 2026-12-23 |

The terms of vos_y at code 001, three sigma from `signoff sim` of z_offset_terms on 2026-12-23 (40 samples at tt):

| Term | mV |
|---|---|
| X offset of ccii_out | 30.3 |
| Quiescent copy of ccii_out | 20.3 |
| Common-mode loop | 2.0 |
| Z copy of ccii_in | 11.5 |
| X offset of ccii_in | 9.6 |

## Outcome

The row fell from 110 to 46.5 mV and stays missed. The two terms of `ccii_in` alone make 15.0 mV at every code, the whole row. By area alone the five terms would meet 15 mV with about 28000 um2 of gates, but that area has to go where the other rows forbid it. The output devices of `ccii_in` would need eleven times their area, which the follower's bandwidth does not allow (follower_bw attempt 2). The NMOS sinks of `ccii_out` load its first-stage output (T2). Its PMOS sources at 8 um and its loads at gm/ID 6 and below cost hd3 its margin at ss_cold, and a pair of four times the first area left the model no Cc up to 5 pF. The record of the variants is in `designs/dpccii_runs.md` under z_offset, attempt 4.

## Later runs

The row reads -49.9 mV on the design of commit 75f0c42. Commit 13f2271 split each 2 MOhm bias resistor of the CCIIs into ten segments, which carry no DC current but each take a mismatch draw of their own, and that changes the numbers that the other devices draw. With the segments of each bias resistor joined back into one on a copy of that netlist, `signoff sim --schematic` of 2026-12-24 gave -46.5 mV again. The move is therefore another draw of the 40 samples, and the design is the one of this attempt.

The replica in `rx` of the alpha repair moved the row again. `rx` rose from 8 to 10 kOhm at tt, so that hd3 keeps 3 dB of its row at ff_cold, and it now spreads with the ladder unit, to 12.5 kOhm at ss_hot_passives_low. vos_y is referred to Y through `rx`, and the four devices of the new `rx` take mismatch draws of their own. The `signoff run` of 2026-12-24 in CI's form measured -69.6 mV at tt and code 001, and `signoff sim --schematic` of z_offset on 40 samples the same day measured -59.1 mV at ss_hot_passives_low and code 001 (sigma 18.2 mV), and -27.4 mV at code 111. On 120 samples at tt the z_offset_terms bench put the X offset of `ccii_out` at 39.3 mV at code 001, its quiescent copy at 24.4 mV, the common-mode loop at 3.2 mV, the Z copy of `ccii_in` at 23.0 mV and its X offset at 11.1 mV. The two terms of `ccii_in` now make 25.5 mV, more than the whole row at every code, so the row stays out of reach on the same analysis.
