# Leg saturation after the change to stacked units

## 1. Failure

With the stacked ladder unit and the rail bias unchanged, the ladder bench
(codes 1, 32 and 63, samples 0) gave a least leg margin of 0.087 V at tt,
0.075 V at ss_cold and 0.097 V at ff_hot against the 0.1 V row. The heavy
rail at code 63 was the worst case each time.

## 2. Cause

Only the top segment of a unit pinches off, and its source sits several UT
above the leg's own source (about UT ln 8 in weak inversion), so the legs
need a higher rail than single devices did. VCN was still set for single
devices, at 0.87 V.

## 3. Attempts

| Attempt | Rail diode xpq (lvt) | VCN at ss_cold | Leg margin, ss_cold | Cascode margin, ss_cold |
|---------|----------------------|----------------|---------------------|-------------------------|
| before  | 1/4                  | 0.869 V        | 0.075 V             | 0.408 V                 |
| 1       | 1/6                  | 0.929 V        | 0.126 V             | 0.356 V                 |
| 2, kept | 1/8                  | 0.981 V        | 0.170 V             | 0.311 V                 |

With xpq at 1/8 the ladder bench gave leg margins of 0.206 V at tt, 0.170 V at
ss_cold and 0.242 V at ff_hot. The rails lie between 0.36 and 0.69 V over the
three corners, and the rail split stayed at 0.143, 0.121 and 0.165 V.
