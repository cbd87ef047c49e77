recovery current at a 1 V electrode deviation, channel in idle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/channel.spice
.include benches/fixture.spice

* IDLE CONTROLS
* dac_enable low and recovery_enable high, as the sequencer holds them between pulses.
vc_hi hi 0 {vdd}
vc_lo lo 0 0

xchan iref vmid elec tbus lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo hi lo lo lo lo lo lo vdd vddh 0 channel
vtbus tbus 0 {vddh/2}

* FORCED ELECTRODE
* 1 V below VMID for 30 us, then 1 V above it, each long enough for the
* subthreshold OTA to slew and settle.
vforce elec 0 pwl(0 {vddh/2-1} 30u {vddh/2-1} 30.1u {vddh/2+1})

.control
set num_threads=1
save i(vforce)
tran 20n 60u
meas tran ibelow avg i(vforce) from=25u to=30u
meas tran iabove avg i(vforce) from=55u to=60u
let current_na = 1e9*abs(ibelow)
print current_na
let current_na = 1e9*abs(iabove)
print current_na
let signs_opposed = (ibelow*iabove) lt 0
print signs_opposed

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
