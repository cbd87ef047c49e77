Design review
=============

The plan was reviewed against the requirements before design work, and again before the core was drawn. Each
finding below is a case that was worked through the plan step by step, with its fix and the run that now covers
it. Unless a row says otherwise, "every corner" means ``signoff run signoff/nonelle.toml`` at tt, ss_cold and
ff_hot with the output stage and the recovery OTA extracted, and "every crossing" means ``make crossings``
(doc/crossings.rst). Runs that do not exist yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The recovery OTA opposed the stimulus during the pulse. At code 5 it pushed back about 90 nA, and the
       electrode current fell 1.6 to 2.1% below the test-bus current, against the 1% test-bus row.
     - serious
     - recovery_enable opens the OTA's switch to ELEC from WAKE to the end of ANODIC.
     - testbus bench with the OTA on ELEC, codes 5 and 255, both polarities, every corner (row test_bus).
   * - DR2
     - The OTA bias came from the divider copy that dac_enable powers down in IDLE, so recovery acted only
       inside the pulse and drift passed 50 mV after about 70 pulses.
     - serious
     - The IREF diode and every bias sink stay on. dac_enable gates only the ladder copy, the output cascode
       and the cascode biases.
     - recovery bench taken with the channel in IDLE (dac_enable low), every corner (row recovery).
   * - DR3
     - With its gate at VDD the divider's output cascode lost 0.21 V to body effect at ss_cold, the IREF copy
       entered triode and full scale fell about 9%.
     - serious
     - The output cascode gate comes from a VDDH-domain replica that holds the ladder terminals near 1.2 V.
     - divider_headroom bench, the divider alone at the corner's VDD, every corner (project row
       divider_headroom, IREF copy at least 50 mV above Vdsat) and every crossing, fs at 0 C and 70 C with
       VDD 1.71 V among them.
   * - DR4
     - 1.8 V bias sinks feeding VDDH-domain diodes would see 3.5 to 4.5 V, and no row would catch it.
     - serious
     - Every path from a 1.8 V device into the VDDH domain passes a g5v0d10v5 device.
     - channel bench prints the largest voltage across any 1.8 V device over the pulse (row lv_stress,
       at most 1.95 V, every corner).
   * - DR5
     - After a long IDLE the master gate starts near VDDH, and at code 5 a four-cycle copy left the copier 29%
       short.
     - minor
     - An eight-cycle WAKE state powers the divider and master ahead of COPY, with the copier already tracking.
     - channel_cases bench at codes 5 and 16 from the idle operating point (rows code5_charge and
       code16_charge, net charge at most 2%).
   * - DR6
     - With VDDH up and VDD absent the cross-coupled level shifters settle by mismatch, so a switch can close
       at power-up and move up to 180 nC.
     - serious
     - The level shifters must force every switch off while VDD is absent, and rst_n is held low while the
       supplies come up.
     - Each level shifter holds its off state while VDD is absent. power_up bench with VDDH ramps of 1 us
       and 1 ms, IREF on and off, TBUS at 0 V and VDDH, then VDD rising with the reset state held, every
       corner and crossing (project rows power_up_charge, at most 0.127 nC, and power_up_switches).
   * - DR7
     - Live inputs: amplitude written from 255 to 128 during GAP gave 50% net charge, and test_enable falling
       during GAP put a one-sided phase on ELEC.
     - serious
     - The sequencer registers amplitude, duration, gap, test_enable and test_polarity when it accepts fire,
       and ignores fire while busy.
     - Icarus bench changing each registered input in every state (row logic_bench), and channel_cases with
       amplitude written to 128 during GAP (row registered_amplitude).
   * - DR8
     - At code 255 and VDDH 4.5 V the sink leaves compliance after about 130 us, so a 370 us phase clips.
     - minor
     - The datasheet states the safe region of code and duration.
     - ``make safe_region``: long_phase bench at VDDH 4.5 V, a 511-cycle phase at ten codes and the
       178-cycle pulse at code 255, at tt, ss_cold and ff_hot (doc/safe_region.rst).
   * - DR9
     - A planted fault that shifts the copy by only 1.5 to 1.8% may not fail the 2% net-charge row.
     - serious
     - Each planted circuit fault must move its row clearly past the limit at all three corners. The model
       fault is the track switch taken from the copier's own drain.
     - Each fault's own run at tt, ss_cold and ff_hot in the faults check. The track-switch fault
       (tests/faults/track_from_copier_drain.patch, schematic and layout alike) fails net_charge.
   * - DR10
     - Sixty full-pulse mismatch transients would take about an hour of wall time.
     - minor
     - The mismatch bench runs the copy and 3 us of each phase.
     - .ci/run prints each bench's CPU time from the run folders and its own elapsed time, and the README
       records those of a CI run.
   * - DR11
     - No planned run judges the extracted output stage. A net 1 fF of layout coupling from a VDDH control
       line onto the held copier gate puts 4.5 fC on it, which moves the sink current by about 3%.
     - serious
     - The drawn output stage and OTA are simulated from their extraction in every bench. The held-gate net
       is shielded and its coupling is budgeted.
     - Every bench of signoff/nonelle.toml simulates the output stage and the OTA from their capacitance-only
       extraction, at every corner. signoff/output_stage.toml and signoff/recovery_ota.toml hold drc, lvs,
       pex and one row on each block alone. The coupling onto ng is listed below.
   * - DR12
     - Magic's MIM generator clamps a side to 30 um, so a 40 x 40 um hold capacitor would be drawn at 1.8 pF
       and fail LVS, or the schematic cut to match.
     - serious
     - Four 20 x 20 um units, repeated in the schematic with no m= and drawn the same way. The layout script
       fails on any generator message.
     - lvs in signoff/output_stage.toml. C(ng) is 3.25 pF of MIM plus 0.30 pF of wiring at tt in the
       extraction.
   * - DR13
     - Code 5 binds the held-gate and edge-charge budgets, where the copier moves about 3.5% per fF of 5 V
       coupling and 1 pC is 0.4% of a phase.
     - serious
     - Keep-out around ng and a VSS metal5 lid. The edge charge needed a circuit change (see the park switch
       below): the anodic edge dumped 3.5 pC before it.
     - The coupling table below, from the extraction. Project row anodic_edge_charge (channel_cases at code
       5, at most 1 pC) and code5_charge, code16_charge at every corner.
   * - DR14
     - The sequenced benches started where the operating point left the electrode, 0.52 V at ff, 70 C,
       1.71/4.5 V, where the pulse carried 223% net charge.
     - serious
     - The decks hold recovery_enable and sink_reset high at the operating point, so each run starts in IDLE
       with ELEC at the buffer's settled point, and the offset at fire is printed.
     - Project row electrode_start (at most 10 mV) at every corner and crossing, and low_supply_charge and
       low_supply_start at ff_hot with VDD 1.71 V and VDDH 4.5 V.
   * - DR15
     - At WAKE the ladder's output terminal was kicked to 1.99 V across 1.8 V switches at sf, 70 C,
       1.89/5.5 V.
     - minor
     - About 0.8 pF of MIM on each ladder terminal, and gate loads on the code inverters, whose fast edges
       lifted their outputs above VDD through the overlap capacitance.
     - lv_stress at every corner and crossing.
   * - DR16
     - The plan's list of devices on ng left out the gate reset device.
     - minor
     - The reset device is placed with the track switch and its dummy beside the copier gate.
     - lvs in signoff/output_stage.toml.
   * - DR17
     - The OTA's pair and mirror drains sit about 1.3 V apart, which leaves a systematic offset whatever the
       layout.
     - minor
     - The offset is stated. Fingering the mirror in A B B A order moved it from 1.7 to 3.1 mV to 1.9 to
       3.4 mV.
     - recovery_ota_block bench on the extracted OTA prints offset_mv at every corner (1.92 to 3.40 mV), and
       the channel benches print the electrode's offset at fire.
   * - DR21
     - Gap 0 went from CATHODIC straight to ANODIC, so park never held nsnk and psrc at VMID before the
       anodic edge. A code-5 pulse of 14 cycles a phase with gap 0 carried 5.6 to 6.0% of its phase charge.
     - serious
     - The sequencer stores gap 0 as 1, so the interphase always holds one park cycle. The port table says so.
     - Project row gap0_charge (code 5, duration 14, gap 0, at most 2%) at every corner: 0.31 to 0.70% in the CI run
       of commit e2717c2.
   * - DR22
     - A code-0 pulse sank 0.14 uA in the cathodic phase and put -6.6 pC into ELEC, from what the copier held
       with no master current.
     - minor
     - At code 0 the sequencer runs the whole timing but closes neither electrode switch nor test gate. The
       copier's held current and its cause are in doc/failures.rst.
     - Project row code0_charge (at most 0.5 pC) at every corner: 0.023 to 0.033 pC in the CI run of commit e2717c2.
   * - DR23
     - The dnl bench took 1,720 of a CI run's 5,450 ngspice CPU seconds, nearly all in gmin stepping.
     - minor
     - The dnl bench steps the code in a gear transient, which gives the DC sweep's currents within 0.002 LSB
       (doc/failures.rst). The trim bench runs up to three processes at once.
     - The README's CPU table. dnl took 19.6 and 17.6 s a run in the CI runs of commits 065b4cc and dc3ea2a, against
       75 to 95 s before, 34.2 s in that of e2717c2, which ran more processes than cores, and 28.4 s in
       that of 9a5ba11. With the divider drawn and extracted it took 31.1, 42.6 and 35.9 s a run in the CI runs
       of commits 92fcc78, 3cc9bc5 and f636d3e (19.5 s alone), over the 30 s aim.
   * - DR24
     - A search on short test pulses read at VMID would null the 3 us copy error, 0.043 to 0.067% away from
       the full pulse's net charge, and leave the trimmed pulse past 0.05% the other way.
     - serious
     - The tester loads TBUS with a copy of the electrode, held at VMID until the cathodic test phase and left
       as it ends for the anodic test pulse, fires full-length test pulses and integrates each whole phase.
     - Project rows trim_residual and trim_net_charge in the trim bench at every corner: bus residual 0.0045 to 0.0101%, trimmed net charge 0.0013 to 0.0077% in the CI
       run of commit e2717c2.
   * - DR25
     - One pair of pulses decides d no better than about six trim steps on silicon, because each held gate
       samples about 0.12% of charge noise, which the noiseless transient cannot show.
     - serious
     - The tester averages N pulse pairs a measurement, N from the model's noise so that the sigma of d is at
       most half a step. The model runs the search with a noise draw for every test pulse on 1,000 channels.
     - Project row trim_model at every corner: 0.025 to 0.033% in the CI run of commit e2717c2.
   * - DR26
     - Drawn at 8 um, the trimmed series units of the ladder (8.045 to 8.27 um) would miss LVS, and cut to 8 um
       in the schematic they bring back the 2.7 LSB MSB error.
     - serious
     - The schematic keeps the trimmed widths, and the divider is to be drawn with every series unit at its
       trimmed width and one pitch.
     - Covered in the CI run of commit 3cc9bc5: layout/divider.tcl draws every series unit at its trimmed width
       at the 2.0 um pitch of the leg units, signoff/divider.toml's lvs matches, and dnl_nominal on the extracted
       divider is 0.044, 0.214 and 0.168 LSB at tt, ss_cold and ff_hot (0.037, 0.206 and 0.175 on the
       schematic in the CI run of commit e2717c2).
   * - DR27
     - The trim bench as first planned (twelve searched pulses, then three full pulses, in series) would cost
       about 19 CPU minutes a corner on full-length pulses.
     - serious
     - The step comes from a DC run of the divider, and the search takes one measurement at trim 0, one at the
       computed code and a third only if the residual is over half a step.
     - The README's CPU table, against 10 CPU minutes a corner. The CI run of commit 065b4cc took 611 and 656 s at
       tt and ss_cold, over it, so the electrode pulses now wait for the found code instead of being queued
       behind each measurement, and that of e2717c2 took 414, 436 and 347 s.
   * - DR28
     - The trim bits switch at the ladder's input while the ladder runs, where a fast code edge once kicked
       the leg nodes, and a code found at 27 C had no stated result at 0 C and 70 C.
     - minor
     - The DAC's dump legs return to the ladder's dump terminal, not to VDD (doc/failures.rst). The trim bench
       prints the 1.8 V stress of every trimmed pulse, and the step holds 0.015 to 0.025% with at least 0.45%
       of range at every corner.
     - Project row trim_lv_stress at every corner (at most 1.920 V in the CI run of commit e2717c2), the trim
       bench's step and range, and ``make trim_temperature`` in doc/trim.rst.
   * - DR30
     - Settling missed 300 ns at codes 5 and 1. pdrv kicked ibp, which also biased the sink cascode, and the OTA
       started cold on ELEC.
     - serious
     - xhv on its own bias, ibp decoupled, copy from WAKE, OTA behind a switch.
     - settling_code5, settling_code1

Held-gate coupling at code 5
----------------------------

Every capacitor between ng and another net in the extraction of the output stage, with that net's step from the end
of COPY into the cathodic phase in a code-5 pulse at tt. The capacitors are from signoff's capacitance-only
extraction of layout/output_stage.tcl, which is unchanged since commit 1505430, read from a signoff run at commit
af05617. The steps are from channel_cases at code 5 and tt on that extraction, run with signoff sim at af05617 from
a copy of the deck that saves these nets. The step of ncc happens in the second HOLD cycle, when the park switch
closes, and the sum stays under the 1 fC budget. The wiring to VSS (290 fF) and the four MIM units are left out,
since VSS does not step.

.. list-table::
   :header-rows: 1

   * - Net
     - Coupling (fF)
     - Step (V)
     - Charge (fC)
   * - nsc
     - 4.966
     - +0.005
     - +0.026
   * - ncc
     - 0.099
     - +1.440
     - +0.143
   * - track_b
     - 0.044
     - +5.0
     - +0.220
   * - track
     - 0.034
     - -5.0
     - -0.170
   * - sink_reset
     - 0.062
     - 0
     - 0
   * - vcasn
     - 0.004
     - 0
     - 0
   * - Sum of magnitudes
     -
     -
     - 0.56 (net +0.22)

No coupling onto ng comes from pdrv, psm, psrc, nsnk, elec, ibp, vmid or any other control line.

Park switch
-----------

Before the park switch, at code 5 and tt on the extracted output stage, psrc, pdrv and psm rose to VDDH in GAP and
dumped 3.5 pC into ELEC at the anodic edge, and nsnk and ncc took 1.9 pC from it at the cathodic edge. The change
adds a transmission gate from nsnk to VMID, driven by a ninth level shifter from a new sequencer output park, makes
HOLD two cycles, and keeps the copy switch closed in GAP. park is high in the second HOLD cycle and in GAP. The
change was reviewed as the plan was, by a reviewer who read only the requirements, the plan and the change, and
worked its cases by hand. It found no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR18
     - VDDH charge per pulse rises. The master's full-scale current now flows through the copy switch and
       the copier for the second HOLD cycle and all of GAP, 2.76 nC at the 14-cycle gap and 94 nC at the
       511-cycle gap, against 12.7 nC for the anodic phase.
     - minor
     - The supply row covers a phase and is not affected. The datasheet states the VDDH charge per pulse
       against gap.
     - The datasheet's supply section, from the channel bench's VDDH current at tt.
   * - DR19
     - VMID now takes charge that is not electrode current, about 1.9 pC at code 5 when park closes and the
       copy error through GAP. A net charge read from the VMID source would be 0.8% off at code 5.
     - minor
     - Every bench reads the electrode current in the 5.6 kOhm branch (vsense), never the VMID source. The
       port table says that VMID takes the park current.
     - channel and channel_cases read vsense. README port table.
   * - DR20
     - A park that closed on the edge that opens the track switch pulled the held gate up (82% net charge at
       code 5 in the first try). Park and the switch edges overlap by the level shifters' skew.
     - serious
     - Park waits for the second HOLD cycle (725 ns against a skew under 50 ns). The overlap at the other
       edges costs about 0.02% at a 10 ns skew.
     - sequencer bench checks park in every state, and code5_charge and anodic_edge_charge at every corner
       and crossing.

Findings of the block runs against the plan
-------------------------------------------

The first block runs found four places where the plan's numbers did not hold in the kit's models, and one trap of
the simulator. The plan now carries each of them.

- The recovery buffer's small-signal transconductance is 2.3 to 2.8 uS, with a slope factor near 1.9, against
  the plan's 3.5 uS, so the electrode time constant is 35 to 43 ms and the model takes gm from the block runs.
- fs at 0 C gives the lowest OTA tail node (1.11 V against a 1.0 V floor) and sf at 70 C leaves 0.19 V under its
  ceiling, so headroom is checked at those crossings rather than at ss_cold alone.
- Pinch-off does not make the MSB divide exactly in the kit's model, so the ladder needs trimmed series widths
  (doc/failures.rst, the ladder entries).
- A single 64/1 master-like PMOS diode changes its current from 30.3 to 23.5 uA between 4.5 V and 0.5 V across
  it, which the cascodes must cover for the 20 MOhm output-resistance budget.
- The cascode bias branches draw about 12 uA at tt against the plan's 6 uA, since the copier cascode's replica now
  runs at 7.3 uA so that its gate recovers quickly when the sink is squeezed. The supply row absorbs it.
- ngspice's default trapezoidal integration left a slow drift of up to 10% on a 0 V source's current at 0.5 uA in
  a divider settling run, which gear removed. The channel's code-5 net charge moved only from 0.60% to 0.63% with
  gear, so the channel benches keep the default. The compliance bench uses gear (doc/failures.rst).

Findings of the model runs
--------------------------

The model bench (benches/model, model/) was run at tt, ss_cold and ff_hot at commit 41e86ce, and once more at
each corner on a copy with tests/faults/track_from_copier_drain.patch applied. What it found against the plan:

- The held gate leaks 3 to 4 pA at every corner, 0 C included, against the plan's 1 pA. Runs of each device alone
  showed that it is ngspice's gmin (1e-12 S) across the four junctions on the held gate, not a device leakage of
  the kit's models. The droop costs 0.04 to 0.08% of the phase charge against the plan's 0.05%, and every
  channel bench carries it too, so the net-charge rows are pessimistic by that much. A smaller gmin was not tried.
- The charge noise of one pulse, estimated from .noise runs, is about 15 pC (0.12%) at full scale and 0.18 to
  0.21% at code 5, one sigma. The sampled noise of the held gate dominates, at about 160 uV rms against 36 uV of
  kT/C alone, because the master's and the copier's channel noise is sampled with it. The plan budgets the random
  part of the copy error at 0.1%, which the mismatch rows meet (0.008% sigma) and this per-pulse noise estimate
  does not. The estimate adds the parts as if independent and ignores the master's slow noise, which is common to
  the copy and the anodic phase, so it errs high. It averages out over pulses and moves the drift by under 2 mV.
- Adding the bit currents of the divider misses code 255 by 0.13 to 0.34 LSB, so the model takes the measured ratio
  at the codes that the sweep runs and adds bits only between them.
- With the track switch on the copier's own drain, the copier's cascode is cut off during the copy and the sink
  copies almost nothing (a copy step of -99.3 to -99.97% at full scale). The model follows the transistors
  (agreement 0.009 to 0.019%), so model_agreement cannot catch that fault. The drift fails at every corner instead,
  by 1,817 to 2,264 mV, with the electrode leaving the compliance range after 16 to 20 pulses, and that is the
  second [[fault]] entry of the fault in signoff/nonelle.toml.
