recovery buffer loop gain with the electrode and with ELEC open
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0

* SUPPLIES
vhigh vddh 0 {vddh}
vmid vmid 0 {vddh/2}

* TAIL SINKS
* Each loop has its own divider in the idle state, so one loop's injection cannot
* reach the other through a shared bias. The divider's idle outputs return to VDDH.
vvdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
iiref_electrode vdd iref_electrode 25.5u
rrefout_electrode vdd iref_electrode 100meg
crefout_electrode vdd iref_electrode 1p
xdiv_electrode iref_electrode vddh vddh vddh tail_electrode lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi vdd vddh 0 divider
iiref_open vdd iref_open 25.5u
rrefout_open vdd iref_open 100meg
crefout_open vdd iref_open 1p
xdiv_open iref_open vddh vddh vddh tail_open lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi vdd vddh 0 divider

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

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
