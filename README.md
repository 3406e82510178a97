# nemrix-tiles

Analog layout primitives for sky130A and ihp-sg13g2, drawn with gdstk and checked with klayout.db, at the smallest area the rules allow. The same generators serve both kits through one technology module for each kit (`tiles/tech/`). The two-stage OTA with hybrid cascode compensation and the switched-capacitor integrator will be built from these primitives.

## Use

```
make          # creates .venv and builds every layout and schematic into build/
make test     # pytest and our layout checks, without the sign-off tools
make check    # make test, then signoff run on every configuration in signoff/
```

`make check` is the test command. It runs every configuration in `signoff/` (each `*.toml` that is not a `.limits.toml`), two at a time (`make check JOBS=4` on a larger machine), and fails when any run fails. CI (`.ci/run`) calls `make check` and prints `signoff/pending`.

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

Both tables are carried to 125 C by Black's equation at equal lifetime, J(125 C) = J(T) × exp(Ea / (n k) × (1/398.15 K − 1/T)), with n = 2 and Ea = 0.9 eV. The factor is 0.2825 for the sky130 table and 0.4997 for the SG13G2 table. Each strap is the narrowest metal2 line that carries its device's whole current. Each column carries the current of the one or two fingers beside it, and its via1 array has enough rows for that current. A column whose metal1 is too narrow for its current is widened where the finger pitch leaves room. Otherwise the generator asks for more fingers, as it does when the diffusion contacts (SG13G2) or mcon cuts (sky130) of one column cannot carry it. The sky130A technology LEF gives no figure for licon or li1, so on sky130 the diffusion contacts and the local interconnect of a column are not sized for current: a column always gets as many licon cuts as fit. The strap current runs on metal1 and metal2. Local interconnect on sky130 only joins the contacts of one column. The layout object reports each strap's resistance from its end to its far via (`strap_resistance`).

### Ports

| port | layer | where |
|---|---|---|
| `d`, `s` (`da`, `db`, ... in a row of several devices) | metal2 | the straps, run to both side edges of the cell |
| `g` (`ga`, `gb`, ...) | metal2 | a strap over the gate contact row, run to both side edges |
| `b` | metal1 | the tap row, or all four sides of the guard ring |
| `g`, `d` of a stacked cell | the MIM bottom-plate metal (met3, Metal5) | via stacks beside the cell, the gate on the left and the drain on the right |

`via_stack` fills its box with the largest legal cut array on every level and refuses a box that holds fewer than 2 x 2 cuts on any level. A stack that ends on the MIM bottom-plate metal always has at least 2 x 2.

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

A single-device sweep cell is named by its parameters, for example `pmos_w3330_l160_f8_d2_ring_stack_sky130` is a PMOS of w = 3.33 um and l = 0.16 um per finger, 8 fingers, 2 dummies at each end, in a ring, with via stacks (sizes in nm, `min` for the kit minimum). A suffix `_both` marks gates contacted at both ends and `_i500` a current of 0.5 mA. A row is named by its pattern, for example `nmos_mirror20_w1000_l1000_d1_ring_sky130`.

Notes on the design and its review are in `doc/`.
