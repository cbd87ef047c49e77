Corner crossings
================

CI judges the channel at tt, ss_cold and ff_hot, where process, supplies, temperature and passives move together.
The specification's ranges also allow them to move apart, so each block's shortest bench runs once at eight
crossings outside CI. Supplies and passives sit at the opposite extreme to the NMOS speed, because the divider, the
copier and the switch drivers are NMOS.

+----------------+---------+---------+----------+-------------+-----------+
| Crossing       | Process | VDD (V) | VDDH (V) | Temperature | R and C   |
+================+=========+=========+==========+=============+===========+
| ff_hot_low     | ff      | 1.71    | 4.5      | 70 C        | high      |
+----------------+---------+---------+----------+-------------+-----------+
| ff_cold_low    | ff      | 1.71    | 4.5      | 0 C         | high      |
+----------------+---------+---------+----------+-------------+-----------+
| ss_hot_high    | ss      | 1.89    | 5.5      | 70 C        | low       |
+----------------+---------+---------+----------+-------------+-----------+
| ss_cold_low_rc | ss      | 1.71    | 4.5      | 0 C         | low       |
+----------------+---------+---------+----------+-------------+-----------+
| sf_hot_high    | sf      | 1.89    | 5.5      | 70 C        | low       |
+----------------+---------+---------+----------+-------------+-----------+
| sf_cold_high   | sf      | 1.89    | 5.5      | 0 C         | low       |
+----------------+---------+---------+----------+-------------+-----------+
| fs_cold_low    | fs      | 1.71    | 4.5      | 0 C         | high      |
+----------------+---------+---------+----------+-------------+-----------+
| fs_hot_low     | fs      | 1.71    | 4.5      | 70 C        | high      |
+----------------+---------+---------+----------+-------------+-----------+

The configuration is crossings/crossings.toml, which CI does not read. It holds the channel bench (whole channel
under the sequencer, with the 1.8 V stress probe), mismatch with nominal devices, compliance, recovery, testbus,
ota_loop, dnl with nominal devices, divider_headroom and power_up, and judges them against the specification's
limits and the project's own rows. Supply current is stated at typical only and DNL is a stretch row, so both are
printed and gate nothing.

Results
-------

Every row holds at every crossing. The output stage and the recovery OTA are extracted (capacitance only), and the
other blocks are schematic with estimated wire loads. Each figure is the worst that its bench printed at that
crossing, over both phases, both edges, both codes of the test bus, both loads of the buffer loop, and all eight
power-up cases.

============================= =============== ========== =========== =========== ============== =========== ============ =========== ==========
Figure                        Limit           ff_hot_low ff_cold_low ss_hot_high ss_cold_low_rc sf_hot_high sf_cold_high fs_cold_low fs_hot_low
============================= =============== ========== =========== =========== ============== =========== ============ =========== ==========
Amplitude, worst phase (uA)   245 to 265      252.4      252.5       253.3       252.5          253.2       253.0        252.6       252.5
Net charge (%)                at most 2       0.128      0.112       0.095       0.011          0.130       0.100        0.081       0.095
Code-5 net charge (%)         at most 2       0.224      0.108       0.176       0.004          0.388       0.101        0.069       0.135
Code-16 net charge (%)        at most 2       0.106      0.045       0.067       0.061          0.114       0.023        0.017       0.069
Code-5 anodic edge (pC)       at most 1       0.146      0.145       0.176       0.140          0.173       0.171        0.144       0.145
Settling, worst edge (ns)     at most 300     33.1       32.6        80.4        29.3           81.3        34.1         31.4        31.7
1.8 V device stress (V)       at most 1.95    1.777      1.746       1.930       1.768          1.922       1.925        1.758       1.891
Electrode offset at fire (mV) at most 10      2.51       2.15        3.27        1.96           3.21        2.79         2.20        2.59
Supply beyond stimulus (uA)   120 at tt only  68.7       68.3        69.6        68.2           69.5        69.4         68.3        68.7
Nominal copy error (%)        within 2.5      0.194      0.178       0.138       0.078          0.178       0.150        0.146       0.162
Compliance deviation (%)      at most 2       0.795      0.514       0.966       0.472          0.964       0.684        0.489       0.811
Recovery current, lower (nA)  150 to 350      229.7      232.4       229.1       231.8          229.7       232.5        231.7       229.0
Recovery current, upper (nA)  150 to 350      237.8      241.5       238.6       240.2          239.1       243.1        240.9       237.3
Test bus error (%)            at most 1       0.253      0.258       0.159       0.234          0.166       0.176        0.243       0.241
Buffer phase margin (deg)     at least 60     85.78      85.26       85.44       85.01          85.56       85.01        85.15       85.67
Nominal DNL (LSB)             at most 0.5     0.174      0.190       0.170       0.206          0.146       0.215        0.181       0.197
Ladder copy margin (mV)       at least 50     368.0      445.3       409.5       480.2          363.1       440.0        490.7       412.9
Power-up charge (pC)          at most 127     6.057      5.995       7.692       5.176          9.356       8.294        5.753       5.630
Power-up switch drive (mV)    at most 300     0.296      0.251       0.345       0.272          0.340       0.290        0.255       0.302
============================= =============== ========== =========== =========== ============== =========== ============ =========== ==========

The run was made at commit 1505430 by::

    make crossings

which runs ``signoff run crossings/crossings.toml --only spec -v -j 6 --out build/crossings`` and copies the table
to build/crossings_summary.md. Its spec check took 18 min 15 s of wall time on 6 cores, for 96 runs and 78.6 CPU
minutes of ngspice analysis. The verdict is SIGNOFF PARTIAL, because only the spec group is run, with all 17 rows
met.

Findings
--------

- A crossing run of the first release's channel bench started the electrode at 0.52 V at ff, 70 C, 1.71/4.5 V and
  at 1.12 V at sf, 70 C, 1.89/5.5 V, which took the pulse out of compliance (DR14 in doc/design_review.rst). The benches now start in IDLE with
  the electrode at the buffer's settled point, and the offset at fire is at most 3.3 mV at every crossing.
- Before the terminal capacitors and the code inverter loads went into the divider, the ladder's out terminal
  reached 1.99 V at WAKE at sf_hot_high, and then an inverted code rose to 1.9512 V at ss_hot_high. The largest
  1.8 V stress is now 1.930 V, a level shifter's input inverter 40 mV above VDD at an edge at ss_hot_high. The
  first 10 ns of each run, where the bench releases its IDLE start, are left out of that figure.
- Before the copier cascode's bias was mirrored through long PMOS, the code-5 pulse carried 1.37% net charge at
  sf_hot_high and the compliance deviation reached 1.53% there. Both hot, high-VDDH crossings remain the worst for
  the copy (0.39% at code 5, 0.97% compliance), but with wide margins.
- The nominal DNL trim fitted at tt held only at 27 C until the ladder was rebuilt from 8/1 units. It is now at most
  0.215 LSB at every crossing.
- The power-up case with VDD absent, both VDDH ramps, IREF on and off and TBUS at 0 V and VDDH, then VDD with the
  sequencer in reset, puts at most 9.4 pC into ELEC, and no switch gate moves more than 0.35 mV towards closing once
  VDDH is up.
- Mismatch, DNL and power-up were run with nominal devices only at the crossings.
