# SG13G2 latch-up distance and spacing beside wide lines

`tiles/checks/ihp_rules.py` measures two groups of SG13G2 rules on a GDS with klayout.db. The first is the latch-up rule LU.b, the greatest distance from an N+ area in the p-well to a substrate tie. The second is the larger metal space that the kit asks for beside wide lines. Every value is read from the kit's `sg13g2_tech_default.json` through `tiles/tech/sg13g2.py` (`RULES["ndiff_tie_distance"]` and `WIDE_SPACE`), so nothing here is typed twice.

| kit rule | limit | where it applies | layers |
|---|---|---|---|
| LU.b | at most 20 um | from every point of N+ Activ in the p-well to the nearest substrate tie | Activ 1/0, pSD 14/0, nSD:block 7/21, NWell 31/0, PWell:block 46/21, DigiSub 60/0 |
| M1.e | at least 0.22 um | beside a line wider than 0.3 um, parallel run over 1 um | Metal1 8/0 |
| M1.f | at least 0.6 um | beside a line wider than 10 um, parallel run over 10 um | Metal1 8/0 |
| Mn.e (M2.e to M5.e) | at least 0.24 um | beside a line wider than 0.39 um, parallel run over 1 um | Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0 |
| Mn.f (M2.f to M5.f) | at least 0.6 um | beside a line wider than 10 um, parallel run over 10 um | Metal2 to Metal5 |
| TM2.bR | at least 5 um | beside a line wider than 5 um, parallel run over 50 um, not under IND 27/0 | TopMetal2 134/0 |

The margin of LU.b is the limit minus the worst distance, and the margin of a space rule is the least space minus the required space, so a negative margin is a violation. A cell with nothing to judge (no N+ area in the p-well, or no line wider than the rule's width) is reported as such and counts neither as a pass nor as a fail. The check exits non-zero on any violation and on any file it cannot read.

```
python -m tiles.checks.ihp_rules FILE.gds ...     # one line for each file and rule, then a total
python -m tiles.checks.ihp_rules --build build    # every SG13G2 specimen in build/gds
```

## Latch-up distance

We derive the layers as the kit's default deck does (`ihp-sg13g2.drc`, used by its LU.b in `feol/7_2_latchup.drc`):

- The p-well is the layout extent less PWell:block, NWell and a 1 nm rim along every DigiSub edge.
- The N+ area (`nact_fet`) is Activ not covered by pSD or nSD:block, inside the p-well.
- A substrate tie (`ptap`) is Activ under pSD, inside the p-well.

An N+ area with no tie in the cell fails. Otherwise we look for the point of the N+ area that lies farthest from every tie, which need not be a corner or an edge of the area. For example, it is the middle of an area with ties at its four corners, or a point halfway between two tie rows. The N+ area is cut into triangles, and each triangle is split into four for as long as some point inside it could still be farther than the worst corner found so far. The bound comes from the distance to each tie edge, which is convex and therefore peaks at a corner of the triangle. The mean of the distances to two tie edges bounds a ridge between two parallel edges exactly. The search stops when no point can be more than 0.001 nm farther than the worst one found, and it reports that point and its distance. The rule fails when this distance exceeds 20 um, so a point exactly 20 um away passes. A search that examines more than 200 000 triangles in one cell stops with an error.

Note that the deck's own LU.b is coarser. It grows the ties by 20 um in 0.5 um octagonal steps and flags only an N+ shape that the grown ties do not touch at all, so an area whose far end lies beyond 20 um passes there.

## Spacing beside wide lines

The wide part of a layer is what remains after an undersize and an oversize by half the rule's width, as in the deck, so a line exactly as wide as the limit does not count. We then measure the Euclidean space from every edge of the layer to the wide part where the two edges run side by side for more than the rule's run (klayout `separation_check` with `min_projection` 1 nm over the run, as in the deck). The least space found is the measurement, on any of the rule's layers. Spaces are measured out to 2 um beyond the required space. A wide line with no neighbour inside that reach over a long enough run has nothing to judge.

The deck checks with shielding, and we do not. With shielding, a wide line's own edge hides it from a wide neighbour, so the deck does not flag two wide lines that are too close together (case `m2e_both_wide` below). Without shielding, a line is also measured through a nearer shape that lies between the two, which the deck would not do.

## Tests

`tests/test_ihp_rules.py` draws every case of `tests/cases/ihp_rules.toml` into a GDS and checks the status, measured value, margin and, where given, the worst point. Each case is also drawn with its shapes in reverse order and must give the same result. The cases hold a pass just inside and a fail just past every limit:

| rule | inside | past | nothing to judge |
|---|---|---|---|
| LU.b | 19.995 um, a corner at exactly 20 um (12 um and 16 um from the tie's corner), a point 20 um from two ties | 20.005 um, the corner 5 nm farther, the middle of an area 21.213 um from ties at its corners | N+ only inside the n-well |
| M1.e | 0.220 um | 0.215 um | run of exactly 1 um, width of exactly 0.3 um |
| M1.f | 0.600 um | 0.595 um | |
| Mn.e | 0.240 um on Metal2 | 0.235 um on Metal2, on Metal4, and between two wide lines | run of exactly 1 um, width of exactly 0.39 um |
| Mn.f | 0.600 um | 0.595 um, with width and run 10.01 um | width or run 9.99 um, where only Mn.e applies |
| TM2.bR | 5.000 um | 4.995 um | the same pair under IND |

Two cases each hold two N+ areas or two line pairs at different distances, written in both orders. The far-corner case is compared with its hand calculation, and the LU.b distance of every case is checked against the ties grown by that distance plus and minus 2 nm (klayout `minkowski_sum` with a 720-sided polygon). A missing GDS, a garbled GDS, a missing build and a search that does not settle must fail.

We also drew the cases into GDS files as the test does and ran them through the kit's default deck with the `run_drc.py` command given below. It flags the past cases of M1.e, M1.f, M2.e, M4.e, M2.f and TM2.bR and no inside case. It does not flag `m2e_both_wide`, and of the LU.b cases it flags only the N+ area with no tie.

signoff's DRC runs the same deck, and it behaves alike. We drew `lu_past`, `lu_worst_inside_area` and `m2e_both_wide` into GDS files as the test does and ran `signoff run --only drc -v` (signoff 1.6c) on them in a scratch project. It passed `m2e_both_wide` and raised no LU.b on either latch-up case, only the width and implant rules that these bare test shapes break. Both gaps are listed in `signoff/pending` as `tool:` rows, and this check stands in for them.

## Specimens

Run at commit ce2f780 with PDK_ROOT=/opt/pdk, on a clean build:

```
make
.venv/bin/python -m tiles.checks.ihp_rules --build build
```

It ended with `ihp rules: 81 cells, 72 passed, 0 failed, 414 with nothing to judge, 0 could not run`, so no SG13G2 specimen violates any of these rules. The table gives each margin in um, with the metal level of the least space for Mn.e and Mn.f. "no wide line" means no line wider than the rule's width, and "no run in reach" means wide lines with no neighbour within 2 um beyond the required space over a long enough run. The cell names drop their `_sg13g2` suffix.

Many Mn.e margins and the Mn.f margins of the MIM arrays are exactly zero, because the generators place wide metal at the wide-line space and no farther. The least LU.b margin is 14.495 um, on the 5 um single-finger switch `nmos_w5000_lmin_f1_d0_row_both`.

| cell | LU.b | M1.e | M1.f | Mn.e | Mn.f | TM2.bR |
|---|---|---|---|---|---|---|
| `nmos_min` | +19.275 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `nmos_dummy` | +18.510 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `pmos_ring` | no N+ area | no wide line | no wide line | no wide line | no wide line | no wide line |
| `nmos_ring` | +19.130 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `nmos_stack` | +18.670 | no wide line | no wide line | no run in reach | no wide line | no wide line |
| `nmos_w3735_l300_f1_d0_row` | +15.935 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `nmos_w4085_l150_f2_d1_row` | +15.435 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `nmos_w3005_l150_f4_d0_row` | +16.665 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `nmos_w480_l150_f1_d0_row_stack` | +19.185 | no wide line | no wide line | no run in reach | no wide line | no wide line |
| `pmos_w3330_l160_f8_d2_ring_stack` | no N+ area | no run in reach | no wide line | no run in reach | no wide line | no wide line |
| `nmos_wmin_lmin_f2_d0_row` | +19.275 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pmos_wmin_lmin_f4_d1_ring` | no N+ area | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `nmos_wmin_lmin_f8_d0_ring` | +19.275 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pmos_wmin_lmin_f1_d0_row` | no N+ area | no wide line | no wide line | no wide line | no wide line | no wide line |
| `nmos_w505_lmin_f3_d0_row` | +19.165 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pmos_w1115_l180_f6_d1_row` | no N+ area | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `nmos_w2345_l250_f2_d2_ring` | +18.293 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `nmos_w1000_l3000_f2_d1_row` | +18.510 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `pmos_wmin_l2000_f3_d0_ring` | no N+ area | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pmos_w1500_l500_f4_d2_ring` | no N+ area | +1.995 | no wide line | no wide line | no wide line | no wide line |
| `nmos_w700_lmin_f3_d1_ring` | +19.048 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `pmos_w600_l200_f2_d2_row` | no N+ area | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `nmos_wmin_lmin_f1_d0_row_stack` | +19.275 | no wide line | no wide line | no run in reach | no wide line | no wide line |
| `pmos_wmin_lmin_f4_d1_ring_stack` | no N+ area | no run in reach | no wide line | no run in reach | no wide line | no wide line |
| `nmos_w6000_lmin_f8_d0_ring_stack` | +17.600 | no wide line | no wide line | no run in reach | no wide line | no wide line |
| `pmos_w6000_l1000_f2_d2_row_stack` | no N+ area | no run in reach | no wide line | no run in reach | no wide line | no wide line |
| `nmos_w1000_lmin_f4_d1_row_bottom` | +18.510 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `pmos_wmin_lmin_f3_d1_ring_stack_bottom` | no N+ area | no run in reach | no wide line | no run in reach | no wide line | no wide line |
| `pmos_w5000_l500_f16_d2_ring_i500` | no N+ area | no run in reach | no wide line | +0.040 (M2) | no wide line | no wide line |
| `nmos_w2000_l1000_f20_d1_row_i1000` | +17.355 | no run in reach | no wide line | +0.000 (M2) | no wide line | no wide line |
| `nmos_w1000_lmin_f3_d1_row_i200` | +18.510 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `pmos_w2000_l500_f4_d1_row_bottom_i250` | no N+ area | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `nmos_w5000_lmin_f1_d0_row_both` | +14.495 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pmos_w5000_lmin_f2_d1_ring_both` | no N+ area | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `nmos_abba_w1000_l500_d1_ring` | +18.283 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `nmos_abba_swapped_w1000_l500_d1_ring` | +18.283 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `pmos_aabb_w2000_l500_d0_row` | no N+ area | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pmos_abba_one_gate_w885_l1685_d2_row` | no N+ area | no run in reach | no wide line | +0.000 (M2) | no wide line | no wide line |
| `nmos_mirror1_w1000_l1000_d1_ring` | +18.548 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `nmos_mirror2_w1000_l1000_d1_ring` | +18.548 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `nmos_mirror19_w1000_l1000_d1_ring` | +17.838 | no run in reach | no wide line | +0.000 (M2) | no wide line | no wide line |
| `nmos_mirror20_w1000_l1000_d1_ring` | +17.788 | no run in reach | no wide line | +0.000 (M2) | no wide line | no wide line |
| `pair_nmos_min` | +17.930 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pair_pmos_ota` | no N+ area | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pair_nmos_odd` | +17.400 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pair_nmos_wmin_l1740_f4_r2_i500` | +17.905 | no wide line | no wide line | +0.000 (M3) | no wide line | no wide line |
| `pair_nmos_wmin_lmin_f2_r2_i100` | +17.930 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pair_nmos_wmin_lmin_f2_r4_i100` | +17.930 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pair_nmos_wmin_lmin_f4_r2_i100` | +17.905 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pair_nmos_wmin_lmin_f4_r4_i100` | +16.790 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `pair_nmos_wmin_lmin_f2_r4_i500` | +17.930 | no wide line | no wide line | +0.000 (M3) | no wide line | no wide line |
| `pair_nmos_wmin_lmin_f4_r2_i500` | +17.905 | no wide line | no wide line | +0.000 (M3) | no wide line | no wide line |
| `pair_nmos_wmin_lmin_f4_r4_i500` | +16.790 | no wide line | no wide line | +0.000 (M3) | no wide line | no wide line |
| `pair_nmos_wmin_lmin_f4_r4_i1000` | +16.790 | no wide line | no wide line | +0.000 (M3) | no wide line | no wide line |
| `pair_nmos_w695_lmin_f6_r2_i469` | +17.705 | no wide line | no wide line | +0.000 (M3) | no wide line | no wide line |
| `mirror_nmos_1` | +18.548 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `mirror_nmos_4` | +18.548 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `mirror_nmos_20` | +18.548 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `mirror_pmos_min` | no N+ area | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `mirror_pmos_20_wide` | no N+ area | no run in reach | no wide line | +0.000 (M2) | no wide line | no wide line |
| `mirror_nmos_7_odd` | +18.548 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `cascode_stacked_min` | +18.970 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `cascode_stacked_odd` | +18.015 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `cascode_stacked_pmos` | no N+ area | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `cascode_contacted_lmin_f1` | +18.010 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `cascode_contacted_lmin_f4` | +18.283 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `cascode_contacted_pmos_lmin_f4` | no N+ area | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `cascode_contacted_odd` | no N+ area | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `cascode_contacted_large` | +16.478 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `cascode_two_row_nmos` | +17.455 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `cascode_two_row_pmos` | no N+ area | no wide line | no wide line | no wide line | no wide line | no wide line |
| `cascode_two_row_unlike_pitch` | +18.860 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `cascode_contacted_ota_nmos` | +17.978 | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `cascode_two_row_ota_nmos` | +17.455 | no wide line | no wide line | no wide line | no wide line | no wide line |
| `cascode_contacted_ota_pmos` | no N+ area | no run in reach | no wide line | no wide line | no wide line | no wide line |
| `cascode_two_row_ota_pmos` | no N+ area | no wide line | no wide line | no wide line | no wide line | no wide line |
| `mim_single_4x4` | no N+ area | no wide line | no wide line | +0.000 (M5) | no wide line | no wide line |
| `mim_integrator` | no N+ area | no wide line | no wide line | +0.000 (M5) | +0.000 (M5) | no wide line |
| `mim_min` | no N+ area | no wide line | no wide line | +0.360 (M5) | no wide line | no wide line |
| `mim_max` | no N+ area | no wide line | no wide line | +0.000 (M5) | +0.000 (M5) | no wide line |
| `mim_odd_3x5` | no N+ area | no wide line | no wide line | +0.000 (M5) | +0.000 (M5) | no wide line |

The same 81 GDS files went through the kit's default deck with KLayout 0.30.8, one run for each file:

```
python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/gds/CELL.gds \
    --table=latchup --table=metal1 --table=metaln --table=topmetal2 \
    --run_dir=build/kitdeck/CELL --no_density --disable_extra_rules --mp=1
```

Every run reported no violation.
