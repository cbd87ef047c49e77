Safe region of code and phase length
====================================

At full scale the electrode's series resistance drops 1.43 V and its 100 nF takes 2.55 V/ms, so a long cathodic
phase at VDDH 4.5 V walks ELEC down towards the sink's compliance limit. The sequencer accepts phases of up to 511
cycles (370 us at the 1.38 MHz bench clock), so the datasheet states which codes hold their current over which
phase lengths. We take a phase as safe while its current stays within 2% of its value 2 us after the edge.

The bench is benches/long_phase.sp: the channel without the sequencer, driven through the controls of the other
block benches, with the specified electrode on ELEC and VDDH forced to 4.5 V at every corner. A 511-cycle cathodic
phase gives the longest safe phase at each code, and a symmetric 178-cycle pulse at code 255 checks the case of the
design review.

Results
-------

Schematic level shifters, divider and test gates, extracted output stage and recovery OTA, at commit bcaf035 with
the bench and configuration that land with this note. Made by::

    make safe_region

which runs ``signoff run crossings/safe_region.toml --only spec -v -j 6 --out build/safe_region`` and copies the
table to build/safe_region_summary.md (33 runs, 16 CPU minutes, 3 min 0 s on 6 cores).

Longest safe cathodic phase at VDDH 4.5 V, in cycles (511 means that the current held for the whole register range):

+------+-----+---------+--------+
| Code | tt  | ss_cold | ff_hot |
+======+=====+=========+========+
| 255  | 273 | 287     | 216    |
+------+-----+---------+--------+
| 224  | 418 | 435     | 271    |
+------+-----+---------+--------+
| 192  | 511 | 511     | 271    |
+------+-----+---------+--------+
| 160  | 511 | 511     | 256    |
+------+-----+---------+--------+
| 128  | 511 | 511     | 237    |
+------+-----+---------+--------+
| 96   | 511 | 511     | 217    |
+------+-----+---------+--------+
| 64   | 511 | 511     | 195    |
+------+-----+---------+--------+
| 32   | 511 | 511     | 173    |
+------+-----+---------+--------+
| 16   | 511 | 511     | 165    |
+------+-----+---------+--------+
| 5    | 511 | 511     | 171    |
+------+-----+---------+--------+

Droop of a symmetric 178-cycle pulse at code 255 and VDDH 4.5 V, end of phase against its start:

+----------+------+---------+--------+-------+
| Phase    | tt   | ss_cold | ff_hot | Limit |
+==========+======+=========+========+=======+
| Cathodic | 0.46 | 0.40    | 1.42   | 2 %   |
+----------+------+---------+--------+-------+
| Anodic   | 0.08 | 0.08    | 0.09   | 2 %   |
+----------+------+---------+--------+-------+

The 178-cycle pulse holds at every corner. ELEC reaches 0.51 V at its end at tt, and the sink keeps its current
below the 0.5 V compliance edge for about another 95 cycles.

Notes
-----

- At tt and ss_cold only the electrode voltage limits the phase, and codes up to 192 are safe over the whole
  register range.
- At ff_hot the limit is the held copier gate, not compliance. It droops by about 14 uV/us (about 46 pA on 3.3 pF at
  70 C), and the relative droop of the current grows as the code falls and the copier moves towards weak
  inversion. Every code is then limited to 165 to 271 cycles, and a 50 us phase at code 5 ends about 0.8% low.
  The architecture's budget of 1 pA of held-gate leakage does not hold at ff and 70 C.
- The anodic phase never binds, because it returns the electrode towards VMID.
- Codes between the rows were not run. VDDH above 4.5 V only widens the region.
