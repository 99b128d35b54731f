# DPCCII sizing

We sized the DPCCII block from the design file and the locked limits. Every MOS takes its current density from the gm/ID tables at tt and 27 C, and the resistors and capacitors take their lengths and sides from the passive tables. The models and budgets below are taken at the corners of our sign-off configuration, the locked ones and our own, tt, ss_hot, ff_cold, sf_cold, fs_hot, ss_cold, ff_hot_low, ss_hot_passives_low and sf_cold_high.

## Devices

Each table gives the drawn size of every MOS of one cell and its operating point at tt as the sizer predicts it. W is the total over all fingers. The CCIIs and the cmfb cell hold two matched halves, so we list the `_p` instance of each pair and the `_n` half is the same.

### ccii_in

| Instance | Device | W (um) | L (um) | Fingers | Multiplier | ID (uA) | gm (uS) | gm/ID (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tail_p | pfet_01v8 | 121.375 | 0.5 | 25 | 1 | 40.0 | 640 | 16.0 | 86 |
| pair_y_p | pfet_01v8 | 200 | 0.5 | 40 | 1 | 20.0 | 344 | 17.2 | 61 |
| pair_x_p | pfet_01v8 | 200 | 0.5 | 40 | 1 | 20.0 | 344 | 17.2 | 61 |
| fold_y_p | nfet_01v8 | 10.725 | 1 | 3 | 1 | 30.0 | 360 | 12.0 | 139 |
| fold_x_p | nfet_01v8 | 10.725 | 1 | 3 | 1 | 30.0 | 360 | 12.0 | 139 |
| cascode_y_p | nfet_01v8 | 3.46 | 0.5 | 1 | 1 | 10.0 | 150 | 15.0 | 106 |
| cascode_x_p | nfet_01v8 | 3.46 | 0.5 | 1 | 1 | 10.0 | 150 | 15.0 | 106 |
| load_y_p | pfet_01v8 | 4.815 | 0.5 | 1 | 1 | 10.0 | 100 | 10.0 | 174 |
| load_x_p | pfet_01v8 | 4.815 | 0.5 | 1 | 1 | 10.0 | 100 | 10.0 | 174 |
| load_cascode_y_p | pfet_01v8 | 13.005 | 0.5 | 3 | 1 | 10.0 | 140 | 14.0 | 116 |
| load_cascode_x_p | pfet_01v8 | 13.005 | 0.5 | 3 | 1 | 10.0 | 140 | 14.0 | 116 |
| sink_x_p | nfet_01v8 | 13.095 | 1 | 3 | 1 | 45.0 | 495 | 11.0 | 151 |
| sink_z_p | nfet_01v8 | 13.095 | 1 | 3 | 1 | 45.0 | 495 | 11.0 | 151 |
| source_x_p | pfet_01v8 | 13.11 | 0.5 | 3 | 1 | 45.0 | 360 | 8.0 | 218 |
| source_z_p | pfet_01v8 | 13.11 | 0.5 | 3 | 1 | 45.0 | 360 | 8.0 | 218 |
| source_cascode_x_p | pfet_01v8 | 55.44 | 0.5 | 12 | 1 | 45.0 | 630 | 14.0 | 118 |
| source_cascode_z_p | pfet_01v8 | 55.44 | 0.5 | 12 | 1 | 45.0 | 630 | 14.0 | 118 |
| replica | pfet_01v8 | 3.28 | 0.5 | 1 | 1 | 11.2 | 90.0 | 8.0 | 217 |
| replica_cascode | pfet_01v8 | 13.86 | 0.5 | 3 | 1 | 11.2 | 158 | 14.0 | 118 |
| replica_feed | nfet_01v8 | 3.965 | 1 | 1 | 1 | 11.2 | 135 | 12.0 | 139 |

### ccii_out

| Instance | Device | W (um) | L (um) | Fingers | Multiplier | ID (uA) | gm (uS) | gm/ID (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tail_p | pfet_01v8 | 60.71 | 0.5 | 13 | 1 | 20.0 | 320 | 16.0 | 86 |
| pair_y_p | pfet_01v8 | 200 | 0.5 | 40 | 1 | 10.0 | 173 | 17.3 | 53 |
| pair_x_p | pfet_01v8 | 200 | 0.5 | 40 | 1 | 10.0 | 173 | 17.3 | 53 |
| fold_y_p | nfet_01v8 | 32.9 | 8 | 7 | 1 | 20.0 | 192 | 9.6 | 183 |
| fold_x_p | nfet_01v8 | 32.9 | 8 | 7 | 1 | 20.0 | 192 | 9.6 | 183 |
| cascode_y_p | nfet_01v8 | 3.46 | 0.5 | 1 | 1 | 10.0 | 150 | 15.0 | 106 |
| cascode_x_p | nfet_01v8 | 3.46 | 0.5 | 1 | 1 | 10.0 | 150 | 15.0 | 106 |
| load_y_p | pfet_01v8 | 10.965 | 2 | 3 | 1 | 10.0 | 80.0 | 8.0 | 210 |
| load_x_p | pfet_01v8 | 10.965 | 2 | 3 | 1 | 10.0 | 80.0 | 8.0 | 210 |
| load_cascode_y_p | pfet_01v8 | 13.005 | 0.5 | 3 | 1 | 10.0 | 140 | 14.0 | 116 |
| load_cascode_x_p | pfet_01v8 | 13.005 | 0.5 | 3 | 1 | 10.0 | 140 | 14.0 | 116 |
| sink_x_p | nfet_01v8 | 42.975 | 4 | 9 | 1 | 22.0 | 308 | 14.0 | 125 |
| sink_z_p | nfet_01v8 | 42.975 | 4 | 9 | 1 | 22.0 | 308 | 14.0 | 125 |
| source_x_p | pfet_01v8 | 80.155 | 4 | 17 | 1 | 22.0 | 220 | 10.0 | 165 |
| source_z_p | pfet_01v8 | 80.155 | 4 | 17 | 1 | 22.0 | 220 | 10.0 | 165 |
| source_cascode_x_p | pfet_01v8 | 27.09 | 0.5 | 6 | 1 | 22.0 | 308 | 14.0 | 118 |
| source_cascode_z_p | pfet_01v8 | 27.09 | 0.5 | 6 | 1 | 22.0 | 308 | 14.0 | 118 |
| replica | pfet_01v8 | 20.05 | 4 | 5 | 1 | 5.50 | 55.0 | 10.0 | 165 |
| replica_cascode | pfet_01v8 | 6.77 | 0.5 | 2 | 1 | 5.50 | 77.0 | 14.0 | 118 |
| replica_feed | nfet_01v8 | 1.94 | 1 | 1 | 1 | 5.50 | 66.0 | 12.0 | 139 |

### bias

| Instance | Device | W (um) | L (um) | Fingers | Multiplier | ID (uA) | gm (uS) | gm/ID (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|---|
| reference | nfet_01v8 | 3.475 | 1 | 1 | 1 | 10.0 | 120 | 12.0 | 138 |
| feed_vbp | nfet_01v8 | 3.475 | 1 | 1 | 1 | 10.0 | 120 | 12.0 | 138 |
| diode_vbp | pfet_01v8 | 30.345 | 0.5 | 7 | 1 | 10.0 | 161 | 16.1 | 84 |
| feed_vbnc | pfet_01v8 | 30.345 | 0.5 | 7 | 1 | 10.0 | 161 | 16.1 | 84 |
| diode_vbnc | nfet_01v8 | 1.035 | 2 | 1 | 1 | 10.0 | 46.7 | 4.7 | 335 |
| feed_vbpc | nfet_01v8 | 3.475 | 1 | 1 | 1 | 10.0 | 120 | 12.0 | 138 |
| diode_vbpc | pfet_01v8 | 1.93 | 1 | 1 | 1 | 10.0 | 49.6 | 5.0 | 344 |

### cmfb

| Instance | Device | W (um) | L (um) | Fingers | Multiplier | ID (uA) | gm (uS) | gm/ID (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tail_p | pfet_01v8 | 3.035 | 0.5 | 1 | 1 | 1.00 | 16.0 | 16.0 | 86 |
| sense_p | pfet_01v8 | 5 | 0.5 | 1 | 1 | 0.500 | 8.61 | 17.2 | 61 |
| reference_p | pfet_01v8 | 5 | 0.5 | 1 | 1 | 0.500 | 8.61 | 17.2 | 61 |
| diode | nfet_01v8 | 2.66 | 8 | 1 | 1 | 1.00 | 12.0 | 12.0 | 147 |
| mirror | nfet_01v8 | 2.66 | 8 | 1 | 1 | 1.00 | 12.0 | 12.0 | 147 |
| correction_p | nfet_01v8 | 5.32 | 8 | 2 | 1 | 2.00 | 23.9 | 12.0 | 148 |
| standing_p | pfet_01v8 | 144.855 | 4 | 29 | 1 | 2.00 | 34.5 | 17.3 | 58 |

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

The resistors and capacitors take their lengths and sides from the passive tables at tt. Each CCII half has its own coupling capacitor, bias resistor, Cc and nulling resistor, and each ladder its own rs. rx holds two segments equal to rs.

| Part | Cell | Device | W (um) | L (um) | Segments | Value at tt |
|---|---|---|---|---|---|---|
| rx segment | dpccii | res_high_po_1p41 | 1.41 | 11.82 | 1 | 3.00 kOhm |
| rs | dpccii | res_high_po_1p41 | 1.41 | 11.82 | 1 | 3.00 kOhm |
| coupling | ccii_in | cap_mim_m3_1 | 22.21 | 22.21 | 1 | 1.00 pF |
| bias resistor | ccii_in | res_xhigh_po_0p35 | 0.35 | 27.145 | 10 | 2.00 MOhm |
| Cc | ccii_in | cap_mim_m3_1 | 21.985 | 21.985 | 1 | 980 fF |
| nulling resistor | ccii_in | res_high_po_0p69 | 0.69 | 1.445 | 1 | 1.21 kOhm |
| coupling | ccii_out | cap_mim_m3_1 | 22.21 | 22.21 | 1 | 1.00 pF |
| bias resistor | ccii_out | res_xhigh_po_0p35 | 0.35 | 27.145 | 10 | 2.00 MOhm |
| Cc | ccii_out | cap_mim_m3_1 | 46.97 | 46.97 | 1 | 4.44 pF |
| nulling resistor | ccii_out | res_high_po_0p69 | 0.69 | 4.785 | 1 | 2.78 kOhm |

## Ladder unit and rx

The ladder unit is an nfet_01v8 of W = 4.98 um and L = 2 um, which gives R_u(tt) = 2.00 kOhm. Each half of rx is one such unit at the X end, gate at vdd and bulk at vss, in series with a res_high_po segment of W = 1.41 um and L = 11.82 um (3.00 kOhm at tt). Each rs is one segment of the same size, so that Z sees rs and the ladder input, one unit at every code, as X sees its half of rx. rx is 10.0 kOhm at tt.

rx spreads with R_u and the poly. The table gives R_u, the factor of the segment against tt and rx at each corner.

| Corner | R_u (Ohm) | R_u / R_u(tt) | Segment factor | rx (Ohm) | rx / rx(tt) |
|---|---|---|---|---|---|
| tt | 2000 | 1.00 | 1.000 | 10000 | 1.00 |
| ss_hot | 3563 | 1.78 | 1.202 | 14340 | 1.43 |
| ff_cold | 1195 | 0.60 | 0.831 | 7380 | 0.74 |
| sf_cold | 1682 | 0.84 | 1.107 | 10008 | 1.00 |
| fs_hot | 2606 | 1.30 | 0.903 | 10627 | 1.06 |
| ss_cold | 1837 | 0.92 | 0.831 | 8664 | 0.87 |
| ff_hot_low | 3315 | 1.66 | 1.202 | 13843 | 1.38 |
| ss_hot_passives_low | 3563 | 1.78 | 0.903 | 12541 | 1.25 |
| sf_cold_high | 1195 | 0.60 | 1.107 | 9034 | 0.90 |

### Choice of rx

The sizer takes the least rx of the design file whose hd3 stays at or below -48 dBc, 3 dB inside the row, at every corner, and for which a sizing of ccii_in meets the follower aim and the current row. A smaller rx carries more signal current and refers less Z offset to Y. hd3 is predicted from the bench run at each corner by 40 dB per decade of the peak X current, which rx at the corner sets. The table gives each candidate up to the one taken, with the worst predicted hd3 and rx at its least and greatest.

| rx at tt (Ohm) | Worst hd3 (dBc) | Least rx (Ohm) | Greatest rx (Ohm) | Outcome |
|---|---|---|---|---|
| 8000 | -45.6 (ff_cold) | 5724 (ff_cold) | 11924 (ss_hot) | hd3 -45.6 dBc at ff_cold, above -48 dBc |
| 9000 | -47.9 (ff_cold) | 6552 (ff_cold) | 13132 (ss_hot) | hd3 -47.9 dBc at ff_cold, above -48 dBc |
| 10000 | -50.0 (ff_cold) | 7380 (ff_cold) | 14340 (ss_hot) | taken |

The prediction is held against every hd3 run of the design file. A run marked fit gives the prediction at its own rx back exactly.

| Corner | rx at tt (Ohm) | Bench (dBc) | Predicted (dBc) | Predicted less bench (dB) | Use | Run |
|---|---|---|---|---|---|---|
| tt | 10000 | -55.15 | -55.15 | 0.00 | fit | signoff sim of hd3 on 2026-12-24, schematic of the chosen sizing at rx = 10 kOhm |
| ss_hot | 10000 | -54.61 | -54.61 | 0.00 | fit | signoff sim of hd3 on 2026-12-24, schematic of the chosen sizing at rx = 10 kOhm |
| ff_cold | 10000 | -49.97 | -49.97 | 0.00 | fit | signoff sim of hd3 on 2026-12-24, schematic of the chosen sizing at rx = 10 kOhm |
| sf_cold | 10000 | -55.10 | -55.10 | 0.00 | fit | signoff sim of hd3 on 2026-12-24, schematic of the chosen sizing at rx = 10 kOhm |
| fs_hot | 10000 | -53.24 | -53.24 | 0.00 | fit | signoff sim of hd3 on 2026-12-24, schematic of the chosen sizing at rx = 10 kOhm |
| ss_cold | 10000 | -51.53 | -51.53 | 0.00 | fit | signoff sim of hd3 on 2026-12-24, schematic of the chosen sizing at rx = 10 kOhm |
| ff_hot_low | 10000 | -55.51 | -55.51 | 0.00 | fit | signoff sim of hd3 on 2026-12-24, schematic of the chosen sizing at rx = 10 kOhm |
| ss_hot_passives_low | 10000 | -54.52 | -54.52 | 0.00 | fit | signoff sim of hd3 on 2026-12-24, schematic of the chosen sizing at rx = 10 kOhm |
| sf_cold_high | 10000 | -54.23 | -54.23 | 0.00 | fit | signoff sim of hd3 on 2026-12-24, schematic of the chosen sizing at rx = 10 kOhm |
| tt | 8000 | -51.81 | -51.28 | 0.53 | held | signoff sim of hd3 on 2026-12-24, schematic of the sizer's block with rx = [8000.0] alone |
| ss_hot | 8000 | -53.43 | -51.41 | 2.02 | held | signoff sim of hd3 on 2026-12-24, schematic of the sizer's block with rx = [8000.0] alone |
| ff_cold | 8000 | -45.03 | -45.56 | -0.53 | held | signoff sim of hd3 on 2026-12-24, schematic of the sizer's block with rx = [8000.0] alone |
| sf_cold | 8000 | -51.08 | -50.77 | 0.31 | held | signoff sim of hd3 on 2026-12-24, schematic of the sizer's block with rx = [8000.0] alone |
| fs_hot | 8000 | -51.09 | -50.00 | 1.10 | held | signoff sim of hd3 on 2026-12-24, schematic of the sizer's block with rx = [8000.0] alone |
| ss_cold | 8000 | -47.62 | -47.85 | -0.23 | held | signoff sim of hd3 on 2026-12-24, schematic of the sizer's block with rx = [8000.0] alone |
| ff_hot_low | 8000 | -54.18 | -52.17 | 2.01 | held | signoff sim of hd3 on 2026-12-24, schematic of the sizer's block with rx = [8000.0] alone |
| ss_hot_passives_low | 8000 | -53.13 | -51.81 | 1.32 | held | signoff sim of hd3 on 2026-12-24, schematic of the sizer's block with rx = [8000.0] alone |
| sf_cold_high | 8000 | -49.37 | -49.36 | 0.01 | held | signoff sim of hd3 on 2026-12-24, schematic of the sizer's block with rx = [8000.0] alone |

## Common-mode window

The common mode must keep the tail of the input pair and the output sinks saturated with the swing of 50 mV at both ends. The window runs from the sink's Vdsat plus the swing up to vdd less the tail's 100 mV, the pair's Vsg and the swing. We take it at the locked corners and at the corners of the operating range, with vcm = 300 mV.

| Corner | Process | VDD (V) | Temp (C) | Pair Vsg (mV) | Sink Vdsat (mV) | Low (mV) | High (mV) | Lower margin (mV) | Upper margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | 917 | 166 | 216 | 733 | 84.1 | 433.1 |
| ss_hot | ss | 1.62 | 125 | 738 | 214 | 264 | 732 | 36.0 | 432.2 |
| ff_cold | ff | 1.98 | -40 | 1039 | 131 | 181 | 791 | 119.1 | 490.8 |
| sf_cold | sf | 1.62 | -40 | 1106 | 132 | 182 | 364 | 118.4 | 63.5 |
| fs_hot | fs | 1.98 | 125 | 669 | 213 | 263 | 1161 | 37.3 | 861.3 |
| ss_cold | ss | 1.62 | -40 | 1072 | 133 | 183 | 398 | 117.1 | 97.7 |
| ff_hot_low | ff | 1.62 | 125 | 701 | 211 | 261 | 769 | 38.9 | 469.1 |
| ss_hot_passives_low | ss | 1.62 | 125 | 738 | 214 | 264 | 732 | 36.0 | 432.2 |
| sf_cold_high | sf | 1.98 | -40 | 1106 | 132 | 182 | 724 | 118.4 | 423.5 |
| tt_1.62_-40 | tt | 1.62 | -40 | 1056 | 132 | 182 | 414 | 118.2 | 114.2 |
| tt_1.62_125 | tt | 1.62 | 125 | 719 | 213 | 263 | 751 | 37.5 | 450.6 |
| tt_1.98_-40 | tt | 1.98 | -40 | 1056 | 132 | 182 | 774 | 118.2 | 474.2 |
| tt_1.98_125 | tt | 1.98 | 125 | 719 | 213 | 263 | 1111 | 37.5 | 810.6 |
| ss_1.62_-40 | ss | 1.62 | -40 | 1072 | 133 | 183 | 398 | 117.1 | 97.7 |
| ss_1.62_125 | ss | 1.62 | 125 | 738 | 214 | 264 | 732 | 36.0 | 432.2 |
| ss_1.98_-40 | ss | 1.98 | -40 | 1072 | 133 | 183 | 758 | 117.1 | 457.7 |
| ss_1.98_125 | ss | 1.98 | 125 | 738 | 214 | 264 | 1092 | 36.0 | 792.2 |
| ff_1.62_-40 | ff | 1.62 | -40 | 1039 | 131 | 181 | 431 | 119.1 | 130.8 |
| ff_1.62_125 | ff | 1.62 | 125 | 701 | 211 | 261 | 769 | 38.9 | 469.1 |
| ff_1.98_-40 | ff | 1.98 | -40 | 1039 | 131 | 181 | 791 | 119.1 | 490.8 |
| ff_1.98_125 | ff | 1.98 | 125 | 701 | 211 | 261 | 1129 | 38.9 | 829.1 |
| sf_1.62_-40 | sf | 1.62 | -40 | 1106 | 132 | 182 | 364 | 118.4 | 63.5 |
| sf_1.62_125 | sf | 1.62 | 125 | 770 | 212 | 262 | 700 | 37.6 | 399.7 |
| sf_1.98_-40 | sf | 1.98 | -40 | 1106 | 132 | 182 | 724 | 118.4 | 423.5 |
| sf_1.98_125 | sf | 1.98 | 125 | 770 | 212 | 262 | 1060 | 37.6 | 759.7 |
| fs_1.62_-40 | fs | 1.62 | -40 | 1005 | 132 | 182 | 465 | 117.9 | 164.7 |
| fs_1.62_125 | fs | 1.62 | 125 | 669 | 213 | 263 | 801 | 37.3 | 501.3 |
| fs_1.98_-40 | fs | 1.98 | -40 | 1005 | 132 | 182 | 825 | 117.9 | 524.7 |
| fs_1.98_125 | fs | 1.98 | 125 | 669 | 213 | 263 | 1161 | 37.3 | 861.3 |

The least lower margin is 36.0 mV at ss_hot, and the least upper margin is 63.5 mV at sf_cold. vcm lies inside the window at every corner.

## Follower of ccii_in

Each half of ccii_in follows Y at X into rx/2 and the bench's 1 pF from X to vss. rx/2 is a ladder unit and a segment at the corner, so the X load moves with R_u. The two-pole model gives these figures at each corner with Cc = 980 fF and a nulling resistor of 1.20 kOhm, against the aim of 48 MHz with at most 2 dB of peaking.

| Corner | gm1 (uS) | gm_out (uS) | C1 (pF) | C_X (pF) | R_X (kOhm) | -3 dB (MHz) | Peaking (dB) | X resistance at 1 kHz (Ohm) |
|---|---|---|---|---|---|---|---|---|
| tt | 344 | 831 | 0.213 | 1.378 | 4.79 | 68.4 | 0.06 | 0.517 |
| ss_hot | 292 | 699 | 0.208 | 1.351 | 6.62 | 53.2 | 0.00 | 0.948 |
| ff_cold | 432 | 967 | 0.217 | 1.415 | 3.58 | 93.6 | 0.44 | 0.339 |
| sf_cold | 432 | 962 | 0.219 | 1.416 | 4.81 | 73.8 | 0.00 | 0.314 |
| fs_hot | 293 | 704 | 0.206 | 1.350 | 5.01 | 67.0 | 0.45 | 0.979 |
| ss_cold | 432 | 946 | 0.218 | 1.418 | 4.19 | 95.8 | 0.73 | 0.298 |
| ff_hot_low | 293 | 718 | 0.207 | 1.348 | 6.42 | 52.8 | 0.00 | 1.01 |
| ss_hot_passives_low | 292 | 695 | 0.207 | 1.351 | 5.85 | 68.8 | 0.71 | 0.954 |
| sf_cold_high | 432 | 962 | 0.219 | 1.416 | 4.36 | 72.0 | 0.00 | 0.314 |

The follower reaches the 48 MHz aim at every corner. The peaking stays within 2 dB at every corner.

Finding A2 takes the first stage at ss_hot. There the first-stage load C1 is 0.208 pF, the pair runs at gm/ID of 14.6 with 20 uA per device, and the follower reaches 53.2 MHz with 0.00 dB of peaking. A 40 MHz follower at ss_hot needs a tail of 10 uA per half in the model, against the 40 uA of the design.

## Output devices of ccii_in

The sinks and sources of ccii_in load its first-stage output, the sinks directly and the sources through the coupling capacitor, so their lengths and current set the follower's speed. The sizer sizes the whole block at every candidate below, each with the least Cc that holds its peaking and phase margin, and takes the figures of its models at every corner. It aims at 48 MHz with at most 2 dB of peaking, and holds half of each alpha bound (0.015 and 0.015), the code-independent Z offset terms of ccii_in at 10.6 mV and the 600 uA of the iq row. The sinks run at gm/ID of 11 and the sources at 8, at tt.

No candidate meets the follower aim, both alpha halves and the Z offset hold together. The sizer took sinks at L = 1 um, sources at L = 0.5 um and 45 uA, with Cc = 980 fF, which has the most alpha margin of the candidates that meet the binding rows in the models. It misses alpha mismatch 0.0216 at ff_cold, above half the row (0.015) and Z offset of ccii_in 29.9 mV, above the hold of 10.6 mV.

| Sink L (um) | Source L (um) | Current (uA) | Cc (pF) | Follower, worst (MHz) | Peaking, worst (dB) | Alpha error, worst | Alpha mismatch | Z offset of ccii_in (mV) | Current at tt (uA) | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 0.5 | 30 | 1.08 | 43.1 (ff_hot_low) | 0.72 | 0.0006 (fs_hot) | 0.0384 at ff_cold | 31.4 | 467 | dropped: follower 43.1 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0384 at ff_cold, above the row's 0.03; Z offset of ccii_in 31.4 mV, above the hold of 10.6 mV |
| 0.5 | 0.5 | 33 | 1.02 | 46.9 (ff_hot_low) | 0.76 | 0.0006 (fs_hot) | 0.0366 at ff_cold | 32.8 | 480 | dropped: follower 46.9 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0366 at ff_cold, above the row's 0.03; Z offset of ccii_in 32.8 mV, above the hold of 10.6 mV |
| 0.5 | 0.5 | 36 | 0.98 | 49.9 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0352 at ff_cold | 34.1 | 492 | dropped: alpha mismatch 0.0352 at ff_cold, above the row's 0.03; Z offset of ccii_in 34.1 mV, above the hold of 10.6 mV |
| 0.5 | 0.5 | 39 | 0.94 | 53.1 (ff_hot_low) | 0.76 | 0.0005 (fs_hot) | 0.0338 at ff_cold | 35.4 | 505 | dropped: alpha mismatch 0.0338 at ff_cold, above the row's 0.03; Z offset of ccii_in 35.4 mV, above the hold of 10.6 mV |
| 0.5 | 0.5 | 42 | 0.90 | 56.5 (ff_hot_low) | 0.79 | 0.0005 (fs_hot) | 0.0327 at ff_cold | 36.6 | 518 | dropped: alpha mismatch 0.0327 at ff_cold, above the row's 0.03; Z offset of ccii_in 36.6 mV, above the hold of 10.6 mV |
| 0.5 | 0.5 | 45 | 0.88 | 58.6 (ff_hot_low) | 0.76 | 0.0005 (fs_hot) | 0.0316 at ff_cold | 37.8 | 531 | dropped: alpha mismatch 0.0316 at ff_cold, above the row's 0.03; Z offset of ccii_in 37.8 mV, above the hold of 10.6 mV |
| 0.5 | 1 | 30 | 1.24 | 37.2 (ff_hot_low) | 0.73 | 0.0006 (fs_hot) | 0.0359 at ff_cold | 26.2 | 467 | dropped: follower 37.2 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0359 at ff_cold, above the row's 0.03; Z offset of ccii_in 26.2 mV, above the hold of 10.6 mV |
| 0.5 | 1 | 33 | 1.18 | 40.1 (ff_hot_low) | 0.76 | 0.0006 (fs_hot) | 0.0344 at ff_cold | 27.3 | 480 | dropped: follower 40.1 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0344 at ff_cold, above the row's 0.03; Z offset of ccii_in 27.3 mV, above the hold of 10.6 mV |
| 0.5 | 1 | 36 | 1.16 | 41.6 (ff_hot_low) | 0.70 | 0.0006 (fs_hot) | 0.0332 at ff_cold | 28.4 | 492 | dropped: follower 41.6 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0332 at ff_cold, above the row's 0.03; Z offset of ccii_in 28.4 mV, above the hold of 10.6 mV |
| 0.5 | 1 | 39 | 1.12 | 43.8 (ff_hot_low) | 0.71 | 0.0006 (fs_hot) | 0.0321 at ff_cold | 29.4 | 505 | dropped: follower 43.8 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0321 at ff_cold, above the row's 0.03; Z offset of ccii_in 29.4 mV, above the hold of 10.6 mV |
| 0.5 | 1 | 42 | 1.08 | 46.2 (ff_hot_low) | 0.73 | 0.0005 (fs_hot) | 0.0311 at ff_cold | 30.4 | 518 | dropped: follower 46.2 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0311 at ff_cold, above the row's 0.03; Z offset of ccii_in 30.4 mV, above the hold of 10.6 mV |
| 0.5 | 1 | 45 | 1.04 | 48.6 (ff_hot_low) | 0.76 | 0.0005 (fs_hot) | 0.0302 at ff_cold | 31.4 | 531 | dropped: alpha mismatch 0.0302 at ff_cold, above the row's 0.03; Z offset of ccii_in 31.4 mV, above the hold of 10.6 mV |
| 0.5 | 2 | 30 | 1.54 | 28.5 (ff_hot_low) | 0.74 | 0.0007 (fs_hot) | 0.0397 at ff_cold | 24.6 | 467 | dropped: follower 28.5 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0397 at ff_cold, above the row's 0.03; Z offset of ccii_in 24.6 mV, above the hold of 10.6 mV |
| 0.5 | 2 | 33 | 1.48 | 30.4 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0384 at ff_cold | 25.6 | 480 | dropped: follower 30.4 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0384 at ff_cold, above the row's 0.03; Z offset of ccii_in 25.6 mV, above the hold of 10.6 mV |
| 0.5 | 2 | 36 | 1.44 | 31.8 (ff_hot_low) | 0.74 | 0.0006 (fs_hot) | 0.0372 at ff_cold | 26.6 | 492 | dropped: follower 31.8 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0372 at ff_cold, above the row's 0.03; Z offset of ccii_in 26.6 mV, above the hold of 10.6 mV |
| 0.5 | 2 | 39 | 1.40 | 33.2 (ff_hot_low) | 0.73 | 0.0006 (fs_hot) | 0.0361 at ff_cold | 27.6 | 505 | dropped: follower 33.2 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0361 at ff_cold, above the row's 0.03; Z offset of ccii_in 27.6 mV, above the hold of 10.6 mV |
| 0.5 | 2 | 42 | 1.36 | 34.6 (ff_hot_low) | 0.74 | 0.0006 (fs_hot) | 0.0352 at ff_cold | 28.5 | 518 | dropped: follower 34.6 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0352 at ff_cold, above the row's 0.03; Z offset of ccii_in 28.5 mV, above the hold of 10.6 mV |
| 0.5 | 2 | 45 | 1.32 | 36.1 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0343 at ff_cold | 29.4 | 531 | dropped: follower 36.1 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0343 at ff_cold, above the row's 0.03; Z offset of ccii_in 29.4 mV, above the hold of 10.6 mV |
| 0.5 | 4 | 30 | 1.88 | 21.5 (ff_hot_low) | 0.74 | 0.0007 (fs_hot) | 0.0469 at ff_cold | 24.2 | 467 | dropped: follower 21.5 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0469 at ff_cold, above the row's 0.03; Z offset of ccii_in 24.2 mV, above the hold of 10.6 mV |
| 0.5 | 4 | 33 | 1.80 | 23.0 (ff_hot_low) | 0.75 | 0.0007 (fs_hot) | 0.0452 at ff_cold | 25.2 | 480 | dropped: follower 23.0 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0452 at ff_cold, above the row's 0.03; Z offset of ccii_in 25.2 mV, above the hold of 10.6 mV |
| 0.5 | 4 | 36 | 1.76 | 24.0 (ff_hot_low) | 0.71 | 0.0007 (fs_hot) | 0.0437 at ff_cold | 26.2 | 492 | dropped: follower 24.0 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0437 at ff_cold, above the row's 0.03; Z offset of ccii_in 26.2 mV, above the hold of 10.6 mV |
| 0.5 | 4 | 39 | 1.68 | 25.6 (ff_hot_low) | 0.74 | 0.0006 (fs_hot) | 0.0423 at ff_cold | 27.1 | 505 | dropped: follower 25.6 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0423 at ff_cold, above the row's 0.03; Z offset of ccii_in 27.1 mV, above the hold of 10.6 mV |
| 0.5 | 4 | 42 | 1.62 | 26.9 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0411 at ff_cold | 28.0 | 518 | dropped: follower 26.9 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0411 at ff_cold, above the row's 0.03; Z offset of ccii_in 28.0 mV, above the hold of 10.6 mV |
| 0.5 | 4 | 45 | 1.56 | 28.3 (ff_hot_low) | 0.77 | 0.0006 (fs_hot) | 0.0400 at ff_cold | 28.8 | 531 | dropped: follower 28.3 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0400 at ff_cold, above the row's 0.03; Z offset of ccii_in 28.8 mV, above the hold of 10.6 mV |
| 1 | 0.5 | 30 | 1.14 | 41.3 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0262 at ff_cold | 25.1 | 467 | dropped: follower 41.3 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0262 at ff_cold, above half the row (0.015); Z offset of ccii_in 25.1 mV, above the hold of 10.6 mV |
| 1 | 0.5 | 33 | 1.10 | 43.9 (ff_hot_low) | 0.74 | 0.0006 (fs_hot) | 0.0250 at ff_cold | 26.1 | 480 | dropped: follower 43.9 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0250 at ff_cold, above half the row (0.015); Z offset of ccii_in 26.1 mV, above the hold of 10.6 mV |
| 1 | 0.5 | 36 | 1.06 | 46.5 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0240 at ff_cold | 27.1 | 492 | dropped: follower 46.5 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0240 at ff_cold, above half the row (0.015); Z offset of ccii_in 27.1 mV, above the hold of 10.6 mV |
| 1 | 0.5 | 39 | 1.04 | 48.2 (ff_hot_low) | 0.70 | 0.0005 (fs_hot) | 0.0231 at ff_cold | 28.1 | 505 | dropped: alpha mismatch 0.0231 at ff_cold, above half the row (0.015); Z offset of ccii_in 28.1 mV, above the hold of 10.6 mV; alpha margin -0.0081 against the chosen -0.0066 |
| 1 | 0.5 | 42 | 1.00 | 51.0 (ff_hot_low) | 0.74 | 0.0005 (fs_hot) | 0.0223 at ff_cold | 29.0 | 518 | dropped: alpha mismatch 0.0223 at ff_cold, above half the row (0.015); Z offset of ccii_in 29.0 mV, above the hold of 10.6 mV; alpha margin -0.0073 against the chosen -0.0066 |
| 1 | 0.5 | 45 | 0.98 | 52.8 (ff_hot_low) | 0.73 | 0.0005 (fs_hot) | 0.0216 at ff_cold | 29.9 | 531 | chosen |
| 1 | 1 | 30 | 1.28 | 36.3 (ff_hot_low) | 0.77 | 0.0006 (fs_hot) | 0.0206 at ff_cold | 18.2 | 467 | dropped: follower 36.3 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0206 at ff_cold, above half the row (0.015); Z offset of ccii_in 18.2 mV, above the hold of 10.6 mV |
| 1 | 1 | 33 | 1.26 | 37.7 (ff_hot_low) | 0.72 | 0.0006 (fs_hot) | 0.0197 at ff_cold | 18.8 | 480 | dropped: follower 37.7 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0197 at ff_cold, above half the row (0.015); Z offset of ccii_in 18.8 mV, above the hold of 10.6 mV |
| 1 | 1 | 36 | 1.22 | 39.7 (ff_hot_low) | 0.72 | 0.0006 (fs_hot) | 0.0190 at ff_cold | 19.4 | 492 | dropped: follower 39.7 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0190 at ff_cold, above half the row (0.015); Z offset of ccii_in 19.4 mV, above the hold of 10.6 mV |
| 1 | 1 | 39 | 1.16 | 42.6 (ff_hot_low) | 0.79 | 0.0006 (fs_hot) | 0.0184 at ff_cold | 20.0 | 505 | dropped: follower 42.6 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0184 at ff_cold, above half the row (0.015); Z offset of ccii_in 20.0 mV, above the hold of 10.6 mV |
| 1 | 1 | 42 | 1.14 | 43.9 (ff_hot_low) | 0.76 | 0.0005 (fs_hot) | 0.0178 at ff_cold | 20.6 | 518 | dropped: follower 43.9 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0178 at ff_cold, above half the row (0.015); Z offset of ccii_in 20.6 mV, above the hold of 10.6 mV |
| 1 | 1 | 45 | 1.12 | 45.2 (ff_hot_low) | 0.74 | 0.0005 (fs_hot) | 0.0174 at ff_cold | 21.2 | 531 | dropped: follower 45.2 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0174 at ff_cold, above half the row (0.015); Z offset of ccii_in 21.2 mV, above the hold of 10.6 mV |
| 1 | 2 | 30 | 1.58 | 27.9 (ff_hot_low) | 0.74 | 0.0006 (fs_hot) | 0.0209 at ff_cold | 15.8 | 467 | dropped: follower 27.9 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0209 at ff_cold, above half the row (0.015); Z offset of ccii_in 15.8 mV, above the hold of 10.6 mV |
| 1 | 2 | 33 | 1.52 | 29.7 (ff_hot_low) | 0.77 | 0.0006 (fs_hot) | 0.0202 at ff_cold | 16.3 | 480 | dropped: follower 29.7 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0202 at ff_cold, above half the row (0.015); Z offset of ccii_in 16.3 mV, above the hold of 10.6 mV |
| 1 | 2 | 36 | 1.50 | 30.6 (ff_hot_low) | 0.72 | 0.0006 (fs_hot) | 0.0196 at ff_cold | 16.8 | 492 | dropped: follower 30.6 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0196 at ff_cold, above half the row (0.015); Z offset of ccii_in 16.8 mV, above the hold of 10.6 mV |
| 1 | 2 | 39 | 1.44 | 32.4 (ff_hot_low) | 0.77 | 0.0006 (fs_hot) | 0.0191 at ff_cold | 17.2 | 505 | dropped: follower 32.4 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0191 at ff_cold, above half the row (0.015); Z offset of ccii_in 17.2 mV, above the hold of 10.6 mV |
| 1 | 2 | 42 | 1.42 | 33.3 (ff_hot_low) | 0.73 | 0.0006 (fs_hot) | 0.0186 at ff_cold | 17.7 | 518 | dropped: follower 33.3 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0186 at ff_cold, above half the row (0.015); Z offset of ccii_in 17.7 mV, above the hold of 10.6 mV |
| 1 | 2 | 45 | 1.38 | 34.6 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0182 at ff_cold | 18.1 | 531 | dropped: follower 34.6 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0182 at ff_cold, above half the row (0.015); Z offset of ccii_in 18.1 mV, above the hold of 10.6 mV |
| 1 | 4 | 30 | 1.92 | 21.1 (ff_hot_low) | 0.72 | 0.0007 (fs_hot) | 0.0243 at ff_cold | 15.2 | 467 | dropped: follower 21.1 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0243 at ff_cold, above half the row (0.015); Z offset of ccii_in 15.2 mV, above the hold of 10.6 mV |
| 1 | 4 | 33 | 1.84 | 22.6 (ff_hot_low) | 0.74 | 0.0007 (fs_hot) | 0.0234 at ff_cold | 15.6 | 480 | dropped: follower 22.6 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0234 at ff_cold, above half the row (0.015); Z offset of ccii_in 15.6 mV, above the hold of 10.6 mV |
| 1 | 4 | 36 | 1.76 | 24.1 (ff_hot_low) | 0.77 | 0.0007 (fs_hot) | 0.0227 at ff_cold | 16.0 | 492 | dropped: follower 24.1 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0227 at ff_cold, above half the row (0.015); Z offset of ccii_in 16.0 mV, above the hold of 10.6 mV |
| 1 | 4 | 39 | 1.72 | 25.1 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0220 at ff_cold | 16.4 | 505 | dropped: follower 25.1 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0220 at ff_cold, above half the row (0.015); Z offset of ccii_in 16.4 mV, above the hold of 10.6 mV |
| 1 | 4 | 42 | 1.68 | 26.1 (ff_hot_low) | 0.73 | 0.0006 (fs_hot) | 0.0214 at ff_cold | 16.8 | 518 | dropped: follower 26.1 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0214 at ff_cold, above half the row (0.015); Z offset of ccii_in 16.8 mV, above the hold of 10.6 mV |
| 1 | 4 | 45 | 1.62 | 27.4 (ff_hot_low) | 0.76 | 0.0006 (fs_hot) | 0.0209 at ff_cold | 17.2 | 531 | dropped: follower 27.4 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0209 at ff_cold, above half the row (0.015); Z offset of ccii_in 17.2 mV, above the hold of 10.6 mV |
| 2 | 0.5 | 30 | 1.40 | 33.5 (ff_hot_low) | 0.72 | 0.0006 (fs_hot) | 0.0222 at ff_cold | 23.2 | 467 | dropped: follower 33.5 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0222 at ff_cold, above half the row (0.015); Z offset of ccii_in 23.2 mV, above the hold of 10.6 mV |
| 2 | 0.5 | 33 | 1.36 | 35.2 (ff_hot_low) | 0.71 | 0.0006 (fs_hot) | 0.0212 at ff_cold | 24.2 | 480 | dropped: follower 35.2 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0212 at ff_cold, above half the row (0.015); Z offset of ccii_in 24.2 mV, above the hold of 10.6 mV |
| 2 | 0.5 | 36 | 1.30 | 37.5 (ff_hot_low) | 0.77 | 0.0006 (fs_hot) | 0.0204 at ff_cold | 25.0 | 492 | dropped: follower 37.5 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0204 at ff_cold, above half the row (0.015); Z offset of ccii_in 25.0 mV, above the hold of 10.6 mV |
| 2 | 0.5 | 39 | 1.28 | 38.6 (ff_hot_low) | 0.74 | 0.0005 (fs_hot) | 0.0196 at ff_cold | 25.9 | 505 | dropped: follower 38.6 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0196 at ff_cold, above half the row (0.015); Z offset of ccii_in 25.9 mV, above the hold of 10.6 mV |
| 2 | 0.5 | 42 | 1.26 | 39.7 (ff_hot_low) | 0.72 | 0.0005 (fs_hot) | 0.0189 at ff_cold | 26.8 | 518 | dropped: follower 39.7 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0189 at ff_cold, above half the row (0.015); Z offset of ccii_in 26.8 mV, above the hold of 10.6 mV |
| 2 | 0.5 | 45 | 1.22 | 41.5 (ff_hot_low) | 0.75 | 0.0005 (fs_hot) | 0.0183 at ff_cold | 27.6 | 531 | dropped: follower 41.5 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0183 at ff_cold, above half the row (0.015); Z offset of ccii_in 27.6 mV, above the hold of 10.6 mV |
| 2 | 1 | 30 | 1.54 | 29.9 (ff_hot_low) | 0.71 | 0.0006 (fs_hot) | 0.0147 at ff_cold | 15.5 | 467 | dropped: follower 29.9 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 15.5 mV, above the hold of 10.6 mV |
| 2 | 1 | 33 | 1.48 | 31.8 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0141 at ff_cold | 16.0 | 480 | dropped: follower 31.8 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 16.0 mV, above the hold of 10.6 mV |
| 2 | 1 | 36 | 1.46 | 32.7 (ff_hot_low) | 0.71 | 0.0006 (fs_hot) | 0.0136 at ff_cold | 16.4 | 492 | dropped: follower 32.7 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 16.4 mV, above the hold of 10.6 mV |
| 2 | 1 | 39 | 1.42 | 34.1 (ff_hot_low) | 0.73 | 0.0006 (fs_hot) | 0.0132 at ff_cold | 16.8 | 505 | dropped: follower 34.1 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 16.8 mV, above the hold of 10.6 mV |
| 2 | 1 | 42 | 1.38 | 35.5 (ff_hot_low) | 0.75 | 0.0005 (fs_hot) | 0.0128 at ff_cold | 17.3 | 518 | dropped: follower 35.5 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 17.3 mV, above the hold of 10.6 mV |
| 2 | 1 | 45 | 1.36 | 36.3 (ff_hot_low) | 0.74 | 0.0005 (fs_hot) | 0.0124 at ff_cold | 17.7 | 531 | dropped: follower 36.3 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 17.7 mV, above the hold of 10.6 mV |
| 2 | 2 | 30 | 1.80 | 24.1 (ff_hot_low) | 0.73 | 0.0007 (fs_hot) | 0.0128 at ff_cold | 12.6 | 467 | dropped: follower 24.1 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 12.6 mV, above the hold of 10.6 mV |
| 2 | 2 | 33 | 1.74 | 25.5 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0124 at ff_cold | 12.9 | 480 | dropped: follower 25.5 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 12.9 mV, above the hold of 10.6 mV |
| 2 | 2 | 36 | 1.70 | 26.4 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0121 at ff_cold | 13.1 | 492 | dropped: follower 26.4 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 13.1 mV, above the hold of 10.6 mV |
| 2 | 2 | 39 | 1.66 | 27.4 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0118 at ff_cold | 13.3 | 505 | dropped: follower 27.4 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 13.3 mV, above the hold of 10.6 mV |
| 2 | 2 | 42 | 1.64 | 28.1 (ff_hot_low) | 0.73 | 0.0006 (fs_hot) | 0.0116 at ff_cold | 13.6 | 518 | dropped: follower 28.1 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 13.6 mV, above the hold of 10.6 mV |
| 2 | 2 | 45 | 1.58 | 29.3 (ff_hot_low) | 0.78 | 0.0006 (fs_hot) | 0.0113 at ff_cold | 13.8 | 531 | dropped: follower 29.3 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 13.8 mV, above the hold of 10.6 mV |
| 2 | 4 | 30 | 2.12 | 18.8 (ff_hot_low) | 0.75 | 0.0007 (fs_hot) | 0.0141 at ff_cold | 11.8 | 467 | dropped: follower 18.8 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 11.8 mV, above the hold of 10.6 mV |
| 2 | 4 | 33 | 2.06 | 19.7 (ff_hot_low) | 0.73 | 0.0007 (fs_hot) | 0.0137 at ff_cold | 12.0 | 480 | dropped: follower 19.7 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 12.0 mV, above the hold of 10.6 mV |
| 2 | 4 | 36 | 2.00 | 20.7 (ff_hot_low) | 0.73 | 0.0007 (fs_hot) | 0.0133 at ff_cold | 12.2 | 492 | dropped: follower 20.7 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 12.2 mV, above the hold of 10.6 mV |
| 2 | 4 | 39 | 1.94 | 21.7 (ff_hot_low) | 0.74 | 0.0006 (fs_hot) | 0.0130 at ff_cold | 12.3 | 505 | dropped: follower 21.7 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 12.3 mV, above the hold of 10.6 mV |
| 2 | 4 | 42 | 1.88 | 22.6 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0127 at ff_cold | 12.5 | 518 | dropped: follower 22.6 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 12.5 mV, above the hold of 10.6 mV |
| 2 | 4 | 45 | 1.84 | 23.4 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0124 at ff_cold | 12.7 | 531 | dropped: follower 23.4 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 12.7 mV, above the hold of 10.6 mV |
| 4 | 0.5 | 30 | 1.96 | 22.2 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0209 at ff_cold | 22.6 | 467 | dropped: follower 22.2 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0209 at ff_cold, above half the row (0.015); Z offset of ccii_in 22.6 mV, above the hold of 10.6 mV |
| 4 | 0.5 | 33 | 1.90 | 23.1 (ff_hot_low) | 0.78 | 0.0006 (fs_hot) | 0.0199 at ff_cold | 23.5 | 480 | dropped: follower 23.1 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0199 at ff_cold, above half the row (0.015); Z offset of ccii_in 23.5 mV, above the hold of 10.6 mV |
| 4 | 0.5 | 36 | 1.88 | 23.6 (ff_hot_low) | 0.76 | 0.0006 (fs_hot) | 0.0191 at ff_cold | 24.4 | 492 | dropped: follower 23.6 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0191 at ff_cold, above half the row (0.015); Z offset of ccii_in 24.4 mV, above the hold of 10.6 mV |
| 4 | 0.5 | 39 | 1.84 | 24.2 (ff_hot_low) | 0.77 | 0.0005 (fs_hot) | 0.0184 at ff_cold | 25.2 | 505 | dropped: follower 24.2 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0184 at ff_cold, above half the row (0.015); Z offset of ccii_in 25.2 mV, above the hold of 10.6 mV |
| 4 | 0.5 | 42 | 1.84 | 24.4 (ff_hot_low) | 0.73 | 0.0005 (fs_hot) | 0.0178 at ff_cold | 26.0 | 518 | dropped: follower 24.4 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0178 at ff_cold, above half the row (0.015); Z offset of ccii_in 26.0 mV, above the hold of 10.6 mV |
| 4 | 0.5 | 45 | 1.82 | 24.8 (ff_hot_low) | 0.74 | 0.0005 (fs_hot) | 0.0172 at ff_cold | 26.8 | 531 | dropped: follower 24.8 MHz at ff_hot_low, below the 48 MHz aim; alpha mismatch 0.0172 at ff_cold, above half the row (0.015); Z offset of ccii_in 26.8 mV, above the hold of 10.6 mV |
| 4 | 1 | 30 | 2.08 | 20.5 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0124 at ff_cold | 14.6 | 467 | dropped: follower 20.5 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 14.6 mV, above the hold of 10.6 mV |
| 4 | 1 | 33 | 2.04 | 21.1 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0119 at ff_cold | 15.0 | 480 | dropped: follower 21.1 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 15.0 mV, above the hold of 10.6 mV |
| 4 | 1 | 36 | 2.02 | 21.5 (ff_hot_low) | 0.73 | 0.0006 (fs_hot) | 0.0115 at ff_cold | 15.4 | 492 | dropped: follower 21.5 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 15.4 mV, above the hold of 10.6 mV |
| 4 | 1 | 39 | 1.98 | 22.1 (ff_hot_low) | 0.74 | 0.0006 (fs_hot) | 0.0111 at ff_cold | 15.8 | 505 | dropped: follower 22.1 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 15.8 mV, above the hold of 10.6 mV |
| 4 | 1 | 42 | 1.92 | 22.8 (ff_hot_low) | 0.78 | 0.0005 (fs_hot) | 0.0108 at ff_cold | 16.1 | 518 | dropped: follower 22.8 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 16.1 mV, above the hold of 10.6 mV |
| 4 | 1 | 45 | 1.92 | 22.9 (ff_hot_low) | 0.75 | 0.0005 (fs_hot) | 0.0105 at ff_cold | 16.5 | 531 | dropped: follower 22.9 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 16.5 mV, above the hold of 10.6 mV |
| 4 | 2 | 30 | 2.28 | 17.6 (ff_hot_low) | 0.77 | 0.0007 (fs_hot) | 0.0090 at ff_cold | 11.5 | 467 | dropped: follower 17.6 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 11.5 mV, above the hold of 10.6 mV |
| 4 | 2 | 33 | 2.26 | 18.0 (ff_hot_low) | 0.74 | 0.0006 (fs_hot) | 0.0088 at ff_cold | 11.7 | 480 | dropped: follower 18.0 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 11.7 mV, above the hold of 10.6 mV |
| 4 | 2 | 36 | 2.22 | 18.4 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0086 at ff_cold | 11.8 | 492 | dropped: follower 18.4 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 11.8 mV, above the hold of 10.6 mV |
| 4 | 2 | 39 | 2.18 | 18.9 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0084 at ff_cold | 12.0 | 505 | dropped: follower 18.9 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 12.0 mV, above the hold of 10.6 mV |
| 4 | 2 | 42 | 2.12 | 19.5 (ff_hot_low) | 0.78 | 0.0006 (fs_hot) | 0.0083 at ff_cold | 12.1 | 518 | dropped: follower 19.5 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 12.1 mV, above the hold of 10.6 mV |
| 4 | 2 | 45 | 2.12 | 19.6 (ff_hot_low) | 0.75 | 0.0006 (fs_hot) | 0.0081 at ff_cold | 12.3 | 531 | dropped: follower 19.6 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 12.3 mV, above the hold of 10.6 mV |
| 4 | 4 | 30 | 2.54 | 14.4 (ff_hot_low) | 0.78 | 0.0007 (fs_hot) | 0.0090 at ff_cold | 10.6 | 467 | dropped: follower 14.4 MHz at ff_hot_low, below the 48 MHz aim |
| 4 | 4 | 33 | 2.48 | 15.0 (ff_hot_low) | 0.78 | 0.0007 (fs_hot) | 0.0088 at ff_cold | 10.7 | 480 | dropped: follower 15.0 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 10.7 mV, above the hold of 10.6 mV |
| 4 | 4 | 36 | 2.42 | 15.5 (ff_hot_low) | 0.78 | 0.0007 (fs_hot) | 0.0086 at ff_cold | 10.7 | 492 | dropped: follower 15.5 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 10.7 mV, above the hold of 10.6 mV |
| 4 | 4 | 39 | 2.38 | 15.9 (ff_hot_low) | 0.78 | 0.0006 (fs_hot) | 0.0085 at ff_cold | 10.8 | 505 | dropped: follower 15.9 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 10.8 mV, above the hold of 10.6 mV |
| 4 | 4 | 42 | 2.34 | 16.3 (ff_hot_low) | 0.77 | 0.0006 (fs_hot) | 0.0084 at ff_cold | 10.9 | 518 | dropped: follower 16.3 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 10.9 mV, above the hold of 10.6 mV |
| 4 | 4 | 45 | 2.30 | 16.7 (ff_hot_low) | 0.77 | 0.0006 (fs_hot) | 0.0083 at ff_cold | 10.9 | 531 | dropped: follower 16.7 MHz at ff_hot_low, below the 48 MHz aim; Z offset of ccii_in 10.9 mV, above the hold of 10.6 mV |

## ccii_out at every code

The X of ccii_out holds the ladder's o1, whose resistance depends on the code and is open at 000. Its Cc of 4.44 pF with a nulling resistor of 2.78 kOhm must hold the peaking within 2 dB and the model's phase margin at 54 degrees at every load, and the X impedance at 1 MHz must stay below 2% of 2.2 R_u at each corner (finding A3). The loop bench measures the margin on the schematic.

### X load (kOhm)

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| tt | open | 6.10 | 6.40 | 4.41 | 8.00 | 4.41 | 6.40 | 6.10 |
| ss_hot | open | 10.86 | 11.40 | 7.86 | 14.25 | 7.86 | 11.40 | 10.86 |
| ff_cold | open | 3.64 | 3.82 | 2.64 | 4.78 | 2.64 | 3.82 | 3.64 |
| sf_cold | open | 5.12 | 5.38 | 3.71 | 6.73 | 3.71 | 5.38 | 5.12 |
| fs_hot | open | 7.94 | 8.34 | 5.75 | 10.42 | 5.75 | 8.34 | 7.94 |
| ss_cold | open | 5.60 | 5.88 | 4.05 | 7.35 | 4.05 | 5.88 | 5.60 |
| ff_hot_low | open | 10.10 | 10.61 | 7.32 | 13.26 | 7.32 | 10.61 | 10.10 |
| ss_hot_passives_low | open | 10.86 | 11.40 | 7.86 | 14.25 | 7.86 | 11.40 | 10.86 |
| sf_cold_high | open | 3.64 | 3.82 | 2.64 | 4.78 | 2.64 | 3.82 | 3.64 |

### Peaking (dB)

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ss_hot | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ff_cold | 0.19 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| sf_cold | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| fs_hot | 0.73 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ss_cold | 0.26 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ff_hot_low | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ss_hot_passives_low | 0.78 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| sf_cold_high | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

### Phase margin of the model (degrees)

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| tt | 65.7 | 77.3 | 77.0 | 79.3 | 75.6 | 79.3 | 77.0 | 77.3 |
| ss_hot | 67.2 | 75.6 | 75.4 | 77.4 | 74.1 | 77.4 | 75.4 | 75.6 |
| ff_cold | 59.7 | 77.4 | 77.1 | 79.9 | 75.3 | 79.9 | 77.1 | 77.4 |
| sf_cold | 73.9 | 81.7 | 81.5 | 83.0 | 80.5 | 83.0 | 81.5 | 81.7 |
| fs_hot | 55.0 | 71.4 | 70.8 | 74.3 | 68.8 | 74.3 | 70.8 | 71.4 |
| ss_cold | 58.9 | 73.8 | 73.3 | 76.3 | 71.5 | 76.3 | 73.3 | 73.8 |
| ff_hot_low | 67.8 | 76.2 | 76.0 | 78.1 | 74.8 | 78.1 | 76.0 | 76.2 |
| ss_hot_passives_low | 54.6 | 68.2 | 67.9 | 71.2 | 66.1 | 71.2 | 67.9 | 68.2 |
| sf_cold_high | 73.9 | 83.1 | 82.9 | 84.4 | 81.9 | 84.4 | 82.9 | 83.1 |

### X impedance at 1 MHz (Ohm)

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | Limit (Ohm) | Holds |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 710 | 696 | 697 | 689 | 700 | 689 | 697 | 696 | 88.0 | no, at every code |
| ss_hot | 1034 | 1014 | 1016 | 1005 | 1020 | 1005 | 1016 | 1014 | 157 | no, at every code |
| ff_cold | 459 | 451 | 452 | 447 | 454 | 447 | 452 | 451 | 52.6 | no, at every code |
| sf_cold | 528 | 519 | 519 | 514 | 522 | 514 | 519 | 519 | 74.0 | no, at every code |
| fs_hot | 899 | 883 | 884 | 875 | 888 | 875 | 884 | 883 | 115 | no, at every code |
| ss_cold | 465 | 460 | 461 | 458 | 462 | 458 | 461 | 460 | 80.8 | no, at every code |
| ff_hot_low | 1018 | 997 | 998 | 987 | 1003 | 987 | 998 | 997 | 146 | no, at every code |
| ss_hot_passives_low | 906 | 895 | 896 | 890 | 898 | 890 | 896 | 895 | 157 | no, at every code |
| sf_cold_high | 528 | 514 | 515 | 506 | 518 | 506 | 515 | 514 | 52.6 | no, at every code |

The X impedance at 1 MHz exceeds its limit at tt, ss_hot, ff_cold, sf_cold, fs_hot, ss_cold, ff_hot_low, ss_hot_passives_low and sf_cold_high. The peaking stays within its limit at every corner and code.

### Against the x_impedance bench

The x_impedance bench drives a differential AC current into the X of ccii_out, with the ladders at the code behind 0 V sources whose current it takes out, and Y at vcm. A figure of the model for an earlier sizing of ccii_out is the one that the sizer gave for that sizing.

| ccii_out | Corner | Code | Bench (Ohm) | Model (Ohm) | Model over bench | Run |
|---|---|---|---|---|---|---|
| first sizing | tt | 011 | 689 | 563 | 0.82 | signoff sim of x_impedance on 2026-12-23, schematic of commit fd83740 |
| first sizing | tt | 111 | 689 | 566 | 0.82 | signoff sim of x_impedance on 2026-12-23, schematic of commit fd83740 |
| first sizing | ss_hot | 011 | 1002 | 848 | 0.85 | signoff sim of x_impedance on 2026-12-23, schematic of commit fd83740 |
| first sizing | ss_hot | 111 | 1001 | 853 | 0.85 | signoff sim of x_impedance on 2026-12-23, schematic of commit fd83740 |
| attempt 4 | tt | 011 | 849 | 689 | 0.81 | signoff sim of x_impedance on 2026-12-23, schematic of the chosen sizing with Z offset attempt 4 |
| attempt 4 | tt | 111 | 848 | 696 | 0.82 | signoff sim of x_impedance on 2026-12-23, schematic of the chosen sizing with Z offset attempt 4 |
| attempt 4 | ss_hot | 011 | 1192 | 1005 | 0.84 | signoff sim of x_impedance on 2026-12-23, schematic of the chosen sizing with Z offset attempt 4 |
| attempt 4 | ss_hot | 111 | 1192 | 1014 | 0.85 | signoff sim of x_impedance on 2026-12-23, schematic of the chosen sizing with Z offset attempt 4 |

## Alpha budget

We plan for half of the bound of each alpha row, 0.015, and leave the rest to layout parasitics. The systematic lines are taken at code 111 with Y driven, at every corner. X and Z of ccii_in see the same load at every corner, so the Z copy of ccii_in has no line of its own.

| Corner | rx (Ohm) | ccii_out X resistance | rx through ccii_in X | Total | Within 0.015 |
|---|---|---|---|---|---|
| tt | 10000 | 0.000186 | 0.0000904 | 0.000276 | yes |
| ss_hot | 14340 | 0.000254 | 0.000116 | 0.000370 | yes |
| ff_cold | 7380 | 0.000183 | 0.0000804 | 0.000264 | yes |
| sf_cold | 10008 | 0.000131 | 0.0000549 | 0.000186 | yes |
| fs_hot | 10627 | 0.000357 | 0.000161 | 0.000518 | yes |
| ss_cold | 8664 | 0.000111 | 0.0000601 | 0.000171 | yes |
| ff_hot_low | 13843 | 0.000283 | 0.000127 | 0.000410 | yes |
| ss_hot_passives_low | 12541 | 0.000257 | 0.000133 | 0.000390 | yes |
| sf_cold_high | 9034 | 0.000184 | 0.0000608 | 0.000245 | yes |

The systematic total stays within 0.015 at every corner.

The mismatch lines are three sigma at code 111 at every corner, and add in RSS. The output devices copy with their gm/ID at the corner, which rises at cold.

| Corner | Ladder units | X-to-Z copy in ccii_in | X-to-Z copy in ccii_out | RSS | Fitted, 3 sigma | With the systematic error | Within 0.015 |
|---|---|---|---|---|---|---|---|
| tt | 0.000255 | 0.0251 | 0.00814 | 0.0264 | 0.0186 | 0.0189 | no |
| ss_hot | 0.000286 | 0.0211 | 0.00655 | 0.0221 | 0.0160 | 0.0164 | no |
| ff_cold | 0.000223 | 0.0291 | 0.00971 | 0.0307 | 0.0213 | 0.0216 | no |
| sf_cold | 0.000341 | 0.0288 | 0.00947 | 0.0303 | 0.0211 | 0.0213 | no |
| fs_hot | 0.000198 | 0.0215 | 0.00672 | 0.0225 | 0.0162 | 0.0167 | no |
| ss_cold | 0.000366 | 0.0284 | 0.00960 | 0.0300 | 0.0208 | 0.0210 | no |
| ff_hot_low | 0.000275 | 0.0218 | 0.00662 | 0.0228 | 0.0165 | 0.0169 | no |
| ss_hot_passives_low | 0.000286 | 0.0211 | 0.00670 | 0.0221 | 0.0160 | 0.0164 | no |
| sf_cold_high | 0.000220 | 0.0288 | 0.00947 | 0.0303 | 0.0211 | 0.0213 | no |

The benches at code 111 and every corner hold both lines. The alpha bench gives the systematic error, and alpha_mc over 40 samples gives three sigma and the row's figure, the mean plus or minus three sigma.

| Corner | Systematic, model | Systematic, bench | 3 sigma, model | 3 sigma, bench | Model over bench | Row figure, bench | Run |
|---|---|---|---|---|---|---|---|
| tt | 0.000276 | 0.000218 | 0.0186 | 0.0141 | 1.32 | 0.0143 | signoff sim of alpha and of alpha_mc with 40 samples on 2026-12-24, schematic of the chosen sizing |
| ss_hot | 0.000370 | 0.000348 | 0.0160 | 0.0179 | 0.90 | 0.0181 | signoff sim of alpha and of alpha_mc with 40 samples on 2026-12-24, schematic of the chosen sizing |
| ff_cold | 0.000264 | 0.000564 | 0.0213 | 0.0207 | 1.03 | 0.0211 | signoff sim of alpha and of alpha_mc with 40 samples on 2026-12-24, schematic of the chosen sizing |
| sf_cold | 0.000186 | 0.000373 | 0.0211 | 0.0193 | 1.09 | 0.0196 | signoff sim of alpha and of alpha_mc with 40 samples on 2026-12-24, schematic of the chosen sizing |
| fs_hot | 0.000518 | 0.0000307 | 0.0162 | 0.0130 | 1.25 | 0.0130 | signoff sim of alpha and of alpha_mc with 40 samples on 2026-12-24, schematic of the chosen sizing |
| ss_cold | 0.000171 | 0.000372 | 0.0208 | 0.0201 | 1.04 | 0.0203 | signoff sim of alpha and of alpha_mc with 40 samples on 2026-12-24, schematic of the chosen sizing |
| ff_hot_low | 0.000410 | 0.000166 | 0.0165 | 0.0160 | 1.03 | 0.0160 | signoff sim of alpha and of alpha_mc with 40 samples on 2026-12-24, schematic of the chosen sizing |
| ss_hot_passives_low | 0.000390 | 0.000451 | 0.0160 | 0.0151 | 1.06 | 0.0155 | signoff sim of alpha and of alpha_mc with 40 samples on 2026-12-24, schematic of the chosen sizing |
| sf_cold_high | 0.000245 | 0.000500 | 0.0211 | 0.0187 | 1.13 | 0.0191 | signoff sim of alpha and of alpha_mc with 40 samples on 2026-12-24, schematic of the chosen sizing |

The lines follow the area law, but their constants come from the kit's Vt mismatch alone. We fit them to two alpha_mc runs on the schematic at two output sizings of ccii_in, and hold the fitted line against any further run. Three sigma squared is taken as a fixed part for the ladder and ccii_out plus the copy line of ccii_in squared times a factor.

| Sink L (um) | Source L (um) | Current (uA) | Copy line of ccii_in | RSS of the lines | Bench, 3 sigma | Fitted, 3 sigma | Use | Run |
|---|---|---|---|---|---|---|---|---|
| 4 | 2 | 30 | 0.00749 | 0.0111 | 0.00801 | 0.00801 | fit | signoff sim of alpha_mc on 2026-12-24, 40 samples at tt, netlist of size --output 4,2,30e-6 with the replica in rx at 10 kOhm |
| 1 | 1 | 39 | 0.0206 | 0.0221 | 0.0157 | 0.0157 | fit | signoff sim of alpha_mc on 2026-12-24, 40 samples at tt, netlist of size --output 1,1,39e-6 with the replica in rx at 10 kOhm |
| 1 | 1 | 42 | 0.0199 | 0.0215 | 0.0148 | 0.0152 | held | signoff sim of alpha_mc on 2026-12-24, 40 samples at tt, netlist of size --output 1,1,42e-6 with the replica in rx at 10 kOhm |

The fit gives a fixed part of 0.00605 and a factor of 0.701 on the copy line of ccii_in, so the copy term of this sizing is 0.0176 against the line's 0.0251. With the systematic error of 0.000276 at tt, which the alpha_mismatch row also carries, the fitted row figure is 0.0189, above 0.015.

## Z offset budget

The differential Z offset is referred to Y, three sigma at tt, at codes 001 to 111. Its five terms add in RSS against the 15 mV of the z_offset row.

| Code | X offset of ccii_out (mV) | Quiescent copy of ccii_out (mV) | Z copy of ccii_in (mV) | X offset of ccii_in (mV) | Common-mode loop (mV) | RSS (mV) | Within 15 mV |
|---|---|---|---|---|---|---|---|
| 001 | 33.6 | 25.6 | 28.3 | 9.8 | 2.5 | 51.9 | no |
| 010 | 16.0 | 12.8 | 28.3 | 9.8 | 1.3 | 36.3 | no |
| 011 | 15.5 | 8.5 | 28.3 | 9.8 | 0.8 | 34.8 | no |
| 100 | 6.4 | 6.4 | 28.3 | 9.8 | 0.6 | 31.3 | no |
| 101 | 9.3 | 5.1 | 28.3 | 9.8 | 0.5 | 31.8 | no |
| 110 | 5.3 | 4.3 | 28.3 | 9.8 | 0.4 | 30.7 | no |
| 111 | 4.8 | 3.7 | 28.3 | 9.8 | 0.4 | 30.5 | no |

Code 001 is the worst, with 51.9 mV (finding A1). The RSS exceeds 15 mV at code 001, 010, 011, 100, 101, 110 and 111.

### Against the bench

The z_offset bench ran on the schematic at these output sizings of ccii_in. We set the budget at each sizing against three times the sigma that the bench printed at codes 001 and 111.

| Sink L (um) | Source L (um) | Current (uA) | Code | Budget (mV) | Bench, 3 sigma (mV) | Run |
|---|---|---|---|---|---|---|
| 4 | 2 | 30 | 001 | 43.9 | 59.7 | signoff sim of z_offset on 2026-12-24, 40 samples at tt, netlist of size --output 4,2,30e-6 with the replica in rx at 10 kOhm |
| 4 | 2 | 30 | 111 | 13.0 | 17.5 | signoff sim of z_offset on 2026-12-24, 40 samples at tt, netlist of size --output 4,2,30e-6 with the replica in rx at 10 kOhm |
| 1 | 1 | 39 | 001 | 46.8 | 62.4 | signoff sim of z_offset on 2026-12-24, 40 samples at tt, netlist of size --output 1,1,39e-6 with the replica in rx at 10 kOhm |
| 1 | 1 | 39 | 111 | 20.9 | 23.1 | signoff sim of z_offset on 2026-12-24, 40 samples at tt, netlist of size --output 1,1,39e-6 with the replica in rx at 10 kOhm |
| 1 | 1 | 42 | 001 | 47.1 | 62.7 | signoff sim of z_offset on 2026-12-24, 40 samples at tt, netlist of size --output 1,1,42e-6 with the replica in rx at 10 kOhm |
| 1 | 1 | 42 | 111 | 21.5 | 23.5 | signoff sim of z_offset on 2026-12-24, 40 samples at tt, netlist of size --output 1,1,42e-6 with the replica in rx at 10 kOhm |

At sinks of 4 um, sources of 2 um and 30 uA the two codes put the terms of ccii_out and the common-mode loop at 1.36 times the budget and those of ccii_in at 1.34 times. The code-independent floor of ccii_in is then 15.4 mV against the budget's 11.5 mV.

At sinks of 1 um, sources of 1 um and 39 uA the two codes put the terms of ccii_out and the common-mode loop at 1.38 times the budget and those of ccii_in at 1.08 times. The code-independent floor of ccii_in is then 21.6 mV against the budget's 20.0 mV.

At sinks of 1 um, sources of 1 um and 42 uA the two codes put the terms of ccii_out and the common-mode loop at 1.39 times the budget and those of ccii_in at 1.07 times. The code-independent floor of ccii_in is then 22.0 mV against the budget's 20.6 mV.

### Terms against the bench at code 001

The z_offset_terms bench splits vos_y of each sample into its terms by the drain currents of the devices at X and Z (signoff sim of z_offset_terms on 2026-12-24, 120 samples at tt, netlist of the chosen sizing with the replica in rx at 10 kOhm). Each figure is three sigma about the mean. The split of the X current of ccii_out takes code/8 of the current of ccii_in as the ladder's share. The area is the gate area of the devices that set the term. The area to meet the row alone is the area that would bring that term by itself to 15.0 mV, at the same currents and gm/ID.

| Term | Bench (mV) | Budget (mV) | Budget over bench | Area (um2) | Area to meet the row alone (um2) |
|---|---|---|---|---|---|
| X offset of ccii_out | 39.3 | 33.6 | 0.86 | 1541 | 10575 |
| Quiescent copy of ccii_out | 24.4 | 25.6 | 1.05 | 1970 | 5213 |
| Common-mode loop | 3.2 | 2.5 | 0.78 | 1244 | 58.0 |
| Z copy of ccii_in | 23.0 | 28.3 | 1.23 | 78.6 | 185 |
| X offset of ccii_in | 11.1 | 9.8 | 0.89 | 453 | 248 |
| All terms | 56.4 | 51.9 | 0.92 | 5286 | - |

Scaled together, the least gate area that brings the five terms to 15.0 mV in RSS is 44939 um2. The MIM capacitors take 9334 um2 more, against the 40000 um2 of the area row. The two terms of ccii_in do not depend on the code, so they set a floor of 25.5 mV at every code (T3), 170% of the row's 15.0 mV.

### Terms against the bench at code 111

The z_offset_terms bench splits vos_y of each sample into its terms by the drain currents of the devices at X and Z (signoff sim of z_offset_terms on 2026-12-24, 120 samples at tt, netlist of the chosen sizing with the replica in rx at 10 kOhm). Each figure is three sigma about the mean. The split of the X current of ccii_out takes code/8 of the current of ccii_in as the ladder's share. The area is the gate area of the devices that set the term. The area to meet the row alone is the area that would bring that term by itself to 15.0 mV, at the same currents and gm/ID.

| Term | Bench (mV) | Budget (mV) | Budget over bench | Area (um2) | Area to meet the row alone (um2) |
|---|---|---|---|---|---|
| X offset of ccii_out | 5.6 | 4.8 | 0.86 | 1541 | 213 |
| Quiescent copy of ccii_out | 3.5 | 3.7 | 1.05 | 1970 | 106 |
| Common-mode loop | 0.5 | 0.4 | 0.78 | 1244 | 1.20 |
| Z copy of ccii_in | 23.0 | 28.3 | 1.23 | 78.6 | 185 |
| X offset of ccii_in | 11.1 | 9.8 | 0.89 | 453 | 248 |
| All terms | 26.3 | 30.5 | 1.16 | 5286 | - |

Scaled together, the least gate area that brings the five terms to 15.0 mV in RSS is 3061 um2. The MIM capacitors take 9334 um2 more, against the 40000 um2 of the area row. The two terms of ccii_in do not depend on the code, so they set a floor of 25.5 mV at every code (T3), 170% of the row's 15.0 mV.

## Current budget

The current from vdd at tt, with ibias, is summed by part against the 600 uA of the iq row.

| Part | Current (uA) |
|---|---|
| ccii_in first stages | 120 |
| ccii_out first stages | 80.0 |
| ccii_in output stages and replica | 191 |
| ccii_out output stages and replica | 93.5 |
| CMFB | 6.00 |
| bias branches and ibias | 40.0 |
| total | 531 |

The total of 531 uA leaves 69.2 uA of the 600 uA.

## Bench runs and attempts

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

This note was generated by `captune_sizer size` in the run of commit 1cb1ae8 of 2026-12-24.
