mismatch of source against sink at full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/channel.spice
.include benches/fixture.spice
.include benches/electrode.spice

* TIMING
* The copy and 3 us of each phase are enough: the phase length adds only droop.
.param twake=1u tcat=3u tgap=1u tano=3u tper=1
.include benches/controls.spice
vc_cat cathodic_d 0 pulse(0 {vdd} {tcatst} {tedge} {tedge} {tcat} {tper})
vc_an anodic_d 0 pulse(0 {vdd} {tanst} {tedge} {tedge} {tano} {tper})
rc_cat cathodic_d cathodic 200
rc_an anodic_d anodic 200
vc_code code 0 {vdd}
vc_off off 0 0

xchan iref vmid elec tbus dac_enable recovery_enable code code code code code code code code off off off off off
+ copy track sink_reset source_enable cathodic anodic off off park vdd vddh 0 channel
vtbus tbus 0 {vddh/2}

.csparam tgapst={tgapst} tend={tend}

.control
set num_threads=1
save i(vsense)
let tg1 = tgapst - 1u
let te1 = tend - 1u
tran 5n $&tend 0 50n
meas tran isink avg i(vsense) from=$&tg1 to=$&tgapst
meas tran isource avg i(vsense) from=$&te1 to=$&tend
let polarity_pct = 100*(-isink-isource)/isource
print polarity_pct

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
