# Nonelle

Nonelle is one biphasic constant-current stimulator channel for a peripheral-nerve implant chip on SKY130. An
8-bit MOSFET R-2R divider sets the amplitude from a 25.5 uA reference, and a wide-swing cascode output stage
multiplies it by ten, to 254 uA at full scale. A SystemVerilog sequencer times the cathodic phase, the interphase
gap and the anodic phase. A subthreshold OTA wired as a buffer bleeds residual charge off the electrode between
pulses, and transmission gates route either polarity onto an analog test bus for the production tester.

The sink current is a copy of the source current. Before each pulse the PMOS master drives the NMOS copier, which
is diode-connected through its cascode, and the copier gate is then held on a 3.3 pF capacitor. The copier sinks
that current in the cathodic phase and the master sources it in the anodic phase, so PMOS against NMOS mirror
mismatch drops out of the charge balance (the dynamic current copier of Wegmann and Vittoz, Analysis and
Improvements of Accurate Dynamic Current Mirrors, used for charge balance as by Sit and Sarpeshkar, A Low-Power
Blocking-Capacitor-Free Charge-Balanced Electrode-Stimulator Chip).

```
 VDD domain (1.8 V)                        |  VDDH domain (5 V)
                                           |
 IREF ---> divider ---------- iout --------+---> output_stage
 code ---> R-2R ladder, IREF copies        |       master   PMOS 1:10 cascode ---- psrc --+-- anodic ---+
           bias sinks ------- ibp, ibn ----+--->   copier   NMOS, two cascodes,           |             |
                                           |                held gate ---------- nsnk --+-- cathodic -+-- ELEC -- 5.6k -- 100n -- VMID
                                           |                                             +-- tgate -----+-- TBUS
   sequencer --- 1.8 V controls -----------+---> level_shifter x8 (VDDH controls)        +-- tgate -----+
   (sky130_fd_sc_hd buffers)               |
                               iota -------+---> recovery_ota (in+ VMID, in- and out ELEC)
```

| Block | File | Function |
|---|---|---|
| divider | cells/divider.spice | IREF diode, ladder copy, 8-bit MOSFET R-2R ladder, output cascodes with a VDDH replica bias, bias sinks |
| output_stage | cells/output_stage.spice | 1:10 master, copier with held gate, copy, track, reset and steering switches, cascode biases |
| recovery_ota | cells/recovery_ota.spice | Five-transistor subthreshold OTA, 255 nA tail, unity buffer from VMID to ELEC |
| level_shifter | cells/level_shifter.spice | 1.8 V to VDDH, true and complement outputs (eight instances) |
| tgate | cells/tgate.spice | Test-bus transmission gate (two instances) |
| channel | cells/channel.spice | Top netlist with the interface buffers and estimated wire loads |
| sequencer | rtl/sequencer.sv | Pulse state machine, registered pulse inputs, phase and gap counters |

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, in the run
`signoff run signoff/nonelle.toml` on the circuits of the commit that adds this table. Nothing is drawn or extracted yet. The
sequencer runs inside ngspice through d_cosim (Icarus) in the channel benches.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Full-scale amplitude, cathodic / anodic | 250 to 260 at tt, 245 to 265 | 253.58 / 253.31 | 253.21 / 253.12 | 253.53 / 254.08 | uA |
| Net charge of one full-scale pulse | at most 2 | 0.103 | 0.034 | 0.140 | % |
| Source against sink mismatch, sigma of 20 seeds | at most 2.5 | 0.0056 | 0.0092 | 0.0105 | % |
| Compliance deviation, cathodic / anodic, ELEC 0.5 V to VDDH - 0.5 V | at most 2 | 0.83 / 0.58 | 0.61 / 0.46 | 1.64 / 0.79 | % |
| Settling to 5% after each phase edge, worst of four | at most 300 (stretch 150) | 32.5 | 36.7 | 31.2 | ns |
| Recovery current at VMID - 1 V / VMID + 1 V | 150 to 350 | 238.8 / 230.7 | 239.1 / 231.8 | 238.6 / 229.8 | nA |
| Test-bus against electrode current, worst of codes 5 and 255, both polarities | at most 1 | 0.198 | 0.241 | 0.175 | % |
| Supply current beyond the stimulus, full-scale phase | at most 120 (tt) | 66.8 | | | uA |
| Recovery buffer phase margin, electrode / open | at least 60 | 90.9 / 86.0 | 90.9 / 85.7 | 90.8 / 86.3 | deg |
| Largest voltage across a 1.8 V device over the pulse | at most 1.95 | 1.86 | 1.79 | 1.93 | V |
| Net charge at codes 5 / 16 from a long idle | at most 2 | 0.60 / 0.26 | 0.77 / 0.31 | 0.08 / 0.57 | % |
| Net charge with amplitude written to 128 during GAP | at most 2 | 0.103 | 0.034 | 0.140 | % |
| Seeds with DNL at most 0.9 LSB (stretch) | at least 16 of 20 | 19 of 20 | | | |
| Sequencer bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | |

The model rows (model agreement, drift, OTA offset) and the sequencer's flow rows are not built yet. They stand in
`signoff/pending` with everything else of the specification that is not built, and CI prints that list.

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

The machine needs ngspice with d_cosim, Icarus Verilog, Yosys and `signoff` on the PATH. Both commands below install
the Debian and Python packages that the project uses first.

    make channel    # the whole channel under sequencer control at tt, prints the pulse figures
    make test       # Python tests, then signoff run on every configuration, then the pending list

`.ci/run` calls `make test`. While designing, `signoff sim signoff/nonelle.toml BENCH --corner tt --samples 0`
runs one bench at one corner.

| Bench | What it holds | Runs in a whole run | Wall time of one run |
|---|---|---|---|
| channel | Whole channel and sequencer, one 50/10/50 us pulse at full scale | 3 | 20 to 25 s |
| channel_cases | As channel, at codes 5 and 16 and with a code written during GAP | 9 | 17 to 23 s |
| mismatch | Channel without the sequencer, copy and 3 us of each phase | 60 | 3 to 6 s |
| compliance | As mismatch, ELEC ramped across the compliance range in each phase | 3 | 4 to 6 s |
| recovery | Channel in idle, ELEC forced 1 V each side of VMID | 3 | 2 to 3 s |
| testbus | Channel with the test gates and the OTA, codes 5 and 255 | 3 | 18 to 19 s |
| ota_loop | OTA loop broken by a Middlebrook probe, tail from the divider | 3 | 1 s |
| dnl | Divider and master, all 256 codes, 20 seeds | 20 | 20 to 28 s |
| sequencer | Icarus self-checking bench and reset test | 1 | 3 s |

These times were read from the run folders of one whole run on 8 cores, where runs share the cores. The whole run
took 2 min 17 s of wall time and 16.5 CPU minutes.

## Notes

- The ladder's series devices are trimmed to unequal widths at tt, because series units do not compose like one
  longer device in the kit's model. With identical units the model gives about 6.5 LSB of DNL at the MSB. If
  silicon composes like a long-channel device, the untrimmed widths are the right ones.
- The code must change only while dac_enable is low or at its rising edge. The sequencer loads it there.
- Design failures met so far are in doc/failures.rst, and the plan's review in doc/design_review.rst.
