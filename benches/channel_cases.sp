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
.include benches/sequenced.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) i(vvdd) i(vvddh) v(cathodic) v(anodic)
tran 5n 130u
wrdata case.dat i(vsense) i(vvdd) i(vvddh) v(cathodic) v(anodic)
.endc
.end
