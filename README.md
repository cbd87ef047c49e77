# Nonelle

Nonelle is one biphasic constant-current stimulator channel for a peripheral-nerve implant chip on SKY130. An
8-bit MOSFET R-2R divider sets the amplitude from a 25.5 uA reference, and a wide-swing cascode output stage
multiplies it by ten, to 254 uA at full scale. A SystemVerilog sequencer times the cathodic phase, the interphase
gap and the anodic phase. A subthreshold OTA wired as a buffer bleeds residual charge off the electrode between
pulses, and transmission gates route either polarity onto an analog test bus for the production tester.

The sink current is a copy of the source current. Before each pulse the PMOS master drives the NMOS copier, which
is diode-connected through its cascode, and the copier gate is then held on four MIM units (3.26 pF). The copier
sinks that current in the cathodic phase and the master sources it in the anodic phase, so PMOS against NMOS mirror
mismatch drops out of the charge balance (the dynamic current copier of Wegmann and Vittoz, Analysis and
Improvements of Accurate Dynamic Current Mirrors, used for charge balance as by Sit and Sarpeshkar, A Low-Power
Blocking-Capacitor-Free Charge-Balanced Electrode-Stimulator Chip). A park switch holds the sink and source nodes
at VMID in the last HOLD cycle and in GAP, so neither dumps its capacitance into the electrode at a phase edge.

```
 VDD domain (1.8 V)                        |  VDDH domain (5 V)
                                           |
 IREF ---> divider ---------- iout --------+---> output_stage
 code ---> R-2R ladder, IREF copies        |       master   PMOS 1:10 cascode ---- psrc --+-- anodic ---+
           bias sinks ------- ibp, ibn ----+--->   copier   NMOS, two cascodes,           |             |
                                           |                held gate ---------- nsnk --+-- cathodic -+-- ELEC -- 5.6k -- 100n -- VMID
                                           |                park to VMID                 +-- tgate -----+-- TBUS
   sequencer --- 1.8 V controls -----------+---> level_shifter x9 (VDDH controls)        +-- tgate -----+
   (sky130_fd_sc_hd buffers)               |
                               iota -------+---> recovery_ota (in+ VMID, in- and out ELEC)
```

| Block | File | Layout | Function |
|---|---|---|---|
| divider | cells/divider.spice | schematic | IREF diode, ladder copy, 8-bit MOSFET R-2R ladder of 8/1 units, output cascodes with a VDDH replica bias, bias sinks |
| output_stage | cells/output_stage.spice | layout/output_stage.tcl, 14,478 um2 | 1:10 master, copier with held gate, copy, track, reset, park and steering switches, cascode biases |
| recovery_ota | cells/recovery_ota.spice | layout/recovery_ota.tcl, 1,143 um2 | Five-transistor subthreshold OTA, 231 nA tail, unity buffer from VMID to ELEC |
| level_shifter | cells/level_shifter.spice | schematic | 1.8 V to VDDH, true and complement outputs, held off while VDD is absent (nine instances) |
| tgate | cells/tgate.spice | schematic | Test-bus transmission gate (two instances) |
| channel | cells/channel.spice | | Top netlist with the interface buffers and estimated wire loads between blocks |
| sequencer | rtl/sequencer.sv | | Pulse state machine, registered pulse inputs, phase and gap counters |

The output stage and the recovery OTA are drawn by Magic Tcl scripts on the kit's device generators (`make layout`
writes build/layout), and every bench simulates them from their capacitance-only extraction. doc/output_stage.png
and doc/recovery_ota.png are made from the built GDS by layout/snapshot.py. The master is one common-centroid row
with end dummies, the OTA pair and mirror are A B B A rows, and the held gate is shielded by VSS and a metal5 lid.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDD, VDDH, VSS | supply | | 1.71 to 1.89 V, 4.5 to 5.5 V, ground |
| IREF | input | VDD | 25.5 uA reference current, sunk by the channel at all times |
| VMID | input | VDDH | Electrode return potential, VDDH/2. It also takes the park current, the copy error and the charge of the sink node when park closes (about 2 pC at code 5). |
| ELEC | inout | VDDH | Electrode |
| TBUS | inout | VDDH | Analog test bus |
| clk, rst_n | input | VDD | 1.38 MHz clock, asynchronous reset (active low), held low while the supplies come up |
| fire | input | VDD | Starts one pulse, ignored while busy |
| amplitude[7:0] | input | VDD | Code, LSB 0.996 uA at the electrode |
| duration[8:0], gap[8:0] | input | VDD | Phase and interphase lengths in clock cycles (69 and 14 for the 50/10/50 us pulse) |
| test_enable, test_polarity | input | VDD | Route the selected polarity to TBUS |
| busy | output | VDD | Pulse in progress |

The sequence is IDLE, WAKE (8 cycles), COPY (4), HOLD (2), CATHODIC, GAP and ANODIC. The copy switch is closed in
COPY, HOLD and GAP, and park in the second HOLD cycle and in GAP.

## Results

Every figure below is from the CI run of commit 77bf2a1 (`bash .ci/run` on a clean clone), which ran
`signoff run` on signoff/nonelle.toml, signoff/output_stage.toml and signoff/recovery_ota.toml. In the channel
benches the output stage and the recovery OTA are extracted (capacitance only) and the divider, level shifters,
test gates and interface buffers are schematic with junction areas and estimated wire loads. The two block rows at
the end are on the extracted block alone. The margin is to the nearest limit at the worst corner.

| Row | Limit | tt | ss_cold | ff_hot | Worst, margin | Unit |
|---|---|---|---|---|---|---|
| Full-scale amplitude, cathodic / anodic | 250 to 260 at tt, 245 to 265 | 253.0 / 252.7 | 252.5 / 252.5 | 253.8 / 253.5 | tt, 2.7 | uA |
| Net charge of one full-scale pulse | at most 2 | 0.111 | 0.004 | 0.135 | ff_hot, 1.87 | % |
| Source against sink mismatch, sigma of 20 seeds | at most 2.5 | 0.0058 | 0.0117 | 0.0070 | ss_cold, 2.49 | % |
| Compliance deviation, ELEC 0.5 V to VDDH - 0.5 V | at most 2 | 0.63 | 0.62 | 1.76 | ff_hot, 0.24 | % |
| Settling to 5% after each phase edge, worst of four | at most 300 (stretch 150) | 32.3 | 42.6 | 87.1 | ff_hot, 213 | ns |
| Recovery current at VMID - 1 V / VMID + 1 V | 150 to 350 | 240.1 / 230.6 | 240.2 / 231.8 | 239.9 / 229.7 | ff_hot, 79.7 | nA |
| Test-bus against electrode current, codes 5 and 255 | at most 1 | 0.197 | 0.252 | 0.175 | ss_cold, 0.75 | % |
| Supply current beyond the stimulus, full-scale phase | at most 120 (tt) | 67.4 | | | tt, 52.6 | uA |
| Recovery buffer phase margin, electrode / open | at least 60 | 90.9 / 85.3 | 91.0 / 85.0 | 90.8 / 85.7 | ss_cold, 25.0 | deg |
| Seeds with DNL at most 0.9 LSB (stretch) | at least 16 of 20 | 20 of 20 | | | tt, 4 seeds | |
| Sequencer bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | |
| Largest voltage across a 1.8 V device | at most 1.95 | 1.839 | 1.755 | 1.920 | ff_hot, 0.030 | V |
| Electrode offset from VMID at fire | at most 10 | 2.65 | 1.96 | 3.50 | ff_hot, 6.5 | mV |
| Net charge and offset at fire, ff_hot with VDD 1.71 V, VDDH 4.5 V | at most 2 / 10 | | | 0.069 / 2.51 | ff_hot, 1.93 / 7.5 | % / mV |
| Charge beyond the settled current, first 2 us of a code-5 anodic phase | at most 1 | 0.160 | 0.140 | 0.181 | ff_hot, 0.82 | pC |
| DNL with nominal devices | at most 0.5 | 0.037 | 0.206 | 0.175 | ss_cold, 0.29 | LSB |
| Net charge at codes 5 / 16 from a long idle | at most 2 | 0.125 / 0.052 | 0.050 / 0.000 | 1.105 / 0.206 | ff_hot, 0.89 | % |
| Net charge with amplitude written to 128 during GAP | at most 2 | 0.111 | 0.004 | 0.135 | ff_hot, 1.87 | % |
| Charge into ELEC at power-up, VDDH ramps of 1 us and 1 ms | at most 0.127 | 0.0069 | 0.0052 | 0.0086 | ff_hot, 0.118 | nC |
| Gate drive towards closing of any switch at power-up | at most 0.3 | 0.0003 | 0.0003 | 0.0003 | ff_hot, 0.30 | V |
| IREF ladder copy above its Vdsat, at the corner's VDD | at least 50 | 435 | 480 | 374 | ff_hot, 324 | mV |
| Output stage alone, compliance deviation (extracted) | at most 2 | 0.56 | 0.51 | 1.64 | ff_hot, 0.36 | % |
| Recovery OTA alone, current at a 1 V deviation (extracted) | 150 to 350 | 254.4 / 252.8 | 250.8 / 250.2 | 257.9 / 255.6 | ff_hot, 92.1 | nA |

The three planted circuit and logic faults of signoff/nonelle.toml are caught at every corner (the OTA tail at
1:10, the gap counter loaded from duration, the track switch taken from the copier's own drain), and the layout
fault of signoff/output_stage.toml (one master unit on the wrong gate) is caught by LVS. Both drawn blocks are DRC
clean in Magic's full rules and the kit's KLayout deck and match their schematics in netgen.

The rows of the model, the drift, the OTA offset and the sequencer's flow are not built yet. They stand in
`signoff/pending` with the datasheet, and CI prints that list. The corner crossings are recorded in
doc/crossings.rst and the safe region of code and phase length in doc/safe_region.rst.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and tested. It runs every bench at the
three corners, the mismatch seeds and the planted faults, and its last line gives the verdict. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Corner | Process | VDD | VDDH | Temperature | R and C |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 5.0 V | 27 C | nominal |
| ss_cold | ss | 1.71 V | 4.5 V | 0 C | high |
| ff_hot | ff | 1.89 V | 5.5 V | 70 C | low |

## Running it

The machine needs ngspice with d_cosim, Icarus Verilog, Yosys, Magic, netgen, KLayout and `signoff` on the PATH.
Both commands below install the Debian and Python packages that the project uses first.

    make channel    # the whole channel under sequencer control at tt, prints the pulse figures
    make test       # Python tests, the layouts, then signoff run on every configuration, then the pending list

`.ci/run` calls `make test`, then prints each bench's CPU time from the run folders and its own elapsed time.
While designing, `signoff sim signoff/nonelle.toml BENCH --corner tt --samples 0` runs one bench at one corner.
`make crossings` and `make safe_region` run the sweeps that are too long for CI.

The CI run of commit 77bf2a1 took 14 min 29 s of wall time on 8 cores. The CPU times are ngspice's own analysis
times from that run's folders, which leave out netlist parsing, so the whole run used somewhat more than the
80.9 CPU minutes that they add up to.

| Bench | What it holds | Runs in a CI run | CPU time, s a run | CPU time, s in all |
|---|---|---|---|---|
| channel | Whole channel and sequencer, one 50/10/50 us pulse at full scale | 4 | 80 | 319 |
| channel_cases | As channel, at codes 5 and 16 and with a code written during GAP | 9 | 76 | 686 |
| mismatch | Channel without the sequencer, copy and 3 us of each phase | 60 | 18 | 1,099 |
| compliance | As mismatch, ELEC ramped across the compliance range in each phase | 3 | 63 | 188 |
| recovery | Channel in idle, ELEC forced 1 V each side of VMID | 3 | 20 | 61 |
| testbus | Channel with the test gates and the OTA, codes 5 and 255 | 3 | 38 | 113 |
| ota_loop | OTA loop broken by a Middlebrook probe, tail from the divider | 3 | 1.4 | 4 |
| dnl | Divider and master, all 256 codes, nominal and 20 seeds | 23 | 85 | 1,963 |
| power_up | Channel with VDD at 0 while VDDH ramps, then VDD with the reset state | 6 | 19 | 115 |
| divider_headroom | Divider alone at the corner's VDD, into its real loads | 3 | 0.3 | 1 |
| sequencer | Icarus self-checking bench and reset test | 1 | not measured | |
| faults | OTA tail (recovery), track switch (channel) | 6 | | 281 |
| output_stage_block, recovery_ota_block | Each drawn block alone, extracted | 6 | | 22 |

## Notes

- The ladder's series elements are trimmed at tt and 35 C, because in the kit's model a unit in its linear region
  carries less than its saturated current implies, by a share that grows with temperature. If silicon composes
  like one long device, the untrimmed widths are the right ones.
- The code must change only while dac_enable is low or at its rising edge. The sequencer loads it there.
- At ff_hot the code-5 copy is 1% high, because the copier's gate voltage at 5 uA is so low that its cascode leaves
  saturation during the copy. The row holds with 0.9% to spare, and the copier drain bias is the next thing to
  narrow.
- Design failures met so far are in doc/failures.rst, and both reviews of the plan in doc/design_review.rst.
