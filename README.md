# nemrix-tiles

Analog layout primitives for sky130A and ihp-sg13g2, drawn with gdstk and checked with klayout.db, at the smallest area the rules allow. The same generators serve both kits through one technology module a kit (`tiles/tech/`). The two-stage OTA with hybrid cascode compensation and the switched-capacitor integrator will be built from these primitives.

## Use

```
make          # creates .venv and builds every layout and schematic into build/
make check    # pytest, the own layout checks, then signoff run on every configuration
```

`make check` runs the configurations in `signoff/` two at a time (`make check JOBS=4` on a larger machine) and fails when any run fails. CI (`.ci/run`) calls `make check` and prints `signoff/pending`.

## Tools

The project needs these on the machine, and none of them is installed by the project:

| tool | used for |
|---|---|
| `signoff` | sign-off: the kit's DRC deck, LVS, extraction and the specification table over corners |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| the kits under `$PDK_ROOT` | sky130A and ihp-sg13g2 |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every figure not yet met and every cell, fault, view and study not yet built.

Python 3.11 with gdstk, klayout and numpy from PyPI (installed into `.venv` by `make`).

## Specimens

Each kit has a fixed list of specimen cells (`tiles/specimens.py`), named with the kit at the end. They are signed off in `signoff/primitives_sky130.toml` and `signoff/primitives_sg13g2.toml`.

| cell | contents |
|---|---|
| `nmos_min_<kit>` | smallest legal NMOS, one finger, with a substrate tap row |
| `nmos_dummy_<kit>` | NMOS of 4 fingers, w = 1 um, one dummy at each end tied to the body, tap row |
| `pmos_ring_<kit>` | PMOS of 4 fingers, w = 1 um, in an n-well inside its closed n-tap ring |
| `nmos_ring_<kit>` | NMOS of 2 fingers, w = 1 um, inside a closed p-tap ring |
| `nmos_stack_<kit>` | NMOS, w = 1 um, with gate and drain brought up to the MIM bottom-plate metal (met3, Metal5) |

Ports `d g s b` are labelled on metal in the top cell. Notes on the design and its review are in `doc/`.
