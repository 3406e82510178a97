Design review
=============

The OTA is a two-stage amplifier with hybrid cascode compensation, and it is
built with the switched-capacitor integrator from the primitives of this
library on sky130 and SG13G2. Findings R1 to R9 came from working concrete
cases through the architecture note, which was fixed for each of them before
any layout was drawn, and no limit of the specification was eased. The
findings table below gives each finding with its fix and what covers it.
Where a row is cut short, its full account is in the note Probes and random
draws, section Findings in detail, under the finding's id.

Every primitive of the library is built on both kits: ``mos``,
``via_stack`` and ``guard_ring`` with five specimen cells and a sweep of
sizes, then ``diff_pair``, ``mirror``, ``cascode`` and ``mim_array``. ``mos``
draws rows of one or two devices in a finger pattern such as ABBA, and
``cascode`` draws its three forms, each with straps and vias sized for a
given current. The mirror bench runs on the extracted 1:20 mirror, and three
planted layout faults run in every sign-off. The OTA is sized, simulated and
laid out on both kits (see the note OTA layout). After extraction every
binding row is met on each kit at the three signed-off corners, except the
va rows and most pz rows, and the four planted faults are caught. At the
crossing of fast devices, 125 C and 1.08 V, which runs outside CI, the
SG13G2 OTA misses dc_gain with 59.76 dB against 60 dB
(``miss:ota_sg13g2:crossing_ff_hot_low``). The pz rows now print from ``.pz`` over
scale factors, and pz_p1 (both kits) and pz_p34 (sky130) are met (see the
note OTA sizing and schematic results, section Pole and zero rows). The
integrator and the hand-over views come next, and several findings (R21 to
R23, P3 and R12) wait on them or on open issues.

.. list-table:: Sign-off runs of ``.ci/run`` on a clean clone of commit 79cce2b, 2026-12-26 from 03:59:56 to 04:20:23 UTC, pinned to two cores, with an empty HOME and a copy of the shared folder beside the clone
   :header-rows: 1

   * - configuration
     - lock
     - drc
     - lvs
     - pex
     - spec
     - spec check (s)
     - faults
     - verdict
   * - primitives_sky130
     - pass
     - pass, 80 cells
     - pass, 80 cells
     - pass
     - pass
     - 35
     - 3 of 3 caught
     - SIGNOFF PASS
   * - primitives_sg13g2
     - pass
     - pass, 84 cells
     - pass, 84 cells
     - pass
     - pass
     - 39
     - 3 of 3 caught
     - SIGNOFF PASS
   * - ota_sky130
     - pass
     - pass
     - pass
     - pass
     - open: pz_p2, pz_z1, pz_z23, va_gain, va_ugbw
     - 433
     - 4 of 4 caught
     - SIGNOFF OPEN
   * - ota_sg13g2
     - pass
     - pass
     - pass
     - pass
     - open: pz_p2, pz_p34, pz_z1, pz_z23, va_gain, va_ugbw
     - 797
     - 4 of 4 caught
     - SIGNOFF OPEN

The ``mirror_ratio`` row reads at most 0.427 % on sky130 and 0.409 % on
SG13G2 over the three corners, against a limit of 1 %, at ff_cold on both
kits. Every open row of the OTAs stands in ``signoff/pending`` with its
figure. Our layout checks (``tiles/checks/run.py``) pass on all 158 cells in
the same run, the kit's LVS deck on 85 cells, and pytest passes 2006 cases
with 3 expected failures. The lock column is the lock check of each
``signoff run``, which compares the clone with the shared copy beside it.

The whole run took 20 minutes 27 seconds, against 48 minutes 38 seconds
for the clean clone of 39b3309, whose spec checks took 2373 s (ota_sg13g2)
and 1603 s (ota_sky130). Its steps, from the run's file times:

.. list-table:: Steps of the two-core run of 79cce2b
   :header-rows: 1

   * - step
     - time
   * - virtual environment, every GDS and netlist (``make``)
     - 19 s
   * - pytest
     - 171 s
   * - our layout checks and the block counts
     - about 10 s
   * - kit LVS deck on 85 cells, two at a time
     - about 140 s
   * - PCell comparison on 10 sizes and the IHP rule measurements
     - about 33 s
   * - the four ``signoff run`` configurations, two at a time
     - 855 s
   * - ``make area``
     - about 2 s

In the run of 39b3309 most of the time went to the pz bench, which read
the operating point with a ``let`` and a ``print`` for each of 18,221
device parameters on the SG13G2 extracted netlist. Those lines cost more than the operating point
and grew faster than their count, 129 to 157 s a corner against 10 to 12 s
now that the parameters are saved and written once to a raw file (the note
OTA sizing and schematic results, section Reading the operating point). A
clean clone of 16fc727, which read the raw file but still scanned every
perturbed copy from the start of the scale-factor list, took 27 minutes
35 seconds, with spec checks of 1156 s and 755 s. The copies now scan
outward from the base's factor. At 79cce2b the scan is still the largest
part of each OTA spec check, 24 to 52 ngspice runs of up to 50 scale
factors a corner, at 2 to 5 s each, and its cost grows with the number of
factors tried and no faster.

The other steps were timed for growth as well, the kit's LVS deck and the
IHP rule measurements on one free core at 16fc727, outside CI, and the
faults in the run above:

- The kit's LVS deck takes 4 to 6 s a cell on one core, 6.4 s for
  ``ota_sg13g2`` against 4.7 s for ``pair_nmos_min``, so most of it is
  KLayout's start and the deck's set-up. It grows with the number of cells.
- The IHP rule measurements take 0.38 s for all 85 cells on one core.
- The faults take 55 to 72 s a configuration. Each rebuilds a copy of the
  project and runs one check again, so they grow with the number of faults.
- In a pytest run with ``--durations`` at the same code on two other
  cores, the slowest case is the pz bench on the sky130 schematic (34 s),
  and no other takes over 17 s.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With Cm = 2 pF, CL = 6 pF, gm2 = gm3 = 2 mS, gm4 = 4 mS and
       CB = 0.15 pF, .pz puts the complex pole pair at 614.6 MHz, where the
       plan's form of equation (34) gave 1162 MHz, a ratio of 1.89.
     - high
     - CL, the whole output-node capacitance, replaces Cm in (34).
     - OTA sizing. ``tests/test_poles.py`` puts the five estimates within
       10 % of the sympy roots and the Cm form at 1.84 times the pair, over
       the 1.5 bound.
   * - R2
     - The paper's Table 1 gives 87.6 degrees of phase margin with only
       4.5 dB of gain margin, and a 250 MHz design keeps 86 degrees at the
       first unity crossing while it oscillates as a follower.
     - high
     - The ac bench reports the smallest phase margin over all unity
       crossings, the crossing count and the gain margin. Sizing holds
       65 degrees at ff_cold on the schematic and 6 dB of gain margin at
       every corner with both loads.
     - OTA sizing. ``tests/test_poles.py``, ``tests/test_ota_benches.py``
       (phase_margin fails on the 250 MHz case) and ``tests/test_ota.py``,
       and the sizing holds the bounds on both kits.
   * - R3
     - M5 fixes the driver current, so a quarter-width M4 at most halves
       gm4 while Cgs4 falls fourfold, which moved the pole pair by about
       10 % and the phase margin by 0.4 to 8 degrees in worked cases.
     - high
     - No change to the design, which is never weakened to catch a fault.
       The fault's margin is computed before the first layout, and a miss is
       listed with that analysis.
     - OTA sizing. The schematic ac bench misses the fault on sky130
       (60.5 degrees, ``todo:ota_sky130:fault_driver_quarter``) and catches
       it on SG13G2 (48.6 degrees). On the sky130 layout the ``[[fault]]``
       ``ota_driver_quarter`` catches it at 55.4 degrees (ff_cold).
   * - R4
     - Extraction renumbers devices, so a plain pz deck cannot read gm of
       M2, M3 and M4, and an AC fit standing in for a failed .pz could print
       a ratio inside the bounds.
     - medium
     - pz and op are command benches that find devices by the nets na, nb,
       nc and out, sum parallel instances and exit non-zero on a missing
       device or an unconverged .pz. A fit is printed under other names only.
     - OTA sizing and the pz bench. ``tests/test_pz_bench.py`` and
       ``tests/test_operating.py``, and the pz rows stay pending because
       ngspice .pz gives no converged roots on the OTA.
   * - R5
     - A first OTA layout with 66 dB of gain keeps ``ota_sky130:*``, and a
       later fall to 57 dB still reads SIGNOFF OPEN with CI green.
     - medium
     - A ``NAME:*`` row is narrowed in the landing that brings the layout,
       and the locked list is narrowed to the rows then pending at each
       review.
     - Primitives part 1. ``tests/test_pending.py`` (rule in
       ``tiles/checks/pending.py``) fails a configuration with layouts that
       keeps a ``NAME:*`` row, and ``ota_sky130`` keeps only its pz and va
       rows.
   * - R6
     - A dummy at the source end of an ABBA row, with its gate on the source
       rail, has every terminal on s, so LVS drops it as a shorted device
       and the planted dummy fault would pass.
     - medium
     - The gate and outer diffusion of every dummy go to the body tie, in
       ``mos``, ``diff_pair``, ``mirror`` and ``cascode``.
     - Primitives. nmos_dummy passes LVS on both kits with six devices (four
       fingers and two dummies), and the fault ``pair_dummy_removed``, one
       end dummy of the diff pair deleted, fails LVS of pair_nmos_min on
       both kits (da shorted to the body).
   * - R7
     - ``make`` built the datasheet, which reads figures that only the
       sign-off runs of ``make check`` produce, so a clean clone stops or
       skips it.
     - medium
     - The datasheet is written after the sign-off runs from their
       report.json and values.csv, and fails on a missing or stale input.
     - Views. ``make check`` on a fresh clone, and a pytest case with no
       values.csv that must fail (``todo:views_*:datasheet``).
   * - R8
     - An uncontacted cascode middle leaves nodes A and C, which carry the
       input drains and both compensation capacitors, with nothing to wire
       to or label.
     - medium
     - A contacted-middle form of ``cascode``, used on both halves of the
       OTA.
     - Primitives. ``tests/test_cascode.py`` requires ``mid`` on metal, and
       LVS of ``ota_sky130`` passes in ``signoff run
       signoff/ota_sky130.toml``, where LVS catches the fault
       ``ota_node_a_cap_open``.
   * - R9
     - At ss, -40 C and 1.62 V an 80/0.5 input pfet needs 1.2 V of
       source-gate voltage at 100 uA, which leaves vcm at 0.2 to 0.29 V and
       M4 near the edge of saturation with the output at vcm.
     - noted
     - vcm near 0.25 V on sky130, the ac bench holds the output at
       vcm + 0.125 V, and the sizing code checks M4 at vcm.
     - OTA sizing, which judges the crossings too. After extraction at ss,
       -40 C and 1.62 V the op bench leaves the sky130 tail M8 59.8 mV
       (OTA layout, section Corner crossings, commit f1679e5). On SG13G2 the
       fast, hot crossing takes M2b and M3a out of saturation
       (``miss:ota_sg13g2:crossing_ff_hot_low``).
   * - R10
     - A doubled p2 estimate of 240 MHz is matched to an unmodelled
       load-mirror pole at 265 MHz and reads 0.90.
     - high
     - The pz bench identifies each root by its shifts under small
       perturbations of C_A, C_C, CB, CL and RB, never by its value, and
       fails an ambiguous match.
     - pz bench. ``tests/test_pz_bench.py`` sees the doubled p2 of
       ``tests/faults/poles_p2_doubled.patch`` land at twice the ratio,
       outside the row. The worked case is in the note Probes and random
       draws, section Pole and zero identification.
   * - R11
     - MIM dummies with tied plates, MOS dummies whose terminals share one
       net, and one NMOS ring among several are invisible to LVS.
     - high
     - Our own klayout.db count of rings, MOS dummies and MIM dummy units by
       kind and position.
     - Primitives and OTA layout on sky130. The count catches
       ``mim_dummy_removed`` on both kits while LVS passes
       (``tests/test_matched.py``) and ``ota_nmos_ring_removed`` on the OTA
       (``tests/test_ota_layout.py``), and the LVS probes are in the note
       Probes and random draws, section Removed dummies and rings.
   * - R13
     - With seed 1225 and 25 draws for each kit only 9 sky130 and 11 SG13G2
       MOS devices were drawn and DRC clean, and a second draw found a d to s
       short on a wide stacked sky130 NMOS of 8 fingers.
     - high
     - Short fingers get their drain and source columns lengthened apart,
       tap-row metal1 covers its end cuts, the drain via stack stands clear
       to the right, and a bottom gate row puts the tap above the device.
     - A sweep of 23 cells for each kit (37 since the MOS rows were added),
       run on every landing, with ``tests/test_generators.py``,
       ``tests/test_rings.py`` and ``tests/test_sweep.py``. See the note
       Probes and random draws, section Random draw of the MOS generator
       (R13).
   * - R14
     - In an ABBA row a poly bar joining fingers 0 and 3 runs over the ends
       of fingers 1 and 2, so a second bar at the same end would short ga to
       gb.
     - high
     - A row holds at most two gate nets, each with its bar at its own end,
       and gates contacted at both ends need a row of one gate net.
     - MOS rows. ``tests/test_rows.py``, and ABBA with both assignments of
       the gate ends in the sweep, DRC and LVS clean on both kits.
   * - R15
     - In AAAAABAAAAA, or a 1:20 mirror with a one-finger reference in the
       middle, the reference drain touches an output finger's diffusion of
       another net.
     - high
     - Each run starts and ends on its source, so an odd run with devices
       on both sides is refused. A mirror unit is two half-width fingers, so
       1:20 is 2 + 40 fingers with the reference drain in the middle.
     - MOS rows. ``parse_pattern`` refuses AABAA naming R15, and the sweep's
       mirror rows of ratio 1, 2, 19 and 20 are DRC and LVS clean on both
       kits.
   * - R16
     - M6 carries about twice M2's current, so in one strip (W6 = W2) it
       runs at a much higher inversion level and eats the node-B margin.
     - medium
     - The sizing fixes W6 = W2 and W7 = W3 and checks node B, or asks for
       the two-row form. The layout refuses a sizes file that the chosen
       form cannot draw.
     - Primitives. The one-strip ``cascode`` refuses unequal devices naming
       R16 and two two-row specimens pass DRC, LVS and extraction on both
       kits. ``tests/test_ota_layout.py`` holds the OTA layout's refusals.
   * - R17
     - The sky130A technology LEF rates a via1 cut at 0.29 mA at 90 C and
       SG13G2 at 0.4 mA at 105 C, so one table for both kits would judge a
       2 x 2 array good for 1.6 mA where sky130's own figure gives 1.16 mA.
     - medium
     - Each kit's own table, carried to 125 C by Black's equation with
       n = 2 and Ea = 0.9 eV (factors 0.2825 and 0.4997), sizes straps,
       via1 arrays, metal1 columns and the contacts under them.
     - MOS rows and cascodes. ``tests/test_rows.py`` and
       ``tests/test_cascode.py``, and four cascodes at the OTA's
       folded-branch sizes pass DRC, LVS and extraction on both kits.
   * - R18
     - At minimum length a contacted middle's via pad beside a riser misses
       the metal1 space by 0.06 to 0.115 um.
     - noted
     - Jog the riser or widen the pitch, and hold minimum-length contacted
       cascodes in the sweep.
     - Primitives. Every column of the contacted cascode lands on its own
       via1 under its strap, and cascode_contacted_lmin_f1, _lmin_f4 and
       _pmos_lmin_f4 pass DRC, LVS and extraction on both kits.
   * - R19
     - The draw with seed 2512 on commit 336e8a4 left an SG13G2 diff pair of
       4 fingers of 0.15/1.74 um in 2 rows at 0.5 mA failing DRC (V2.c1,
       M3.b and M3.e), because each riser widened for its current only
       after the straps were run.
     - high
     - ``riser_fit`` gives every riser its final width from its straps and
       current before anything is placed. Neighbouring risers keep the
       wide-line metal3 space, and ``riser`` refuses a width under its fit.
     - Sweep cells ``pair_nmos_wmin_l1740_f4_r2_i500`` (SG13G2) and
       ``pair_nmos_w695_lmin_f6_r2_i469`` (both kits), the minimum-width
       pairs and ``tests/test_pair.py``. See the note Probes and random
       draws, section Random draw of the matched groups (R19).
   * - R12
     - ``va_gain`` (at most 1.0 dB) and ``va_ugbw`` (at most 10 %) have an
       upper limit only, so signed errors (model minus netlist) would pass a
       model at -20 dB or -50 %.
     - medium
     - The va bench must print absolute errors and is tested with a model
       just past each limit on the low side and on the high side.
     - Not built yet. The rule is carried by ``todo:views_*:veriloga`` and
       ``ota_*:*`` (see the note Probes and random draws, section Signed
       model errors).
   * - R20
     - The response rebuilt from .pz roots cannot see the p2 and z1 doublet,
       which the design makes nearly cancel. With the mirror pole at 1 GHz
       the model puts p2 at 321.8 MHz and z1 at 320.0 MHz, and a run with
       both doubled or halved still rebuilds within 0.042 dB and
       0.16 degrees.
     - high
     - Every accepted root must also pass its own test on the matrices of
       the linear equivalent, a Newton step from the smallest singular value
       of G + sC at each pole and of the bordered pencil at each zero. The
       eigenvalue roots can reject a run but never supply one.
     - ``tests/test_pz_scan.py``, the case with the doublet doubled and
       halved.
   * - R21
     - Raising the load-mirror pole is not a monotonic mend. On a seven-node
       model, moving it from 144 to 200, 230 and 260 MHz moved the z1 root
       from 400 to 555, 677 and 876 MHz, and near 262 MHz a zero pair turned
       between real and complex from one perturbed copy to the next.
     - high
     - Each root's perturbation signature is mapped against the mirror pole
       and the bias-line decoupling at every corner before any layout.
     - Not built yet (the issue on quiet cascode bias lines and the
       load-mirror pole).
   * - R22
     - At the slow, cold, low-supply crossing (ss, -40 C, 1.08 V) the SG13G2
       input switch, a 10/0.13 NMOS beside a 20/0.13 PMOS, is 270 ohm at
       0.3 V, 3.9 kohm at 0.5 V and 9.2 kohm at 0.55 V. At mid-range it
       barely conducts, which gives a 23 ns time constant on Cs = 2.5 pF.
     - high
     - Switches are sized over the whole signal range at every corner and
       crossing, the SG13G2 input switch is made wider or bootstrapped, and
       the gain figure takes a 0.25 V transfer.
     - Not built yet (the integrator issues).
   * - R23
     - The redraw rule traded margin for the area target. The stack is
       9,817 um2 against the 10,000 um2 target, which leaves room for
       0.37 pF of sky130 MIM, while decoupling two bias lines may need
       several pF.
     - medium
     - Redraw only past 15,000 um2. The area target never costs a binding
       row its margin, and the decoupling capacitors are in the sizing's
       area model.
     - Not built yet (the issue on quiet cascode bias lines).
   * - P1
     - ngspice .pz accepts its own fixed complex starting guess as a root. A
       chain of uncoupled first- and second-order sections holding exactly
       the 14 sky130 tt poles fails as the OTA's linear equivalent does,
       with the same false pair at -1.8603e8 +- 1e8j rad/s, and with two or
       more complex pairs the search can return 4 of 10 poles with no
       warning.
     - high
     - The pz bench accepts a .pz run only when each root passes its own
       matrix test, no pole lies on or right of the axis, and the rebuilt
       response matches the equivalent's ac sweep within 0.1 dB and
       1 degree.
     - ``tests/test_pz_scan.py``, where a .pz output holding the 1e8 rad/s
       false pair with no warning is refused.
   * - P2
     - Multiplying every capacitance of the linear equivalent (and the
       derivative inductors) by k moves every root by 1/k, and .pz converges
       at some k and not at their neighbours. On sky130 tt vol pol converged
       at 5 of 601 values of k between 1e-3 and 1, and vol zer at
       k = 0.149624.
     - high
     - The pz bench scans a fixed list of scale factors, pole and zero runs
       apart, and takes the first pair that passes the check.
     - ``tests/test_pz_scan.py`` and the pz runs in the OTA sizing note,
       section Pole and zero rows.
   * - P3
     - The cascode bias lines vbnc and vbpc, which the paper's four-node
       model leaves out, carry signal at hundreds of MHz. Tying either to AC
       ground in the linear equivalent moves the phase by 19 and 32 degrees
       at sky130 tt.
     - medium
     - The lines are decoupled and the mirror pole is kept above the
       unity-gain frequency.
     - Not built yet (the issue on quiet cascode bias lines and the
       load-mirror pole). The pz bench may tie vbp alone to AC ground, only
       where that reduced equivalent passes the 0.5 dB and 3 degree check
       against the full netlist.

The locked pending list now holds a ``NAME:faults:*`` and a ``miss:NAME:*``
row for every configuration, so a planted fault that is not caught, or a
failing case of our own, can be listed by name with its reason.
