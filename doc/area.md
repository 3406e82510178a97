# Specimen area beside the kit generators

| Specimen | W per finger × fingers / L (um) | Dummies | Tie | Specimen cell, um2 (W × H um) | Bare device, um2 (W × H um) | SG13_dev PCell, um2 (W × H um) | Bare / PCell |
|---|---|---|---|---|---|---|---|
| nmos_min_sg13g2 | 0.15 × 1 / 0.13 | 0 | row | 2.011 (1.350 × 1.490) | 0.853 (0.870 × 0.980) | 0.444 (0.870 × 0.510) | 1.92 |
| nmos_dummy_sg13g2 | 1 × 4 / 0.13 | 1 | row | 8.448 (3.840 × 2.200) | 5.914 (3.360 × 1.760) | 3.182 (2.340 × 1.360) | 1.86 |
| pmos_ring_sg13g2 | 1 × 4 / 0.13 | 0 | ring | 11.136 (3.840 × 2.900) | 5.002 (2.960 × 1.690) | 4.795 (2.960 × 1.620) | 1.04 |
| nmos_ring_sg13g2 | 1 × 2 / 0.13 | 0 | ring | 5.952 (2.400 × 2.480) | 2.059 (1.320 × 1.560) | 1.795 (1.320 × 1.360) | 1.15 |
| nmos_stack_sg13g2 | 1 × 1 / 0.13 | 0 | row | 3.581 (1.635 × 2.190) | 1.264 (0.810 × 1.560) | 1.102 (0.810 × 1.360) | 1.15 |

All three areas are bounding boxes. The specimen cell is the top cell of the built GDS as klayout.db reads it, with its tie row or ring and, for nmos_stack, its via stacks. The bare device is the transistor as `mos()` draws it before the specimen adds anything, so it holds the dummies and their tie row below the device, the gate contact row with its poly strap and metal1, the metal2 straps that join the fingers, and the implant and n-well. The SG13_dev PCell is the kit's `nmos` or `pmos` with w set to the width per finger times the fingers, l to the gate length and ng to the finger count.

## What the PCell leaves out

The PCell draws the channel, the source and drain contacts with their metal1, and the implant and well for the PMOS. It has no body tie and no gate contact, and every placement above came back with no contact on poly. It has no dummies either, so nmos_dummy_sg13g2 is compared with a plain four-finger PCell, and its ratio includes our two dummies and their tie row.

Where there are no dummies, our bare device is exactly as wide as the PCell and the difference is in height, mostly our gate contact row above the channel. That row costs most on the smallest device, where the bare device is 1.92 times the PCell. On pmos_ring the PCell's n-well already reaches to within 70 nm of the top of our gate row, so the ratio is 1.04. The SG13G2 specimen cells are a further 1.4 to 2.9 times their bare device, mostly for the tie.

The nmos_stack cells carry their drain via stack beside the device, where it keeps its space to every other column whatever the finger count. Against the earlier placement over the drain column, which broke spacing rules or shorted to the next column on other sizes (design review, R13), this costs 0.49 um2 on SG13G2 and 0.71 um2 on sky130.

For nmos_min_sg13g2 the PCell did draw its source and drain contacts. With w = 0.15 um it placed one contact on each side, on 0.30 um square Activ pads either side of the 0.15 um channel, and each contact is enclosed by its pad.

## How the PCell was placed

The script `tiles/area_study.py` runs the klayout binary on the macro `tiles/checks/pcell_place.py` with KLAYOUT_PATH set to `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout` and the layout's technology set to sg13g2. It gives the parameters as strings such as `4u`, `0.13u` and `4`, stops if the declaration lacks w, l or ng, and reads the values back from the placed cell. The PCell also declares `ws` (SingleWidth), which stays at its default of 150n whatever w and ng are. The drawing follows w and ng, so we leave `ws` alone. Before the specimens, each run places an nmos with w = 4u, l = 0.5u and ng = 4 and stops unless it comes out at the size the script holds for it. The run below passed that check.

The script exits non-zero with a message when klayout is missing, the SG13_dev library does not load, a GDS is missing, or a PCell has an empty bounding box.

## sky130

The sky130A KLayout PCell library does not load in our KLayout, because its macros import gdsfactory, which that KLayout's Python does not have. The sky130 reference is therefore Magic's own device generator, the `sky130::sky130_fd_pr__nfet_01v8` and `sky130::sky130_fd_pr__pfet_01v8` cells that the kit's Magic startup file loads. We place each device twice, once without and once with the generator's guard ring.

| Specimen | W per finger × fingers / L (um) | Dummies | Tie | Specimen cell, um2 (W × H um) | Bare device, um2 (W × H um) | Magic device, um2 (W × H um) | Magic device with ring, um2 (W × H um) | Bare / Magic |
|---|---|---|---|---|---|---|---|---|
| nmos_min_sky130 | 0.42 × 1 / 0.15 | 0 | row | 2.242 (1.470 × 1.525) | 0.939 (0.930 × 1.010) | 0.990 (0.980 × 1.010) | 4.200 (2.000 × 2.100) | 0.95 |
| nmos_dummy_sky130 | 1 × 4 / 0.15 | 1 | row | 8.797 (3.620 × 2.430) | 5.914 (3.080 × 1.920) | 4.723 (2.460 × 1.920) | 10.405 (3.480 × 2.990) | 1.25 |
| pmos_ring_sky130 | 1 × 4 / 0.15 | 0 | ring | 9.183 (3.370 × 2.725) | 3.926 (2.330 × 1.685) | 5.166 (2.570 × 2.010) | 11.452 (3.590 × 3.190) | 0.76 |
| nmos_ring_sky130 | 1 × 2 / 0.15 | 0 | ring | 6.276 (2.400 × 2.615) | 2.162 (1.360 × 1.590) | 2.880 (1.500 × 1.920) | 7.535 (2.520 × 2.990) | 0.75 |
| nmos_stack_sky130 | 1 × 1 / 0.15 | 0 | row | 4.361 (1.900 × 2.295) | 1.479 (0.930 × 1.590) | 1.558 (0.980 × 1.590) | 5.360 (2.000 × 2.680) | 0.95 |

The specimen cell and bare device columns are measured as in the SG13G2 table. Both Magic columns are the bounding box of the GDS that Magic writes for the generated cell, so like our bare device they hold the implants and, for the PMOS, the n-well. Magic's own box, as `box values` gives it after `select top cell`, is not the same. It leaves out the implants, which Magic derives only when it writes GDS, and it takes in the p-substrate marker that the generator paints around an NMOS guard ring and that never reaches the GDS. The study prints that box for every device as well. For nmos_min_sky130 it is 0.730 × 0.990 um without the ring and 2.110 × 2.210 um with it.

### What Magic's generator draws

Magic's device holds the channel, the source and drain contacts with local interconnect and metal1 over them, a gate contact with local interconnect and metal1 on every finger, and the implants and the PMOS n-well. The ring is a tap ring with contacts on all four sides and a closed band of local interconnect over it, and for the PMOS the n-well covers it.

- The MOS generator has no dummy option, although the kit's diode, capacitor and resistor generators carry a `dummy` parameter. So nmos_dummy_sky130 is compared with a plain four-finger device, and its ratio of 1.25 includes our two dummies and their tie row.
- It does not join the fingers. There are no metal2 straps and no poly strap, and each finger keeps its own gate contact and its own source and drain columns.
- With more than one finger and a gate shorter than 0.26 um, it puts the gate contacts alternately above and below the channel whatever `topc` and `botc` say. It does this while drawing, so the parameters read back from the cell still show `botc 0`. The sizes show it. The 1 um nfet is 1.590 um high in Magic's GDS with one finger and 1.920 um with two.
- In the same case it spaces the fingers as for a 0.185 um gate, which gives a gate pitch of 0.48 um against our 0.43 um.
- Around each source and drain contact it keeps 60 nm of diffusion and 60 nm to the gate. We keep licon.5a (40 nm) at the diffusion ends and licon.11 (55 nm) to the gate, so our one-finger devices are 50 nm narrower and just as high.

Our one-finger bare devices come out at 0.95 of Magic's. The two- and four-finger devices without dummies are 0.75 and 0.76 of Magic's, even though ours carry metal2 straps, because Magic contacts their gates on both sides and stretches their pitch. Where we draw a ring, our whole specimen cell is smaller than Magic's device with its ring, 0.80 of it for pmos_ring_sky130 and 0.83 for nmos_ring_sky130.

### How the Magic devices were placed

The script `tiles/area_study.py` runs

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tiles/checks/magic_gencell.tcl
```

with MAGIC_GENCELL_REQUEST naming a request file, one device a line as name, device, w, l and nf, and MAGIC_GENCELL_RESULT naming the result file. The Tcl script calls `magic::gencell` with an instance name, which draws a new cell without the parameter dialog. It sets these parameters.

- `w` to the width per finger and `l` to the gate length in um, and `nf` to the finger count. Without the `-spice` option the generator takes w per finger.
- `guard` to 0 for the device without ring and to 1 for the device with it. The generator's default is 1, so a placement that leaves `guard` out gets a ring.
- `topc` to 1 and `botc` to 0, one gate contact row above the channel as in our device. The default contacts the gate on both sides.

Everything else stays at the generator's default. That is `m` 1, `diffcov` and `polycov` 100, `viasrc`, `viadrn` and `viagate` 100, which puts metal1 over every contact, `doverlap` 1, which lets neighbouring fingers share source and drain, ring contacts on all four sides, `full_metal` 1 and no vias on the ring.

The generator's check replaces an out-of-range value with a legal one and only prints a warning. The Tcl script therefore reads back the parameters stored on each generated cell and stops when w, l, nf, guard, topc or botc differs from the request. A 0.30 um wide nfet, for example, is kept at 0.42 um and stops the run. The study also stops when Magic writes anything to stderr. That stream stays empty in a clean run, and the generator uses it when it changes a value or fails to draw. Before the specimens, each run places an nfet_01v8 with w = 1, l = 0.5 and nf = 2 without ring and stops unless it comes out 1.870 × 1.570 um in Magic and 2.120 × 1.590 um in its GDS. The run below passed that check.

The script exits non-zero with a message when magic is missing, PDK_ROOT or the kit's Magic startup file is missing, Magic refuses or changes a device, or the result file is missing, has a line it cannot read, lacks its end line or lacks a device.

## Run

Both tables come from one run of

```
python -m tiles.build --out build && python -m tiles.area_study --build build
```

in a clean worktree of commit eaa1ac1, on 2026-12-25 at 11:04 UTC, with KLayout 0.30.8, Magic 8.3.629 and the sky130A Magic technology 1.0.493.
