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

Schematic level shifters, divider and test gates, extracted output stage and recovery OTA, at commit 1505430. Made
by::

    make safe_region

which runs ``signoff run crossings/safe_region.toml --only spec -v -j 6 --out build/safe_region`` and copies the
table to build/safe_region_summary.md (33 runs, 14.6 CPU minutes of ngspice analysis, and 2 min 49 s for its spec check
on 6 cores).

Longest safe cathodic phase at VDDH 4.5 V, in cycles (511 means that the current held for the whole register range):

+------+-----+---------+--------+
| Code | tt  | ss_cold | ff_hot |
+======+=====+=========+========+
| 255  | 258 | 269     | 241    |
+------+-----+---------+--------+
| 224  | 401 | 413     | 380    |
+------+-----+---------+--------+
| 192  | 511 | 511     | 511    |
+------+-----+---------+--------+
| 160  | 511 | 511     | 511    |
+------+-----+---------+--------+
| 128  | 511 | 511     | 511    |
+------+-----+---------+--------+
| 96   | 511 | 511     | 511    |
+------+-----+---------+--------+
| 64   | 511 | 511     | 511    |
+------+-----+---------+--------+
| 32   | 511 | 511     | 511    |
+------+-----+---------+--------+
| 16   | 511 | 511     | 511    |
+------+-----+---------+--------+
| 5    | 511 | 511     | 511    |
+------+-----+---------+--------+

Droop of a symmetric 178-cycle pulse at code 255 and VDDH 4.5 V, end of phase against its start:

+----------+------+---------+--------+-------+
| Phase    | tt   | ss_cold | ff_hot | Limit |
+==========+======+=========+========+=======+
| Cathodic | 0.42 | 0.35    | 0.59   | 2 %   |
+----------+------+---------+--------+-------+
| Anodic   | 0.08 | 0.08    | 0.09   | 2 %   |
+----------+------+---------+--------+-------+

The 178-cycle pulse holds at every corner. ELEC reaches 0.52 V at its end at tt, and the sink keeps its current
below the 0.5 V compliance edge for about another 80 cycles.

Notes
-----

- Only the electrode voltage limits the phase, at every corner, and codes up to 192 are safe over the whole
  register range.
- ff_hot ends a little earlier than tt at codes 224 and 255, and every corner a little earlier than before the
  copier cascode's bias was narrowed (274, 287 and 253 cycles at code 255). The copier drain now sits at 0.31 to
  0.35 V at every corner, which gives the compliance row its margin over the ramp but leaves the sink's stack to
  leave saturation at a slightly higher electrode voltage late in a long phase. This was not analysed further.
- The held copier gate no longer binds. At ff_hot it used to droop by 10 to 14 uV/us through the subthreshold
  current of the gate reset device, which cut every code to 165 to 271 cycles. With the reset 4 um long the droop
  is about 1 uV/us in simulation, and almost all of that is the simulator's gmin across the junctions on the gate.
- The anodic phase never binds, because it returns the electrode towards VMID.
- Codes between the rows were not run. VDDH above 4.5 V only widens the region.
