# gm/ID tables of nfet_01v8 and pfet_01v8

## How the tables are made

We sweep one nfet_01v8 and one pfet_01v8 in ngspice with the models of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. Each device is one finger of W = 5 um. There is one table per device at each of the 5 process corners tt, ss, ff, sf and fs and at each of the temperatures -40, 27 and 125 C. One ngspice process makes the tables of both devices at one corner and temperature, with every length and drain voltage in one deck and Vgs swept inside Vsb in one DC analysis.

- L is 0.15, 0.25, 0.5, 1, 2, 4 and 8 um.
- Vgs runs from 0 V to 1.98 V in 10 mV steps.
- Vds is 0.30 V and 0.90 V.
- Vsb is 0, 0.3 and 0.6 V.

At every point we record six quantities, all from the BSIM4 operating point parameters id, gm, gds, vth, vdsat and cgg of the device.

| Quantity | Unit | Operating point |
|---|---|---|
| ID/W | A/m, which is uA/um | id / W |
| gm/ID | 1/V | gm / id |
| gds/ID | 1/V | gds / id |
| Vth | V | vth |
| Vdsat | V | vdsat |
| Cgg/W | F/m | cgg / W |

For the pfet every voltage and current is a magnitude, so its Vgs is Vsg and its Vth is |Vth|.

A lookup first finds the point where the given quantity holds on each grid curve around the bias, interpolating in Vgs. It then blends these points over log L, Vds and Vsb, with ID/W and gds/ID in log and the other quantities linear. When gm/ID sets the gate, each point lies on the strong-inversion side of the gm/ID peak. A bias or a given value past the table's edge is an error and is never extrapolated.

Two limits of the lookup follow from the grid. The kit's models are binned in L, so Vth between two lengths of the table is not the blend of theirs, and the sizer is to take its lengths from the table. With only two drain voltages, gds/ID between them is rough, so the sizer is to read gds at a drain voltage of the table. The tests `tests/gmid_tables.rs` hold both cases as listed misses.

## nfet_01v8 at 1 uA/um

Each row gives the gate voltage at which the drain current is 1 uA/um, with Vth, gm/ID and Vdsat there, at Vds = 0.90 V, half the nominal supply, and Vsb = 0.

| Corner | Temperature (C) | L (um) | Vgs (mV) | Vth (mV) | gm/ID (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.5 | 691 | 690 | 21.9 | 56 |
| tt | -40 | 1 | 694 | 650 | 19.3 | 73 |
| tt | 27 | 0.5 | 646 | 628 | 19.0 | 72 |
| tt | 27 | 1 | 655 | 589 | 16.8 | 91 |
| tt | 125 | 0.5 | 590 | 538 | 15.6 | 95 |
| tt | 125 | 1 | 605 | 501 | 14.1 | 115 |
| ss | -40 | 0.5 | 709 | 706 | 21.8 | 57 |
| ss | -40 | 1 | 710 | 666 | 19.2 | 73 |
| ss | 27 | 0.5 | 665 | 645 | 18.9 | 73 |
| ss | 27 | 1 | 672 | 605 | 16.7 | 91 |
| ss | 125 | 0.5 | 609 | 555 | 15.5 | 96 |
| ss | 125 | 1 | 623 | 516 | 14.0 | 116 |
| ff | -40 | 0.5 | 673 | 673 | 22.0 | 56 |
| ff | -40 | 1 | 677 | 634 | 19.4 | 72 |
| ff | 27 | 0.5 | 628 | 612 | 19.1 | 71 |
| ff | 27 | 1 | 638 | 574 | 16.9 | 90 |
| ff | 125 | 0.5 | 572 | 521 | 15.6 | 94 |
| ff | 125 | 1 | 588 | 486 | 14.1 | 115 |
| sf | -40 | 0.5 | 660 | 658 | 21.9 | 56 |
| sf | -40 | 1 | 665 | 621 | 19.3 | 73 |
| sf | 27 | 0.5 | 615 | 597 | 19.0 | 72 |
| sf | 27 | 1 | 626 | 560 | 16.8 | 91 |
| sf | 125 | 0.5 | 559 | 507 | 15.6 | 95 |
| sf | 125 | 1 | 576 | 472 | 14.1 | 115 |
| fs | -40 | 0.5 | 722 | 721 | 21.9 | 56 |
| fs | -40 | 1 | 722 | 679 | 19.3 | 72 |
| fs | 27 | 0.5 | 678 | 660 | 19.0 | 72 |
| fs | 27 | 1 | 684 | 619 | 16.8 | 91 |
| fs | 125 | 0.5 | 622 | 570 | 15.6 | 95 |
| fs | 125 | 1 | 635 | 530 | 14.0 | 116 |

## pfet_01v8 at 1 uA/um

Each row gives the gate voltage at which the drain current is 1 uA/um, with Vth, gm/ID and Vdsat there, at Vds = 0.90 V, half the nominal supply, and Vsb = 0.

| Corner | Temperature (C) | L (um) | Vgs (mV) | Vth (mV) | gm/ID (1/V) | Vdsat (mV) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.5 | 1176 | 1095 | 15.4 | 110 |
| tt | -40 | 1 | 1250 | 1127 | 12.5 | 142 |
| tt | 27 | 0.5 | 1064 | 982 | 13.1 | 126 |
| tt | 27 | 1 | 1158 | 1022 | 10.6 | 165 |
| tt | 125 | 0.5 | 897 | 818 | 10.9 | 146 |
| tt | 125 | 1 | 1021 | 869 | 8.9 | 195 |
| ss | -40 | 0.5 | 1193 | 1110 | 15.3 | 111 |
| ss | -40 | 1 | 1264 | 1139 | 12.4 | 143 |
| ss | 27 | 0.5 | 1082 | 998 | 13.0 | 127 |
| ss | 27 | 1 | 1172 | 1034 | 10.5 | 166 |
| ss | 125 | 0.5 | 916 | 834 | 10.8 | 148 |
| ss | 125 | 1 | 1035 | 881 | 8.8 | 196 |
| ff | -40 | 0.5 | 1159 | 1079 | 15.6 | 109 |
| ff | -40 | 1 | 1236 | 1115 | 12.6 | 141 |
| ff | 27 | 0.5 | 1046 | 966 | 13.2 | 124 |
| ff | 27 | 1 | 1144 | 1010 | 10.7 | 164 |
| ff | 125 | 0.5 | 877 | 801 | 11.0 | 144 |
| ff | 125 | 1 | 1006 | 857 | 8.9 | 193 |
| sf | -40 | 0.5 | 1227 | 1145 | 15.4 | 110 |
| sf | -40 | 1 | 1294 | 1171 | 12.4 | 142 |
| sf | 27 | 0.5 | 1115 | 1033 | 13.0 | 126 |
| sf | 27 | 1 | 1202 | 1066 | 10.6 | 165 |
| sf | 125 | 0.5 | 948 | 869 | 10.9 | 146 |
| sf | 125 | 1 | 1065 | 913 | 8.8 | 195 |
| fs | -40 | 0.5 | 1125 | 1044 | 15.4 | 110 |
| fs | -40 | 1 | 1206 | 1083 | 12.5 | 141 |
| fs | 27 | 0.5 | 1013 | 931 | 13.1 | 126 |
| fs | 27 | 1 | 1114 | 978 | 10.6 | 165 |
| fs | 125 | 0.5 | 846 | 767 | 10.9 | 146 |
| fs | 125 | 1 | 976 | 825 | 8.9 | 194 |

## Curves

Each image plots gm/ID against ID/W at tt and 27 C with Vds = 0.90 V and Vsb = 0, one curve per length of the table. The points are the table's own, one at each gate voltage of the grid.

![gm/ID of nfet_01v8 at tt](gmid_nfet_01v8_tt.svg)

![gm/ID of pfet_01v8 at tt](gmid_pfet_01v8_tt.svg)

This note was generated by `captune_sizer table-report` from the tables in `build/gmid` in the run of commit d36cd08 of 2026-12-23.
