divider and master transfer over all 256 codes

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* REFERENCE
iref vdd iref 25.5u
rref vdd iref 100meg
cref vdd iref 1p

* CODE
* The code steps once every hold time of a transient, and the current is read at the end of each hold.
* A DC sweep paid gmin stepping at every code, because hsa mode starts each point from scratch and
* Newton from the previous code fails at the leg tops when a bit changes. The ladder runs through
* every step, which the sequencer never allows, but the idle terminal's kick settles long before the
* read. Code 1, on the sources' dc values, is the transient's own operating point, so the master never
* slews up from off. Code 0 is a one-point DC run with bit 0 at 0 V.
.param hold=10u edge=10n
.csparam hold={hold}
vbit7 bit7 0 dc 0 pulse(0 {vdd} {127*hold} {edge} {edge} {128*hold-edge} {256*hold})
vbit6 bit6 0 dc 0 pulse(0 {vdd} {63*hold} {edge} {edge} {64*hold-edge} {128*hold})
vbit5 bit5 0 dc 0 pulse(0 {vdd} {31*hold} {edge} {edge} {32*hold-edge} {64*hold})
vbit4 bit4 0 dc 0 pulse(0 {vdd} {15*hold} {edge} {edge} {16*hold-edge} {32*hold})
vbit3 bit3 0 dc 0 pulse(0 {vdd} {7*hold} {edge} {edge} {8*hold-edge} {16*hold})
vbit2 bit2 0 dc 0 pulse(0 {vdd} {3*hold} {edge} {edge} {4*hold-edge} {8*hold})
vbit1 bit1 0 dc 0 pulse(0 {vdd} {hold} {edge} {edge} {2*hold-edge} {4*hold})
vbit0 bit0 0 dc {vdd} pulse({vdd} 0 {hold} {edge} {edge} {hold-edge} {2*hold})
vhi hi 0 {vdd}
vlo lo 0 0

* DIVIDER AND MASTER
* The master drives a source at mid-supply through its anodic switch, as it drives the electrode,
* and its ten units carry ten copies of the divider output, so one LSB is 0.996 uA. The copier is
* held off. The rest of the channel is left out, because its latches cost gmin stepping and move no
* current here.
vvddh_controls high 0 {vddh}
xdiv iref iin ibp ibn iota bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 lo lo lo lo lo hi lo vdd vddh 0 divider
xout iin ibp ibn psrc nsnk elec high 0 lo high lo high high 0 lo high high 0 lo high vmid vddh 0 output_stage
vvmid vmid 0 {vddh/2}
velec elec vmid 0
vtail vddh iota 0

* SETTLING
* Only the settled end of each hold is read, so trtol is raised to let the step grow back quickly
* after each edge (the default took four times the CPU for the same currents). Gear is needed,
* because trapezoidal integration at these steps rang and moved the held currents by up to 0.7 LSB.
.options method=gear trtol=1000 klu

.control
set num_threads=1
save i(velec)

* CODE 0
dc vbit0 0 0 1
let code_zero = i(velec)
set zero_plot = $curplot

* CODES 1 TO 255
let stop = 255 * hold
tran $&hold $&stop
linearize
let master_current = i(velec)
let master_current[0] = {$zero_plot}.code_zero
let code = floor(time / hold + 0.5)
setscale code

set wr_singlescale
set wr_vecnames
wrdata dnl_currents.txt master_current
let full_scale_ua = master_current[255] * 1e6
echo "full_scale_ua = $&full_scale_ua"

* CPU TIME OF THE ANALYSES
rusage time
.endc

.end
