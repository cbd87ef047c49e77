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

============================= ============== ========== =========== =========== ============== =========== ============ =========== ==========
Figure                        Limit          ff_hot_low ff_cold_low ss_hot_high ss_cold_low_rc sf_hot_high sf_cold_high fs_cold_low fs_hot_low
============================= ============== ========== =========== =========== ============== =========== ============ =========== ==========
Amplitude, worst phase (uA)   245 to 265     252.1      252.5       253.3       252.4          251.3       253.0        252.6       252.5
Net charge (%)                at most 2      0.060      0.087       0.065       0.042          0.540       0.050        0.023       0.025
Settling, worst edge (ns)     at most 300    38.36      37.10       28.09       42.99          24.92       25.68        43.12       46.24
1.8 V device stress (V)       at most 1.95   1.767      1.770       1.9498      1.776          1.942       1.944        1.782       1.834
Electrode offset at fire (mV) at most 10     2.513      2.147       3.271       1.956          3.212       2.795        2.199       2.586
Supply beyond stimulus (uA)   120 at tt only 66.10      65.89       69.24       64.63          70.90       71.29        65.08       65.28
Nominal copy error (%)        within 2.5     0.155      0.162       0.125       0.040          0.057       0.115        0.101       0.112
Compliance deviation (%)      at most 2      0.742      0.577       1.134       0.630          1.287       0.793        0.626       0.843
Recovery current, lower (nA)  150 to 350     229.7      232.4       229.1       231.8          229.7       232.5        231.7       229.0
Recovery current, upper (nA)  150 to 350     237.8      241.5       238.6       240.2          239.1       243.1        240.9       237.3
Test bus error (%)            at most 1      0.257      0.258       0.159       0.261          0.166       0.176        0.265       0.299
Buffer phase margin (deg)     at least 60    85.78      85.26       85.44       85.01          85.56       85.01        85.15       85.67
Nominal DNL (LSB)             0.9 (stretch)  0.174      0.190       0.170       0.206          0.146       0.215        0.181       0.197
Ladder copy margin (mV)       at least 50    368.0      445.3       409.5       480.2          363.1       440.0        490.7       412.9
Power-up charge (pC)          at most 127    6.057      5.995       7.692       5.176          9.355       8.294        5.753       5.630
Power-up switch drive (mV)    at most 300    0.296      0.251       0.345       0.271          0.340       0.289        0.255       0.302
============================= ============== ========== =========== =========== ============== =========== ============ =========== ==========

The run was made at commit bcaf035, with the benches, crossing configuration and Makefile target that land with this
note, by::

    make crossings

which runs ``signoff run crossings/crossings.toml --only spec -v -j 6 --out build/crossings`` and copies the table
to build/crossings_summary.md. It took 13 min 47 s of wall time and 78 CPU minutes on 6 cores (80 runs). The verdict
is SIGNOFF PARTIAL, because only the spec group is run, with all 15 rows met.

Findings
--------

- The 1.8 V stress at ss_hot_high (1.9498 V) is not a device stress in operation. It is recovery_enable_buf at
  54 ps into the run, where the IDLE start's initial condition on recovery_enable is released into a 500 Ohm
  source and the buffer output overshoots. From 10 ns on, the largest there is 1.93 V (a level shifter's input
  inverter, 40 mV above VDD at an edge). The check should skip the first nanoseconds of the run, or the start
  should not hand the buffer a picosecond edge.
- Before the terminal capacitors and the code inverter loads went into the divider, the ladder's out terminal
  reached 1.99 V at WAKE at sf_hot_high (divider with its real loads), and then the channel gave 1.9512 V at
  ss_hot_high (an inverted code 61 mV above VDD at WAKE).
- sf_hot_high has the largest net charge (0.54%) and the lowest amplitude (251.3 uA, cathodic against 253.2 uA
  anodic), so the copy is least accurate with slow NMOS and a fast PMOS.
- The power-up case with VDD absent, both VDDH ramps, IREF on and off and TBUS at 0 V and VDDH, then VDD with the
  sequencer in reset, puts at most 9.4 pC into ELEC, and no switch gate moves more than 0.35 mV towards closing
  once VDDH is up.
- Mismatch, DNL and power-up were run with nominal devices only at the crossings.
