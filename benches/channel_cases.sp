a pulse fired from a long idle at a chosen code, with a code written during GAP
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/channel.spice
.include benches/fixture.spice
.include benches/electrode.spice

* CASE
* The operating point is the idle state, so the master gate starts from its
* idle level, where the input diode is slowest at low codes. amp_after is
* written at 70 us, inside GAP, and the registered copy must ignore it.
.param amp=5 amp_after=5 tstep=70u tfire=3u
.param duration=69 gap=14 test=0 polarity=0 trim=0 tstop=130u
.include benches/sequenced.spice
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) i(vvdd) i(vvddh) v(cathodic) v(anodic) v(elec) v(vmid)
* A 50 ns step ceiling, because the 5 ns default held every step to 5 ns over the flat phases.
* Edges still get short steps from the truncation error and the digital breakpoints.
tran 5n $&tstop 0 50n

* ELECTRODE AT FIRE
meas tran elec_fire find v(elec) at=$&tfire
meas tran vmid_fire find v(vmid) at=$&tfire
let elec_offset_mv = 1000*abs(elec_fire - vmid_fire)
print elec_offset_mv
wrdata case.dat i(vsense) i(vvdd) i(vvddh) v(cathodic) v(anodic)

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
