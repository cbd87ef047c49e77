ladder copy headroom and full scale of the divider at the corner's supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include benches/fixture.spice

* CONTROLS
* The divider runs at full scale into the master input with the recovery tail on, as in
* every state. The output stage's switches leave the copier gate reset.
.param code_high=1
vhi hi 0 {vdd}
vlo lo 0 0
vhh hh 0 {vddh}
vcode code 0 {vdd*code_high}

* DIVIDER
xdiv iref iout ibp ibn iota code code code code code code code code lo lo lo lo lo hi hi vdd vddh 0 divider

* LOADS
* The real master input, cascode bias diodes and recovery tail. vout reads the
* current into the master input.
vout iout_master iout 0
xout iout_master ibp ibn psrc nsnk vmid hi lo lo hh lo hh hh lo lo hh lo hh lo hh vmid vddh 0 output_stage
xota vmid vmid vmid iota vddh 0 recovery_ota

* COPY UNIT PROBE
* One 8/4 unit outside the divider, at the copy units' gate and drain
* voltages, gives their vdsat. The extracted divider renumbers its devices, so
* no unit inside it keeps a name to probe.
eprobe probe_drain 0 xdiv.copy_drain 0 1
xprobe probe_drain iref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(xdiv.copy_drain) i(vout) @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat]

* HEADROOM
* The copy carries IREF at every code, but its drain follows the terminal that
* each leg meets, so both ends of the code range are taken.
op
let full_scale = i(vout)
let iout_full_scale_ua = 1e6*full_scale
let margin_mv = 1000*(v(xdiv.copy_drain) - @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat])
print margin_mv
print iout_full_scale_ua
set full_scale = $&full_scale
alterparam code_high=0
reset
op
let margin_mv = 1000*(v(xdiv.copy_drain) - @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat])
print margin_mv

* SUPPLY SENSITIVITY
* Full scale at the corner's VDD against its value at the top of the VDD range.
alterparam code_high=1
alterparam vdd=1.89
reset
op
let vdd_shift_pct = 100*($full_scale - i(vout))/i(vout)
print vdd_shift_pct

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
