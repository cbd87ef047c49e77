copy and short phases at one code, with the electrode
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/cells/channel.spice
.include @ROOT@/benches/fixture.spice
@PARAMS@

* TIMING
* Phases of 6 us hold the edges and a settled stretch. The gap is the sequencer's, so the
* source node is parked as long as in a pulse.
.param twake=1u tcat=6u tgap={14*724.6n-2n} tano=6u tper=1
.include @ROOT@/benches/controls.spice
vc_cat cathodic_d 0 pulse(0 {vdd} {tcatst} {tedge} {tedge} {tcat} {tper})
vc_an anodic_d 0 pulse(0 {vdd} {tanst} {tedge} {tedge} {tano} {tper})
rc_cat cathodic_d cathodic 200
rc_an anodic_d anodic 200
@CODE_SOURCES@
vc_off off 0 0

xchan iref vmid elec tbus dac_enable recovery_enable code7 code6 code5 code4 code3 code2 code1 code0 off off off off off
+ copy track sink_reset source_enable cathodic anodic off off park vdd vddh 0 channel
vtbus tbus 0 {vddh/2}

* ELECTRODE
* The capacitor returns to its own source, so VMID carries only the park current.
vsense elec elec_s 0
relec elec_s elec_m 5.6k
celec elec_m return 100n
vreturn return 0 {vddh/2}

.csparam tend={tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) i(vvmid) v(elec) v(cathodic) v(anodic) v(track) v(park) v(xchan.xout.ng) v(xchan.nsnk) v(xchan.psrc)
let tstop = tend + 2u
* A 50 ns step ceiling, as in the channel benches.
tran 5n $&tstop 0 50n
wrdata @DATA@ i(vsense) i(vvmid) v(elec) v(cathodic) v(anodic) v(track) v(park) v(xchan.xout.ng) v(xchan.nsnk) v(xchan.psrc)

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
