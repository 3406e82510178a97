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

`tiles.primitives.mos.mos` draws one row of fingers with shared diffusion, a gate contact row on top (or at the bottom with `gate_side="bottom"`), and optional dummies tied to the body. Multi-finger devices join their sources and drains on metal2. Every finger width from the kit minimum up is drawn, with any finger and dummy count. Where a finger is too short to hold both metal2 straps over the channel, the drain columns are lengthened upwards and the source columns downwards until the straps keep their space, so the straps then lie beside the channel. The generator refuses only a width or length under the kit minimum (the error names the rule, `difftap.2` and `poly.1a` on sky130, `Act.a` and `Gat.a1` on SG13G2) or one off the 5 nm grid.

## Specimens

Each kit has a fixed list of specimen cells (`tiles/specimens.py`), named with the kit at the end. They are signed off in `signoff/primitives_sky130.toml` and `signoff/primitives_sg13g2.toml`.

| cell | contents |
|---|---|
| `nmos_min_<kit>` | smallest legal NMOS, one finger, with a substrate tap row |
| `nmos_dummy_<kit>` | NMOS of 4 fingers, w = 1 um, one dummy at each end tied to the body, tap row |
| `pmos_ring_<kit>` | PMOS of 4 fingers, w = 1 um, in an n-well inside its closed n-tap ring |
| `nmos_ring_<kit>` | NMOS of 2 fingers, w = 1 um, inside a closed p-tap ring |
| `nmos_stack_<kit>` | NMOS, w = 1 um, with gate and drain brought up to the MIM bottom-plate metal (met3, Metal5) |

A sweep of 23 more cells for each kit (`SWEEP` in `tiles/specimens.py`) holds the generator over its legal range: the kit minimum width with 1 to 8 fingers, widths off the contact pitch, gates up to 3 um long, dummies in rows and rings, via stacks on the narrowest and widest devices, gate contacts below the device, and the cases of the first random draw. A sweep cell is named by its parameters, for example `pmos_w3330_l160_f8_d2_ring_stack_sky130` is a PMOS of w = 3.33 um and l = 0.16 um per finger, 8 fingers, 2 dummies at each end, in a ring, with via stacks (sizes in nm, `min` for the kit minimum).

Ports `d g s b` are labelled on metal in the top cell. Notes on the design and its review are in `doc/`.
