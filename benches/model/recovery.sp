recovery current against electrode voltage, channel in idle
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/cells/channel.spice
.include @ROOT@/benches/fixture.spice

* IDLE CONTROLS
vc_hi hi 0 {vdd}
vc_lo lo 0 0
xchan iref vmid elec tbus lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo hi lo lo lo lo lo lo vdd vddh 0 channel
vtbus tbus 0 {vddh/2}

* FORCED ELECTRODE
* A staircase from VMID - 1 V to VMID + 1 V, dense near VMID. Each level is held long enough
* for the subthreshold OTA to settle, and the bench averages the end of each level.
vforce elec 0 pwl(@STAIRCASE@)

* Gear, because trapezoidal integration drifts on sub-microampere currents.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vforce) v(elec) v(vmid)
tran 10n @STOP@ 0 50n
wrdata @DATA@ i(vforce) v(elec) v(vmid)

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
