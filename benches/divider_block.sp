divider alone, output current over all 256 codes into fixed terminal voltages

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* REFERENCE
iref vdd iref 25.5u
rref vdd iref 100meg
cref vdd iref 1p

* CODE
* A transient staircase as in the dnl bench: the code steps once every hold
* time and the current is read at the end of each hold, which avoids the gmin
* stepping that a DC sweep pays at every code. Code 1 is the transient's own
* operating point and code 0 a one-point DC run with bit 0 low. Each bit comes
* through 300 Ohm with 10 ns edges, as from a logic buffer.
.param hold=10u edge=10n rdrive=300
.csparam hold={hold}
vbit7 drive7 0 dc 0 pulse(0 {vdd} {127*hold} {edge} {edge} {128*hold-edge} {256*hold})
vbit6 drive6 0 dc 0 pulse(0 {vdd} {63*hold} {edge} {edge} {64*hold-edge} {128*hold})
vbit5 drive5 0 dc 0 pulse(0 {vdd} {31*hold} {edge} {edge} {32*hold-edge} {64*hold})
vbit4 drive4 0 dc 0 pulse(0 {vdd} {15*hold} {edge} {edge} {16*hold-edge} {32*hold})
vbit3 drive3 0 dc 0 pulse(0 {vdd} {7*hold} {edge} {edge} {8*hold-edge} {16*hold})
vbit2 drive2 0 dc 0 pulse(0 {vdd} {3*hold} {edge} {edge} {4*hold-edge} {8*hold})
vbit1 drive1 0 dc 0 pulse(0 {vdd} {hold} {edge} {edge} {2*hold-edge} {4*hold})
vbit0 drive0 0 dc {vdd} pulse({vdd} 0 {hold} {edge} {edge} {hold-edge} {2*hold})
rbit7 drive7 bit7 {rdrive}
rbit6 drive6 bit6 {rdrive}
rbit5 drive5 bit5 {rdrive}
rbit4 drive4 bit4 {rdrive}
rbit3 drive3 bit3 {rdrive}
rbit2 drive2 bit2 {rdrive}
rbit1 drive1 bit1 {rdrive}
rbit0 drive0 bit0 {rdrive}
vhi hi_drive 0 {vdd}
vlo lo_drive 0 0
rhi hi_drive hi {rdrive}
rlo lo_drive lo {rdrive}

* DIVIDER
* Trim code 0, DAC enabled, recovery tail on, as in the channel.
xdiv iref iout ibp ibn iota bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 lo lo lo lo lo hi hi vdd vddh 0 divider

* TERMINAL LOADS
* In the channel iout feeds the master's input diode, whose gate sits 0.84 to
* 1.14 V below VDDH at tt from code 1 to code 255 (3.91 V across the MSB step).
* The output cascode holds the ladder terminal against that spread, so one
* level at the MSB-step value stands in for the diode and leaves the divider's
* own linearity. ibp and ibn feed the output stage's 2/4 PMOS diodes, 1.53 V
* below VDDH at tt, and iota the recovery OTA's tail node near 1.2 V.
vout master iout 0
vmaster master 0 {vddh-1.09}
vibp ibp_load ibp 0
vibp_level ibp_load 0 {vddh-1.53}
vibn ibn_load ibn 0
vibn_level ibn_load 0 {vddh-1.53}
viota iota_load iota 0
viota_level iota_load 0 1.2

* SETTLING
* Gear, because trapezoidal integration rang at the code steps and moved the
* held currents. Only the end of each hold is read, so trtol is raised to let
* the step grow back quickly after each edge.
.options method=gear trtol=1000 klu

.control
set num_threads=1
save i(vout) i(vibp) i(vibn) i(vvdd) i(vvddh)

* CODE 0
dc vbit0 0 0 1
let code_zero = i(vout)
set zero_plot = $curplot

* CODES 1 TO 255
let stop = 255 * hold
tran $&hold $&stop
linearize
let divider_current = i(vout)
let divider_current[0] = {$zero_plot}.code_zero
let code = floor(time / hold + 0.5)
setscale code

set wr_singlescale
set wr_vecnames
wrdata dnl_currents.txt divider_current
let full_scale_ua = divider_current[255] * 1e6
let ibp_ua = i(vibp)[255] * 1e6
let ibn_ua = i(vibn)[255] * 1e6
echo "full_scale_ua = $&full_scale_ua"
echo "ibp_ua = $&ibp_ua"
echo "ibn_ua = $&ibn_ua"

* SUPPLY AT FULL SCALE
* VDD carries IREF too, which the bench source draws from it.
let bias_sinks_ua = ibp_ua + ibn_ua
let vddh_ua = -i(vvddh)[255] * 1e6
let vdd_ua = -i(vvdd)[255] * 1e6 - 25.5
echo "bias_sinks_ua = $&bias_sinks_ua"
echo "vddh_ua = $&vddh_ua"
echo "vdd_ua = $&vdd_ua"

* CPU TIME OF THE ANALYSES
rusage time
.endc

.end
