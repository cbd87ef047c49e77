one biphasic pulse of the whole extracted channel under sequencer control, full scale unless amp is set
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/channel.spice
.include benches/fixture.spice
.include benches/electrode.spice

.param amp=255 amp_after=255 tstep=1 tfire=3u
.param duration=69 gap=14 test=0 polarity=0 trim=0
.include benches/sequenced.spice

* The extraction flattens the channel and renames its inner nets, so this deck
* reads only the channel's pins. The 1.8 V stress check stays with
* benches/channel.sp, which keeps the blocks' net names.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) i(vvdd) i(vvddh) v(cathodic) v(anodic) v(elec) v(vmid)
tran 5n 130u 0 50n

* ELECTRODE AT FIRE
meas tran elec_fire find v(elec) at=$&tfire
meas tran vmid_fire find v(vmid) at=$&tfire
let elec_offset_mv = 1000*abs(elec_fire - vmid_fire)
print elec_offset_mv
wrdata channel.dat i(vsense) i(vvdd) i(vvddh) v(cathodic) v(anodic)

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
