one 50/10/50 us pulse of the whole channel at one code, from IDLE
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/cells/channel.spice
.include @ROOT@/benches/fixture.spice
.include @ROOT@/benches/electrode.spice
@PARAMS@

* TIMING
* The sequencer's 69 and 14 cycles. Each control span at half VDD is the pulse width plus one
* edge, so the width is one edge short of the sequencer's span.
.param twake=2u tcat={69*724.6n-2n} tgap={14*724.6n-2n} tano={69*724.6n-2n} tper=1
.include @ROOT@/benches/controls.spice
vc_cat cathodic_d 0 pulse(0 {vdd} {tcatst} {tedge} {tedge} {tcat} {tper})
vc_an anodic_d 0 pulse(0 {vdd} {tanst} {tedge} {tedge} {tano} {tper})
rc_cat cathodic_d cathodic 200
rc_an anodic_d anodic 200
@CODE_SOURCES@
vc_off off 0 0

* The PWL controls hold the IDLE state at the operating point, where the recovery buffer
* places the electrode at its settled point.
xchan iref vmid elec tbus dac_enable recovery_enable code7 code6 code5 code4 code3 code2 code1 code0 off off off off off
+ copy track sink_reset source_enable cathodic anodic off off park vdd vddh 0 channel
vtbus tbus 0 {vddh/2}

.csparam tend={tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) i(vvdd) i(vvddh) v(cathodic) v(anodic) v(elec) v(vmid)
let tstop = tend + 2u
tran 5n $&tstop 0 50n
meas tran elec_start find v(elec) at=1u
meas tran vmid_start find v(vmid) at=1u
let elec_offset_mv = 1000*(elec_start - vmid_start)
print elec_offset_mv
wrdata @DATA@ i(vsense) i(vvdd) i(vvddh) v(cathodic) v(anodic)

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
