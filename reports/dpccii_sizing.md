# DPCCII sizing

We sized the DPCCII block from the design file and the locked limits. Every MOS takes its current density from the gm/ID tables at tt and 27 C, and the resistors and capacitors take their lengths and sides from the passive tables. The models and budgets below are taken at the locked corners tt, ss_hot, ff_cold, sf_cold, fs_hot, ss_cold and ff_hot_low.

## Devices

Each table gives the drawn size of every MOS of one cell and its operating point at tt as the sizer predicts it. W is the total over all fingers. The CCIIs and the cmfb cell hold two matched halves, so we list the `_p` instance of each pair and the `_n` half is the same.

### ccii_in

| Instance | Device | W (um) | L (um) | Fingers | Multiplier | ID (uA) | gm (uS) | gm/ID (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tail_p | pfet_01v8 | 121.417 | 0.5 | 25 | 1 | 40.0 | 640 | 16.0 | 86 |
| pair_y_p | pfet_01v8 | 200 | 0.5 | 40 | 1 | 20.0 | 344 | 17.2 | 61 |
| pair_x_p | pfet_01v8 | 200 | 0.5 | 40 | 1 | 20.0 | 344 | 17.2 | 61 |
| fold_y_p | nfet_01v8 | 10.729 | 1 | 3 | 1 | 30.0 | 360 | 12.0 | 139 |
| fold_x_p | nfet_01v8 | 10.729 | 1 | 3 | 1 | 30.0 | 360 | 12.0 | 139 |
| cascode_y_p | nfet_01v8 | 3.461 | 0.5 | 1 | 1 | 10.0 | 150 | 15.0 | 106 |
| cascode_x_p | nfet_01v8 | 3.461 | 0.5 | 1 | 1 | 10.0 | 150 | 15.0 | 106 |
| load_y_p | pfet_01v8 | 9.069 | 1 | 2 | 1 | 10.0 | 100 | 10.0 | 174 |
| load_x_p | pfet_01v8 | 9.069 | 1 | 2 | 1 | 10.0 | 100 | 10.0 | 174 |
| load_cascode_y_p | pfet_01v8 | 13.009 | 0.5 | 3 | 1 | 10.0 | 140 | 14.0 | 116 |
| load_cascode_x_p | pfet_01v8 | 13.009 | 0.5 | 3 | 1 | 10.0 | 140 | 14.0 | 116 |
| sink_x_p | nfet_01v8 | 32.429 | 4 | 7 | 1 | 30.0 | 330 | 11.0 | 160 |
| sink_z_p | nfet_01v8 | 32.429 | 4 | 7 | 1 | 30.0 | 330 | 11.0 | 160 |
| source_x_p | pfet_01v8 | 32.883 | 2 | 7 | 1 | 30.0 | 240 | 8.0 | 210 |
| source_z_p | pfet_01v8 | 32.883 | 2 | 7 | 1 | 30.0 | 240 | 8.0 | 210 |
| source_cascode_x_p | pfet_01v8 | 36.957 | 0.5 | 8 | 1 | 30.0 | 420 | 14.0 | 118 |
| source_cascode_z_p | pfet_01v8 | 36.957 | 0.5 | 8 | 1 | 30.0 | 420 | 14.0 | 118 |
| replica | pfet_01v8 | 8.221 | 2 | 2 | 1 | 7.50 | 60.0 | 8.0 | 210 |
| replica_cascode | pfet_01v8 | 9.239 | 0.5 | 2 | 1 | 7.50 | 105 | 14.0 | 118 |
| replica_feed | nfet_01v8 | 2.644 | 1 | 1 | 1 | 7.50 | 90.0 | 12.0 | 139 |

### ccii_out

| Instance | Device | W (um) | L (um) | Fingers | Multiplier | ID (uA) | gm (uS) | gm/ID (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tail_p | pfet_01v8 | 60.708 | 0.5 | 13 | 1 | 20.0 | 320 | 16.0 | 86 |
| pair_y_p | pfet_01v8 | 100 | 0.5 | 20 | 1 | 10.0 | 172 | 17.2 | 61 |
| pair_x_p | pfet_01v8 | 100 | 0.5 | 20 | 1 | 10.0 | 172 | 17.2 | 61 |
| fold_y_p | nfet_01v8 | 7.153 | 1 | 2 | 1 | 20.0 | 240 | 12.0 | 139 |
| fold_x_p | nfet_01v8 | 7.153 | 1 | 2 | 1 | 20.0 | 240 | 12.0 | 139 |
| cascode_y_p | nfet_01v8 | 3.461 | 0.5 | 1 | 1 | 10.0 | 150 | 15.0 | 106 |
| cascode_x_p | nfet_01v8 | 3.461 | 0.5 | 1 | 1 | 10.0 | 150 | 15.0 | 106 |
| load_y_p | pfet_01v8 | 9.069 | 1 | 2 | 1 | 10.0 | 100 | 10.0 | 174 |
| load_x_p | pfet_01v8 | 9.069 | 1 | 2 | 1 | 10.0 | 100 | 10.0 | 174 |
| load_cascode_y_p | pfet_01v8 | 13.009 | 0.5 | 3 | 1 | 10.0 | 140 | 14.0 | 116 |
| load_cascode_x_p | pfet_01v8 | 13.009 | 0.5 | 3 | 1 | 10.0 | 140 | 14.0 | 116 |
| sink_x_p | nfet_01v8 | 42.987 | 4 | 9 | 1 | 22.0 | 308 | 14.0 | 125 |
| sink_z_p | nfet_01v8 | 42.987 | 4 | 9 | 1 | 22.0 | 308 | 14.0 | 125 |
| source_x_p | pfet_01v8 | 80.169 | 4 | 17 | 1 | 22.0 | 220 | 10.0 | 165 |
| source_z_p | pfet_01v8 | 80.169 | 4 | 17 | 1 | 22.0 | 220 | 10.0 | 165 |
| source_cascode_x_p | pfet_01v8 | 27.102 | 0.5 | 6 | 1 | 22.0 | 308 | 14.0 | 118 |
| source_cascode_z_p | pfet_01v8 | 27.102 | 0.5 | 6 | 1 | 22.0 | 308 | 14.0 | 118 |
| replica | pfet_01v8 | 20.042 | 4 | 5 | 1 | 5.50 | 55.0 | 10.0 | 165 |
| replica_cascode | pfet_01v8 | 6.776 | 0.5 | 2 | 1 | 5.50 | 77.0 | 14.0 | 118 |
| replica_feed | nfet_01v8 | 1.939 | 1 | 1 | 1 | 5.50 | 66.0 | 12.0 | 139 |

### bias

| Instance | Device | W (um) | L (um) | Fingers | Multiplier | ID (uA) | gm (uS) | gm/ID (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|---|
| reference | nfet_01v8 | 3.476 | 1 | 1 | 1 | 10.0 | 120 | 12.0 | 138 |
| feed_vbp | nfet_01v8 | 3.476 | 1 | 1 | 1 | 10.0 | 120 | 12.0 | 138 |
| diode_vbp | pfet_01v8 | 30.354 | 0.5 | 7 | 1 | 10.0 | 161 | 16.1 | 84 |
| feed_vbnc | pfet_01v8 | 30.354 | 0.5 | 7 | 1 | 10.0 | 161 | 16.1 | 84 |
| diode_vbnc | nfet_01v8 | 1.037 | 2 | 1 | 1 | 10.0 | 46.7 | 4.7 | 335 |
| feed_vbpc | nfet_01v8 | 3.476 | 1 | 1 | 1 | 10.0 | 120 | 12.0 | 138 |
| diode_vbpc | pfet_01v8 | 2.005 | 1 | 1 | 1 | 10.0 | 50.6 | 5.1 | 338 |

### cmfb

| Instance | Device | W (um) | L (um) | Fingers | Multiplier | ID (uA) | gm (uS) | gm/ID (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tail_p | pfet_01v8 | 12.142 | 0.5 | 3 | 1 | 4.00 | 64.0 | 16.0 | 86 |
| sense_p | pfet_01v8 | 20 | 0.5 | 4 | 1 | 2.00 | 34.4 | 17.2 | 61 |
| reference_p | pfet_01v8 | 20 | 0.5 | 4 | 1 | 2.00 | 34.4 | 17.2 | 61 |
| diode | nfet_01v8 | 1.391 | 1 | 1 | 1 | 4.00 | 48.0 | 12.0 | 138 |
| mirror | nfet_01v8 | 1.391 | 1 | 1 | 1 | 4.00 | 48.0 | 12.0 | 138 |
| correction_p | nfet_01v8 | 3.478 | 1 | 1 | 1 | 10.0 | 119 | 11.9 | 141 |
| standing_p | pfet_01v8 | 329.694 | 2 | 66 | 1 | 10.0 | 175 | 17.5 | 59 |

### inverter

The code inverters are sized by W/L only and carry no predicted operating point.

| Instance | Device | W (um) | L (um) | Fingers | Multiplier |
|---|---|---|---|---|---|
| n | nfet_01v8 | 1 | 0.15 | 1 | 1 |
| p | pfet_01v8 | 2 | 0.15 | 1 | 1 |

### cdn

Every ladder device is one unit. The units carry almost no DC current, so the operating-point check holds them by their on-resistance against R_u(tt) of 2.00 kOhm, not by gm and ID.

| Instance | Device | W (um) | L (um) | Fingers | Multiplier |
|---|---|---|---|---|---|
| series2 | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| leg2_upper | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| leg2_o1 | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| leg2_o2 | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| series1 | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| leg1_upper | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| leg1_o1 | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| leg1_o2 | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| leg0_upper | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| leg0_o1 | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| leg0_o2 | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| term_upper | nfet_01v8 | 4.98 | 2 | 1 | 1 |
| term_lower | nfet_01v8 | 4.98 | 2 | 1 | 1 |

### Passives

The resistors and capacitors take their lengths and sides from the passive tables at tt. Each CCII half has its own coupling capacitor, bias resistor, Cc and nulling resistor, and each ladder its own rs.

| Part | Cell | Device | W (um) | L (um) | Value at tt |
|---|---|---|---|---|---|
| rx | dpccii | res_high_po | 1.41 | 33.53 | 8.00 kOhm |
| rs | dpccii | res_high_po | 1.41 | 6.316 | 1.73 kOhm |
| coupling | ccii_in | cap_mim_m3_1 | 22.211 | 22.211 | 1.00 pF |
| bias resistor | ccii_in | res_xhigh_po | 0.35 | 271.181 | 2.00 MOhm |
| Cc | ccii_in | cap_mim_m3_1 | 21.759 | 21.759 | 960 fF |
| nulling resistor | ccii_in | res_high_po | 0.69 | 3.397 | 2.13 kOhm |
| coupling | ccii_out | cap_mim_m3_1 | 22.211 | 22.211 | 1.00 pF |
| bias resistor | ccii_out | res_xhigh_po | 0.35 | 271.181 | 2.00 MOhm |
| Cc | ccii_out | cap_mim_m3_1 | 38.581 | 38.581 | 3.00 pF |
| nulling resistor | ccii_out | res_high_po | 0.69 | 4.78 | 2.78 kOhm |

## Ladder unit and rs

The ladder unit is an nfet_01v8 of W = 4.98 um and L = 2 um, which gives R_u(tt) = 2.00 kOhm. The table gives R_u at each corner, the factor of res_high_po against tt, and the residue rx/2 - rs - R_u in units of R_u(tt) that the Z copy of ccii_in sees.

| Corner | R_u (Ohm) | R_u / R_u(tt) | res_high_po factor | Residue (R_u(tt)) |
|---|---|---|---|---|
| tt | 2000 | 1.00 | 1.000 | 0.13 |
| ss_hot | 3562 | 1.78 | 1.206 | -0.41 |
| ff_cold | 1196 | 0.60 | 0.829 | 0.34 |
| sf_cold | 1682 | 0.84 | 1.107 | 0.41 |
| fs_hot | 2606 | 1.30 | 0.904 | -0.28 |
| ss_cold | 1837 | 0.92 | 0.829 | 0.02 |
| ff_hot_low | 3315 | 1.66 | 1.206 | -0.29 |

rs is 1.73 kOhm of res_high_po at W = 1.41 um and L = 6.316 um, against rx/2 = 4.00 kOhm at tt. The residue spans -0.41 R_u(tt) at ss_hot to 0.41 R_u(tt) at sf_cold. rs is centred on the residue span over the locked corners (finding A5).

## Common-mode window

The common mode must keep the tail of the input pair and the output sinks saturated with the swing of 50 mV at both ends. The window runs from the sink's Vdsat plus the swing up to vdd less the tail's 100 mV, the pair's Vsg and the swing. We take it at the locked corners and at the corners of the operating range, with vcm = 300 mV.

| Corner | Process | VDD (V) | Temp (C) | Pair Vsg (mV) | Sink Vdsat (mV) | Low (mV) | High (mV) | Lower margin (mV) | Upper margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | 917 | 160 | 210 | 733 | 89.5 | 433.1 |
| ss_hot | ss | 1.62 | 125 | 737 | 208 | 258 | 733 | 42.2 | 433.2 |
| ff_cold | ff | 1.98 | -40 | 1040 | 126 | 176 | 790 | 123.5 | 490.1 |
| sf_cold | sf | 1.62 | -40 | 1106 | 127 | 177 | 364 | 123.0 | 63.5 |
| fs_hot | fs | 1.98 | 125 | 669 | 207 | 257 | 1161 | 43.3 | 861.3 |
| ss_cold | ss | 1.62 | -40 | 1072 | 128 | 178 | 398 | 121.9 | 98.4 |
| ff_hot_low | ff | 1.62 | 125 | 702 | 205 | 255 | 768 | 44.7 | 468.1 |
| tt_1.62_-40 | tt | 1.62 | -40 | 1056 | 127 | 177 | 414 | 122.8 | 114.2 |
| tt_1.62_125 | tt | 1.62 | 125 | 719 | 206 | 256 | 751 | 43.5 | 450.6 |
| tt_1.98_-40 | tt | 1.98 | -40 | 1056 | 127 | 177 | 774 | 122.8 | 474.2 |
| tt_1.98_125 | tt | 1.98 | 125 | 719 | 206 | 256 | 1111 | 43.5 | 810.6 |
| ss_1.62_-40 | ss | 1.62 | -40 | 1072 | 128 | 178 | 398 | 121.9 | 98.4 |
| ss_1.62_125 | ss | 1.62 | 125 | 737 | 208 | 258 | 733 | 42.2 | 433.2 |
| ss_1.98_-40 | ss | 1.98 | -40 | 1072 | 128 | 178 | 758 | 121.9 | 458.4 |
| ss_1.98_125 | ss | 1.98 | 125 | 737 | 208 | 258 | 1093 | 42.2 | 793.2 |
| ff_1.62_-40 | ff | 1.62 | -40 | 1040 | 126 | 176 | 430 | 123.5 | 130.1 |
| ff_1.62_125 | ff | 1.62 | 125 | 702 | 205 | 255 | 768 | 44.7 | 468.1 |
| ff_1.98_-40 | ff | 1.98 | -40 | 1040 | 126 | 176 | 790 | 123.5 | 490.1 |
| ff_1.98_125 | ff | 1.98 | 125 | 702 | 205 | 255 | 1128 | 44.7 | 828.1 |
| sf_1.62_-40 | sf | 1.62 | -40 | 1106 | 127 | 177 | 364 | 123.0 | 63.5 |
| sf_1.62_125 | sf | 1.62 | 125 | 770 | 206 | 256 | 700 | 43.7 | 399.7 |
| sf_1.98_-40 | sf | 1.98 | -40 | 1106 | 127 | 177 | 724 | 123.0 | 423.5 |
| sf_1.98_125 | sf | 1.98 | 125 | 770 | 206 | 256 | 1060 | 43.7 | 759.7 |
| fs_1.62_-40 | fs | 1.62 | -40 | 1005 | 128 | 178 | 465 | 122.5 | 164.7 |
| fs_1.62_125 | fs | 1.62 | 125 | 669 | 207 | 257 | 801 | 43.3 | 501.3 |
| fs_1.98_-40 | fs | 1.98 | -40 | 1005 | 128 | 178 | 825 | 122.5 | 524.7 |
| fs_1.98_125 | fs | 1.98 | 125 | 669 | 207 | 257 | 1161 | 43.3 | 861.3 |

The least lower margin is 42.2 mV at ss_hot, and the least upper margin is 63.5 mV at sf_cold. vcm lies inside the window at every corner.

## Follower of ccii_in

Each half of ccii_in follows Y at X into rx/2 and the bench's 1 pF from X to vss. The two-pole model gives these figures at each corner with Cc = 960 fF and a nulling resistor of 2.13 kOhm, against the aim of 60 MHz with at most 2 dB of peaking.

| Corner | gm1 (uS) | gm_out (uS) | C1 (pF) | C_X (pF) | R_X (kOhm) | -3 dB (MHz) | Peaking (dB) | X resistance at 1 kHz (Ohm) |
|---|---|---|---|---|---|---|---|---|
| tt | 344 | 470 | 1.864 | 1.378 | 3.95 | 32.8 | 0.89 | 0.867 |
| ss_hot | 292 | 388 | 1.848 | 1.350 | 4.70 | 28.3 | 1.08 | 1.70 |
| ff_cold | 431 | 554 | 1.892 | 1.416 | 3.29 | 39.3 | 0.88 | 0.532 |
| sf_cold | 432 | 550 | 1.893 | 1.416 | 4.37 | 42.6 | 1.98 | 0.516 |
| fs_hot | 293 | 391 | 1.846 | 1.350 | 3.55 | 24.8 | 0.18 | 1.71 |
| ss_cold | 433 | 546 | 1.894 | 1.417 | 3.29 | 39.1 | 0.91 | 0.503 |
| ff_hot_low | 293 | 394 | 1.844 | 1.350 | 4.70 | 28.5 | 1.08 | 1.71 |

The follower misses the 60 MHz aim at tt (32.8 MHz), ss_hot (28.3 MHz), ff_cold (39.3 MHz), sf_cold (42.6 MHz), fs_hot (24.8 MHz), ss_cold (39.1 MHz) and ff_hot_low (28.5 MHz). The peaking stays within 2 dB at every corner.

Finding A2 takes the first stage at ss_hot. There the first-stage load C1 is 1.848 pF, the pair runs at gm/ID of 14.6 with 20 uA per device, and the follower reaches 28.3 MHz with 1.08 dB of peaking. No tail current in the sizer's search gives a 40 MHz follower at ss_hot in the model. The design runs 40 uA per half.

## ccii_out at every code

The X of ccii_out holds the ladder's o1, whose resistance depends on the code and is open at 000. Its Cc of 3.00 pF with a nulling resistor of 2.78 kOhm must hold the peaking within 2 dB and the model's phase margin at 62 degrees at every load, and the X impedance at 1 MHz must stay below 2% of 2.2 R_u at each corner (finding A3). The loop bench measures the margin on the schematic.

### X load (kOhm)

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| tt | open | 6.10 | 6.40 | 4.41 | 8.00 | 4.41 | 6.40 | 6.10 |
| ss_hot | open | 10.86 | 11.40 | 7.86 | 14.25 | 7.86 | 11.40 | 10.86 |
| ff_cold | open | 3.64 | 3.83 | 2.64 | 4.78 | 2.64 | 3.83 | 3.64 |
| sf_cold | open | 5.12 | 5.38 | 3.71 | 6.73 | 3.71 | 5.38 | 5.12 |
| fs_hot | open | 7.94 | 8.34 | 5.75 | 10.42 | 5.75 | 8.34 | 7.94 |
| ss_cold | open | 5.60 | 5.88 | 4.05 | 7.35 | 4.05 | 5.88 | 5.60 |
| ff_hot_low | open | 10.10 | 10.61 | 7.32 | 13.26 | 7.32 | 10.61 | 10.10 |

### Peaking (dB)

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ss_hot | 0.05 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ff_cold | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| sf_cold | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| fs_hot | 0.04 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ss_cold | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ff_hot_low | 0.03 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

### Phase margin of the model (degrees)

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| tt | 66.3 | 79.3 | 78.9 | 81.3 | 77.4 | 81.3 | 78.9 | 79.3 |
| ss_hot | 62.1 | 74.2 | 73.7 | 76.7 | 72.2 | 76.7 | 73.7 | 74.2 |
| ff_cold | 68.8 | 82.4 | 82.2 | 84.1 | 80.9 | 84.1 | 82.2 | 82.4 |
| sf_cold | 68.5 | 80.5 | 80.1 | 82.2 | 78.8 | 82.2 | 80.1 | 80.5 |
| fs_hot | 62.0 | 76.6 | 76.2 | 79.1 | 74.5 | 79.1 | 76.2 | 76.6 |
| ss_cold | 68.2 | 79.7 | 79.5 | 81.6 | 78.1 | 81.6 | 79.5 | 79.7 |
| ff_hot_low | 62.3 | 74.9 | 74.5 | 77.3 | 72.9 | 77.3 | 74.5 | 74.9 |

### X impedance at 1 MHz (Ohm)

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | Limit (Ohm) | Holds |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 569 | 562 | 562 | 558 | 564 | 558 | 562 | 562 | 88.0 | no, at every code |
| ss_hot | 807 | 799 | 800 | 795 | 801 | 795 | 800 | 799 | 157 | no, at every code |
| ff_cold | 391 | 386 | 387 | 383 | 388 | 383 | 387 | 386 | 52.6 | no, at every code |
| sf_cold | 393 | 390 | 390 | 388 | 391 | 388 | 390 | 390 | 74.0 | no, at every code |
| fs_hot | 802 | 790 | 791 | 784 | 794 | 784 | 791 | 790 | 115 | no, at every code |
| ss_cold | 395 | 392 | 392 | 390 | 393 | 390 | 392 | 392 | 80.8 | no, at every code |
| ff_hot_low | 797 | 788 | 789 | 784 | 791 | 784 | 789 | 788 | 146 | no, at every code |

The X impedance at 1 MHz exceeds its limit at tt, ss_hot, ff_cold, sf_cold, fs_hot, ss_cold and ff_hot_low. The peaking stays within its limit at every corner and code.

## Alpha budget

We plan for half of the bound of each alpha row, 0.015, and leave the rest to layout parasitics. The systematic lines are taken at code 111 with Y driven, at every corner. The Z copy line is signed and enters the total by its magnitude.

| Corner | Residue (R_u(tt)) | Z copy after rs | ccii_out X resistance | rx through ccii_in X | Total | Within 0.015 |
|---|---|---|---|---|---|---|
| tt | 0.13 | 0.00141 | 0.000229 | 0.000190 | 0.00183 | yes |
| ss_hot | -0.41 | -0.00795 | 0.000251 | 0.000309 | 0.00851 | yes |
| ff_cold | 0.34 | 0.00291 | 0.000235 | 0.000140 | 0.00329 | yes |
| sf_cold | 0.41 | 0.00313 | 0.000163 | 0.000102 | 0.00339 | yes |
| fs_hot | -0.28 | -0.00649 | 0.000343 | 0.000413 | 0.00724 | yes |
| ss_cold | 0.02 | 0.000188 | 0.000146 | 0.000133 | 0.000467 | yes |
| ff_hot_low | -0.29 | -0.00536 | 0.000270 | 0.000310 | 0.00594 | yes |

The systematic total stays within 0.015 at every corner.

The mismatch lines are three sigma at code 111 and tt, and add in RSS.

| Source | 3 sigma |
|---|---|
| Ladder units | 0.000255 |
| X-to-Z copy in ccii_in | 0.00749 |
| X-to-Z copy in ccii_out | 0.00814 |
| RSS | 0.0111 |

The RSS of 0.0111 stays within 0.015.

## Z offset budget

The differential Z offset is referred to Y, three sigma at tt, at codes 001 to 111. Its four terms add in RSS against the 15 mV of the z_offset row.

| Code | X offset of ccii_out (mV) | Quiescent copy of ccii_out (mV) | Z copy of ccii_in (mV) | X offset of ccii_in (mV) | RSS (mV) | Within 15 mV |
|---|---|---|---|---|---|---|
| 001 | 141.1 | 41.0 | 9.5 | 8.1 | 147.5 | no |
| 010 | 67.2 | 20.5 | 9.5 | 8.1 | 71.4 | no |
| 011 | 65.0 | 13.7 | 9.5 | 8.1 | 67.5 | no |
| 100 | 26.9 | 10.2 | 9.5 | 8.1 | 31.4 | no |
| 101 | 39.0 | 8.2 | 9.5 | 8.1 | 41.7 | no |
| 110 | 22.4 | 6.8 | 9.5 | 8.1 | 26.5 | no |
| 111 | 20.2 | 5.9 | 9.5 | 8.1 | 24.4 | no |

Code 001 is the worst, with 147.5 mV (finding A1). The RSS exceeds 15 mV at code 001, 010, 011, 100, 101, 110 and 111.

## Current budget

The current from vdd at tt, with ibias, is summed by part against the 600 uA of the iq row.

| Part | Current (uA) |
|---|---|
| ccii_in first stages | 120 |
| ccii_out first stages | 80.0 |
| ccii_in output stages and replica | 128 |
| ccii_out output stages and replica | 93.5 |
| CMFB | 28.0 |
| bias branches and ibias | 40.0 |
| total | 489 |

The total of 489 uA leaves 111 uA of the 600 uA.

## Bench runs and attempts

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

This note was generated by `captune_sizer size` in the run of commit aa8fcf0 of 2026-12-23.
