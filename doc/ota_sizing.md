# OTA sizing and schematic results

The OTA is a folded cascode with a PMOS input pair and an NMOS common-source second stage, compensated by C_A from node A to the output and C_C from node C to the output (hybrid cascode compensation). `tiles/ota/netlist.py` types out the schematic from `tiles/ota/sizes_<kit>.toml`, and `tiles/ota/sizing.py` writes that file. Every element of the schematic is a kit MOS or MIM capacitor. The reference current (20 uA, sourced from VDD into `ibias`) is the only ideal element, and it stays in the testbenches.

## Circuit

| device | role | note |
|---|---|---|
| M1a, M1b | PMOS input pair | body on the tail node, so the pair sits in its own n-well |
| M2a, M2b | NMOS cascodes, sources at node A (`na` on the output side) | gate at `vbnc` |
| M3a, M3b | PMOS load cascodes, output-side source at node C (`nc`) | gate at `vbpc` |
| M7a, M7b | PMOS load mirror, gates on the mirror node `nm` | wide-swing mirror |
| M6a, M6b | NMOS folding sinks, mirrored from MB1 | |
| M8, M5 | PMOS tail and second-stage load, mirrored from MB3 | M5 takes M8's current density |
| M4 | NMOS driver, gate at node B (`nb`) | |
| MB1 to MB9 | bias from the reference current | |

The cascode gate voltages come from two stacks of a diode at the cascode's current density over a device in triode (MB5 over MB6 for `vbnc`, MB8 over MB9 for `vbpc`), so the diode's source sits near the cascode's source and both see the same body effect. The cascodes M2 and M3 carry one current at one gm/Id, so gm2 = gm3 and the first zero falls on the second pole. The triode devices set the drain-source voltage of the sinks M6 and of the mirror M7. C_A and C_C are equal arrays of 250 fF MIM units, the integrator's unit, with the bottom plate on the output, because it is the low-impedance node.

The benches hold the output at vcm + 0.125 V, and the op bench checks every signal-path device with the output at vcm, vcm + 0.125 V and vcm + 0.25 V (R9).

## Sizing

`sizing.py` takes the branch currents, the length and the gm/Id of each signal-path device from its design table, reads the current density at that gm/Id from the gm/Id table of the kit at tt and vds = vdd/2 (`tiles/ota/gmid_<kit>.csv`, made by `python -m tiles.ota.gmid`), and divides each device into fingers of at most 5 um, the width of the table's unit device. The mirror references take the density of the devices they feed. The cascode bias diodes take the density of their cascodes. The two triode devices under them are given directly in the table, because their drain-source voltages were set by simulation. The lengths are those of the gm/Id table (sky130 0.15 to 2 um, SG13G2 0.13 to 2 um). vcm is set in the design table and held by the op bench. The tail M8's margin at ss_hot bounds it from above, and the driver M4's margin with the output at vcm bounds it from below.

It then writes each candidate C_A = C_C, rebuilds the schematic and the benches, and runs `signoff sim` for the ac bench at every corner with 6 pF and 2.5 pF and for the op bench at every corner. A candidate must hold a phase margin of 65 degrees at ff_cold, 6 dB of gain margin at every corner and load, and 50 mV of saturation margin on every signal-path device at every corner and at the four crossings of the specification's ranges (ss at -40 C and ff at 125 C at the low supply, and the passives against the devices, from `signoff/crossings/ota_<kit>.toml`). Among those that hold, the one with the largest UGBW x CL / I at tt is written. Where none holds, the one with the fewest misses is written and the misses are printed. CI does not run the sizing. `tests/test_ota.py` checks that the committed sizes and benches are what the design table and the gm/Id table give, and holds each bound just inside and just past its limit.

| | sky130 | SG13G2 |
|---|---|---|
| vcm | 0.25 V | 0.35 V |
| tail M8 | 200 uA | 223 uA |
| each sink M6 | 300 uA | 400 uA |
| each cascode branch | 200 uA | 288.5 uA |
| driver M4 and load M5 | 450 uA | 600 uA |
| bias, reference included | 80 uA | 80 uA |
| planned supply current | 1130 uA | 1480 uA |
| C_A = C_C | 5 units, 1.25 pF | 7 units, 1.75 pF |

| device | sky130 L (um), gm/Id, W (um) / fingers | SG13G2 L (um), gm/Id, W (um) / fingers |
|---|---|---|
| M1a, M1b | 0.5, 14, 132.44 / 28 | 0.5, 15, 121.1 / 28 |
| M2a, M2b | 0.5, 15, 67.13 / 14 | 0.5, 18, 156.75 / 55 |
| M3a, M3b | 0.5, 15, 372.825 / 45 | 0.5, 18, 536.76 / 108 |
| M4 | 0.15, 14, 41.58 / 9 | 0.5, 9.5, 52.855 / 11 |
| M5 | 0.5, (M8), 200.285 / 41 | 0.5, (M8), 230.77 / 47 |
| M6a, M6b | 1, 12.5, 114.45 / 14 | 1, 16, 271.425 / 55 |
| M7a, M7b | 1, 11, 222.525 / 45 | 0.5, 8, 66.96 / 108 |
| M8 | 0.5, 10, 89.01 / 18 | 0.5, 10, 85.77 / 18 |
| MB6, MB9 (triode) | 2/2 and 4/2 | 3.5/2 and 6/2 |

The finger counts are those that the layout forms can draw (`drawable` in `sizing.py`). The input pair takes a multiple of four fingers a device, two rows of ABBA. Each cascode stack (M6 under M2, M7 under M3) is drawn in two rows joined at the middle node, because M6 carries 1.5 times M2's current and one strip would force W6 = W2 (R16), and the two rows share one finger count. On sky130 that is the fewer fingers of the two, on SG13G2 the more, because the fewer left M6b with 40.8 mV of saturation margin at tt against the 50 mV bound. The sizes file names the form (`[layout] cascode = "two_row"`), and the layout refuses a file whose form it cannot draw. The total widths change by at most 0.7 % (SG13G2 M7) from the table's. The tables of results below were run at commit bd48748 with the earlier counts of at most 5 um a finger, and `doc/ota_layout.md` has the sky130 figures at the new counts, on the schematic and after extraction.

The SG13G2 mirror M7 is short and narrow on purpose. In a trial with hand-set sizes, narrowing it from 160/1 um to 64/0.5 um raised the ff_cold phase margin from 60.9 to 70.4 degrees, because its gate capacitance (about 3 pF by Cox times the gate area) put a pole near 126 MHz on the mirror node. The sky130 mirror was left large, as its margins held.

Sizing output of the runs that wrote the committed files (`python -m tiles.ota.sizing --kit sky130` and `--kit ihp-sg13g2`, committed in bd48748):

| kit | C_A = C_C | UGBW x CL / I (MHz pF/mA) | bounds |
|---|---|---|---|
| sky130 | 5 units, chosen | 405 | all held |
| sky130 | 6 units | 344 | all held |
| sky130 | 7 units | 299 | all held |
| SG13G2 | 7 units, chosen | 295 | all held |
| SG13G2 | 8 units | 258 | all held |
| SG13G2 | 9 units | 230 | all held |

The same runs with the finger counts of the layout forms (this landing's sizes files):

| kit | C_A = C_C | UGBW x CL / I (MHz pF/mA) | bounds |
|---|---|---|---|
| sky130 | 5 units, chosen | 395 | all held |
| sky130 | 6 units | 335 | all held |
| sky130 | 7 units | 291 | all held |
| SG13G2 | 7 units, chosen | 298 | all held |
| SG13G2 | 8 units | 260 | all held |
| SG13G2 | 9 units | 231 | all held |

The sizing has judged the crossings since commit a3498ec. Its run there (`python -m tiles.ota.sizing`) wrote back both committed sizes files unchanged. sky130 holds every bound at all seven corners. On SG13G2 every candidate misses the saturation bound at three crossings, by the same amounts for 7, 8 and 9 units: 21.1 mV at ss_cold_low, -38.9 mV at ff_hot_low and 44.1 mV at ss_passives_low. The section Headroom at the crossings gives the cause.

## Results on the schematic

`signoff sim signoff/ota_<kit>.toml BENCH --schematic --corner C` (with `--at cload=2.5p` for the lighter load) at commit bd48748. The settling time is taken from the start of the transfer phase until the output last leaves a band of 0.1 % of its step around its value at the end of the 200 ns transfer phase.

| kit | corner | gain (dB) | UGBW (MHz) | PM 6 pF (deg) | GM 6 pF (dB) | PM 2.5 pF (deg) | GM 2.5 pF (dB) | crossings | idd (mA) | settling (ns) | saturation margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt | 87.4 | 74.0 | 69.4 | 14.1 | 71.5 | 8.5 | 1 | 1.098 | 29.0 | 124.3 |
| sky130 | ss_hot | 87.4 | 56.2 | 72.2 | 15.8 | 73.9 | 10.4 | 1 | 1.121 | 31.4 | 120.7 |
| sky130 | ff_cold | 83.2 | 98.1 | 66.2 | 13.0 | 68.8 | 7.5 | 1 | 1.083 | 24.7 | 110.6 |
| SG13G2 | tt | 66.6 | 77.4 | 69.9 | 12.7 | 75.4 | 14.1 | 1 | 1.572 | 25.9 | 58.6 |
| SG13G2 | ss_hot | 61.8 | 53.7 | 71.2 | 13.7 | 76.3 | 14.6 | 1 | 1.538 | 36.1 | 52.9 |
| SG13G2 | ff_cold | 70.1 | 108.8 | 66.7 | 11.4 | 73.2 | 13.1 | 1 | 1.648 | 19.4 | 60.3 |

`signoff run signoff/ota_<kit>.toml` at the same commit ends in SIGNOFF OPEN on both kits, with dc_gain, ugbw, phase_margin, settling and supply_current met on the schematic at every corner. Their layout items stay pending, as do area, the pz rows and the va rows.

The settling time agrees with a one-pole estimate. With Cf = 5 pF, Cs = 2.5 pF and about 0.35 pF at the inverting input (two thirds of the M1 gate area times the sky130 Cox of 8.3 fF/um2), the feedback factor is 5 / 7.85 = 0.64, so the closed-loop time constant at the sky130 tt UGBW of 74.0 MHz is 1 / (2 pi x 0.64 x 74.0 MHz) = 3.4 ns, and 0.1 % takes 6.9 time constants, 23.3 ns. The bench gives 29.0 ns. The one-pole estimate leaves out the slewing at the start of the step and the pole-zero doublet of C_A and C_C, which it does not model, so it can only come out lower.

On SG13G2 the saturation margins are balanced around node B, where the driver's gate voltage sets the level. At ss_hot the supply is 1.08 V, and with the first sizes the four devices M7b, M3b, M2b and M6b there had saturation voltages of 0.17 to 0.27 V, so the sizing raises the gm/Id of the cascodes and the sinks and sets the triode bias devices MB6 and MB9 to share what is left. Earlier trials with narrower cascodes left M2b or M3b between -18 and 40 mV at ss_hot. The committed sizing gives the least margin, 52.9 mV, to the tail M8 at ss_hot, where vcm bounds it from above.

What is not met or is close:

- The SG13G2 gain at ss_hot is 61.8 dB against the 60 dB limit, because the SG13G2 NMOS has an intrinsic gain gm/gds of only 18 to 40 from L = 0.13 to 2 um (gm/Id table, gm/Id = 12, vds = 0.6 V).

## Headroom at the crossings

At 125 C and 1.08 V the SG13G2 folded branch has little room for its two high-impedance nodes. Node nb sits at the driver's gate voltage vgs4, and its cascodes M2b and M3b need their saturation voltage plus margin below and above it. Node nm sits at vdd - vsg7 on the mirror's diode side, with M2a and M3a in the same places. The edges of both windows are set by the sink drop vds6 and the mirror drop vsd7, which the triode devices MB6 and MB9 hold nearly fixed, while vgs4 and vsg7 follow the process.

A hand count with the op bench's vds and vdsat at vcm + 0.125 V (`signoff sim signoff/crossings/ota_sg13g2.toml op --schematic --corner ss_hot,ff_hot_low`, commit f1679e5) shows the shortfall. Each window is 1.08 V less the two drops and the two cascode saturation voltages, 1080 - 347 - 236 - 165 - 167 = 165 mV at ss_hot for both nodes.

| | ss_hot | ff_hot_low | change |
|---|---|---|---|
| nb = vds2b + vds6b | 261 + 236 = 497 mV | 158 + 250 = 408 mV | -89 mV |
| lower edge of nb, vds6b + vdsat2b | 236 + 167 = 403 mV | 250 + 171 = 421 mV | +18 mV |
| M2b margin | 94 mV | -13 mV | -107 mV |
| nm = vdd - vsd3a - vsd7a | 1080 - 243 - 347 = 490 mV | 1080 - 129 - 352 = 599 mV | +109 mV |
| upper edge of nm, vdd - vsd7a - vdsat3a | 1080 - 347 - 165 = 568 mV | 1080 - 352 - 168 = 560 mV | -8 mV |
| M3a margin | 78 mV | -39 mV | -117 mV |

Moving nb by a sizing change (M4's gm/Id) moves it by about the same amount at both corners. For M2b to keep 50 mV at ff_hot_low it must have 157 mV at ss_hot, which leaves M3b 165 - 157 = 8 mV there, 42 mV short of the bound. In the same way M3a needs 167 mV at ss_hot, which would leave M2a at -2 mV, 52 mV short. No single shift of either node holds 50 mV on both of its cascodes at both hot corners.

The variants of a study, each one to three changes to the committed design, agree with the count. `python -m tiles.ota.headroom` (`tiles/ota/headroom.py`) writes each variant's sizes and schematic into a folder of its own under `build/headroom/` and runs the ac and op benches on that schematic at the three corners and the four crossings (`signoff sim` with `-D spice=` naming the folder). The committed sizes, schematic and benches are never written. Its output at commit a3498ec, when it still wrote each variant over the committed sizes and back:

| variant | least vds - vdsat, corners (mV) | least vds - vdsat, crossings (mV) | least gain (dB) | least PM (deg) |
|---|---|---|---|---|
| committed | 50.4 (tt, M6b) | -38.9 (ff_hot_low, M3a) | 59.76 (ff_hot_low) | 66.9 (ff_cold) |
| M4 at gm/Id 8 | -2.8 (ss_hot, M3b) | -38.6 (ff_hot_low, M3a) | 60.90 (ss_hot) | 64.9 (ff_cold) |
| M7 at gm/Id 6 | -4.4 (ss_hot, M2a) | -20.8 (ff_hot_low, M2b) | 59.67 (ff_hot_low) | 68.1 (ff_hot_low) |
| M7 at L = 1 um | 50.4 (tt, M6b) | -38.4 (ff_hot_low, M3a) | 59.83 (ff_hot_low) | 58.7 (ff_cold) |
| M4 at gm/Id 8, M7 at gm/Id 6 | -4.7 (ss_hot, M2a) | 18.4 (ss_cold_low, M6a) | 60.37 (ss_hot) | 66.5 (ff_cold) |
| M4 at gm/Id 8, MB9 10 um wide | 12.4 (ss_hot, M7b) | 20.5 (ss_cold_low, M7b) | 60.98 (ss_hot) | 64.8 (ff_cold) |
| M4 at gm/Id 8.7, M7 at gm/Id 7, MB9 8 um wide | 23.0 (ss_hot, M7b) | 10.9 (ff_hot_low, M2b) | 61.06 (ff_hot_low) | 66.7 (ff_cold) |

Lowering M4's gm/Id raises nb and mends M2b, but takes M3b out of saturation at ss_hot. Lowering M7's gm/Id moves nm the same way for M3a and M2a. A longer M7 leaves vsg7 where it was and takes the ff_cold phase margin to 58.7 degrees, under the 60 degree row. A wider MB9 gives both windows more room by taking it from the mirror M7. The last variant keeps every device saturated at every corner and crossing, with the gain at 61.06 dB at ff_hot_low, but it leaves M7b 23.0 mV at ss_hot, so it breaks the bound at the signed-off corners and was not taken.

A mend needs wider windows or edges that follow the nodes: cascode bias lines that follow vgs4 and vsg7 (a replica of the driver for vbnc and of the mirror for vbpc), or sinks and mirrors with smaller saturation voltages. Both change the bias lines, which the work on quiet cascode bias lines redesigns. Until then the case stands in `signoff/pending` as `miss:ota_sg13g2:crossing_ff_hot_low` and `miss:ota_sg13g2:crossing_margins`, and `tests/test_crossings.py` holds the ff_hot_low schematic case as an expected failure. The fast, hot process takes M3a out of saturation at every supply, and the low supply takes the gain under the row, so both are the cause. At ff and 125 C, M3a keeps the least margin at 1.2 V and 1.32 V too, -52.9 and -65.3 mV, but the gain holds at 60.37 and 60.76 dB there (`signoff sim signoff/crossings/ota_sg13g2.toml ac op --schematic --corner ff_hot_low --at vdd=1.08,1.2,1.32`, commit f1679e5).

## Predicted poles and margins

The estimates bench (`tiles/ota/operating.py`, a signoff command bench) runs the operating point of the schematic in the ac bench's set-up, finds M1b, M2b, M3b, M4, M5, M6b, M7b and the MIM units by their nets, and builds the parameters of `poles.py` as the paper's equations (5) to (12) define them. It reads each device's gm, gds and terminal capacitances, and C_A and C_C from the kit's MIM model at the corner. It prints the five estimates and the model's margins. Results of `signoff sim signoff/ota_<kit>.toml estimates --schematic --corner C` at commit a615c26, with the 6 pF load, beside the ac bench of the table above (the sizes are those of bd48748):

| kit | corner | p1 (kHz) | p2 (MHz) | p34 (MHz) | z1 (MHz) | z23 (MHz) | PM model / ac (deg) | GM model / ac (dB) | UGBW model / ac (MHz) | gain model / ac (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt | 4.30 | 375.7 | 984.6 | 378.5 | 1529 | 89.8 / 69.4 | 9.6 / 14.1 | 86.3 / 74.0 | 85.6 / 87.4 |
| sky130 | ss_hot | 3.16 | 283.7 | 817.4 | 283.5 | 1197 | 89.9 / 72.2 | 10.2 / 15.8 | 62.8 / 56.2 | 85.5 / 87.4 |
| sky130 | ff_cold | 9.57 | 494.8 | 1173 | 507.8 | 1929 | 89.3 / 66.2 | 8.9 / 13.0 | 119.7 / 98.1 | 81.4 / 83.2 |
| SG13G2 | tt | 45.6 | 424.7 | 638.8 | 423.8 | 848.2 | 80.4 / 69.9 | 11.1 / 12.7 | 92.7 / 77.4 | 64.6 / 66.6 |
| SG13G2 | ss_hot | 56.5 | 323.9 | 494.1 | 328.8 | 620.6 | 81.8 / 71.2 | 12.2 / 13.7 | 62.3 / 53.7 | 59.7 / 61.8 |
| SG13G2 | ff_cold | 42.2 | 537.7 | 773.4 | 533.8 | 1085 | 78.4 / 66.7 | 9.8 / 11.4 | 132.6 / 108.8 | 68.2 / 70.1 |

With one gm/Id for both cascodes, gm2 and gm3 agree within 6 % at every corner, and the second pole and the first zero lie within 3 % of each other. The model puts the phase margin 10 to 23 degrees above the ac bench and the UGBW 12 to 22 % above it. It leaves out the pole of the load mirror on node `nm` (gm7a over the gate capacitance of M7a and M7b) and its zero at twice that frequency. A one-node estimate from the operating point, run once and not part of the bench, put that pole near 144 MHz on sky130 and 409 MHz on SG13G2 at tt for the first sizes. The sizing therefore holds its bounds on the simulated margins and not on the model's. For those sizes the mirror's pole (SG13G2) or zero (sky130) also lay within 10 % of the p2 or z1 estimate (R10), so the pz bench tells the roots apart by their shifts and not by their distance.

ngspice `.pz` on the whole schematic stops at its iteration limit on both kits at every corner, before it reaches the roots above 100 MHz. That run (the roots bench) has been dropped, and the pz bench runs `.pz` on the linear equivalent instead, as described below.

## Pole and zero bench

The pz bench (`tiles/ota/pz_bench.py`, a signoff command bench) takes the estimates from the operating point as the estimates bench does and builds the checked linear equivalent of the netlist (see below). It reads the operating point in one pass (section Reading the operating point, below). It then finds the roots from `inp` to `out` with ngspice `.pz` on that equivalent and on five copies, each with one element added inside the subcircuit: 5 % more C_A, C_C, CB or CL, or a conductance of 5 % of 1/RB beside node B. Each simulated root is followed through the five copies, and its five shifts (d ln|root| / d ln of the element) are set against the shifts of the model's own roots. An estimate takes the root whose shifts lie within 0.25 of the model's on every perturbation, and the runner-up must be 0.15 farther, so the value of the estimate never enters the match. Two roots that follow one root of a copy cannot be told apart, and an estimate of their kind then takes none. For the paper's Table 1 the model's shifts are:

| estimate | C_A | C_C | CB | CL | 1/RB |
|---|---|---|---|---|---|
| p1 | -0.52 | -0.48 | 0.00 | 0.00 | +0.99 |
| p2 | -0.43 | -0.47 | 0.00 | 0.00 | 0.00 |
| p34 | +0.02 | +0.01 | -0.50 | -0.46 | 0.00 |
| z1 | 0.00 | -0.93 | 0.00 | 0.00 | 0.00 |
| z23 | -0.50 | 0.00 | -0.50 | 0.00 | 0.00 |

The bench prints each estimate, its root and their ratio (`p1_ratio` to `z23_ratio`), which the pz rows hold between 0.67 and 1.5. An estimate without an identified root prints no ratio, and its row reads as not measured. The bench exits non-zero on a missing device, a linear equivalent that fails its check, or a copy whose scan accepts no run. `tests/test_pz_bench.py` runs it on the behavioural netlist of Table 1, where every root is found, and with an RC pole on the input as a decoy 8 % from the p1 estimate, 5 % and 8 % above the p34 estimate and 8 % under the p2 estimate, where the decoy is never taken. A decoy 8 % over p2, or 8 % under the pair, follows another root or shifts as it does, and the run fails. With the patch `tests/faults/poles_p2_doubled.patch` applied to a copy of the package, the p2 ratio comes out twice the right one, outside the row. `tests/test_ota_cross.py` holds two second simulations: the dominant pole of `.pz` on the behavioural netlist equals the -3 dB frequency of an ac sweep within 1 %, and the gm4 that the operating point reports lies within 10 % of a finite difference of M4's drain current at the OTA's bias (6.22 mS against 5.79 mS at sky130 tt, so BSIM4's reported gm runs 7 % above the terminal slope).

### ngspice .pz on the OTA

On the OTA schematic `.pz` gives no usable roots, on either kit, at any corner. On sky130 it stops at its iteration limit, a constant of 200 trials for each root in ngspice. On SG13G2 it either stops there too or returns roots that fail the bench's checks (more zeros than poles, or poles right of the axis) without a warning. Each attempt below changed one thing in the deck and was run at tt (one-off runs, not in CI):

| attempt | sky130 | SG13G2 |
|---|---|---|
| `.pz inp 0 out 0 vol pz`, the bench | iteration limit, 7 poles and 5 zeros | 166 poles (114 on or right of the axis) and 232 zeros, no warning |
| poles only (`vol pol`) | iteration limit | 166 poles, 114 on or right of the axis |
| zeros only (`vol zer`) | iteration limit | 166 zeros, no warning |
| input at `inn` | iteration limit | iteration limit |
| current input into node A | iteration limit, a pole right of the axis | iteration limit |
| `.options pivtol=1e-30 pivrel=0.5`, and `pivrel=1e-6` | iteration limit | iteration limit, or the same roots as the bench |
| `.options klu` | refused for pole-zero analysis | refused |
| `.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15` | iteration limit | iteration limit |
| body resistance network off (`altermod ... rbodymod=0` on every device) | iteration limit | |

We then wrote the OTA's linear equivalent at its operating point (`tiles/ota/linear.py`, the `linear_roots` bench). Every MOS becomes its gm, gmb and gds, its five capacitances with the overlaps, and three transcapacitances for the non-reciprocal part of the charge model. Every MIM unit becomes its capacitance at the corner. Every run checks the equivalent against the full netlist's ac sweep up to where the gain has fallen 20 dB under unity and fails beyond 0.5 dB or 3 degrees. `.pz` stops on the equivalent too, although it holds only linear elements:

| kit, corner | gain error (dB) | phase error (deg) | compared up to (MHz) | `.pz` on the equivalent |
|---|---|---|---|---|
| sky130 tt | 0.27 | 1.56 | 996 | iteration limit |
| sky130 ss_hot | 0.24 | 1.32 | 810 | a pole pair repeated |
| sky130 ff_cold | 0.31 | 1.84 | 1226 | iteration limit |
| SG13G2 tt | 0.004 | 0.03 | 547 | a pole pair repeated |
| SG13G2 ss_hot | 0.03 | 0.09 | 405 | 21 zeros against 17 poles |
| SG13G2 ff_cold | 0.005 | 0.04 | 705 | 23 zeros against 20 poles |

These are the runs of `signoff sim signoff/ota_<kit>.toml linear_roots --schematic --corner C` at commit 518bf18, with the sizes of bd48748. That bench has since been dropped, and the pz and pz_eigen benches print the same check (`linear_gain_error_db`, `linear_phase_error_deg`, `linear_limit_mhz`).

### The roots of the linear equivalent, a study

Since `.pz` gives none, we found the roots of the checked linear equivalent by a generalized eigenvalue solve of its nodal matrices (`tiles/ota/eigen.py`). Each solve rebuilds the response from its roots and requires it to equal a direct solve within 1e-6. On sky130 tt that response matches ngspice's own ac sweep of the same equivalent within 1.3e-9 dB. The `pz_eigen` bench applies the pz bench's identification to these roots and prints its ratios under other names (`p1_eigen_ratio` and so on), so no spec row reads them and they never stand in for `.pz`. Results of `signoff sim signoff/ota_<kit>.toml pz_eigen --schematic --corner C` at commit 612c8fd (estimate over identified root, or the reason none was taken):

| kit, corner | p1 | p2 | p34 | z1 | z23 |
|---|---|---|---|---|---|
| sky130 tt | 4.30 kHz / 3.51 kHz = 1.22 | ambiguous (356 MHz real, 247 MHz pair) | 985 / 709 MHz = 1.39 | 378 / 281 MHz = 1.35 | none |
| sky130 ss_hot | 3.16 / 2.58 kHz = 1.22 | none | 817 / 604 MHz = 1.35 | none | none |
| sky130 ff_cold | 9.57 / 7.77 kHz = 1.23 | ambiguous (424 MHz real, 284 MHz pair) | 1173 / 829 MHz = 1.42 | 508 / 318 MHz = 1.60 | none |
| SG13G2 tt | 45.6 / 37.1 kHz = 1.23 | 425 / 252 MHz = 1.68 | 639 / 430 MHz = 1.49 | none | ambiguous |
| SG13G2 ss_hot | none (0.25 away) | 324 / 205 MHz = 1.58 | 494 / 353 MHz = 1.40 | none | none |
| SG13G2 ff_cold | 42.2 / 34.7 kHz = 1.21 | 538 / 301 MHz = 1.79 | ambiguous (485 and 602 MHz pairs) | none | none |

What the shifts say about the paper's approximations at this sizing:

- p1 comes out 21 to 23 % high at every corner where it was found. Its root shifts by 1.22 where the model's shifts by 1.00 when the conductance beside node B is raised, so the circuit's RB is 22 % above the model's reading of equation (6). One term that reading leaves out is the body effect of the cascodes.
- p2 is the paper's real pole at 4 gm2 gm3 / (Cm (gm2 + gm3)). On sky130 its shift to C_A and C_C is shared between a real pole and a complex pair below it, so the second pole has split, and no root is p2. On SG13G2 one root takes it, and the estimate is 1.58 to 1.79 times that root, past the 1.5 bound.
- p34 comes out 35 to 49 % high, inside the bound but near it. The model's CB and CL are the device capacitances at those nodes, and the pair's shifts to CB and CL agree with the model's within 0.07, so the error is more likely in the gm terms of equation (34) than in the capacitances.
- z1 is found only on sky130 at tt and ff_cold, 35 and 60 % high. z23 is never found. The circuit's zero pair near it is a complex pair in the right half-plane (1.75 GHz on sky130 at tt), whose shift to C_A is 0.1 where the model's is 0.5.
- Pole-zero doublets between 20 and 100 MHz, from the bias network and the load mirror, are not in the fourth-order model and barely move under any of the five perturbations. The roots that share p2's shifts lie above them, at 247 to 424 MHz on sky130.

With this landing's finger counts and the layout's dummies in the schematic, the linear equivalent takes the dummies' capacitances too (a dummy is an off device, so only its capacitances count), and it matches the full sweep within 0.27 dB and 1.5 degrees on sky130 at tt. The study there gives p1 4.93 / 4.02 kHz = 1.23, p34 1019 / 720 MHz = 1.42 and z1 408 / 295 MHz = 1.38. No root shifts as p2 does (the nearest 0.25 away), and none as z23 does (0.38 away), so the picture above stands (`signoff sim signoff/ota_sky130.toml pz_eigen --schematic --corner tt` at commit 50722ea).

The pz rows therefore could not be met at this sizing even with converged roots. p2 on SG13G2 and z1 on sky130 at ff_cold fall outside 0.67 to 1.5, and p2, z1 and z23 are not single roots on several corners. Mending the model (the body effect in RB, the mirror pole) is the next step for the pz bench. The bounds stay as they are.

### .pz over scale factors

A probe outside the project found why `.pz` fails on the equivalent. A chain of uncoupled first- and second-order sections that holds exactly the 14 sky130 tt poles fails the same way, with the same false pair at -1.8603e8 +- 1e8j rad/s. An imaginary part of exactly 1e8 rad/s is the search's fixed complex starting guess, which it then accepts as a root, sometimes with no warning. The failure therefore comes from where the roots lie and not from the matrix. Multiplying every capacitance of the equivalent (and the inductors of its derivative nodes) by k moves every root by 1/k, and the search converges at some values of k and not at their neighbours.

The pz bench (`tiles/ota/pz_scan.py`) therefore runs `.pz` on the equivalent at each of 1201 scale factors, log-spaced from 1e-4 to 1e2, in ngspice runs of 50 (`alterparam` and `reset` between them). Pole runs (`vol pol`) and zero runs (`vol zer`) are scanned apart, because they converge at different k. Each run is multiplied back by its k and must first stand on its own:

- no warning or error line in its part of the log, at least one root, no root twice and no pole on or right of the imaginary axis
- at every root, the Newton step to the nearest root of the equivalent's own matrices, from the smallest singular value of G + sC (poles) or of the bordered pencil (zeros) after row and column scaling, is at most 1e-6 of the root

A pole run and a zero run are then taken together when the response rebuilt from their roots and the dc gain of the matrices equals the equivalent's own ngspice ac sweep within 0.1 dB and 1 degree, up to where the gain has fallen 20 dB under unity. Pairs are tried in the order the runs stand, at most 400 of them. The response alone cannot see the p2 and z1 doublet, which the design makes nearly cancel. On the paper's Table 1, doubling or halving both rebuilds within 0.12 dB and 0.41 degrees, and the Newton step at each moved root is then of the order of 1, so the run is refused (R20 in the design review). The eigenvalue roots never enter the bench. The five copies try the base's two accepted k first and then the list outward from them, nearest first, because a 5 % change in one element seldom moves the roots far. Every copy must find a pair on the full equivalent, or else on the equivalent with the bias line `vbp` tied to AC ground, which is used only where it passes the same 0.5 dB and 3 degree check against the full netlist. The bench prints which it used (`pz_tied_lines`) and the base's k (`pz_pole_scale`, `pz_zero_scale`). A scan with no accepted pair fails the bench, and its message gives, for the pole runs and the zero runs apart, the reason that refused the most runs, its count and the first run it refused.

The Newton step is exact to first order. At the 22 distinct eigenvalue roots of the sky130 tt equivalent on the schematic it came out between 6.9e-15 and 3.1e-10, and 1 % off each root between 0.0086 and 0.019 (a one-off script, not committed, on the equivalent that `signoff sim signoff/ota_sky130.toml pz_eigen --schematic --corner tt` wrote at commit 7960ad3). `tests/test_pz_scan.py` holds the cases: a `.pz` output holding the false pair with no warning, the doublet doubled and halved, a root 0.9e-6 and 1.1e-6 off, a pole on and right of the axis, the rebuilt response 0.099 and 0.101 dB or 0.99 and 1.01 degrees off, a missing pole pair, missing, repeated or garbled scan logs, the first good run in either order, and one RC by hand, where the step 1 % above the root is 0.01 / 1.01.

### Reading the operating point

Up to commit 39b3309 the benches read each device parameter with a `let` and a `print`, 18,221 of them for the pz bench on the SG13G2 extracted netlist, and the cost of those lines grew faster than their count. The deck of the operating point and the ac sweep then took 129 to 157 s a corner on SG13G2, whose operating point alone takes about 6 s, and 53 s on sky130. The pz, pz_eigen, estimates and op benches now give every vector they read in `save` lines, run the operating point and write the vectors once to a binary raw file (`write` with `filetype=binary`), which `tiles/ota/command.py` reads. A vector missing from the file, a file left by an earlier run, a file of another kind and an unparsed or non-finite value each fail the bench. ngspice drops the save list at `reset`, so the op bench gives it again at each output level, and a deck that goes on to its ac sweep deletes it first so that the sweep saves the nodes again.

The same deck now takes 10 to 12 s a corner on SG13G2 and 3 s on sky130. These times come from the file times of `signoff sim signoff/ota_<kit>.toml pz -j 3` on the extracted netlists at 39b3309 and at 16fc727, both kits side by side on the 8-core machine. `tests/test_operating_read.py` runs the old reading beside the new one on the schematic of both kits at tt. It holds every value of the pz deck equal to `print`'s 13 digits and every vds and vdsat of the op bench equal to `echo`'s six digits.

## Pole and zero rows

The pz bench on the extracted netlists, from `signoff sim signoff/ota_<kit>.toml pz` at commit 7960ad3 and again at 39b3309, 16fc727 and 79cce2b with the same figures (estimate over identified root, frequencies in MHz, or the reason no root was taken). Every copy found its pair on the full linear equivalent, so `vbp` was never tied to AC ground. The second column is the equivalent's check against the full netlist.

| kit | corner | check | p1 | p2 | p34 | z1 | z23 |
|---|---|---|---|---|---|---|---|
| sky130 | tt | 0.25 dB, 2.92 deg | 0.004926 / 0.003953 = 1.246 | two poles (377 and 219 MHz) shift as the model's does | 693.7 / 488.8 = 1.419 | 408.2 / 257.5 = 1.585 | none, the nearest 0.30 away |
| sky130 | ss_hot | 0.20 dB, 2.77 deg | 0.003518 / 0.002836 = 1.241 | two poles (315 and 185 MHz) | 576.9 / 416.2 = 1.386 | none, the nearest 0.28 away | none, the nearest 0.32 away |
| sky130 | ff_cold | 0.29 dB, 2.94 deg | 0.01117 / 0.008856 = 1.262 | two poles (464 and 255 MHz) | 828.2 / 573.8 = 1.443 | 558.0 / 297.4 = 1.876 | none, the nearest 0.28 away |
| SG13G2 | tt | 0.01 dB, 0.13 deg | 0.04577 / 0.03675 = 1.246 | 420.7 / 263.5 = 1.596 | 572.9 / 387.0 = 1.480 | two zeros (892 and 922 MHz) follow one root when C_A is raised | as z1 |
| SG13G2 | ss_hot | 0.13 dB, 0.41 deg | 0.05653 / 0.04515 = 1.252 | 321.0 / 213.9 = 1.501 | 443.1 / 318.0 = 1.393 | none, the nearest 0.46 away | none, the nearest 0.33 away |
| SG13G2 | ff_cold | 0.01 dB, 0.12 deg | 0.04213 / 0.03418 = 1.233 | 532.2 / 314.0 = 1.695 | two pole pairs (438 and 557 MHz) | none, the nearest 0.33 away | none, the nearest 0.27 away |

The runs at 39b3309, 16fc727 and 79cce2b (`signoff sim signoff/ota_<kit>.toml pz -j 3` on the extracted netlists, three corners of each kit side by side) hold the bench as it read the operating point before and after it came from a raw file, and then with the copies scanning outward from the base's factor. At every corner of both kits the three print the same lines, roots, shifts, estimates, ratios and the equivalent's check alike, except the lines of the scan. From 16fc727 on, the device values are no longer rounded to the 13 printed digits, so up to 41 of the 3,995 lines of the sky130 equivalent, and 1 of the 8,302 on SG13G2, differ in their tenth digit. `.pz` then converged at another scale factor in 10 of the 36 copies, 9 of them on sky130, and the roots it accepted there are the same to the printed digits. The scale factors of the accepted runs at 79cce2b, pole run / zero run, with each run's place in the order tried (a copy tries the base's two first, so 1 means the base's own k, and then the list outward from them):

| kit | corner | base | C_A | C_C | CB | CL | 1/RB |
|---|---|---|---|---|---|---|---|
| sky130 | tt | 0.002818 (291) / 0.01365 (428) | base (1) / base (1) | 0.002851 (3) / base (1) | base (1) / base (1) | base (1) / base (1) | base (1) / base (1) |
| sky130 | ss_hot | 0.002427 (278) / 0.01161 (414) | 0.002455 (3) / 0.007244 (82) | 0.003020 (39) / 0.08128 (339) | base (1) / 0.5012 (655) | 0.002399 (2) / base (1) | base (1) / 0.01230 (10) |
| sky130 | ff_cold | 0.002661 (286) / 0.1349 (627) | 0.003428 (45) / 0.1641 (34) | 0.003350 (41) / 0.1202 (20) | 0.003273 (37) / 0.1622 (32) | 0.002917 (16) / base (1) | base (1) / 0.1334 (3) |
| SG13G2 | tt | 0.003090 (299) / 0.001995 (261) | 0.003055 (2) / base (1) | 0.003162 (4) / base (1) | base (1) / base (1) | 0.003236 (8) / base (1) | base (1) / base (1) |
| SG13G2 | ss_hot | 0.001995 (261) / 0.001413 (231) | 0.002018 (2) / 0.001603 (23) | base (1) / 0.001429 (3) | 0.002089 (9) / 0.001622 (25) | 0.002042 (5) / base (1) | base (1) / 0.001603 (23) |
| SG13G2 | ff_cold | 0.003055 (298) / 0.002427 (278) | 0.003090 (2) / base (1) | 0.003090 (2) / base (1) | base (1) / base (1) | base (1) / base (1) | base (1) / base (1) |

Every accepted pair rebuilt the equivalent's ac sweep within 7.2e-10 dB and 3.0e-9 degrees, and every copy accepted the first pair it tried, in all four runs. At 7960ad3 the two runs took 4 min 56 s (sky130) and 6 min 43 s (SG13G2) side by side on 8 cores, 11.2 and 15.8 CPU minutes, of which the operating point and ac sweep of the full netlist took about 50 s a corner on sky130 and 210 s on SG13G2. At 16fc727, with other runs on the same machine, they took 4 min 0 s and 4 min 6 s, 8.2 and 9.0 CPU minutes, nearly all of it in the scan, which ran 31 to 100 ngspice runs of up to 50 scale factors a corner. At 79cce2b, with the copies scanning outward, the corners need 24 to 52 such runs, and the two runs took 2 min 4 s and 2 min 7 s, 5.3 and 4.4 CPU minutes.

The ratios equal those of the eigenvalue study on the same extracted netlists (the OTA layout note) wherever both identify a root: on sky130 p1 1.25, 1.24 and 1.26, p34 1.42, 1.39 and 1.44 and z1 1.59 and 1.88, and on SG13G2 p1 1.25, p2 1.50 and p34 1.39 at ss_hot and p1 1.23 and p2 1.69 at ff_cold. That study solves the same matrices by another method, so it is the second calculation for the roots. At SG13G2 tt it stopped where two zeros follow one root, which `.pz` shows too. The bench now marks those two zeros untracked and still identifies the poles.

The rows pz_p1 on both kits and pz_p34 on sky130 are met at every corner and are no longer pending. The rest stay in `signoff/pending` with these figures: p2 on SG13G2 lies 1.50 to 1.70 times its root, past the 1.5 bound at every corner, z1 on sky130 1.59 and 1.88 at tt and ff_cold, and the other entries find no single root. The causes are those of the study above (a split p2 on sky130, the load-mirror pole and the signal on the cascode bias lines), and the issue on quiet cascode bias lines and the load-mirror pole takes them up. The bounds and the estimates' forms are unchanged.

## Pole model

`tiles/ota/poles.py` derives the transfer function of the node equations (1) to (4) of the paper on hybrid cascode compensation (section 2.1) with sympy and evaluates the estimates of equations (22) and (33) to (36) with CL, the whole output-node capacitance, in (34) (R1). Results of `pytest tests/test_poles.py` at commit 67a0767:

| case | result |
|---|---|
| Table 1 of the paper against the calculation column of its Table 2 | 35.15 kHz, 177.5 MHz, 987.4 MHz, 161.3 MHz and 1035.8 MHz, all within 2 % |
| Table 1 margins | 87.65 degrees of phase margin and 4.49 dB of gain margin, one unity crossing |
| Cm = 2 pF, CL = 6 pF | each estimate within 10 % of the sympy roots (0.98 to 1.07), while the form of (34) with Cm is 1.84 times the pair |
| the 250 MHz case (Table 1 with gm1 = 7.8 mS) | crossings at 248.8, 770.2 and 933.2 MHz, smallest phase margin -8.4 degrees, gain margin -0.39 dB |
| Table 1 and the 250 MHz case in ngspice | gain, UGBW, phase and gain margins within 0.01 dB, 0.2 %, 0.1 degree and 0.05 dB of `margins()` |

`tests/test_ota_benches.py` runs the committed sky130 ac bench through `signoff sim` on behavioural netlists from `poles.behavioural_netlist()`. On the Table 1 case, with the bench's own load set to 1 aF so that the model's output node is the paper's, the bench prints the margins that `margins()` computes, within 0.2 degrees, 0.1 dB and 0.5 % of the UGBW. On the 250 MHz case (`tests/cases/ota_r2_250mhz.sp`) with the 6 pF load it prints more than one unity crossing and a phase margin under 60 degrees, so the phase_margin row fails, as R2 requires. A run of that case at tt printed 74.4 dB, a first crossing at 279.3 MHz, three crossings, a smallest phase margin of -7.2 degrees and a gain margin of -0.41 dB. The bench's load adds to the model's own output capacitance, which moves the first crossing.

## Quarter-width driver

The ac bench was run on a copy of the schematic with the width of M4 divided by four and the finger count kept, at every corner and both loads, from a scratch project with the committed bench (commit bd48748, the model's column at commit a615c26 with the same sizes).

| kit | corner | PM 6 pF (deg) | PM 2.5 pF (deg) | gain (dB) | UGBW (MHz) | PM of the model, 6 pF (deg) |
|---|---|---|---|---|---|---|
| sky130 | tt | 64.9 | 69.0 | 85.5 | 75.9 | 88.3 |
| sky130 | ss_hot | 60.5 | 67.3 | 77.9 | 57.1 | 87.1 |
| sky130 | ff_cold | 61.5 | 66.3 | 85.5 | 101.1 | 87.9 |
| SG13G2 | tt | 58.6 | 67.7 | 63.5 | 75.6 | 78.2 |
| SG13G2 | ss_hot | 48.6 | 55.5 | 34.0 | 34.4 | 98.2 |
| SG13G2 | ff_cold | 55.8 | 66.0 | 68.4 | 107.6 | 74.8 |

On sky130 the phase margin falls by 2.5 to 11.7 degrees and stays above 60 degrees at every corner and load, by 0.5 degrees at ss_hot with 6 pF, which is what R3 expected. M5 holds the driver's current, so a quarter width lowers gm4 by at most half while Cgs4, most of CB, falls fourfold, and the pole pair scales with sqrt(gm4 / CB). The fault will therefore not fail phase_margin at this sizing, and the miss stands in `todo:ota_sky130:fault_driver_quarter` until the fault is listed with the layout. On SG13G2 the narrow driver needs a higher gate voltage, which lifts node B into the PMOS cascode's headroom, so the gain and the margin both fall and the fault fails phase_margin at all three corners. The estimates bench on the same copies (last column) puts the margin within 3.6 degrees of the unfaulted model on both kits, except at SG13G2 ss_hot, where the operating point is broken (the model's gain falls to 13 dB) and its figures mean nothing. The model leaves out the mirror pole and the lift of node B, so it does not predict this fault.
