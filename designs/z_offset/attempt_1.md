# Z offset, attempt 1

The first sizing gave -108 to 102 mV at code 001 (mean and 3 sigma of 40 samples at tt, `signoff run` of 2026-12-22 on the schematic).

## Change

We lowered the density of the input pair of `ccii_out` from 0.1 to 0.03 uA/um, three times its area, and left the rest of the block as it was.

## Measured

| Figure | Value | Run |
|---|---|---|
| z_offset, worst of codes 001 to 111 | 103.1 mV | `signoff sim` of z_offset on 2026-12-22, 40 samples at tt, schematic |
| loop at fs_hot, code 000 | 51.0 degrees | `signoff sim` of loop on 2026-12-22, schematic |
| Sizer's budget at code 001 | 139.4 mV | sizer of that day |

## Outcome

The pair is not the main term. The fold sinks and the mirror loads of `ccii_out` carry more of its X offset than the pair does, so the row moved by 5 mV.
