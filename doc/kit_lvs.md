# SG13G2 cells under the kit's KLayout LVS

signoff judges LVS with its own flow. On SG13G2 we also run the kit's KLayout deck (`run_lvs.py --run_mode=deep` from the kit's `klayout/tech/lvs` folder) on every specimen, and we compare our MOS drawing with the kit's SG13_dev PCell after extraction by the same deck. Both run in `make kit-checks`, which `make check` calls.

## Every specimen against its schematic

`tiles/checks/kit_lvs.py` runs the deck on each SG13G2 specimen in `build/gds` against its schematic in `build/spice`, one run folder for each cell under `build/kit_lvs/`. The verdict is read from the deck's `.lvsdb` through klayout.db, circuit by circuit. The deck's exit status says nothing about the comparison, because it returns 0 when the netlists differ.

Three things stand between our netlists and the deck:

- The simulation netlist calls every MOS and MIM capacitor as a subcircuit (`XM1 ... sg13_lv_nmos`), as the kit's ngspice models need. The deck's reader makes devices only of M and C elements and reads such a call as an undefined subcircuit, so the schematic it compares holds no device at all. The deck's netlist therefore gets M and C as the first letter of those lines and is otherwise unchanged.
- Before comparing, the deck drops from the extracted netlist every device whose terminals all sit on one net (the `purge_devices` step after its RF MOS mapping), but not from the schematic. Dummies with gate, source and drain on the body and MIM dummies with both plates on one net are dropped from the deck's netlist for the same reason, so both sides are reduced alike. A dummy with one diffusion on the source stays.
- The deck pairs a cell's ports by the circuit alone. A one-device cell with its gate and source labels swapped passes it (`tests/test_kit_lvs.py` holds that case), so our check also requires every pair of matched ports to carry the same name.

A missing GDS or schematic, a deck that exits with an error, a missing or unreadable `.lvsdb` and a schematic without devices all fail.

Result of `make kit-checks KIT_JOBS=4` at commit 91ca638: all 81 SG13G2 specimens pass (3 min 15 s for both checks of this note on 4 workers).

## Our MOS against the SG13_dev PCell

`tiles/checks/pcell_lvs.py` draws each size of a fixed list with `mos()` (no dummies, no tap), places the SG13_dev `nmos` or `pmos` PCell with the same w, l and ng through KLayout (`tiles/checks/pcell_place.py`), and extracts both with the kit's deck. The PCell's w is the total width, which its code divides by ng, so it is given the finger width times ng.

Both sides are extracted with `--no_simplify` and each finger counts as one device. The deck's simplify merges our fingers, which share their drain and source straps, into one device, while it cannot merge the PCell's fingers because the PCell leaves them unwired. For each side we take the model, the summed w, the l of every finger and the finger count, and require them to agree exactly on the 1 nm grid. The deck cannot see a PCell that draws its diffusion without contacts (a finger under 0.3 um that is no multiple of 10 nm), so the check also requires a contact in every source and drain region of both drawings. `tests/test_pcell_lvs.py` runs such a PCell (0.155 um fingers) through the flow and requires it to fail.

Result of the same run:

| size | fingers × w / l (um) | type | total w (um) | l (um) | ng | ours against the PCell |
|---|---|---|---|---|---|---|
| nmos_min | 1 × 0.15 / 0.13 | sg13_lv_nmos | 0.150 | 0.130 | 1 | pass |
| nmos_f4 | 4 × 1 / 0.5 | sg13_lv_nmos | 4.000 | 0.500 | 4 | pass |
| nmos_long | 1 × 1 / 10 | sg13_lv_nmos | 1.000 | 10.000 | 1 | pass |
| nmos_wide | 8 × 5 / 0.13 | sg13_lv_nmos | 40.000 | 0.130 | 8 | pass |
| nmos_odd | 3 × 0.75 / 0.25 | sg13_lv_nmos | 2.250 | 0.250 | 3 | pass |
| pmos_min | 1 × 0.15 / 0.13 | sg13_lv_pmos | 0.150 | 0.130 | 1 | pass |
| pmos_f4 | 4 × 1 / 0.5 | sg13_lv_pmos | 4.000 | 0.500 | 4 | pass |
| pmos_long | 1 × 1 / 10 | sg13_lv_pmos | 1.000 | 10.000 | 1 | pass |
| pmos_wide | 8 × 5 / 0.13 | sg13_lv_pmos | 40.000 | 0.130 | 8 | pass |
| pmos_odd | 3 × 0.75 / 0.25 | sg13_lv_pmos | 2.250 | 0.250 | 3 | pass |

The two sides agreed on every figure, so one set of figures is given for each size.

## Limits of these checks

- Only type, w, l and ng are compared with the PCell. The diffusion areas and perimeters differ between the two drawings by design.
- Since the PCell's fingers are not joined, the connection of the fingers is not compared. Our drawing's connections are judged by the specimen LVS above and by signoff.
- Our cell is extracted without a tap, so its body floats, as the PCell's does.
- All PCells are placed in one KLayout run, so a size that the PCell refuses stops the whole comparison with an error instead of giving a FAIL line for that size.
