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
The recovery OTA stays biased at all times, and a switch connects it to ELEC only between pulses, so it neither
opposes the stimulus nor draws its start-up charge from the electrode.

```
 VDD domain (1.8 V)                        |  VDDH domain (5 V)
                                           |
 IREF ---> divider ---------- iout --------+---> output_stage
 code ---> R-2R ladder, IREF copies        |       master   PMOS 1:10 cascode ---- psrc --+-- anodic ---+
           bias sinks ------- ibp, ibn ----+--->   copier   NMOS, two cascodes,           |             |
                                           |                held gate ---------- nsnk --+-- cathodic -+-- ELEC -- 5.6k -- 100n -- VMID
                                           |                park to VMID                 +-- tgate -----+-- TBUS
   sequencer --- 1.8 V controls -----------+---> level_shifter x10 (VDDH controls)       +-- tgate -----+
   (sky130_fd_sc_hd buffers)               |
                               iota -------+---> recovery_ota (in+ VMID, in- and out) -- tgate -- ELEC
```

| Block | File | Layout | Function |
|---|---|---|---|
| divider | cells/divider.spice | layout/divider.tcl, 12,887 um2 | IREF diode, ladder copy, 8-bit MOSFET R-2R ladder of 8/1 units, trim DAC, output cascodes with a VDDH replica bias, bias sinks |
| output_stage | cells/output_stage.spice | layout/output_stage.tcl, 14,478 um2 | 1:10 master, copier with held gate, copy, track, reset, park and steering switches, cascode biases |
| recovery_ota | cells/recovery_ota.spice | layout/recovery_ota.tcl, 1,143 um2 | Five-transistor subthreshold OTA, 231 nA tail, unity buffer from VMID, 0.8 pF on its output |
| level_shifter | cells/level_shifter.spice | layout/level_shifter.tcl, 390 um2 | 1.8 V to VDDH, true and complement outputs, held off while VDD is absent (ten instances) |
| tgate | cells/tgate.spice | layout/tgate.tcl, 176 um2 | Transmission gate, two on the test bus and one between the recovery OTA and ELEC |
| channel | cells/channel.spice | layout/channel.tcl, 48,285 um2 | Top netlist with the interface buffers and estimated wire loads between blocks, which its LVS schematic leaves out |
| sequencer | rtl/sequencer.sv | | Pulse state machine, registered pulse inputs, phase and gap counters |

Every analog block is drawn by a Magic Tcl script on the kit's device generators (`make layout` writes
build/layout), and every bench of signoff/nonelle.toml simulates the divider, output stage, recovery OTA, level
shifters and test gates from their capacitance-only extraction, and the interface buffers from the kit's own
layouts, extracted. layout/channel.tcl places the blocks and 24 buffers on a 283 by 171 um floor plan (48,285 um2
against the 0.05 mm2 target, within the 400 um electrode pitch) and draws every top-level wire, and
signoff/channel.toml simulates the whole extracted channel. Between the blocks, signoff/nonelle.toml keeps the
estimated wire loads of cells/channel.spice. The master is one common-centroid row with end dummies, the OTA pair
and mirror are A B B A rows, the held gate is shielded by VSS and a metal5 lid, and the divider's reference and
copy units share one row with the ladder units at one pitch. doc/layout.rst gives the floor plan, the antenna
check (`make antenna`, part of `make test`) and the current-density sizing, and doc/channel.png and the blocks'
pictures in doc/ are made from the built GDS by layout/snapshot.py.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDD, VDDH, VSS | supply | | 1.71 to 1.89 V, 4.5 to 5.5 V, ground |
| IREF | input | VDD | 25.5 uA reference current, sunk by the channel at all times |
| VMID | input | VDDH | Electrode return potential, VDDH/2. It also takes the park current, the copy error and the charge of the sink node when park closes (about 2 pC at code 5). |
| ELEC | inout | VDDH | Electrode |
| TBUS | inout | VDDH | Analog test bus |
| clk, rst_n | input | VDD | 1.38 MHz clock, asynchronous reset (active low), held low while the supplies come up |
| fire | input | VDD | Sampled on clk. A pulse starts at a clock edge in IDLE at which fire is high and was low at the edge before. A fire that rises before the first edge after rst_n rises, or while busy, starts nothing until it falls and rises again. |
| amplitude[7:0] | input | VDD | Code, LSB 0.996 uA at the electrode |
| duration[8:0], gap[8:0] | input | VDD | Phase and interphase lengths in clock cycles (69 and 14 for the 50/10/50 us pulse). Gap 0 runs exactly as gap 1, so park always holds the output nodes at VMID for one cycle before the anodic edge. Duration 0 is ignored. |
| test_enable, test_polarity | input | VDD | Route the selected polarity to TBUS |
| trim[5:0] | input | VDD | Polarity trim, sign and magnitude. trim[5] = 1 raises the source, trim[5] = 0 the sink, by trim[4:0] steps of about 0.02% of the phase current. 0 leaves the channel untrimmed. |
| busy | output | VDD | Pulse in progress |

The sequence is IDLE, WAKE (8 cycles), COPY (4), HOLD (2), CATHODIC, GAP and ANODIC. The copy runs from the first
WAKE cycle, so the divider wakes and the master output settles with the copier already tracking, and the held gate
is sampled when the track switch opens at the end of COPY. The copy switch is closed from WAKE to the end of HOLD and
in GAP, and park in the second HOLD cycle and in GAP. The recovery OTA is on ELEC in IDLE only. The sequencer registers amplitude, duration,
gap, the test inputs and trim when fire is accepted. A pulse of amplitude 0 runs its whole timing, but the
electrode and test-bus switches stay open, so ELEC is not driven. The trim DAC carries the registered magnitude
from the first CATHODIC cycle to the end of ANODIC when trim[5] = 1, and from WAKE to the end of HOLD when
trim[5] = 0, so the copier holds the raised sink.

## Results

The datasheet, doc/datasheet.rst, gives every figure at each corner with its plots, and is made by
doc/make_datasheet.py from a sign-off run's folders. The table below keeps the worst corner's margin to each
limit. Every figure is from the CI run of commit e6edd0c (`bash .ci/run` on a clean clone), which ran
`signoff run --release` on all seven configurations in signoff/ and ended SIGNOFF PASS on each. In the rows marked
"extracted blocks" the divider, output stage, recovery OTA, level shifters and test gates are simulated from their
capacitance-only extraction and the interface buffers from the kit's extracted layouts, with the estimated wire
loads of cells/channel.spice between the blocks. The rows marked "extracted block" hold one drawn block alone, and
"extracted channel" the whole drawn channel, top-level wiring included. Rows marked "model" are the Python
model's, with its parameters taken from block runs on the extracted blocks at the same corner.

| Row | Netlist | Limit | tt | ss_cold | ff_hot | Worst, margin | Unit |
|---|---|---|---|---|---|---|---|
| Full-scale amplitude, cathodic / anodic | extracted blocks | 250 to 260 at tt, 245 to 265 | 252.8 / 252.7 | 252.5 / 252.5 | 253.6 / 253.4 | tt, 2.7 | uA |
| Net charge of one full-scale pulse, untrimmed | extracted blocks | at most 2 | 0.010 | 0.024 | 0.049 | ff_hot, 1.95 | % |
| Net charge of one full-scale pulse, whole channel | extracted channel | at most 2 | 0.012 | 0.042 | 0.023 | ss_cold, 1.96 | % |
| Source against sink mismatch, sigma of 20 seeds | extracted blocks | at most 2.5 | 0.0069 | 0.0064 | 0.0078 | ff_hot, 2.49 | % |
| Compliance deviation, ELEC 0.5 V to VDDH - 0.5 V | extracted blocks | at most 2 | 0.55 | 0.46 | 0.77 | ff_hot, 1.23 | % |
| Settling to 5% after each phase edge, worst of four, full scale | extracted blocks | at most 300 (stretch 150) | 41.6 | 35.2 | 47.7 | ff_hot, 252 | ns |
| Settling, code 5 from a long idle | extracted blocks | at most 300 | 28.3 | 28.6 | 26.8 | ss_cold, 271 | ns |
| Settling, code 1 from a long idle | extracted blocks | at most 300 | 41.3 | 41.4 | 109.6 | ff_hot, 190 | ns |
| Settling at full scale / code 5 / code 1, whole channel | extracted channel | at most 300 | 40.9 / 27.1 / 40.7 | 34.5 / 28.3 / 52.0 | 46.7 / 26.3 / 110.6 | ff_hot, 189 | ns |
| Recovery current at VMID - 1 V / VMID + 1 V | extracted blocks | 150 to 350 | 240.1 / 230.6 | 240.3 / 231.7 | 239.9 / 229.7 | ff_hot, 79.7 | nA |
| Test-bus against electrode current, codes 5 and 255 | extracted blocks | at most 1 | 0.197 | 0.234 | 0.174 | ss_cold, 0.77 | % |
| Supply current beyond the stimulus, full-scale phase | extracted blocks | at most 120 (tt) | 76.6 | | | tt, 43.4 | uA |
| Recovery buffer phase margin, electrode / ELEC open / switch open | extracted blocks | at least 60 | 90.9 / 86.4 / 76.4 | 91.0 / 86.2 / 76.9 | 90.8 / 86.6 / 76.1 | ff_hot, 16.1 | deg |
| Seeds with DNL at most 0.9 LSB (stretch) | extracted blocks | at least 16 of 20 | 19 of 20 | | | tt, 3 seeds | |
| Sequencer bench failures / unknown outputs after reset | RTL | 0 / 0 | 0 / 0 | | | | |
| Largest voltage across a 1.8 V device | extracted blocks | at most 1.95 | 1.868 | 1.786 | 1.947 | ff_hot, 0.003 | V |
| Electrode offset from VMID at fire | extracted blocks | at most 10 | 2.66 | 1.96 | 3.50 | ff_hot, 6.5 | mV |
| Net charge / offset at fire, ff_hot with VDD 1.71 V and VDDH 4.5 V | extracted blocks | at most 2 / 10 | | | 0.005 / 2.52 | ff_hot, 1.995 / 7.5 | % / mV |
| Charge beyond the settled current, first 2 us of a code-5 anodic phase | extracted blocks | at most 1 | 0.172 | 0.151 | 0.193 | ff_hot, 0.81 | pC |
| DNL with nominal devices | extracted blocks | at most 0.5 | 0.044 | 0.214 | 0.168 | ss_cold, 0.29 | LSB |
| Net charge at codes 5 / 16 from a long idle | extracted blocks | at most 2 | 0.046 / 0.027 | 0.013 / 0.069 | 0.182 / 0.035 | ff_hot, 1.82 | % |
| Net charge with amplitude written to 128 during GAP | extracted blocks | at most 2 | 0.010 | 0.024 | 0.049 | ff_hot, 1.95 | % |
| Net charge, code 5, 14 cycles a phase, gap 0 | extracted blocks | at most 2 | 0.354 | 0.246 | 0.515 | ff_hot, 1.48 | % |
| Charge into ELEC, code-0 pulse | extracted blocks | at most 0.5 | 0.002 | 0.002 | 0.016 | ff_hot, 0.484 | pC |
| Charge into ELEC at power-up, VDDH ramps of 1 us and 1 ms | extracted blocks | at most 0.127 | 0.0129 | 0.0125 | 0.0110 | tt, 0.114 | nC |
| Gate drive towards closing of any switch at power-up | extracted blocks | at most 0.3 | 0.043 | 0.046 | 0.031 | ss_cold, 0.25 | V |
| IREF ladder copy above its Vdsat, at the corner's VDD | extracted blocks (divider into its real loads) | at least 50 | 435 | 480 | 374 | ff_hot, 324 | mV |
| Output stage alone, compliance deviation | extracted block | at most 2 | 0.56 | 0.47 | 0.78 | ff_hot, 1.22 | % |
| Recovery OTA alone, current at a 1 V deviation | extracted block | 150 to 350 | 254.4 / 252.8 | 250.8 / 250.2 | 257.9 / 255.6 | ff_hot, 92.1 | nA |
| Divider alone, DNL into a fixed master level | extracted block | at most 0.5 | 0.044 | 0.214 | 0.168 | ss_cold, 0.29 | LSB |
| Level shifter alone, delay from a 1.71 V input at VDDH 4.5 V | extracted block | at most 50 | 2.64 | 2.82 | 2.59 | ss_cold, 47.2 | ns |
| Level shifter alone, hold margin with VDD at 0 V | extracted block | at least 0 | 0.200 | 0.200 | 0.200 | ff_hot, 0.200 | V |
| Test gate alone, on-resistance over the compliance range | extracted block | at most 1000 | 174 | 202 | 164 | ss_cold, 798 | Ohm |
| Channel area, bounding box | extracted channel | at most 50,000 | 48,285 | | | 1,715 | um2 |
| Model against transistors, net charge at codes 5, 16, 128 and 255 | model | at most 0.3 | 0.0041 | 0.0051 | 0.0037 | ss_cold, 0.295 | % |
| Electrode drift over 10,000 full-scale pulses at 168 Hz | model | at most 50 | 1.48 | 1.73 | 1.73 | ss_cold, 48.3 | mV |
| Recovery buffer offset, settled point less VMID (stretch) | model | none | 2.66 | 1.96 | 3.50 | | mV |
| Bus residual after the trim search, full scale | extracted blocks | at most 0.03 | 0.0072 | 0.0066 | 0.0065 | tt, 0.023 | % |
| Net charge of a full-scale pulse with the found trim code | extracted blocks | at most 0.05 | 0.0094 | 0.0083 | 0.0040 | tt, 0.041 | % |
| Net charge at codes 5 / 16 with the same trim code | extracted blocks | at most 2 | 0.027 / 0.046 | 0.003 / 0.053 | 0.137 / 0.010 | ff_hot, 1.86 | % |
| Largest voltage across a 1.8 V device, trimmed pulses | extracted blocks | at most 1.95 | 1.871 | 1.842 | 1.948 | ff_hot, 0.002 | V |
| Trimmed full-scale net charge at 3 sigma, 1,000 channels | model | at most 0.1 | 0.026 | 0.027 | 0.033 | ff_hot, 0.067 | % |
| Sequencer routing, DRC and antenna violations | routed | 0 | 0 | | | | |
| Sequencer setup / hold slack, slow and fast Liberty with a 5% derate | routed | at least 0 | 575.2 / 0.293 | | | fast, 0.293 | ns |

The largest voltage across a 1.8 V device meets its limit by 3 mV at ff_hot in the channel bench and by 2 mV in the
trimmed pulses. It is set by the overshoot of the divider's code inverters when a code buffer's fast edge reaches
their inputs (doc/failures.rst).

The faults of signoff/nonelle.toml are caught at every corner: the OTA tail at 1:10 (recovery, planted in the divider's
schematic and layout alike), the gap counter loaded from duration and the trim driven in the states of the other sign (both by the sequencer bench), and the track switch taken from the copier's own drain, which fails the net
charge and, through the model, the drift (the sink copies almost nothing, so the electrode leaves the compliance
range within about 20 pulses). The layout fault of signoff/output_stage.toml (one master unit on the wrong gate) is
caught by LVS. Every drawn block and the channel are DRC clean in Magic's full rules and the kit's KLayout deck,
match their schematics in netgen, and pass Magic's antenna check. The corner crossings are recorded in doc/crossings.rst and the safe region of code and phase
length in doc/safe_region.rst.

## Model

model/ holds the error and noise model of one channel (numpy and scipy). The source current is the divider ratio
times the master gain times IREF, and the sink current is the master current in the copy plus the step that the
track switch leaves on the held gate, moved by the sink's output conductance as the electrode charges and by the
droop of the held gate. The charge at the four phase edges comes from a copy run, and the electrode is the
5.6 kOhm and 100 nF of the benches. The charge noise of a pulse is an estimate from `.noise` runs of each phase
and of the copy state, because ngspice has no periodic noise analysis. The drift steps the electrode over 10,000
full-scale pulses at 168 Hz, each with the model's net charge and a seeded noise draw, and lets the recovery
buffer's measured current against electrode voltage act between pulses.

The model bench (`python3 -m model.bench`, a command bench of signoff/nonelle.toml) runs the block decks of
benches/model/ at each corner, writes params.json, fits nothing to the transistor pulses, and only then compares
the model's net charge with whole-channel pulses at codes 5, 16, 128 and 255. It also writes drift.csv and
recovery_iv.csv for the datasheet.

## Trim

The production tester nulls each channel's polarity mismatch through the test bus. The search is product code in
model/trim.py, and the trim bench (`python3 -m model.trim_bench`, a command bench of signoff/nonelle.toml) runs it
on the transistors at each corner:

- The trim step s is the mean step of the trim DAC, from a DC run of the divider alone at the corner
  (benches/trim/step.sp).
- TBUS is loaded with a copy of the electrode (5.6 kOhm and 100 nF to VMID), which is held at VMID until the
  cathodic test phase starts and is left as that phase leaves it for the anodic test pulse. Both test pulses are
  full-scale 50/10/50 us pulses, the cathodic one first, and the bus charge of each whole phase gives
  d = (Q_sink - Q_source) / Q_source.
- The code is m = round(|d| / s), and trim[5] = 1 (raise the source) when the sink is larger. The search measures
  at trim 0 and at that code, and one code further if the residual is over half a step. The measured code with the
  smallest |d| is kept.

Each measurement is its own ngspice process, because d_cosim runs only the first analysis of a session, and it
fires one pair of test pulses, because the transient is noiseless. The bench then fires a full-scale, a code-5 and
a code-16 pulse with the found code on the electrode. Each is the first pulse of its own process, so it starts
from the recovery buffer's settled point. The 1.8 V stress is taken over every process. The first measurement
runs beside the step run, and the three electrode pulses run at once after the search.

On silicon the held gate samples noise that moves one pair's d by about six steps, so the tester averages N pairs
a measurement, with N from the model's noise estimate so that the sigma of d is at most half a step. The model
bench runs the same search on 1,000 channels with a noise draw for every test pulse. Each channel has the model's
systematic d and a 0.008% mismatch draw, because the model itself has no mismatch.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Trim step / range | 0.0205 / 0.635 | 0.0178 / 0.551 | 0.0234 / 0.725 | % |
| d at trim 0, bus | +0.012 | -0.023 | +0.051 | % |
| Code found (trim[5:0]) | 33 | 1 | 34 | |
| Measurements | 2 | 2 | 2 | |
| Bus residual, limit 0.03 | -0.0072 | -0.0066 | +0.0065 | % |
| Full-scale net charge on the electrode, limit 0.05 | +0.0094 | +0.0083 | -0.0040 | % |
| Code-5 / code-16 net charge, limit 2 | 0.027 / 0.046 | 0.003 / 0.053 | 0.137 / 0.010 | % |
| Largest voltage across a 1.8 V device, limit 1.95 | 1.871 | 1.842 | 1.948 | V |
| Model, trimmed net charge at 3 sigma, limit 0.1 / pairs N | 0.026 / 142 | 0.027 / 194 | 0.033 / 104 | % / |

These come from the CI run of commit e6edd0c, on the extracted blocks. d is positive when the sink carries more,
and the net charge when the anodic phase does. The untrimmed d is now within three steps at every corner (0.06 to
0.16% in the third release) and has no single sign: at ss_cold the source is the larger, so the search raises the
sink. The bench took 381 to 393 s of ngspice analysis time a corner, against its 10 CPU minutes.
`make trim_temperature` searches at 27 C and fires the found code at 0 C and 70 C, and doc/trim.rst keeps its
figures.

## Sequencer flow

flow/run.sh takes rtl/sequencer.sv through the stock OpenROAD flow on sky130_fd_sc_hd (read_slang in Yosys) with
CORNERS = slow fast, then times the routed block at the slow (ss, 100 C, 1.60 V, maximum RC) and fast (ff, -40 C,
1.95 V, minimum RC) Liberty corners with a 5% derate, one corner a session. The kit has no Liberty at 1.71 V and
0 to 70 C, so these two lie just outside the range on each side. The inputs and outputs are each given 20% of the
724.6 ns period. The routed sequencer has 311 cells on a 120 x 120 um die and draws 5.7 uW (3.2 uA) at the
typical corner with an input activity of 0.1, in place of the plan's 5 uA estimate for the sequencer and its
interface buffers (the buffers themselves are in the channel benches' supply figure).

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

The machine needs ngspice with d_cosim, Icarus Verilog, Yosys, OpenROAD with its flow scripts in $FLOW_HOME
(default /opt/orfs/flow), Magic, netgen, KLayout and `signoff` on the PATH.
Both commands below install the Debian and Python packages that the project uses first.

    make channel    # the whole channel under sequencer control at tt, prints the pulse figures
    make test       # Python tests, the layouts and their antenna check, then signoff run --release on every configuration, then the pending list

`.ci/run` calls `make test`, then prints each bench's CPU time from the run folders and its own elapsed time.
While designing, `signoff sim signoff/nonelle.toml BENCH --corner tt --samples 0` runs one bench at one corner.
`make crossings`, `make safe_region` and `make trim_temperature` run the sweeps that are too long for CI. After a whole run,
`make datasheet RUN_NAME="..."` remakes doc/datasheet.rst and its plots from build/signoff.

The CI run of commit e6edd0c took 31 min 26 s of wall time on 8 cores, with SIGNOFF PASS under --release on all
seven configurations, 1 min 26 s over the 30-minute aim. The CPU times are ngspice's own analysis times from that
run's folders (the model and trim benches print the sum over their decks), which leave out netlist parsing, so the
whole run used somewhat more than the 244.7 CPU minutes that they add up to. The flow bench ran OpenROAD on two
cores for about 2 minutes of wall time. signoff/channel.toml now fires nine whole-channel pulses (full scale and
codes 5 and 1 at each corner) beside signoff/nonelle.toml, and while both ran every channel deck took about three
times its CPU time alone: the full-scale channel bench at ff_hot took 336 s in the run against 113 s in a
`signoff sim` the same day with two other runs beside it.

| Bench | What it holds | Runs in a CI run | CPU time, s a run | CPU time, s in all |
|---|---|---|---|---|
| channel | Whole channel and sequencer, one 50/10/50 us pulse at full scale | 4 | 277 | 1,106 |
| channel_cases | As channel, at codes 0, 1, 5 and 16, gap 0, and with a code written during GAP | 18 | 113 | 2,030 |
| mismatch | Channel without the sequencer, copy and 3 us of each phase | 60 | 44 | 2,645 |
| compliance | As mismatch, ELEC ramped across the compliance range in each phase | 3 | 97 | 291 |
| recovery | Channel in idle, ELEC forced 1 V each side of VMID | 3 | 28 | 83 |
| testbus | Channel with the test gates and the OTA, codes 5 and 255 | 3 | 120 | 360 |
| ota_loop | OTA loop broken by a Middlebrook probe, tail from the divider, three loads | 3 | 5.7 | 17 |
| dnl | Divider and master, all 256 codes in a transient, nominal and 20 seeds | 23 | 42 | 967 |
| power_up | Channel with VDD at 0 while VDDH ramps, then VDD with the reset state | 6 | 26 | 155 |
| divider_headroom | Divider alone at the corner's VDD, into its real loads | 3 | 0.3 | 1 |
| model | Block decks, four whole-channel pulses and the trim step, then the model | 3 | 519 | 1,558 |
| trim | Trim step, the search through the bus, three trimmed electrode pulses | 3 | 386 | 1,157 |
| sequencer, flow | Icarus bench and reset test; OpenROAD flow and timing | 1 each | not measured | |
| faults | OTA tail (recovery), track switch (channel and model) | 9 | | 1,271 |
| channel (signoff/channel.toml) | The whole extracted channel, pulses at full scale and codes 5 and 1 | 9 | 325 | 2,925 |
| divider_block, level_shifter_block, tgate_block, output_stage_block, recovery_ota_block | Each drawn block alone, extracted | 15 | | 116 |

The spec check of signoff/nonelle.toml took 24 min 52 s and its faults 5 min 26 s, and that of
signoff/channel.toml 8 min 21 s beside it. The dnl bench took 42 s a run, over its 30 s aim: the extracted divider
costs it about twice the schematic's time (doc/design_review.rst, DR23).

## Notes

- The ladder's series elements are trimmed at tt and 35 C, because in the kit's model a unit in its linear region
  carries less than its saturated current implies, by a share that grows with temperature. If silicon composes
  like one long device, the untrimmed widths are the right ones.
- The code must change only while dac_enable is low or at its rising edge. The sequencer loads it there.
- Design failures met so far are in doc/failures.rst, and both reviews of the plan in doc/design_review.rst.
- The settling rows hold at codes 1, 5 and 255 with the 14-cycle gap. A code-1 pulse of 14 cycles a phase with
  gap 0 settled in 41 ns at tt and 109 ns at ff_hot (single ngspice runs on the extracted blocks of this release).
  The code-1 net charge, which no row holds, was 0.36 / 0.20 / 2.03% at tt / ss_cold / ff_hot in the CI run of
  commit e6edd0c (the sink larger), and 1.3% at tt and 3.1% at ff_hot with gap 0.

## Not run

- Mismatch seeds at ss_cold and ff_hot for the DNL, and at the corner crossings (nominal devices only there).
- Power-up at more than four cases a ramp, and codes between the rows of the safe-region table.
- The whole extracted channel (signoff/channel.toml) only at full scale for net charge and at full scale and
  codes 5 and 1 for settling. Every other row runs on the extracted blocks with estimated wire loads between them.
  The corner crossings, the safe-region sweep and `make trim_temperature` were not rerun on this release's output
  stage, recovery switch and sequence (doc/crossings.rst, doc/safe_region.rst and doc/trim.rst give the earlier
  releases' figures), nor on the extracted divider, level shifters and test gates.
- Back-to-back pulses (fire again in the first IDLE cycle) on the transistors.
- Metal density checks: the blocks are not finished tiles, and the chip's fill is not part of this IP.
- KLayout DRC, LVS and a gate-level simulation of the routed sequencer. Its violations are the router's and the
  antenna checker's counts.
- The model at the corner crossings and with mismatch seeds, and `.noise` runs at codes 16 and 128, which take
  their spectra by interpolation between codes 5 and 255.
- The trim search with mismatch seeds and at the corner crossings. `make trim_temperature` covers 27 C against
  0 C and 70 C for tt, ss and ff at their corner supplies (doc/trim.rst), outside CI.
- A trimmed pulse at the register ends of duration and gap, and the trim at its ends (magnitude 31 of either
  sign) under the sequencer. The trim DAC's step run covers every magnitude, and the untrimmed ends (duration 1
  with gap 0 at code 255, and duration and gap 511 at code 128) were run once at tt.
