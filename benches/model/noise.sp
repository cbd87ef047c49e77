held sink against electrode voltage, output current noise of each phase, held-gate noise
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/cells/channel.spice
.include @ROOT@/benches/fixture.spice
.param code=255 vheld=1 rheld=1e15 velec={vddh/2}
.param dac=0 recovery=0 copying=0 tracking=0 reset=0 sourcing=0 cathodic=0 anodic=0 parking=0

* STATIC CONTROLS
* Each state is set by alterparam. The controls are static, so the level-shifter latches have a
* defined operating point, and each state's output current is checked against the copy run.
vc_dac dac_enable 0 {vdd*dac}
vc_rec recovery_enable 0 {vdd*recovery}
vc_copy copy 0 {vdd*copying}
vc_track track 0 {vdd*tracking}
vc_rst sink_reset 0 {vdd*reset}
vc_src source_enable 0 {vdd*sourcing}
vc_cat cathodic 0 {vdd*cathodic}
vc_an anodic 0 {vdd*anodic}
vc_park park 0 {vdd*parking}
@CODE_SOURCES@
vc_off off 0 0

xchan iref vmid elec tbus dac_enable recovery_enable code7 code6 code5 code4 code3 code2 code1 code0 off off off off off
+ copy track sink_reset source_enable cathodic anodic off off park vdd vddh 0 channel
vtbus tbus 0 {vddh/2}

* HELD GATE
* In a phase the held gate sits at its sampled voltage through a noiseless 1 Ohm, which also
* reads the gate leakage. In the copy state the path is 1e15 Ohm and the loop sets the gate.
vheld held 0 dc {vheld} ac 1
rheld xchan.xout.ng held {rheld} noisy=0

* ELECTRODE
* The electrode is forced at the phase's voltage. hout turns its current into the noise output.
vforce elec 0 {velec}
hout current_out 0 vforce 1

.control
set num_threads=1
@STEPS@

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
