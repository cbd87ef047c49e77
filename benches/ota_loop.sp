ota_loop

* SUPPLIES
vhigh vddh 0 {vddh}
vmid vmid 0 {vddh/2}

* TAIL SINKS
* Each loop has its own 255 nA source and diode, so one loop's injection cannot
* reach the other through a shared gate. 10 GOhm beside each source costs 0.2%.
ibias_electrode vddh bias_electrode 255n
rbias_electrode vddh bias_electrode 10g
cbias_electrode vddh bias_electrode 1p
xdiode_electrode bias_electrode bias_electrode 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink_electrode tail_electrode bias_electrode 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
ibias_open vddh bias_open 255n
rbias_open vddh bias_open 10g
cbias_open vddh bias_open 1p
xdiode_open bias_open bias_open 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xsink_open tail_open bias_open 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5

* ELECTRODE LOOP
* Middlebrook double injection between out and inn. vinject is the series voltage
* probe, iinject the shunt current probe, and vsense reads the current into inn.
* The 3 pF on ELEC is an estimated pad, switch and wire load. It stays with the
* electrode too, because Cgd feedforward into a bare 5.6 kOhm lifts the loop gain
* again near 1 GHz.
xota_electrode vmid inn_electrode elec_electrode tail_electrode vddh 0 recovery_ota
vinject_electrode probe_electrode elec_electrode dc 0 ac 1
iinject_electrode 0 probe_electrode dc 0 ac 0
vsense_electrode probe_electrode inn_electrode dc 0
relectrode elec_electrode electrode 5.6k
celectrode electrode vmid 100n
cnode_electrode elec_electrode 0 3p

* OPEN LOOP
xota_open vmid inn_open elec_open tail_open vddh 0 recovery_ota
vinject_open probe_open elec_open dc 0 ac 1
iinject_open 0 probe_open dc 0 ac 0
vsense_open probe_open inn_open dc 0
cnode_open elec_open 0 3p

.control
set num_threads=1

* VOLTAGE INJECTION
ac dec 50 1m 1g
let tv_electrode = -v(elec_electrode)/v(probe_electrode)
let tv_open = -v(elec_open)/v(probe_open)
set voltage_plot = $curplot

* CURRENT INJECTION
alter @vinject_electrode[acmag] = 0
alter @vinject_open[acmag] = 0
alter @iinject_electrode[acmag] = 1
alter @iinject_open[acmag] = 1
ac dec 50 1m 1g
let ti_electrode = i(vinject_electrode)/i(vsense_electrode)
let ti_open = i(vinject_open)/i(vsense_open)

* LOOP GAIN
let tv_electrode = {$voltage_plot}.tv_electrode
let tv_open = {$voltage_plot}.tv_open
let loop_electrode = (tv_electrode*ti_electrode - 1)/(tv_electrode + ti_electrode + 2)
let loop_open = (tv_open*ti_open - 1)/(tv_open + ti_open + 2)
let gain_electrode = db(loop_electrode)
let gain_open = db(loop_open)
let phase_electrode = 180/pi*cph(loop_electrode)
let phase_open = 180/pi*cph(loop_open)

* MARGINS
meas ac unity_hz_electrode when gain_electrode=0 fall=1
meas ac unity_hz_open when gain_open=0 fall=1
meas ac phase_at_unity_electrode find phase_electrode at=unity_hz_electrode
meas ac phase_at_unity_open find phase_open at=unity_hz_open
meas ac dc_gain_db_electrode find gain_electrode at=1m
meas ac dc_gain_db_open find gain_open at=1m
let margin_electrode = 180 + phase_at_unity_electrode
let margin_open = 180 + phase_at_unity_open
echo "phase_margin_deg = $&margin_electrode"
echo "phase_margin_deg = $&margin_open"
.endc
.end
