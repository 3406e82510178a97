# Specimen area beside the SG13_dev PCells

| Specimen | W per finger × fingers / L (um) | Dummies | Tie | Specimen cell, um2 (W × H um) | Bare device, um2 (W × H um) | SG13_dev PCell, um2 (W × H um) | Bare / PCell |
|---|---|---|---|---|---|---|---|
| nmos_min_sg13g2 | 0.15 × 1 / 0.13 | 0 | row | 2.011 (1.350 × 1.490) | 0.853 (0.870 × 0.980) | 0.444 (0.870 × 0.510) | 1.92 |
| nmos_dummy_sg13g2 | 1 × 4 / 0.13 | 1 | row | 8.448 (3.840 × 2.200) | 5.914 (3.360 × 1.760) | 3.182 (2.340 × 1.360) | 1.86 |
| pmos_ring_sg13g2 | 1 × 4 / 0.13 | 0 | ring | 11.136 (3.840 × 2.900) | 5.002 (2.960 × 1.690) | 4.795 (2.960 × 1.620) | 1.04 |
| nmos_ring_sg13g2 | 1 × 2 / 0.13 | 0 | ring | 5.952 (2.400 × 2.480) | 2.059 (1.320 × 1.560) | 1.795 (1.320 × 1.360) | 1.15 |
| nmos_stack_sg13g2 | 1 × 1 / 0.13 | 0 | row | 3.088 (1.410 × 2.190) | 1.264 (0.810 × 1.560) | 1.102 (0.810 × 1.360) | 1.15 |

All three areas are bounding boxes. The specimen cell is the top cell of the built GDS as klayout.db reads it, with its tie row or ring and, for nmos_stack, its via stacks. The bare device is the transistor as `mos()` draws it before the specimen adds anything, so it holds the dummies and their tie row below the device, the gate contact row with its poly strap and metal1, the metal2 straps that join the fingers, and the implant and n-well. The SG13_dev PCell is the kit's `nmos` or `pmos` with w set to the width per finger times the fingers, l to the gate length and ng to the finger count.

## What the PCell leaves out

The PCell draws the channel, the source and drain contacts with their metal1, and the implant and well for the PMOS. It has no body tie and no gate contact, and every placement above came back with no contact on poly. It has no dummies either, so nmos_dummy_sg13g2 is compared with a plain four-finger PCell, and its ratio includes our two dummies and their tie row.

Where there are no dummies, our bare device is exactly as wide as the PCell and the difference is in height, mostly our gate contact row above the channel. That row costs most on the smallest device, where the bare device is 1.92 times the PCell. On pmos_ring the PCell's n-well already reaches to within 70 nm of the top of our gate row, so the ratio is 1.04. The SG13G2 specimen cells are a further 1.4 to 2.9 times their bare device, mostly for the tie.

For nmos_min_sg13g2 the PCell did draw its source and drain contacts. With w = 0.15 um it placed one contact on each side, on 0.30 um square Activ pads either side of the 0.15 um channel, and each contact is enclosed by its pad.

## How the PCell was placed

The script `tiles/area_study.py` runs the klayout binary on the macro `tiles/checks/pcell_place.py` with KLAYOUT_PATH set to `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout` and the layout's technology set to sg13g2. It gives the parameters as strings such as `4u`, `0.13u` and `4`, stops if the declaration lacks w, l or ng, and reads the values back from the placed cell. The PCell also declares `ws` (SingleWidth), which stays at its default of 150n whatever w and ng are. The drawing follows w and ng, so we leave `ws` alone. Before the specimens, each run places an nmos with w = 4u, l = 0.5u and ng = 4 and stops unless it comes out at the size the script holds for it. The run below passed that check.

The script exits non-zero with a message when klayout is missing, the SG13_dev library does not load, a GDS is missing, or a PCell has an empty bounding box.

## sky130

The sky130A KLayout PCell library does not load in our KLayout, because its macros import gdsfactory, which that KLayout's Python does not have. The sky130 specimens therefore have no kit reference.

| Specimen | W per finger × fingers / L (um) | Dummies | Tie | Specimen cell, um2 (W × H um) | Bare device, um2 (W × H um) |
|---|---|---|---|---|---|
| nmos_min_sky130 | 0.42 × 1 / 0.15 | 0 | row | 2.242 (1.470 × 1.525) | 0.939 (0.930 × 1.010) |
| nmos_dummy_sky130 | 1 × 4 / 0.15 | 1 | row | 8.797 (3.620 × 2.430) | 5.914 (3.080 × 1.920) |
| pmos_ring_sky130 | 1 × 4 / 0.15 | 0 | ring | 9.183 (3.370 × 2.725) | 3.926 (2.330 × 1.685) |
| nmos_ring_sky130 | 1 × 2 / 0.15 | 0 | ring | 6.276 (2.400 × 2.615) | 2.162 (1.360 × 1.590) |
| nmos_stack_sky130 | 1 × 1 / 0.15 | 0 | row | 3.649 (1.590 × 2.295) | 1.479 (0.930 × 1.590) |

## Run

The figures come from one run of

```
.venv/bin/python -m tiles.build && .venv/bin/python -m tiles.area_study
```

on 2026-12-25 at 09:50 UTC with KLayout 0.30.8, on commit a218e28 with a clean working tree.
