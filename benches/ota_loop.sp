recovery buffer loop gain with the electrode, with ELEC open and with its switch open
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
iiref_parked vdd iref_parked 25.5u
rrefout_parked vdd iref_parked 100meg
crefout_parked vdd iref_parked 1p
xdiv_parked iref_parked vddh vddh vddh tail_parked lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi vdd vddh 0 divider

* ELECTRODE LOOP
* Middlebrook double injection between out and inn. vinject is the series voltage
* probe, iinject the shunt current probe, and vsense reads the current into inn.
* The 3 pF on ELEC is an estimated pad, switch and wire load. It stays with the
* electrode too, because Cgd feedforward into a bare 5.6 kOhm lifts the loop gain
* again near 1 GHz.
xota_electrode vmid inn_electrode out_electrode tail_electrode vddh 0 recovery_ota
vinject_electrode probe_electrode out_electrode dc 0 ac 1
iinject_electrode 0 probe_electrode dc 0 ac 0
vsense_electrode probe_electrode inn_electrode dc 0
xswitch_electrode out_electrode elec_electrode vddh 0 vddh 0 tgate
relectrode elec_electrode electrode 5.6k
celectrode electrode vmid 100n
cnode_electrode elec_electrode 0 3p

* OPEN LOOP
xota_open vmid inn_open out_open tail_open vddh 0 recovery_ota
vinject_open probe_open out_open dc 0 ac 1
iinject_open 0 probe_open dc 0 ac 0
vsense_open probe_open inn_open dc 0
xswitch_open out_open elec_open vddh 0 vddh 0 tgate
cnode_open elec_open 0 3p

* SWITCH OPEN
* During a pulse the OTA stays biased with its switch open, loaded only by its own
* node, and ELEC swings on the far side of the switch.
xota_parked vmid inn_parked out_parked tail_parked vddh 0 recovery_ota
vinject_parked probe_parked out_parked dc 0 ac 1
iinject_parked 0 probe_parked dc 0 ac 0
vsense_parked probe_parked inn_parked dc 0
xswitch_parked out_parked elec_parked 0 vddh vddh 0 tgate
relectrode_parked elec_parked electrode_parked 5.6k
celectrode_parked electrode_parked vmid 100n

.control
set num_threads=1

* VOLTAGE INJECTION
ac dec 50 1m 1g
let tv_electrode = -v(out_electrode)/v(probe_electrode)
let tv_open = -v(out_open)/v(probe_open)
let tv_parked = -v(out_parked)/v(probe_parked)
set voltage_plot = $curplot

* CURRENT INJECTION
alter @vinject_electrode[acmag] = 0
alter @vinject_open[acmag] = 0
alter @vinject_parked[acmag] = 0
alter @iinject_electrode[acmag] = 1
alter @iinject_open[acmag] = 1
alter @iinject_parked[acmag] = 1
ac dec 50 1m 1g
let ti_electrode = i(vinject_electrode)/i(vsense_electrode)
let ti_open = i(vinject_open)/i(vsense_open)
let ti_parked = i(vinject_parked)/i(vsense_parked)

* LOOP GAIN
let tv_electrode = {$voltage_plot}.tv_electrode
let tv_open = {$voltage_plot}.tv_open
let tv_parked = {$voltage_plot}.tv_parked
let loop_electrode = (tv_electrode*ti_electrode - 1)/(tv_electrode + ti_electrode + 2)
let loop_open = (tv_open*ti_open - 1)/(tv_open + ti_open + 2)
let loop_parked = (tv_parked*ti_parked - 1)/(tv_parked + ti_parked + 2)
let gain_electrode = db(loop_electrode)
let gain_open = db(loop_open)
let gain_parked = db(loop_parked)
let phase_electrode = 180/pi*cph(loop_electrode)
let phase_open = 180/pi*cph(loop_open)
let phase_parked = 180/pi*cph(loop_parked)

* MARGINS
meas ac unity_hz_electrode when gain_electrode=0 fall=1
meas ac unity_hz_open when gain_open=0 fall=1
meas ac unity_hz_parked when gain_parked=0 fall=1
meas ac phase_at_unity_electrode find phase_electrode at=unity_hz_electrode
meas ac phase_at_unity_open find phase_open at=unity_hz_open
meas ac phase_at_unity_parked find phase_parked at=unity_hz_parked
meas ac dc_gain_db_electrode find gain_electrode at=1m
meas ac dc_gain_db_open find gain_open at=1m
meas ac dc_gain_db_parked find gain_parked at=1m
let margin_electrode = 180 + phase_at_unity_electrode
let margin_open = 180 + phase_at_unity_open
let margin_parked = 180 + phase_at_unity_parked
echo "phase_margin_deg = $&margin_electrode"
echo "phase_margin_deg = $&margin_open"
echo "phase_margin_deg = $&margin_parked"

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
