Design review
=============

The plan was reviewed against the requirements before design work. Each finding below is a case that was worked
through the plan step by step, with its fix and the run that now covers it. Runs that do not exist yet are listed
in ``signoff/pending``.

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
     - recovery_enable turns the OTA tail off from WAKE to the end of ANODIC.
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
     - Divider bench at ss_cold and fs with VDD at 1.71 V. Not built yet, listed as pending.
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
     - An eight-cycle WAKE state powers the divider and master before COPY.
     - channel_cases bench at codes 5 and 16 from the idle operating point (rows code5_charge and
       code16_charge, net charge at most 2%).
   * - DR6
     - With VDDH up and VDD absent the cross-coupled level shifters settle by mismatch, so a switch can close
       at power-up and move up to 180 nC.
     - serious
     - The level shifters must force every switch off while VDD is absent, and rst_n is held low while the
       supplies come up.
     - Power-up bench. Not built yet: the level shifter has no VDD-absent forcing yet. Listed as pending.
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
     - Compliance case with a 178-cycle phase. Not built yet, listed as pending.
   * - DR9
     - A planted fault that shifts the copy by only 1.5 to 1.8% may not fail the 2% net-charge row.
     - serious
     - Each planted circuit fault must move its row clearly past the limit at all three corners. The model
       fault is the track switch taken from the copier's own drain.
     - Each fault's own run at tt, ss_cold and ff_hot. The track-switch fault is not built yet (pending).
   * - DR10
     - Sixty full-pulse mismatch transients would take about an hour of wall time.
     - minor
     - The mismatch bench runs the copy and 3 us of each phase.
     - README records each bench's time from the whole run.
   * - DR11
     - No planned run judges the extracted output stage. A net 1 fF of layout coupling from a VDDH control
       line onto the held copier gate puts 4.5 fC on it, which moves the sink current by about 3%.
     - serious
     - The drawn output stage and OTA get a configuration of kind analog that runs the channel, compliance,
       recovery and test-bus benches on the extracted netlist at every corner. The held-gate net is shielded
       and its coupling is budgeted.
     - Not built yet: there is no layout. Listed as pending.
