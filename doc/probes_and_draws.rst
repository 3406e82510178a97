Probes and random draws
=======================

The findings of the design review are listed there in one short table. The
worked cases, LVS probes and random draws behind them are kept here, with
their figures, seeds, commits and run names as they were recorded.

Findings in detail
------------------

R1
~~

The failing case is the plan's form of equation (34) of the paper on hybrid
cascode compensation, which gave 1162 MHz for a pair that .pz puts at
614.6 MHz (Cm = 2 pF, CL = 6 pF, gm2 = gm3 = 2 mS, gm4 = 4 mS and
CB = 0.15 pF). ``tests/test_poles.py`` holds a case with Cm = 2 pF and
CL = 6 pF whose five estimates lie within 10 % of the sympy roots, while the
Cm form of (34) is 1.84 times the pair, over the 1.5 bound. With the OTA
layout, the pz rows run on the extracted netlist.

R2
~~

The non-dominant pair is lightly damped. Besides the paper's Table 1 and the
250 MHz follower, a design at 65 degrees at tt fell to 56 degrees at ff_cold
with 40 fF of wiring on node B.

``tests/test_poles.py`` reproduces 87.65 degrees and 4.49 dB from Table 1.
``tests/test_ota_benches.py`` runs the ac bench on behavioural netlists. It
prints the Table 1 margins and fails the phase_margin row on the 250 MHz
case (three crossings, -7.2 degrees). ``tests/test_ota.py`` holds the sizing
bounds just inside and just past 65 degrees at ff_cold, 6 dB of gain margin
and 50 mV, on the simulated figures. The sizing holds them on both kits (see
the note OTA sizing and schematic results).

R3
~~

The worked cases moved the phase margin by 0.4 to 8 degrees, never under
the specification's limit.

The schematic ac bench was run on a copy of the sizes with M4 a quarter as
wide, at all three corners and both loads (see the note OTA sizing and
schematic results). On sky130 the least phase margin is 60.5 degrees
(ss_hot, 6 pF), so the fault will not fail phase_margin at this sizing, and
the miss stands in ``todo:ota_sky130:fault_driver_quarter`` until its
``[[fault]]`` comes with the layout. On SG13G2 the margin falls to
48.6 degrees (ss_hot, 6 pF), because the narrow driver also lifts node B and
squeezes the PMOS cascode, and the fault is caught there. The estimates
bench (``poles.py`` on the operating point) keeps 87 to 88 degrees on sky130
with the fault, because the model leaves out the load mirror's pole, so it
does not predict the fault.

On the sky130 OTA layout the ``[[fault]]`` ``ota_driver_quarter`` of
``signoff/ota_sky130.toml`` runs the ac bench on the extracted netlist. The
wiring on nodes B and out takes the margin to 55.4 degrees at ff_cold and
under 60 degrees at every corner, so the fault is caught there (see the note
OTA layout). The design was not changed for it.

R4
~~

``tiles/ota/pz_bench.py``, ``operating.py`` and ``op_bench.py`` are command
benches that find the devices by their nets. A netlist without M4, a garbled
or truncated netlist, a .pz log with no roots and a search that gave up each
make them exit non-zero (``tests/test_pz_bench.py``,
``tests/test_operating.py``). ngspice .pz gives no converged roots on the
OTA, so the pz rows stay pending (see the note OTA sizing and schematic
results).

R5
~~

A pytest case (``tests/test_pending.py``, rule in
``tiles/checks/pending.py``) fails when a configuration with layouts keeps a
``NAME:*`` row. ``primitives_sky130:*`` and ``primitives_sg13g2:*`` were
narrowed to the ``mirror_ratio`` row, which was removed once the mirror
bench passed. The OTA layout on sky130 removed the rows of ``ota_sky130``
that the extracted netlist meets (dc_gain, ugbw, phase_margin, settling,
supply_current, area) in the landing that brought the layout, and only the
pz and va rows stay, with their reasons.

R8
~~

``cascode`` has a contacted form whose middle is the port ``mid`` on a
metal2 strap. The contacted specimens at minimum length with one and four
fingers, a PMOS one, an odd size and an 8-finger one pass DRC, LVS and
extraction on both kits, and a test requires ``mid`` on metal
(``tests/test_cascode.py``). On the sky130 OTA layout the two-row form of
the folding sinks and loads brings nodes A and C out at ``mid`` to the
trunks na, naa, nc and nca. LVS of ``ota_sky130`` passes in ``signoff run
signoff/ota_sky130.toml``, where the fault ``ota_node_a_cap_open`` is caught
by LVS.

R9
~~

vcm is 0.25 V on sky130 and 0.35 V on SG13G2, and the op bench checks every
signal-path device with the output at vcm, vcm + 0.125 V and vcm + 0.25 V.
On the schematic the least margin is 110.6 mV on sky130 and 52.9 mV on
SG13G2 over the three corners (see the note OTA sizing and schematic
results). After extraction at the slow, cold crossing (ss, -40 C, 1.62 V)
the sky130 tail M8 keeps 59.8 mV (see the note OTA layout, section Corner
crossings).

R10
~~~

``tests/test_pz_bench.py`` finds every root of the paper's Table 1 by its
shifts, keeps an RC decoy 5 to 8 % from an estimate out of the match, fails
two roots that shift alike in either order, and sees the doubled p2 of
``tests/faults/poles_p2_doubled.patch`` land at twice the ratio, outside the
row. On the OTA the case is real. For the first sizes a one-off estimate put
the load mirror's pole or zero within 10 % of the p2 or z1 estimate on each
kit (see the note OTA sizing and schematic results). The worked case is in
the section Pole and zero identification below.

R11
~~~

``tiles/checks/matched.py`` requires each row's dummy count at both ends and
none inside, and a full MIM array with every place of the dummy ring taken.
``tiles/checks/run.py`` runs it with the ring count on every specimen. Tests
remove a dummy gate, a ring and a MIM dummy unit from copies of built GDS
files (``tests/test_matched.py``), and the fault ``mim_dummy_removed`` is
caught by the count on both kits while LVS of the faulted arrays passes.

On the sky130 OTA layout ``tiles/checks/counts.py`` counts the block's
rings, MOS dummies and MIM units by kind and position against the manifest
that ``tiles/ota/layout.py`` writes, in ``make test``. Tests remove one NMOS
ring, one MOS dummy and one MIM unit from copies of the block's GDS
(``tests/test_ota_layout.py``), and the command fault
``ota_nmos_ring_removed`` is caught by the count. The block has no MIM dummy
units (see the note OTA layout), so its MIM case removes a capacitor unit.
The LVS probes are in the section Removed dummies and rings below.

R14
~~~

A second bar at the same end would be crossed by the other net's fingers.
With two gate nets, the other net's fingers stop a poly space short of the
bar, and the bar keeps an endcap plus a poly space from the diffusion.
``parse_pattern`` refuses a third gate net, and ``row`` refuses two nets at
one end and both-end contacts with two nets, each naming R14
(``tests/test_rows.py``). The sweep holds ABBA with both assignments of the
gate ends, DRC and LVS clean on both kits.

R15
~~~

A test checks the column order s da s db s da s of AABBAA. The ``mirror``
primitive draws every unit as two half-width fingers, and its 1:20 specimen
is the mirror bench's.

R16
~~~

The one-strip forms of ``cascode`` refuse unequal widths or lengths naming
R16, and the ``two_row`` form joins a lower and an upper row of their own
sizes on metal2 at ``mid``. Two two-row specimens (2/1 under 1/0.25, 3/0.5
under 1.5/0.5) pass DRC, LVS and extraction on both kits.

On the sky130 OTA layout the sizing asks for the two-row form in the sizes
file and gives each lower and upper device one finger count.
``tests/test_ota_layout.py`` holds the refusals of unequal finger counts, of
the one-strip form with unequal devices, of an unknown or missing form and
of pair fingers that are no multiple of four, and draws the one-strip form
when the devices are equal.

R17
~~~

Strap current runs on metal1 and metal2. In the MOS rows a current just
under and just past one cut's rating gives one and two via1 on the drain
column on each kit, a strap is the narrowest one that carries its current,
and the derating factors and the sky130 via1 rating are checked against a
hand calculation (``tests/test_rows.py``).

``cascode`` takes the lower and the upper device's current, and its mid
straps, two-row bridges and the vias under them carry the larger. A current
just under and just past the minimum bridge's rating (0.2998 mA on SG13G2
and 0.1107 mA on sky130 by hand) keeps and widens the bridge, and a bridge
wider than the overlap of the two mid straps is refused with its bound
(``tests/test_cascode.py``). Four cascodes at the OTA's folded-branch sizes,
M6 under M2 at 0.2 and 0.1 mA and M7 under M3 at 0.1 mA in one strip and in
two rows, pass DRC, LVS and extraction on both kits.

R18
~~~

The contacted cascode lands every column, mid included, on its own via1
under its metal2 strap, so no riser stands beside the mid column. At minimum
length the landings keep 0.17 um of metal1 space against m1.2 = 0.14 um on
sky130 and 0.30 um against M1.b = 0.18 um on SG13G2.
cascode_contacted_lmin_f1 and _lmin_f4 (NMOS) and _pmos_lmin_f4 pass DRC,
LVS and extraction on both kits.

Second review of the plan
-------------------------

Three further cases were worked through the architecture note. All three
are real, and the plan as first written would miss each of them. None of the
parts they concerned was built at the time, so each gave a rule that the
part must follow and named the pending row that carries it.

Pole and zero identification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pz bench divides each estimate by the nearest .pz root of the same kind,
and that can hide a factor of 2 on the rows ``pz_p2``, ``pz_p34``,
``pz_z1`` and ``pz_z23``. A doubled p2 estimate of 240 MHz against a true
120 MHz is matched to an unmodelled load-mirror pole instead. With
gm7 = 1 mS and 0.6 pF on the mirror gate, that pole sits at
1e-3 / (2 pi 0.6e-12) = 265.3 MHz, and the row reads 240 / 265.3 = 0.90,
inside the specification's bounds. The case is real, and the plan as first
written would pass it.

At that review only the arithmetic above was checked. Nothing was simulated,
because the pz bench did not exist yet.

The pz bench must identify each root without using its estimate. For
example, it can track the roots while C_A, C_C, CB and CL are perturbed in
turn and pick the root that moves as the model in ``poles.py`` predicts. An
ambiguous match must fail the bench. Its tests include a doubled estimate
and a decoy root near it. The rule is carried by ``ota_sky130:*`` and
``ota_sg13g2:*`` (the pz rows), and the bench as built is described under
R10 above.

Removed dummies and rings
~~~~~~~~~~~~~~~~~~~~~~~~~

Three kinds of removal can pass LVS:

* MIM dummies have both plates tied, so they are shorted devices that LVS
  drops.
* In the OTA, a MOS dummy beside a source diffusion of M4 to M7 has its
  source and body on one rail, so all its terminals short. The same holds
  for M8 and for any bias device whose source is on the rail of its body.
* One NMOS guard ring removed from the OTA leaves the substrate tied through
  the other rings.

The case is real for LVS alone. We ran two LVS probes with ``signoff run
--only lvs`` on copies of nmos_ring_sky130:

* The schematic was given two more dummies with all four terminals on b,
  and the layout was left without them. LVS passed (4 devices and 4 ports
  match), so a fully shorted dummy can be removed unseen. Our device
  check reported 2 drawn devices against 4 in the schematic.
* The tap of the ring was deleted. LVS failed on the untied substrate, so a
  lone ring cell does show its ring. The OTA with several rings was not
  probed, because it was not built then.

Our layout checks count the tap pieces and closed tap rings of every
specimen and compare the drawn devices, dummies and MIM units included, with
the schematic. ``tiles/checks/matched.py`` adds the count by position: the
dummies at each end of each MOS row, and the dummy ring of each MIM array.
The pytest cases remove one dummy gate from nmos_dummy and from
pair_nmos_min, cut a 5 nm gap in the ring of each ring specimen, take the
ring out of mirror_nmos_4, and remove a dummy unit from mim_integrator and
mim_odd_3x5, and each must fail, on both kits.

We ran one more LVS probe with ``signoff run --only lvs`` on a copy of the
project with ``tests/faults/mim_dummy_removed.patch`` applied.
mim_integrator and mim_single_4x4 passed LVS on both kits with their corner
dummy unit gone, while our unit count failed all eight arrays that have a
ring. The OTA's rings and dummies are carried by ``ota_*:*``, and the dummy
ring of the integrator's capacitor array by ``integrator_*:*``.

Signed model errors (R12)
~~~~~~~~~~~~~~~~~~~~~~~~~

The rows ``va_gain`` (at most 1.0 dB) and ``va_ugbw`` (at most 10 %) have an
upper limit only. If the va bench prints signed errors (model minus
netlist), a model with far too little gain or bandwidth passes, for example
at -20 dB or -50 %. The case is real for the plan, as read from the locked
limits files.

Nothing was simulated, because the Verilog-A model and the va bench do not
exist yet.

The va bench must print absolute errors. It is tested with a model just past
each limit on the low side and on the high side. The rule is carried by
``todo:views_*:veriloga`` and ``ota_*:*``.

Random draw of the matched groups (R19)
---------------------------------------

A random draw of the matched groups (seed 2512, 40 draws for each kit of
pair, mirror, cascode and MIM array, on commit 336e8a4) left one SG13G2
cell failing DRC, a diff pair of 4 fingers of 0.15/1.74 um in 2 rows at
0.5 mA. The deck reported V2.c1 at the right end of the metal2 straps and
M3.b and M3.e between the metal3 risers. The draw was made with a script
that is not part of the project, so its counts are not repeated here. The
committed draw in the section Random draws was run with the same seed.

The pair's risers were placed at their least width, the metal2 straps were
run to the outermost riser, and only then did each riser widen until it held
the via2 cuts for its current. At 0.5 mA the da riser grew from 0.505 to
0.61 um into the ga riser (0.105 um apart against M3.b = 0.21 um), its cuts
passed the strap end (V2.c1), and the 0.505 um s riser stood at the plain
space from its neighbour where M3.e asks 0.24 um beside a line over
0.39 um. On sky130 the same growth shorted da to ga in a 6-finger pair at
0.3 mA and more, which a trial draw of the new draw script found.

``riser_fit`` gives every riser its final width from its straps and current
before anything is placed. Neighbouring risers keep the wide-line metal3
space, and ``riser`` refuses a width under its fit. The case is held by the
sweep cells ``pair_nmos_wmin_l1740_f4_r2_i500`` (SG13G2) and
``pair_nmos_w695_lmin_f6_r2_i469`` (both kits), and by the minimum-width
pair at 0.1, 0.5 and 1 mA, with 2 or 4 fingers in 2 or 4 rows, on each kit
where the contacts carry the current (5 cells on sky130 and 8 on SG13G2).
Pytest cases check the risers' metal3 space, the via2 cuts inside the strap
ends and the fit's column count (``tests/test_pair.py``).

At the kit minimum width each source and drain column holds one contact,
and a column between two fingers of one device carries 2 / (rows x fingers)
of its current. sky130's mcon is rated 0.36 mA x 0.2825 = 0.1017 mA at
125 C and SG13G2's Cont 0.3 mA x 0.4997 = 0.1499 mA, so the survivor's
0.125 mA a column is refused on sky130 with that bound and the technology
LEF named. The survivor is a sweep cell on SG13G2 only, and a pytest case
holds its bound on each kit (0.4068 and 0.5996 mA a device), drawing at
0.1 % under it and refused at 0.1 % past it. The same cases list every
neighbour that a kit refuses.

Random draw of the MOS generator (R13)
--------------------------------------

A random draw of MOS specimens found that the generator held only at its
five specimens. The draw and its figures are those of the review. The
causes were found by drawing the listed cases and reading the generator.

With seed 1225 and 25 draws for each kit, 9 of 25 sky130 and 11 of 25
SG13G2 devices were drawn and DRC clean. Multi-finger devices under about
1 um a finger were refused. Tap rows of some lengths gave met1.5, a narrow
stacked device met3.2, and a stacked 8-finger PMOS M1.b. A second draw
found a d to s short on a wide stacked sky130 NMOS of 8 fingers.

The generator was changed as follows:

* A finger too short for both metal2 straps gets its drain columns
  lengthened upwards and its source columns downwards.
* The metal1 of a tap row reaches the end cover of its end cuts.
* The drain via stack stands to the right of every shape from metal2 up and
  is fed on metal2, where it used to overlap the next source column.
* With the gate row at the bottom, the tap goes above the device beside the
  dummy ties, which used to cross the source columns to reach it.

The change is held by a sweep of 23 cells for each kit in both primitives
configurations (37 since the MOS rows were added), run on every landing, and
by pytest cases for each cause (``tests/test_generators.py``,
``tests/test_rings.py``, ``tests/test_sweep.py``).

We ran the sweep through ``signoff run --only drc,lvs`` twice, on the
generator before the change (commit 4c74629, with the sweep's parameters
added to its specimen list) and after it:

.. list-table::
   :header-rows: 1

   * - generator
     - kit
     - refused
     - drawn, failing
     - failures
   * - before
     - sky130
     - 9 of 23
     - 8 of 14
     - m1.5 on four tap rows, m1.2 to m3.2 on two stacked single fingers,
       d to s shorts on both stacked 8-finger devices, an s to b short and
       li.3 on the bottom-gate device
   * - before
     - SG13G2
     - 9 of 23
     - 3 of 14
     - M1.b at (5.365, 1.665) and (4.06, 3) on the stacked 8-finger
       devices, an s to b short on the bottom-gate device
   * - after
     - sky130
     - 0 of 23
     - 0 of 23
     -
   * - after
     - SG13G2
     - 0 of 23
     - 0 of 23
     -

The refusals before the change were all "finger too narrow for separate
source and drain straps". Before the mending, the generator was split into
its drawing steps with no other change, and the five specimens and a set of
random parameters gave the same shapes and ports before and after the split.
The random set came from a scratch script that was not kept, so its count is
left out.

After the change the generator was drawn at random again. The draws of that
time were made with scratch scripts that were not kept, so their figures are
left out here, and the section Random draws below gives the same seeds run
with the committed script.

Faults found by earlier draws
-----------------------------

These draws were made with scratch scripts that were not kept. What each
found is the fault, its fix and the case that now holds it. Their counts are
not repeated, because the runs cannot be made again.

* MOS rows, on the working tree before commit e88f07e: LU.a on SG13G2 PMOS
  rows with a row tie and fingers of about 20 um. ``check_tie_reach`` now
  refuses a row tie beyond the kit's latch-up distance and asks for a ring.
* MOS rows, on commit e88f07e: M2.e at (8.41, 0.22) on an SG13G2 ABBA row,
  where a wide drain strap faced a narrow source strap at the plain space.
  Fixed in db424be, with the case in the sweep as
  ``pmos_abba_one_gate_w885_l1685_d2_row``. The same draw had an SG13G2
  NMOS of 18.64 um fingers refused, because our reach check measured to the
  tap's middle where SG13G2 measures to its edge, 150 nm too strict. Fixed
  in db424be, with the case in ``tests/test_rings.py``.
* ``cascode``, on the working tree before commit 650f191: three SG13G2
  two-row cells failed M2.e, because one metal2 block joining the two mid
  straps was a wide line beside the next strap. It was replaced by bridges
  of the metal2 minimum width over the lower row's mid columns, and a test
  holds that case.
* Matched groups, on commit 336e8a4 with seed 2512: the pair's risers (R19).

Random draws
------------

``tiles/draw.py`` (``make draw SEED=N COUNT=N FAMILY=mos|group``) draws
legal parameters from a fixed seed, builds each cell, runs our layout
checks and ``signoff run --only drc,lvs``, and prints the drawn, refused
and failing counts for each kit. The parameter ranges are in the README
(Random draw). We ran again every seed quoted in this note with it, each at
the largest count quoted for that seed, and one new seed for each family.
The same seed draws other parameters than the lost scripts did, so these
figures replace theirs. A cell that the generator refuses with a message
counts as refused, not as failing.

.. list-table:: Draws with ``make draw`` at commit 4e43ca1, 2026-12-25 from 13:23 to 13:41 UTC
   :header-rows: 1

   * - family
     - seed
     - draws for each kit
     - sky130 refused
     - sky130 failing
     - SG13G2 refused
     - SG13G2 failing
   * - group
     - 2512
     - 40
     - 3
     - 0
     - 3
     - 0
   * - group
     - 1225
     - 25
     - 1
     - 0
     - 0
     - 0
   * - group
     - 2612
     - 40
     - 1
     - 0
     - 2
     - 0
   * - group
     - 77
     - 10
     - 0
     - 0
     - 0
     - 0
   * - group
     - 5151 (new)
     - 40
     - 1
     - 0
     - 2
     - 0
   * - mos
     - 1225
     - 30
     - 10
     - 0
     - 3
     - 0
   * - mos
     - 77
     - 30
     - 9
     - 0
     - 6
     - 0
   * - mos
     - 31
     - 60
     - 21
     - 0
     - 12
     - 0
   * - mos
     - 1010
     - 60
     - 22
     - 0
     - 14
     - 0
   * - mos
     - 2020
     - 60
     - 22
     - 0
     - 5
     - 0
   * - mos
     - 3131
     - 60
     - 10
     - 0
     - 13
     - 0
   * - mos
     - 1212
     - 60
     - 17
     - 0
     - 14
     - 0
   * - mos
     - 4545
     - 60
     - 24
     - 0
     - 13
     - 0
   * - mos
     - 5151 (new)
     - 60
     - 18
     - 0
     - 11
     - 0
   * - mos
     - 4242
     - 200
     - 36
     - 0
     - 34
     - 0

Every cell built was DRC and LVS clean in signoff and clean in our layout
checks, 640 cells on sky130 and 703 on SG13G2 out of 835 draws for each
kit. Of the 327 refusals, 170 were currents that a column's contacts could
not carry, 17 were currents whose metal1 columns would not keep their space,
76 were odd runs under R15, 61 were sky130 fingers wider than 9.3 um and 3
were SG13G2 mirrors whose diffusion lay beyond the latch-up reach of the
ring. Each came with its message.

The same draw with seed 2512 had been run once before on commit 1afdb6e.
It refused the SG13G2 two-row cascode 034, whose lower row of minimum
gates ended its mid strap before the first mid column of the long upper
row, so no bridge fitted between the straps. Commit 4e43ca1 lengthens both
mid straps to each other's ends before the bridges are placed, and the case
is now the specimen ``cascode_two_row_unlike_pitch``.

These draws are a score, not a gate.
