one full-scale biphasic pulse of the whole channel under sequencer control
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/channel.spice
.include benches/fixture.spice
.include benches/electrode.spice

.param amp=255 amp_after=255 tstep=1 tfire=3u
.include benches/sequenced.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) i(vvdd) i(vvddh) v(cathodic) v(anodic)

* 1.8 V DEVICE STRESS
* The probe lines are made from the cell netlists by benches/lv_devices.py.
.include build/lv/save.spice
tran 5n 130u
.include build/lv/check.spice
wrdata channel.dat i(vsense) i(vvdd) i(vvddh) v(cathodic) v(anodic)
.endc
.end
