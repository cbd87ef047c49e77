Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs.

Master cascode bias too far from VDDH
-------------------------------------

The first master cascode bias diode (W/L 1/6) put the master units at a source-drain voltage of 0.66 V, which
spent compliance headroom at the top of the electrode range for nothing. The diode was too long for the 2.55 uA
bias. At 2/4 the units sit at 0.29 to 0.34 V over the three corners.

Copy error from the sink cascode's DIBL
---------------------------------------

The first copier cascode was 160/0.5. Between the copy (sink node near 1.1 V) and the cathodic phase (sink node at
2.5 V) drain-induced barrier lowering moved the copier's own drain by 30 mV, and the copy came out 1.4% high at tt.
A 240/1 cascode holds the copier drain within 2 mV, and the copy error fell to 0.2%.

Copier drain voltage spread over corners
----------------------------------------

A plain diode for the copier cascode gate set the copier's drain at 0.20 V at ss_cold and 0.46 V at ff_hot. The
replica stack that replaced it (the cascode at 1/100 width over a triode device) narrows this to 0.27 to 0.54 V.
The spread still costs bottom-end compliance at ff_hot and is not yet solved.

Impact ionisation in the sink cascode
-------------------------------------

With the electrode near VDDH - 0.5 V in the cathodic phase, the single sink cascode stood 4.1 V and its impact
ionisation current added 5 uA (2%) to the sink current, so the compliance deviation reached 2.02% at tt. A second
cascode now takes the top 3 V, and the deviation fell to 0.71%. Its gate first sat on VMID, which failed at ss_cold
(next entries but one), and it now shares the master cascode bias.

Double clock edges into the sequencer
-------------------------------------

The clock bridge into d_cosim first had separate low and high thresholds. Each rising clock edge then reached
Icarus as 0 to x and x to 1, two rising edges, and the phases came out one cycle apart. The bridge now has one
threshold at VDD/2.

Sequencer simulation cannot be restarted
----------------------------------------

A deck that ran three cases with alterparam and reset failed on the second case, because libvvp refuses to run
a second simulation in one ngspice process. Each case is now its own run, chosen by the rows' parameters.

High-voltage cascode gate on VMID
---------------------------------

The high-voltage sink cascode first had its gate on VMID. At ss_cold VMID is 2.25 V, and the node below it could
not rise past about 1.0 V, while the copier needs 1.09 V of gate drive for 254 uA. The diode loop closed at half
the master current, the master went into triode, and the cathodic phase carried 127 uA (99% net charge). The gate
now shares the master cascode bias, about VDDH - 1.5 V, which leaves the node free to 2.3 V and more.

Copier drain too high at ff_hot
-------------------------------

With the replica's triode device at 0.8/2, the copier drain sat at 0.54 V at ff_hot, and the sink fell 2.2% at
ELEC = 0.5 V because its cascode entered triode. At 1.1/2 the deviation is 1.64% at ff_hot. The bias spread over
corners still eats most of the bottom-end margin.

Series ladder units in the kit model
------------------------------------

With identical 8/4 units in the R-2R ladder, the MSB did not divide exactly even with both terminals pinched off,
and DNL came out at 6.5 LSB at tt. In the kit's nfet_01v8 model a series pair of units does not behave like one
device of twice the length (8% off in moderate inversion). The series widths are now trimmed at tt, which gives
0.02 LSB with nominal devices and 19 of 20 passing seeds. The trim is fitted to the model, so it is only as good
as the model's series composition.

Code step while the ladder runs
-------------------------------

A code step while dac_enable is high put 3.2 V (tt) to 3.4 V (ff_hot) on the idle terminal's 1.8 V switches.
Slower switch drivers and terminal clamps did not cure it. The code is therefore changed only while dac_enable is
low or at its rising edge, which is where the sequencer loads it. The channel bench holds the largest 1.8 V device
voltage to 1.95 V over the pulse.

Fast copy-switch edge
---------------------

A fast edge on the ladder copy switch shared the copy drain's charge with the floating ladder and kicked leg nodes
to about 2.9 V. The switch gate now rises over about 60 ns through long limiting devices.

Recovery tail 9.5% low
----------------------

The tail of ten series units carries 231 nA instead of 255 nA, for the same series-composition error of the model.
It is inside the recovery window of 150 to 350 nA, so it was left as it is.

Electrode start from the operating point
----------------------------------------

The sequenced benches started from an operating point at which every d_cosim output is still 0, so the recovery
buffer was off and the electrode started wherever leakage put it. At ff, 70 C, 1.71/4.5 V it started at 0.52 V, the
cathodic phase left compliance at once and the pulse carried 223% net charge. The decks now hold recovery_enable and
sink_reset high at the operating point with ``.ic``, so every run starts in IDLE with the electrode at the buffer's
settled point, and the channel bench prints the electrode's offset from VMID at fire (2.65 mV at tt).

Compliance read through trapezoidal ringing
-------------------------------------------

The compliance bench forces ELEC from VMID to 0.5 V in 100 ns. With trapezoidal integration at 10 ns steps the
electrode current rang from step to step after the jump, and the bench read 1.84% at ff_hot on the extracted output
stage. Steps of 1 ns gave 1.56% and gear integration 1.54%, so the bench now uses gear.

Charge dumped at the phase edges
--------------------------------

In GAP the master drove nothing, so psrc, pdrv and psm rose to VDDH, and at the anodic edge their capacitance dumped
3.5 pC into ELEC (code 5, tt, extracted output stage). At the cathodic edge nsnk and ncc rose from the copy voltage
to the electrode and took 1.9 pC back. The two nearly cancelled, and the code-5 net charge was 0.68%. A park switch
now holds nsnk, and psrc through the copy switch, at VMID in the last HOLD cycle and in GAP, with the copy switch
closed in GAP too, so both nodes start each phase near the electrode. In the schematic the anodic edge then carries
0.14 pC and the code-5 net charge fell to 0.009%.

Park closing with the track switch
----------------------------------

The park switch first closed at the start of HOLD, on the same clock edge that opens the track switch. The level
shifters' delays differ, so the sink node moved to VMID while the track switch was still closing the copier's loop,
the held gate was pulled up, and the cathodic phase carried 27.6 uA at code 5 (82% net charge). HOLD is now two
cycles and park waits for the second one.

Recovery buffer offset after fingering
--------------------------------------

Drawing the PMOS mirror as two 1/16 fingers a side, in A B B A order, raised the buffer's systematic offset from
1.71 to 3.11 mV to 1.89 to 3.43 mV over the three corners (schematic), because the kit's model gives a 1 um finger
other narrow-width parameters than a 2 um device. The offset gets no limit of its own and stays under 10 mV, so the
matched drawing was kept and the datasheet states the new range.

Ladder DNL drifting with temperature
------------------------------------

The series trim fitted at tt held only at 27 C. The nominal DNL went to -0.61 LSB at 0 C and +0.87 LSB at 70 C,
and every process and supply gave nearly the same figure at the same temperature. In the kit's model a unit in its
linear region carries less than its saturated current implies, by a share that grows with absolute temperature,
and only the switch of each leg saturates. With no unit saturated the error fell to 1.8 LSB, nearly flat over
temperature, and it shrinks with the switch's share of the leg. The ladder is now built from 8/1 units, four in
each series element and seven under each switch, with the series widths trimmed at tt and 35 C. The nominal DNL
is at most 0.22 LSB at every corner and crossing, and the DNL sweep takes about 2.6 times as long.

Level shifters at power-up
--------------------------

With VDD down both latch pull-downs of a level shifter were off, so each shifter settled by mismatch, and 126 to
247 nC reached ELEC during a 1 ms VDDH ramp. Each shifter now has a VDD-absent sense node in the VDDH domain that
holds its latch in the off state, and sink_reset is inverted ahead of its shifter with the outputs swapped, so it
comes up high and holds the copier gate at VSS. The power-up charge is now at most 10 pC. The first sense load,
five 0.42/20 PMOS in series, drew 0.35 to 0.48 uA a shifter. A diode-connected PMOS above one long load brought
it to 0.08 to 0.2 uA.

WAKE kick on the ladder terminal
--------------------------------

At WAKE the code changes while the ladder is still off and both terminals float. The out switches that turn on
draw their channel charge partly from the floating out terminal, which reached 1.99 V across 1.8 V switches at sf,
70 C, 1.89/5.5 V. Slowing the select drivers to 0.42/4 left the terminal floating longer while the cascode gate
rose (2.26 V), and parking the cascode gate at VSS gave 2.67 V and pulled the master input down to 0.9 V. About
0.8 pF of MIM on each terminal keeps both under 1.6 V at every corner and crossing.

Inverted codes above VDD
------------------------

With the terminals capped, the inverted code lines rose 61 mV above VDD at WAKE (1.951 V at ss, 70 C,
1.89/5.5 V), lifted through the inverters' gate-drain overlap by the code buffers' fast edges. A 2/1 gate load on
each inverted code and on the enable inverter slows the edge enough.

Stress read at the release of the IDLE start
--------------------------------------------

The 1.8 V stress figure read 1.9447 V at ff_hot and 1.9498 V at ss, 70 C, 1.89/5.5 V. Both peaks sat 34 to 54 ps
into the run, where the ``.ic`` that starts the bench in IDLE is released and recovery_enable_buf overshoots. The
circuit never sees that edge, so the stress probe now starts at 10 ns. From there the largest stress at that
crossing is 1.93 V.

Held-gate droop from the gate reset
-----------------------------------

At ff and 70 C the copier's held gate drooped by 10 to 14 uV/us in the cathodic phase, so a 50 us phase at code 5
ended 0.8% low and every code at ff_hot was limited to 165 to 271 cycles, against a 1 pA leakage budget. The gate
reset device (0.42/0.5) conducted 32 to 42 pA of subthreshold current from ng to VSS with its gate at 0 V, while
the track switch, its dummy and the junctions together leaked about 0.15 pA. At 0.42/4 the reset leaks 0.07 pA and
still empties the hold capacitor from 1.3 V in 0.8 us at ss_cold. The code-5 phase now ends 0.10% low at ff_hot.
What the benches still show (about 0.8 uV/us) is ngspice's gmin across the junctions on ng.

Copier drain bias from the replica mirror
-----------------------------------------

The replica that biases the copier cascode mirrored ibn through two 2/2 PMOS. xbn2 stood about 4 V against 1.3 V on
xbn1, and at L = 2 the kit's PMOS current rises steeply with drain voltage, so the replica carried 3.8 to 9.1 uA
instead of 2.55 uA, most at VDDH 5.5 V and 70 C. The copier drain sat at 0.23 to 0.46 V at full scale and 0.62 V at
code 5 at ff_hot, where the cascode left saturation during the copy, so the code-5 pulse carried 1.1% net charge
and compliance at ff_hot was 1.76%. A 2/8 pair fixed the current but made compliance worse, because the triode
device had been sized for the inflated current and vcasn, charged by 2.55 uA alone, recovered slowly after the
cascode's gate charge pulled it down at ELEC = 0.5 V. The pair is now 2/4 and 6/4 (7.3 uA), the top diode 7.2/1 and
the triode device 1.2/2. The copier drain sits at 0.31 to 0.35 V at full scale at every corner, the code-5 net
charge at ff_hot is 0.30%, and compliance is 0.64, 0.46 and 0.97% at tt, ss_cold and ff_hot (extracted).

Divider code from the sum of its bits
-------------------------------------

The first model built every code from the zero-scale ratio plus the step of each bit that is set. In the kit's
model the ladder does not superpose exactly, and the sum missed the measured code 255 by 0.13 to 0.34 LSB over the
three corners, which at full scale is a current error larger than the net charge being modelled. The divider deck
now measures the codes that the comparison uses (5, 16, 128 and 255) as well as each bit, and the model takes a
measured ratio where it has one and adds bits only between them.

Copy-state noise spectrum not finite
------------------------------------

The .noise run of the copy state, which gives the noise sampled onto the held gate, turned NaN above about
160 MHz, because the fully-on g5v0d10v5 switches in the loop have negative thermal noise in the kit's model. The
model bench now checks that every spectrum is positive and finite, cuts the copy-state band where it stops being
so, and adds kT/C of the held gate in place of the part that was cut. The phase spectra are checked up to 10 MHz
and are finite there.

Drift read as a figure without its prefix
-----------------------------------------

One ss_cold run of the model bench printed drift_mv = 1.54, and signoff judged it "not measured", guessing that a
value that far under the 50 mV limit lacked its unit's prefix. A few mV is the expected drift, so the model bench
lists drift_mv in as_printed, and every later run, the CI run included, judged it.

Gap 0 skipped the park cycle
----------------------------

The sequencer accepted gap 0 and went from CATHODIC straight to ANODIC, so park never held nsnk and psrc at VMID
before the anodic edge. A code-5 pulse of 14 cycles a phase with gap 0, fired from a long idle, carried +2.64 pC
(5.66% of its phase charge) at tt on the extracted core (channel_cases at amp 5, duration 14, gap 0, before the
fix), against the 2% that every net-charge row holds. The sequencer now stores gap 0 as 1, so the interphase always
holds one GAP cycle with the copy switch, source_enable and park, and the port table says so. The same case then
gave 0.42% at tt, 0.31% at ss_cold and 0.70% at ff_hot (``signoff sim signoff/nonelle.toml channel_cases`` at
each corner, at those settings), and project row gap0_charge holds it at every corner.

Code 0 drove the electrode from the copier's held gate
------------------------------------------------------

A code-0 pulse sank 0.14 uA in the cathodic phase at tt and put -6.6 pC into ELEC. The copier held the master's
current, which is not zero at code 0 when the copy is taken. A probe of the schematic channel at tt (channel_cases
at amp 0 with the copier, master and divider output currents saved) shows why. When dac_enable rises, the divider
output kicks to 1.5 uA for about a cycle and pulls the master's gate down. With no ladder current the master's input
diode then recovers only through its own subthreshold current, so the master still delivers 10 x 14 to 22 nA in
COPY while the divider gives 5 nA. The copier, diode connected, settles on that 0.18 to 0.22 uA (ng at 0.57 V, against
0.66 V at code 1) and holds 0.18 uA through the cathodic phase. The extracted core holds ng at 0.55 V. We did not try
to make the copy settle to zero. At amplitude 0 the sequencer now runs the whole timing but keeps the electrode and
test-bus switches open, so ELEC is not driven. The code-0 pulse then put 0.033 pC into ELEC at tt, 0.029 pC at
ss_cold and 0.023 pC at ff_hot (channel_cases at amp 0 on the extracted core), and project row code0_charge holds
it at most 0.5 pC at every corner.

Gmin stepping at every code of the dnl sweep
--------------------------------------------

Every point of the dnl bench's DC sweep falls back to dynamic gmin stepping, about 0.26 s a point against a few ms
for a point that converges from its neighbour, so one run takes about 70 CPU s. Newton from the previous code's
solution oscillates rather than converging slowly, because it still fails with itl2 at 2000. It is not fixed by
reltol, vntol, abstol, gmin, gminfactor, rshunt (1e8 to 1e12), nodedamping, KLU or pivot options, by ramping the
bits down to 28 mV a step, or by a transient staircase (128 s). With the divider alone and ideal output nodes,
holding ladder_gate, cascode_gate, the follower's gate or the supply of the code switch drivers at an ideal source
removes the stepping, so the divider's part is the driver supply taken from the ladder-gate follower. With the
output stage present the stepping remains even with ladder_gate held, so the output stage has its own part.

The bench now steps the code in a transient instead, 10 us a code with 10 ns edges, and reads the master current
at the end of each hold. The capacitances keep every time point close to the last one, so Newton needs about four
iterations a time point, and only code 0 (a one-point DC run) and the operating point at code 1 use gmin stepping.
With gear integration and trtol at 1000 a run takes 13 to 16 CPU s against 54 to 87 s for the DC sweep. At the
default trtol it took 59 s at tt, and trapezoidal integration at trtol 1000 moved the currents by up to 0.7 LSB.
Against the DC sweep every code agrees within 0.002 LSB at tt, ss_cold, ff_hot and mismatch seeds 1 to 3, and
the largest differences sit at codes 2 and 3, where the master settles slowest. Every DNL and INL figure is the
same within 0.0001 LSB. Holds of 20 us bring the difference down to 0.0004 LSB at about 23 CPU s a run.

Trim DAC step over the corners
------------------------------

A first DAC, an R-2R divider of an IREF copy, gave a step of 0.0149% at tt against 0.015 to 0.025%. A 1/16 sink
(0.5/4 on the IREF gate) under a ladder on the divider's gate_mid node then carried only 0.71 of its nominal share,
and gate_mid sat at 0.716 V, which left the sink 34 mV above its Vdsat at tt. Any divider built of narrow devices
alone followed the 8/4 reference only to about 25% over the corners, and single long legs composed differently
from stacked units at each corner, so the step size lost its monotonic order at one corner or another. The DAC now
puts its sink (1.2/4.5) and a ladder of 1/1 units, two to a leg, on the IREF gate as one long device, which keeps
the mean step within 0.0178 to 0.0234% over tt, ss_cold and ff_hot. With clear legs dumped straight to vdd, the
drain-induced gain of the units skewed the bit weights by 10 to 25%. Dump switches gated from ladder_gate hold a
clear leg top near 0.85 V, close to a set one at 0.54 V, and every single step then stays within 0.0165 to
0.0249%. These figures are from the DAC's block run (benches/trim/step.sp) at each corner.

Trim DAC dump switches at the 1.8 V rating
------------------------------------------

The dump switch of each clear leg first drained into vdd. A fast bit edge pulls its driver's output below VSS
through the overlap capacitance, and with minimum switches a 50 ps edge put 1.91 V across a dump switch at tt. A
0.8/2 switch as the driver's load brought that to 1.945 V at ff_hot, but it took the DAC to 32.0 um2, 1.04% of the
divider's device area against 1%. The dump legs now return to the ladder's dump terminal, near 1.2 V, which carries
their current to vdd through the dump cascode. With 0.6/2 switches the DAC is 29.6 um2 (0.97%), the step run is
unchanged, dnl_nominal at tt moved from 0.0366 to 0.0368 LSB, and all five bits stepped through buffers at ff_hot put
at most 1.912 V across a 1.8 V device.

Trim bench and CI run over their time budgets
---------------------------------------------

The trim bench first queued the full-scale, code-5 and code-16 electrode pulses behind each measurement, so that
they were done if the search stopped there. Where the computed code left just over half a step and a third
measurement followed (tt and ss_cold), the pulses at the abandoned code were wasted, and the bench took 611 and
656 s of ngspice analysis time in the CI run of commit 065b4cc, against its 10 CPU minutes a corner. The pulses now
wait for the found code, which gave 414, 436 and 347 s in the CI run of commit e2717c2 with the same figures. The
CI run of commit dc3ea2a then took 30 min 20 s, because the model bench ran its twelve decks one after another and
its fault, rerun at the three corners, took 16 minutes after the spec check. The model bench now runs the decks
that need no other deck's result three at a time, its figures are unchanged, and the faults took 4 min 23 s. With
the model and trim benches running three processes each, that run had more processes than cores, and the dnl bench
took 34.2 CPU s a run against its 30 s aim (17.6 s in the run of dc3ea2a, 13 to 16 s alone). In the CI run of
commit 9a5ba11 it took 28.4 s a run, so the aim holds with little margin under CI's load.

Antenna ratio of a long control lane
------------------------------------

Magic's antenna check refused the first drawn divider. Its recovery_enable lane ran 73 um up metal3 to the
recovery tail switch, and that switch's 1/0.15 gate is the only gate on the net, so the metal3 sidewall ratio came
to 851 against 400. The channel's first floor plan had the same fault at a larger scale: with the buffer row south
of the shifters, 23 buffer inputs hung on 61 um metal4 drops from the pins (ratio 655). The lane now hops over
metal4 just above the gate's stub, and the buffer row moved to the channel's north edge, so that every long wire
hangs on a buffer's output. Every drawn block and the channel then passed.

Channel wiring after the divider narrowed
-----------------------------------------

The channel was first drawn against a 146.5 um divider. When the divider closed up to 131.5 um, its top-edge pins
moved, and the channel script, which reads the divider's pins from their labels, still built but failed DRC
(metal3 spacing near x = 252, y = 99, where the dac_enable track ended 0.11 um from recovery_enable's drop) and LVS
(recovery_enable's buffer stood east of the shifters, and its metal3 drop crossed source_enable's input wire,
which joined ten buffer outputs). The recovery_enable buffer's east detour, needed only while the divider's own
lane broke the antenna rule, was dropped, and the script now stacks the divider drops on metal3 tracks 0.8 um apart
by the pins that each run passes over, and stops with an error if two runs on one track overlap or would cross.
The channel then matched, passed DRC and the antenna check, and shrank from 46,593 to 45,556 um2. A first cut had
also left some buffer inputs without their vias, with via centres off Magic's 5 nm grid. The script now snaps
every via centre to that grid.

1.8 V stress from the drawn divider's buses
-------------------------------------------

With the divider simulated from its extraction, the channel bench put 1.989 V across a 1.8 V device at ff_hot
(limit 1.95 V), against 1.920 V on the schematic. The divider's dac_enable, enable_b and recovery_enable ran as
three metal2 buses 0.6 um apart along its top edge for about 125 um, and as neighbouring metal3 lanes down its west
side. dac_enable switches against the other two, so its fast buffer edge kicked enable_b (driven only by a
1/0.15 inverter, 13 fF of coupling) and recovery_enable about 0.1 V past VDD. Three steps, each run at ff_hot:

- A static lane (vdd) between the dac_enable and recovery_enable lanes: 1.988 V, unchanged, because the buses
  still coupled.
- enable_b moved away from dac_enable on the top edge: enable_b was clean, but dac_enable and recovery_enable,
  now neighbours, kicked each other to 1.986 V.
- A VDD shield bus between dac_enable and the other two: 1.948 V. What sets the figure now is the code
  inverters' outputs (code_b) at 1.947 V, from their input edge through the inverter's own overlap and 1.7 fF of
  wiring beside the code lane.

The row is met, with 2 mV of margin at ff_hot in the channel bench and in the trim bench. A larger load on each
code_b node would widen it, at the cost of redrawing the code driver band.

Device probes lost in the extraction
------------------------------------

The channel bench read the supply branches of the datasheet from device currents (the divider's cascodes and bias
sinks, the level shifters' sense diodes), and divider_headroom read the ladder copy's Vdsat from @m.xdiv.xcopy0.
The extracted netlists renumber their devices, so both benches stopped with "no such vector" once the blocks were
drawn. The branches now come from the block benches (benches/divider_block.sp at code 255 and
benches/level_shifter_block.sp at rest), and divider_headroom reads Vdsat from a probe unit outside the divider,
biased at the copy units' gate and drain.

Planted fault in a drawn block
------------------------------

The OTA tail fault patched only cells/divider.spice. Once the divider had a layout key, the benches simulated the
unpatched extraction and the schematic no longer matched it, so the fault could not be caught. The patch now
shorts the nine upper tail units in the schematic and in the layout script alike (a via on each inner strip to the
tail drain), and `make -B layout` rebuilds the divider for it. Run by hand at tt, the recovery current rose to
2.55 uA against the row's 150 to 350 nA.

CI time with every block drawn
------------------------------

With all five blocks extracted and four more configurations, the CI run of commit 92fcc78 took 22 min 25 s, and
that of commit 3cc9bc5, with the same figures to the last digit, 29 min 36 s, because every deck took about a third
more CPU on the machine that day (157.1 against 117.6 ngspice CPU minutes). The dnl bench went from 28 to 31 and
then 43 s a run, since the extracted divider costs it about twice the schematic's time. The block configurations,
which had run one after another for 3 to 4 minutes, now run beside signoff/nonelle.toml in `make test`, and the
CI run of commit f636d3e took 22 min 21 s with the same figures, with dnl at 35.9 s a run.

Settling at low codes
---------------------

The settling row binds at every code, but the benches judged it at full scale only. channel_cases at codes 5 and 1
on the extracted blocks (signoff sim at commit 1fa6787) showed two slow edges:

- Cathodic edge, 642 ns at code 5 and ff_hot. When source_enable opens, pdrv rises from VMID to VDDH and lifts ibp
  through the master cascodes. ibp also biased the sink's high-voltage cascode xhv, which sits in triode with nsnk
  near VMID, so while the IREF/10 diode pulled ibp back over about 2 us, xhv's gate capacitance drew about 0.35 uA
  from nsnk and the electrode. xhv now has its own diode (vhv), xbp at three times the width and current, fed from
  a copy of the vcasn replica stack. The same edge then settled in 21 ns.
- Anodic off edge, 533 ns at tt and 750 ns at ff_hot at code 1. The recovery OTA started from cold at that edge.
  Its tail stack in the divider, which had collapsed while off, drew 2 uA for a few ns and still 373 nA at 100 ns,
  and the mirror gate had floated 0.45 V above its level during the pulse, so the output device conducted nothing
  until it came down. ELEC gave up 64 fC, up to 220 nA, against the 50 nA band of code 1. The OTA now stays biased
  and a transmission gate, driven by a tenth level shifter from recovery_enable, connects it to ELEC in IDLE. The
  edge then settled in 16 ns at tt. With the switch open the OTA drives only its own node, where its phase margin
  was 56 degrees; 0.3 pF there gave 66 degrees and 0.6 pF 73, and one 0.8 pF MIM unit is drawn.

Code-1 copy once xhv left ibp
-----------------------------

With xhv on vhv, a code-1 pulse at ff_hot came out with its sink 11% low (0.898 against 1.010 uA). At the first
COPY edge pdrv falls about 4 V as its charge shares into the reset held gate. Without xhv's gate, ibp was lighter
and swung further, and the master gate ended its kick 41 mV high. At code 1 the divider pulls it back at only
0.1 uA, so it was still 2.5 mV high when the track switch opened. The copy now runs from the first WAKE cycle, so
that edge comes while the divider wakes and the gate has twelve cycles to settle. The code-1 net charge at ff_hot
went back to 2.0% (2.1% before either change), and to 0.45% at tt.

Code-1 anodic edge after a one-cycle gap
----------------------------------------

At the start of GAP pdrv falls from VDDH to VMID and pulled the lighter ibp down by 1.46 V. The master gate
overshot, and after a one-cycle gap (gap 0 or 1) the code-1 anodic phase started at about half its current and took
1.8 us to settle at ff_hot (981 ns before xhv left ibp), with 7.0% net charge. An ideal capacitor from ibp to VDDH
was tried at 0.4, 0.7, 1, 1.5 and 3 pF, which gave 769, 132, 33, 75 and 365 ns on that edge at ff_hot. The output
stage now carries a 1 pF PMOS gate capacitor on ibp (xcbp), and the drawn stage settles that pulse in 109 ns at
ff_hot with 3.1% net charge. The net charge of a code-1 pulse after a one-cycle gap is no row of the
specification, and it stays above 2% at ff_hot.

OTA wiring beside its output capacitor
--------------------------------------

The first channel layout with the OTA's 20 x 20 um output capacitor over its input pair failed DRC. The channel's
metal3 landings on the inp and inn gate bars sat about 1 um from the MIM, and the kit keeps other metal3 at least
1.34 um from it. inp now climbs to metal3 just outside the OTA's ring, and inn joins out on metal2 under the
capacitor, which cleared both DRC decks and kept LVS.

Divider's 1.8 V tap ring under the HVI of its g5v0d10v5 ring
-------------------------------------------------------------

The top tap of the divider's 1.8 V helper ring ended 0.115 um below the HVI that encloses the g5v0d10v5 ring above
it, against the 0.18 um that the kit's diff/tap.23 asks from HVI to 1.8 V diffusion or tap, so the divider and the
channel that places it broke that rule. The KLayout deck that signoff runs has no such rule, and Magic's rules apply
it between diffusions only, so both passed it. The ring's top centre line moved down 0.1 um, which leaves
0.215 um, and the divider's and the channel's DRC, LVS and antenna checks still pass.
