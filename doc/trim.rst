Polarity trim
=============

The untrimmed full-scale pulse carries a systematic polarity error of a few hundredths of a percent (bus d of
+0.012, -0.023 and +0.051% at tt, ss_cold and ff_hot in the CI run of commit e6edd0c, positive when the sink is
larger), while its random part is about 0.008% sigma. One trim code a channel, found by the production tester
through the test bus, therefore removes most of it. The temperature runs below are from an earlier release, whose
sink was larger by 0.06 to 0.16% at every corner, and were not rerun.

Trim DAC
--------

The DAC sits in the divider (cells/divider.spice, TRIM DAC) and sinks m x IREF / 5120 (m = trim_bits[4:0]) from
the ladder copy's drain, so the ladder's input current and every code move by the same fraction. A sink of
1.2/4.5 and a 5-bit R-2R divider of 1/1 units share the IREF gate and act as one long device of about IREF/160.
A set bit takes its leg to the copy drain, a clear bit to the ladder's dump terminal. Both leg tops sit above
pinch-off, so the division holds in weak inversion. The DAC is switched off with dac_enable, so it draws nothing in
IDLE.

We took these figures from the block run of benches/trim/step.sp at commit b950b1d (the divider alone at code 255
into its real loads, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean step (%)
     - Smallest / largest step (%)
     - Range (%)
     - DAC current with dac_enable high (nA)
   * - tt
     - 0.0205
     - 0.0192 / 0.0224
     - 0.635
     - 166
   * - ss_cold
     - 0.0178
     - 0.0165 / 0.0196
     - 0.551
     - 144
   * - ff_hot
     - 0.0234
     - 0.0221 / 0.0249
     - 0.725
     - 190

Every code is monotonic at every corner. The DAC's devices add 29.6 um2 of gate area to the divider's 3,065 um2
of gate and MIM (0.97%). This is a device-area figure. Drawn, the DAC takes the top band of the divider under
its own inputs, and the whole divider is 12,887 um2 (doc/layout.rst).

The bits switch while the ladder runs. A transient of the divider alone at ff_hot, with all five bits stepped at
once through sky130_fd_sc_hd__buf_2 buffers with 10 fF of wire and 1 ns input edges (as the sequencer's bridges
give), put at most 1.912 V across a 1.8 V device and moved 7 fC into the master input at each edge (a run of the
same deck beside the block run, not in CI). The trim bench prints the stress of every trimmed pulse.

Search
------

The search is the production tester's procedure (model/trim.py), and the trim bench (model/trim_bench.py) runs it
on the transistors at each corner of CI:

1. The step s is the DAC's mean step from the divider run at the corner.
2. TBUS is loaded with a copy of the electrode, 5.6 kOhm and 100 nF to VMID, held at VMID until the cathodic test
   phase starts and left as that phase leaves it for the anodic test pulse.
3. A full-scale 50/10/50 us cathodic test pulse and then an anodic one are fired, and the bus charge is
   integrated over each whole phase, which gives d = (Q_sink - Q_source) / Q_source.
4. The code is m = round(abs(d) / s), with trim[5] = 1 (raise the source) when d is positive.
5. d is measured again at that code, and once more a code further if the residual is over half a step. The
   measured code with the smallest residual is kept.

Each measurement is its own ngspice process, because d_cosim runs only the first analysis of a session, and the
header's seed keeps the sample's mismatch draw across processes. A measurement fires one pair of test pulses,
because the transient is noiseless. On silicon each measurement averages N pairs, with N from the model's noise
estimate so that the sigma of d is at most half a step. The model runs the same search with a noise draw for every
test pulse on 1,000 channels and prints model.trim_net_3sigma_pct.

The figures of the search at the three corners of CI are in the README's results and in the datasheet, from the
CI run that they name.

Room-temperature trim
---------------------

A tester trims at room temperature, so we searched at 27 C for each process at its corner supplies and fired the
full-scale pulse with the found code at 0 C and 70 C. Schematic divider, level shifters and test gates, extracted
output stage and recovery OTA, at commit da1a55d. Made by::

    make trim_temperature

which runs ``signoff sim crossings/trim_temperature.toml trim`` at tt_27, ss_27 and ff_27, then the channel bench
at 0 C and 70 C with ``--at trim=CODE`` for each process, and writes build/trim_temperature_summary.md (about 6.5 minutes
of wall time on 8 cores, about 3 minutes of it in the three searches).

Code found at 27 C, and the full-scale net charge with that code (positive when the anodic phase carries more):

+---------+------+----------------------+-----------------------+----------------------+-----------------------+
| Process | Code | Residual at 27 C (%) | Net charge at 27 C (%)| Net charge at 0 C (%)| Net charge at 70 C (%)|
+=========+======+======================+=======================+======================+=======================+
| tt      | 38   | 0.0101               | +0.0077               | +0.0142              | -0.0023               |
+---------+------+----------------------+-----------------------+----------------------+-----------------------+
| ss      | 36   | 0.0045               | +0.0021               | +0.0055              | -0.0053               |
+---------+------+----------------------+-----------------------+----------------------+-----------------------+
| ff      | 38   | 0.0067               | -0.0090               | -0.0043              | -0.0216               |
+---------+------+----------------------+-----------------------+----------------------+-----------------------+

Code 38 is trim[5] = 1 with a magnitude of 6, and code 36 a magnitude of 4. The searches at 27 C took two
measurements each at ss and ff and three at tt, where the computed code 37 left +0.0105% against half a step of
0.0102%, and code 38 left -0.0101%. Over 0 C to 70 C the trimmed net charge moves by at most 0.017%, so a code
found at room temperature holds every pulse within 0.022% of zero, against the 0.05% that the trimmed row holds at
each corner. Mismatch samples and the other crossings were not run with a trim.
