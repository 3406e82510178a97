# nemrix-tiles

Analog layout primitives for sky130A and ihp-sg13g2, drawn with gdstk and checked with klayout.db, at the smallest area the rules allow. The same generators serve both kits through one technology module for each kit (`tiles/tech/`). The two-stage OTA with hybrid cascode compensation is built from these primitives on both kits, and the switched-capacitor integrator will be.

## Use

```
make          # creates .venv and builds every layout and schematic into build/
make test     # pytest and our layout checks, without the sign-off tools
make check    # make test, the SG13G2 checks with the kit's decks, then signoff run on every configuration
make draw SEED=2512 COUNT=40 FAMILY=group   # a random draw, a score and not a gate (Random draw below)
```

`make check` is the test command. After `make test` and `make kit-checks` it runs every configuration in `signoff/` (each `*.toml` that is not a `.limits.toml`), two at a time (`make check JOBS=4` on a larger machine), and fails when any step fails. CI (`.ci/run`) calls `make check` and prints `signoff/pending`.

`PDK_ROOT` defaults to `/opt/pdk` in the Makefile and in `.ci/run`. The build reads the SG13G2 rule values from `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks` (`sg13g2_tech_default.json` and `sg13g2_maximal.drc`) when the SG13G2 back end is imported, so `make`, `make test` and pytest need that folder. The sky130 rule values are typed into `tiles/tech/sky130.py` and read nothing from the kit.

## Tools

The project needs these on the machine, and none of them is installed by the project:

| tool | used for |
|---|---|
| `signoff` | sign-off: the kit's DRC deck, LVS, extraction and the specification table over corners |
| Magic, Netgen, KLayout, ngspice | called by `signoff`; KLayout and Magic also place the kits' own devices for the area study |
| the kits under `$PDK_ROOT` | sky130A and ihp-sg13g2 |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every figure not yet met and every cell, fault, view and study not yet built.

Python 3.11 with gdstk and klayout from PyPI (installed into `.venv` by `make`).

## MOS generator

`tiles.primitives.mos.row` draws one row of fingers on a shared diffusion. A finger pattern assigns each finger to a device, so `"ABBA"` is two devices of two fingers each, and `mos()` is the one-device case (`"A"` repeated). Each run of fingers starts and ends on its source, so neighbouring devices meet only on the common source and the drains lie inside. A run with other devices on both sides must therefore have an even finger count, and an odd run at a row end turns its drain outwards. A row holds at most two gate nets, and each has its poly bar at its own end of the row (`gate_ends`). Gates can be contacted at both ends in a row of one gate net (`both_ends=True`). A gate of 0.5 um or longer carries as many contacts across its length as fit. Dummies at both row ends have their gate and outer diffusion tied to the body, and their poly reaches from their tie up to the top of the real gates, so in a row of one gate net every poly line has the same height.

Each device has its own drain strap on one side of the row and its own source strap on the other, both on metal2. Each metal1 column gets a full via1 array where it crosses its strap. Where the fingers are too short to hold all straps over the channel, the drain columns are lengthened upwards and the source columns downwards, and the straps then lie beside the channel.

The specimens refuse a tap row that leaves diffusion farther from it than the kit's latch-up rule allows (LU.2 and LU.3 on sky130, 15 um to the tap contact's centre, LU.a and LU.b on SG13G2, 20 um to the tie's edge), so a very wide device needs a ring. The generator refuses a width or length under the kit minimum (the error names the rule, `difftap.2` and `poly.1a` on sky130, `Act.a` and `Gat.a1` on SG13G2), a size off the 5 nm grid, a finger pattern that breaks the rules above, and a finger wider than the kit's maximum. That maximum keeps the distributed gate resistance of a minimum-length finger contacted at one end, Rsheet × W / (3 L), under 1 kohm, which gives 9.3 um on sky130 (48.2 ohm/sq) and 55.7 um on SG13G2 (7.0 ohm/sq). Wider devices need more fingers.

### Current

The `current` parameter (mA, one value for every device or a value for each letter) sizes the straps and their vias for the DC current at the 125 C corner.

| kit | table | at | metal1 and metal2 | via1 | contact to metal1 |
|---|---|---|---|---|---|
| sky130A | technology LEF, DCCURRENTDENSITY AVERAGE | 90 C | 2.8 mA/um | 0.29 mA per cut | 0.36 mA per mcon |
| SG13G2 | process specification, Maximum Current Densities | 105 C | 0.36 mA up to 0.36 um, then 1 mA/um (Metal1); 0.6 mA up to 0.3 um, then 2 mA/um (Metal2) | 0.4 mA per cut | 0.3 mA per Cont |

Both tables are carried to 125 C by Black's equation at equal lifetime, J(125 C) = J(T) × exp(Ea / (n k) × (1/398.15 K − 1/T)), with n = 2 and Ea = 0.9 eV. The factor is 0.2825 for the sky130 table and 0.4997 for the SG13G2 table. Each strap is the narrowest metal2 line that carries its device's whole current. Each column carries the current of the one or two fingers beside it, and its via1 array has enough rows for that current. A column whose metal1 is too narrow for its current is widened where the finger pitch leaves room. Otherwise the generator asks for more fingers, as it does when the diffusion contacts (SG13G2) or mcon cuts (sky130) of one column cannot carry it. That refusal gives the column's current, its cut count, the current those cuts carry at the derated rating and the table it comes from. The sky130A technology LEF gives no figure for licon or li1, so on sky130 the diffusion contacts and the local interconnect of a column are not sized for current: a column always gets as many licon cuts as fit. The strap current runs on metal1 and metal2. Local interconnect on sky130 only joins the contacts of one column. The layout object reports each strap's resistance from its end to its far via (`strap_resistance`).

### Ports

| port | layer | where |
|---|---|---|
| `d`, `s` (`da`, `db`, ... in a row of several devices) | metal2 | the straps, run to both side edges of the cell |
| `g` (`ga`, `gb`, ...) | metal2 | a strap over the gate contact row, run to both side edges |
| `b` | metal1 | the tap row, or all four sides of the guard ring |
| `g`, `d` of a stacked cell | the MIM bottom-plate metal (met3, Metal5) | via stacks beside the cell, the gate on the left and the drain on the right |

`via_stack` fills its box with the largest legal cut array on every level and refuses a box that holds fewer than 2 x 2 cuts on any level. A stack that ends on the MIM bottom-plate metal always has at least 2 x 2.

## Matched groups and cascodes

`tiles.primitives.pair.diff_pair` draws two devices in common centroid, in rows of the finger pattern ABBA over BAAB (an even count of 2 or more fingers for each device in each row, and an even count of rows). Each row's two gate bars sit at opposite ends of the row and swap ends in the next row, so neither device's bar always runs beside the same neighbour (R14). Every row has the same number of dummies at each end, with gate and outer diffusion on the body, never on the source. The rows share one closed guard ring, and the dummy ties run sideways to its side strips. Each net rises to a metal3 line over the ring, s, ga and da on the left and s, gb and db on the right, with via2 arrays sized for the current. Each riser is made as wide as its via2 cut count needs before anything is placed beside it, so the risers keep the metal3 space between them (the wide-line space on SG13G2, M3.e, beside a riser over 0.39 um) and every strap runs the via2 end cover past the outermost riser.

`tiles.primitives.pair.mirror` draws one reference unit in the middle of `ratio` output units (1 to 20), each unit two fingers of half the unit width (R15), with end dummies and a closed ring. A metal3 line from the gate strap down to the reference drain strap makes the diode.

`tiles.primitives.cascode` draws a lower device (gate g1) under an upper device (gate g2) in three forms:

| form | drawing | middle node |
|---|---|---|
| `stacked` | one strip, the diffusion between g1 and g2 is only the poly space wide | not contacted; each finger's middle is its own net |
| `contacted` | one strip of the pattern s g1 mid g2 d g2 mid g1 s | port `mid` on a metal2 strap (R8) |
| `two_row` | the lower and upper device in rows of their own, mid straps facing and joined on metal2 | port `mid`; the widths and lengths may differ (R16) |

The one-strip forms refuse unequal sizes and point to `two_row`, and `two_row` needs a ring. In the contacted form every column, mid included, lands its own via1 on its strap, so no riser stands beside the mid column. At minimum length these landings keep the metal1 space (0.17 um against m1.2 = 0.14 um on sky130, 0.30 um against M1.b = 0.18 um on SG13G2), and `row()` refuses a size where they would not (R18).

A cascode specimen takes `current` in mA for the lower device (through s and mid) and `upper_current` for the upper device (through d), which is the lower one's unless given. Straps, via1 arrays and column contacts are sized from the derated tables as in `row`. The mid straps, the two_row bridges and the vias under the mid straps carry the larger of the two currents, because at the mid node the lower device carries the upper one's current plus whatever the parent injects there. Each bridge is rated for the whole mid current, since the split between bridges depends on where the parent connects. Both mid straps are lengthened to each other's ends before the bridges are placed, so rows of unlike pitch still meet, and a bridge wider than that span is refused with its bound. The contacted form adds both devices' finger currents on each mid column when it sizes the contacts and metal1 there, which overstates the current and can refuse a size that would carry it.

| primitive | ports |
|---|---|
| `diff_pair` | `da db ga gb s` on metal3, `b` on the ring's metal1 |
| `mirror` | `ref out s` on metal2 straps run to both cell edges, `ref` also on the metal3 diode line, `b` on the ring's metal1 |
| `cascode` | `d g1 g2 s` (and `mid`) on metal2 straps run to both cell edges, `b` on the tie's metal1 |

### MIM arrays

`tiles.primitives.mim_array` draws equal square units (sky130 `sky130_fd_pr__cap_mim_m3_1`, capm over met3; SG13G2 `cap_cmim`, MIM over Metal5) in rows and columns, with up to three capacitors A, B and C and an optional ring of dummy units. The map generator pairs every place with its reflection through the array centre, so each capacitor's centroid is the centre exactly. It refuses counts that do not fill the array or that have no point-symmetric map (an odd count where a side is even, or more than one odd count). Each unit sits on its own bottom plate. The top plates are joined by one track for each net of a row on the top metal (met4, TopMetal1), with a cut array of at least 2 x 2 (via3, Vmim) on every unit, and the tracks drop to bottom-plate metal risers at the right of the array. Each bottom plate reaches a track one level below (met2, Metal4) through 2 x 2 cuts, and these tracks end on strips below the array that run to the left edge. The dummy units have both plates on the `dummy` net.

| parameter | meaning |
|---|---|
| `rows`, `columns` | array inside the ring |
| `ring` | 0 or 1 ring of dummy units |
| `counts` | units of each capacitor, for example `{"A": 10, "B": 20}` |
| `side` | unit side in nm, 0 for the least the tracks allow, −1 for the kit's largest (30 um on sky130 from Magic's generator, 75 um on SG13G2 from MIM.g) |
| `unit_ff` | picks the side that gives this capacitance from the kit's area and perimeter capacitance (2.0 fF/um² and 0.19 fF/um on sky130, 1.5 fF/um² and 0.04 fF/um on SG13G2) |
| `spacing` | unit-to-unit space in nm, 0 for the least legal (2.145 um on sky130, 2.305 um on SG13G2) |

Ports are `a_top a_bot` (and `b_top b_bot`, `c_top c_bot`) and `dummy`, on the bottom-plate metal (met3, Metal5) at the cell edges.

### Mirror bench

`benches/mirror_<kit>.sp` drives 10 uA into the reference of the 1:20 specimen (`mirror_nmos_20_<kit>`, 2 um units at L = 1 um) and holds the output drain at the reference drain voltage with a controlled source. It prints `ratio_error_pct` = |Iout / (20 Iin) − 1| × 100 and `vref_v`. signoff runs it at every corner on the extracted netlist with wire resistance (`parasitics = "rc"`), because without the strap resistance both sides see the same terminal voltages and the error all but vanishes. The row is written without mismatch samples, so the figure is the systematic error of the layout and corner, not the spread between dies.

### Own checks of the matched groups

`tiles/checks/matched.py` extracts the nets of a built GDS with klayout.db (diffusion, poly, contacts and metals up to the top port metal, named by the port labels) and reads, for every gate, its poly net and the nets of the diffusion on both sides. For a pair or mirror it takes the gates on each drain net (`da`/`db`, `ref`/`out`), leaves out the dummies (gate on `b`) and requires the two area-weighted centroids to lie within one 5 nm grid step. For every MOS specimen it requires exactly the specimen's dummy count at each end of each row and none inside. For a MIM array it finds every unit on the MIM layer, places it on the grid of distinct unit centres and requires a full array with every place of the dummy ring taken. `tiles/checks/run.py` runs these with the ring and tap counts and the device count against the schematic on every specimen (`--only PATTERN` for a subset).

### Own counts of a block

LVS cannot see a removed MOS dummy with all its terminals on one net, one NMOS guard ring removed from several on a shared substrate, or a removed MIM dummy unit with both plates on one net. A block's generator therefore writes a manifest beside the GDS, and `tiles/checks/counts.py` compares the drawn rings, dummies and MIM units with it by kind and by position:

```
python -m tiles.checks.counts --gds build/gds/ota_sky130.gds --manifest build/gds/ota_sky130.counts.json
```

The manifest is a JSON object with the keys `cell` (the GDS top cell), `kit`, `rings`, `dummies` and `mim_units`. Every list entry has a `block` name and a `box` of four integers in nm (`[x0, y0, x1, y1]` in the top cell), and the lists may be empty:

| list | field | box | the check |
|---|---|---|---|
| `rings` | `tap`: `p` or `n` | outer box of a closed tap ring | one for one with every tap ring that closes around a gate, by type |
| `dummies` | `kind`: `nmos` or `pmos` | the dummy's gate (poly over diffusion) | a gate of that kind with exactly this box, where other gates are left alone |
| `mim_units` | `role`: `capacitor` or `dummy` | the unit on the kit's MIM layer | one for one with the merged pieces of the MIM layer |

The check prints `pass <cell>` with the counts, or `FAIL <cell>` with one line for each missing ring, dummy or unit and each ring or MIM piece not in the manifest, and exits with 1. An unreadable GDS or manifest, a missing key, a malformed entry, an unknown kit and a manifest for another cell all fail. Note that rings which share tap merge into one piece, so abutting rings must be listed as the one ring they form.

### SG13G2 checks with the kit's decks

`make kit-checks`, which `make check` runs after `make test`, judges the SG13G2 cells with the kit's own KLayout LVS deck and our rule measurements:

| module | check |
|---|---|
| `tiles/checks/kit_lvs.py` | `run_lvs.py --run_mode=deep` on every SG13G2 specimen and OTA cell against its schematic, with the matched ports held to equal names |
| `tiles/checks/pcell_lvs.py` | our `mos()` against the SG13_dev PCell of the same w, l and ng for ten NMOS and PMOS sizes, both extracted by the kit's deck |
| `tiles/checks/ihp_rules.py` | LU.b and the spacing beside wide metal lines, measured with klayout.db on every SG13G2 specimen and OTA cell, worst margin for each cell and rule |

The deck's results and the netlist form it needs are in `doc/kit_lvs.md`, and the rule measurement in `doc/ihp_rules.md`. `KIT_JOBS` sets the number of deck runs at a time (default: every core).

### Planted faults

| fault | patch | caught by |
|---|---|---|
| guard ring removed from the diff pair | `tests/faults/pair_guard_ring_removed.patch` | LVS of `pair_nmos_min_<kit>` (the body is left on the untied substrate) |
| one dummy removed from the diff pair | `tests/faults/pair_dummy_removed.patch` | LVS of `pair_nmos_min_<kit>` (da shorted to the body) |
| one dummy unit removed from each MIM array | `tests/faults/mim_dummy_removed.patch` | our unit count (`tiles.checks.run --only 'mim_*'`), because a dummy with both plates on one net is invisible to LVS |

All three are listed as `[[fault]]` in each primitives configuration, so every `signoff run` applies them to a copy of the project and rebuilds the cells that the patch touches.

## OTA

The two-stage OTA (`ota_sky130`, `ota_sg13g2`) has a schematic, its benches and a layout on both kits. `doc/ota_sizing.md` gives the circuit, the sizes and the figures at every corner, and `doc/ota_layout.md` the two layouts and their figures after extraction.

| file | what it holds |
|---|---|
| `tiles/ota/gmid.py`, `gmid_<kit>.csv` | gm/Id tables of a 5 um NMOS and PMOS at every corner, from ngspice DC sweeps (`python -m tiles.ota.gmid`, run outside CI) |
| `tiles/ota/sizing.py`, `sizes_<kit>.toml` | the sizing: widths from the tables, then the bounds checked with `signoff sim` at every corner (`python -m tiles.ota.sizing`, run outside CI) |
| `tiles/ota/headroom.py` | a study of the saturation margins and gain at every corner and crossing for a fixed list of design changes, on the schematic (`python -m tiles.ota.headroom`, run outside CI). Each variant's sizes and schematic go to `build/headroom/N/`, which `signoff sim -D spice=...` reads in place of `build/spice` |
| `tiles/ota/netlist.py` | the schematic, written to `build/spice/ota_<kit>.spice` by `make` |
| `tiles/ota/benches.py`, `benches/ota_{ac,settle}_<kit>.sp` | the ac and settle benches, generated from the sizes |
| `tiles/ota/op_bench.py` | the op bench, a signoff command bench that prints the least vds - vdsat of the signal path |
| `tiles/ota/poles.py` | the small-signal model of the paper on hybrid cascode compensation, its pole and zero estimates and margins |
| `tiles/ota/operating.py` | the estimates bench: the model's parameters, estimates and margins from the operating point. It and the op, pz and pz_eigen benches save the device parameters that they read and take them from one binary raw file of the operating point |
| `tiles/ota/linear.py` | the linear equivalent at the operating point and its check against the full netlist's ac sweep, printed by the pz and pz_eigen benches |
| `tiles/ota/pz_bench.py` | the pz bench: each estimate over the .pz root whose shifts under small perturbations match the model's; with `--eigen`, the pz_eigen study on the eigenvalue roots of the same equivalent |
| `tiles/ota/eigen.py` | poles and zeros of a linear deck by a generalized eigenvalue solve of its nodal matrices |
| `tiles/ota/pz_scan.py` | .pz on the linear equivalent over a fixed list of 1201 capacitance scale factors, each run checked root by root on the matrices and against the ac sweep |
| `tiles/ota/plan.py` | the blocks of the OTA with their devices and nets, and the dummies they draw as schematic lines, read by both the schematic and the layout |
| `tiles/ota/layout.py` | the layout, one stack of primitive blocks with metal3 trunks over them, written by `make` to `build/gds/ota_<kit>.gds` with the manifest of its rings, dummies and MIM units (`ota_<kit>.counts.json`) |
| `tiles/ota/wiring.py` | wiring capacitance on na, nb, nc and out in an extracted netlist |
| `tiles/views/picture.py` | a PNG of a layout, for the design notes |
| `signoff/ota_<kit>.toml` | the sign-off configurations |
| `signoff/crossings/ota_<kit>.toml` | the crossings of the specification's ranges, run outside CI |

`signoff sim signoff/ota_sky130.toml ac --schematic --corner ff_cold` runs one bench on the schematic while designing. `signoff run signoff/ota_<kit>.toml` runs every bench on the extracted netlist, and the four planted faults of the layout (driver cut to a quarter, C_A opened, MIM spacing cut, one NMOS ring removed). The spacing fault has a patch for each kit, because 0.6 um meets SG13G2's MIM.b and the SG13G2 patch draws the units 0.3 um apart.

The corners of a configuration come from its locked limits file, and `signoff sim --corner` takes only configured corners. The crossings of the specification's ranges (ss at -40 C and ff at 125 C, both at the low supply, then ss devices with low passives and ff devices with high passives at the nominal supply and 27 C) therefore stand in a second configuration for each kit, `signoff/crossings/ota_<kit>.toml`. It includes the sign-off configuration and adds the four corners under their own names, so the locked corners and limits stay as they are. `make check` reads only the files directly in `signoff/`, so CI never runs it. The crossings are run by hand, for example:

```
signoff sim signoff/crossings/ota_sg13g2.toml ac settle op --corner ss_cold_low,ff_hot_low,ss_passives_low,ff_passives_high --out build/crossings/ota_sg13g2
```

`tests/test_crossings.py` checks that the four corners take the ends of the locked ranges and runs the ac and op benches on the schematic at each of them. The figures after extraction are in `doc/ota_layout.md`.

Two own checks run on each drawn block of both kits. `make test` counts its rings, MOS dummies and MIM units by kind and position against the manifest (`python -m tiles.checks.counts --gds build/gds/ota_sky130.gds --manifest build/gds/ota_sky130.counts.json`), and `make check` ends with `make area`, which compares the GDS bounding box measured with klayout.db with the area in the last sign-off report (`python -m tiles.checks.area`, within 0.1 %).

## Specimens

Each kit has a fixed list of specimen cells (`tiles/specimens.py`), named with the kit at the end. They are signed off in `signoff/primitives_sky130.toml` and `signoff/primitives_sg13g2.toml`.

| cell | contents |
|---|---|
| `nmos_min_<kit>` | smallest legal NMOS, one finger, with a substrate tap row |
| `nmos_dummy_<kit>` | NMOS of 4 fingers, w = 1 um, one dummy at each end tied to the body, tap row |
| `pmos_ring_<kit>` | PMOS of 4 fingers, w = 1 um, in an n-well inside its closed n-tap ring |
| `nmos_ring_<kit>` | NMOS of 2 fingers, w = 1 um, inside a closed p-tap ring |
| `nmos_stack_<kit>` | NMOS, w = 1 um, with gate and drain brought up to the MIM bottom-plate metal (met3, Metal5) |

A sweep of 37 more cells for each kit (`SWEEP` in `tiles/specimens.py`) holds the generator over its legal range: the kit minimum width with 1 to 8 fingers, widths off the contact pitch, gates up to 3 um long, dummies in rows and rings, via stacks on the narrowest and widest devices, gate contacts below the device, the cases of the first random draw, and the OTA's sizes with their currents (a 16 x 5/0.5 PMOS at 0.5 mA, a 20 x 2/1 NMOS at 1 mA, a 3-finger device, a bottom-gate device and 5 um minimum-length switches contacted at both ends). Rows of two devices follow: ABBA with both assignments of the gate ends, AABB, an ABBA row of one gate net from the second random draw, and mirrors of ratio 1, 2, 19 and 20 drawn as plain rows with one gate net, whose units are two fingers each and whose reference sits in the middle.

The matched groups, cascodes and MIM arrays follow, 35 cells on sky130 and 39 on SG13G2, each primitive at its smallest, its largest and an odd size, and the cascode at the OTA's folded-branch sizes. Each configuration also holds three cells of the OTA generator's sweep, in the last row:

| cells | contents |
|---|---|
| `pair_nmos_min`, `pair_pmos_ota`, `pair_nmos_odd` | the smallest pair, the OTA's input pair (2 × 5 × 8/0.5 PMOS at 0.1 mA a device), and 1.115/0.18 fingers in four rows with two dummies at each end |
| `pair_nmos_wmin_l1740_f4_r2_i500`, `pair_nmos_wmin_lmin_f{2,4}_r{2,4}_i{100,500,1000}` | the survivor of the random draw with seed 2512 (4 fingers a device in 2 rows of 0.15/1.74 um at 0.5 mA), and the minimum-width pair at 0.1, 0.5 and 1 mA a device with 2 or 4 fingers in 2 or 4 rows, on the kits that can carry the current (below) |
| `pair_nmos_w695_lmin_f6_r2_i469` | a sky130 survivor of a trial draw made with the first version of the draw script, 6 fingers of 0.695 um in 2 rows at 0.469 mA, whose da riser grew into the ga riser |
| `mirror_nmos_1`, `mirror_nmos_4`, `mirror_nmos_20` | 1:1, 1:4 and 1:20 mirrors of 2 um units at L = 1 um; the 1:20 one is the mirror bench's |
| `mirror_pmos_min`, `mirror_pmos_20_wide`, `mirror_nmos_7_odd` | the smallest mirror, a 1:20 PMOS of 10 um units, and 1:7 with 1.33/0.35 units and two dummies |
| `cascode_stacked_min`, `_stacked_odd`, `_stacked_pmos` | uncontacted middle: the smallest, 0.735/0.355 with 5 fingers and 2 dummies, a 2/0.5 PMOS of 4 fingers in a ring |
| `cascode_contacted_lmin_f1`, `_lmin_f4`, `_pmos_lmin_f4` | contacted middle at minimum length, one and four fingers (R18) |
| `cascode_contacted_odd`, `_contacted_large` | 1.115/0.185 PMOS of 3 fingers, and 5/1 of 8 fingers with 2 dummies |
| `cascode_two_row_nmos`, `_two_row_pmos` | unequal devices in two rows (R16): 2/1 under 1/0.25, and 3/0.5 under 1.5/0.5 |
| `cascode_two_row_unlike_pitch` | 5 fingers at the kit minimum under 5 of the minimum width at 2.825 um with 0.154 mA in the upper row, a refusal of the random draw with seed 2512, whose mid straps did not overlap |
| `cascode_contacted_ota_nmos`, `_two_row_ota_nmos` | M6 under M2: 4 fingers of 2/1 at 0.2 mA under the same at 0.1 mA in one strip, or under 1/0.25 in two rows |
| `cascode_contacted_ota_pmos`, `_two_row_ota_pmos` | M7 under M3 at 0.1 mA: 4 fingers of 5/0.5 in one strip, or 5/1 under 2.5/0.5 in two rows |
| `mim_single_4x4`, `mim_integrator` | 16 units of 6 um in a dummy ring, and the integrator's 10 + 20 units of 0.25 pF (Cs and Cf) in a 5 x 6 map inside a dummy ring |
| `mim_min`, `mim_max`, `mim_odd_3x5` | one unit of the least side without a ring, 2 + 2 units of the kit's largest side, and 3 + 4 + 8 units in 3 x 5 at a spacing over the least |
| `ota_contacted`, `ota_smallest`, `ota_u7` (sky130) or `ota_u9` (SG13G2) | the OTA generator on three sizes files beside the committed one: the one-strip cascode form with M6 and M7 as large as M2 and M3, every device but the input pair at 2 um fingers and the fewest fingers its form allows with one capacitor unit, and two capacitor units more than the sizes file (`VARIANTS` in `tiles/ota/layout.py`) |

At the kit minimum width each source and drain column holds one contact, and a column between two fingers of one device carries 2 / (rows × fingers) of the device current. sky130's mcon is rated 0.1017 mA at 125 C and SG13G2's Cont 0.1499 mA, so the survivor's 0.125 mA a column is refused on sky130, and so are all cells at 0.5 and 1 mA but 4 fingers in 4 rows at 0.5 mA. SG13G2 refuses 2 fingers in 2 rows at 0.5 mA and every cell at 1 mA but 4 fingers in 4 rows. A specimen that names its kits (`kits` in `tiles/specimens.py`) is built and signed off only on those, and `tests/test_pair.py` holds the refused sizes and the survivor's bound, 0.4068 mA a device on sky130 and 0.5996 mA on SG13G2.

A single-device sweep cell is named by its parameters, for example `pmos_w3330_l160_f8_d2_ring_stack_sky130` is a PMOS of w = 3.33 um and l = 0.16 um per finger, 8 fingers, 2 dummies at each end, in a ring, with via stacks (sizes in nm, `min` for the kit minimum). A suffix `_both` marks gates contacted at both ends and `_i500` a current of 0.5 mA. A row is named by its pattern, for example `nmos_mirror20_w1000_l1000_d1_ring_sky130`.

## Random draw

`make draw SEED=N COUNT=N FAMILY=mos|group` (add `KIT=sky130` or `KIT=ihp-sg13g2` for one kit) draws COUNT legal parameter sets for each kit from a fixed seed, builds them into `build/draw/FAMILY-sSEED/`, runs our layout checks on them and then `signoff run --only drc,lvs`. It prints the drawn, refused and failing counts for each kit, each refusal with its message and each failing cell's spec, and writes the same into `summary.json` in the run folder. The DRC and LVS verdicts come from signoff's report.json. A refusal is a RuleError of the generator, and any other exception counts as a failure. Each MIM array goes to a signoff run of its own, because SG13G2's MIM.gR bounds the MIM area of a whole chip and signoff takes the cells of one run as one layout. The draw is a score, not a gate, and CI does not run it.

| family | primitive | parameters |
|---|---|---|
| mos | `mos` | NMOS or PMOS, width from the kit minimum to 20 um, length to 3 um, 1 to 20 fingers, 0 to 2 dummies, row or ring, via stacks (30 %), gate row at the top or bottom, both-end contacts (20 %), current to 1.2 mA |
| mos | `row` | the same sizes, dummies and ties, patterns ABBA, AABB, ABAB, AAB, AABBAA and BAAB with one or two gate nets and either gate-end assignment, one current or one for each device; in 30 % of rows a mirror of ratio 1 to 8 with at most 1.2 mA at the output |
| group | `diff_pair` | width from the kit minimum to the widest finger, length to 3 um, 2, 4, 6 or 8 fingers, 2 or 4 rows, 1 or 2 dummies, 0 to 1 mA |
| group | `mirror` | units of two fingers from the kit minimum to the widest finger, length to 3 um, ratio 1 to 20, 1 or 2 dummies, at most 1 mA over all output units |
| group | `cascode` | the three forms, NMOS or PMOS, width from the kit minimum to the widest finger, length to 3 um, 1 to 8 fingers, 0 to 2 dummies, other upper sizes in two_row only, `current` and `upper_current` to 0.5 mA |
| group | `mim_array` | 1 to 5 rows by 1 to 6 columns, 1 to 3 capacitors in counts that have a point-symmetric map, ring or none, the least side (30 %), the kit's largest (10 %), a `unit_ff` of 20 to 500 fF (15 %) or a side from the map's least to 20 um, and the least spacing (60 %) or up to 3 um more |

The primitives of a family are drawn in turn. A width or length is 0 (the kit minimum) in 20 % of draws, the minimum typed out in 10 % and between the minimum and twice it in 25 %. A current is left out in 20 % of draws and is otherwise log-uniform from 1 uA to the top of its range.

Notes on the design and its review are in `doc/`.
