# Z offset, attempt 3

## Change

On top of attempt 2, we halved the folded branches of `ccii_out` to 5 uA, which lowers the fold and load currents that the pair's gm divides.

## Measured

| Figure | Value | Run |
|---|---|---|
| z_offset, worst of codes 001 to 111 | 61.8 mV | `signoff sim` of z_offset on 2026-12-22, 40 samples at tt, schematic |
| loop at fs_hot, code 000 | 39.8 degrees, Cc 4.06 pF | `signoff sim` of loop on 2026-12-22, schematic |
| Sizer's budget at code 001 | 58.6 mV | sizer of that day |

## Outcome

The row moved by 1 mV and the loop lost two more degrees. The design file went back to the first sizing. What was left was the quiescent copy of `ccii_out` and its X offset, and both needed longer devices than the tables held.
