current against electrode voltage in each phase at full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/channel.spice
.include benches/fixture.spice

* TIMING
* Each phase lasts 24 us, and ELEC is ramped across the compliance range in its
* middle 20 us, slowly enough that the node capacitance draws under 0.05 uA.
.param twake=1u tcat=24u tgap=1u tano=24u tper=1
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

* FORCED ELECTRODE
.param vlow=0.5 vhigh={vddh-0.5}
vforce elec 0 pwl(0 {vddh/2} {tcatst+2u} {vddh/2} {tcatst+2.1u} {vlow} {tcatst+22u} {vhigh}
+ {tanst+2u} {vhigh} {tanst+2.1u} {vlow} {tanst+22u} {vhigh} {tend+1u} {vddh/2})

* Gear integration, because trapezoidal steps of 10 ns ring after the jump to 0.5 V and read
* 1.84% at ff_hot where 1 ns steps and gear both give 1.55%.
.option method=gear

.csparam tcatst={tcatst} tanst={tanst} tend={tend}

.control
set num_threads=1
save i(vforce) v(elec)
let c0 = tcatst + 2.2u
let c1 = tcatst + 22u
let cm = tcatst + 12.05u
let a0 = tanst + 2.2u
let a1 = tanst + 22u
let am = tanst + 12.05u
tran 10n $&tend
meas tran icmid find i(vforce) at=$&cm
meas tran icmax max i(vforce) from=$&c0 to=$&c1
meas tran icmin min i(vforce) from=$&c0 to=$&c1
meas tran iamid find i(vforce) at=$&am
meas tran iamax max i(vforce) from=$&a0 to=$&a1
meas tran iamin min i(vforce) from=$&a0 to=$&a1
let d1 = abs(icmax-icmid)
let d2 = abs(icmin-icmid)
let deviation_pct = 100*((d1 gt d2)*d1 + (d1 le d2)*d2)/abs(icmid)
print deviation_pct
let d1 = abs(iamax-iamid)
let d2 = abs(iamin-iamid)
let deviation_pct = 100*((d1 gt d2)*d1 + (d1 le d2)*d2)/abs(iamid)
print deviation_pct
print icmid iamid
wrdata compliance_iv.dat v(elec) i(vforce)

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
