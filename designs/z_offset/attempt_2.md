# Z offset, attempt 2

## Change

On top of attempt 1, we put the fold sinks of `ccii_out` at L = 4 um and its mirror loads at gm/ID 6 and L = 4 um, the longest length of the tables of that time.

## Measured

| Figure | Value | Run |
|---|---|---|
| z_offset, worst of codes 001 to 111 | 62.7 mV | `signoff sim` of z_offset on 2026-12-22, 40 samples at tt, schematic |
| loop at fs_hot, code 000 | 41.5 degrees | `signoff sim` of loop on 2026-12-22, schematic |
| Sizer's budget at code 001 | 61.7 mV | sizer of that day |

## Outcome

The row fell by 40 mV, but the loop row missed its 45 degrees. The sizer's model of that day had no pole at the mirror node, so it did not see that the long loads took the margin.
