pulses of the channel under the sequencer, with TBUS loaded by a copy of the electrode
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/cells/channel.spice
.include @ROOT@/benches/fixture.spice
.include @ROOT@/benches/electrode.spice
.param duration=69 gap=14 trim=@TRIM@

* FIRES
* fire, amplitude, test_enable and test_polarity come as one PWL each, with a level for every
* fire. The tester switch holds the bus copy of the electrode at VMID until just before the
* first cathodic test phase.
@FIRES@

* TEST-BUS LOAD
* vbus reads the bus current, positive out of TBUS.
vbus tbus tbus_s 0
rbus tbus_s tbus_m 5.6k
cbus tbus_m vmid 100n
stester tbus_m vmid tester_hold 0 tester_switch
.model tester_switch sw(vt={0.5*vdd} vh=0 ron=1 roff=1e12)

* PULSE INPUTS
vdur8 dur8 0 {vdd*(floor(duration/256)-2*floor(duration/512))}
vdur7 dur7 0 {vdd*(floor(duration/128)-2*floor(duration/256))}
vdur6 dur6 0 {vdd*(floor(duration/64)-2*floor(duration/128))}
vdur5 dur5 0 {vdd*(floor(duration/32)-2*floor(duration/64))}
vdur4 dur4 0 {vdd*(floor(duration/16)-2*floor(duration/32))}
vdur3 dur3 0 {vdd*(floor(duration/8)-2*floor(duration/16))}
vdur2 dur2 0 {vdd*(floor(duration/4)-2*floor(duration/8))}
vdur1 dur1 0 {vdd*(floor(duration/2)-2*floor(duration/4))}
vdur0 dur0 0 {vdd*(floor(duration/1)-2*floor(duration/2))}
vgap8 gap8 0 {vdd*(floor(gap/256)-2*floor(gap/512))}
vgap7 gap7 0 {vdd*(floor(gap/128)-2*floor(gap/256))}
vgap6 gap6 0 {vdd*(floor(gap/64)-2*floor(gap/128))}
vgap5 gap5 0 {vdd*(floor(gap/32)-2*floor(gap/64))}
vgap4 gap4 0 {vdd*(floor(gap/16)-2*floor(gap/32))}
vgap3 gap3 0 {vdd*(floor(gap/8)-2*floor(gap/16))}
vgap2 gap2 0 {vdd*(floor(gap/4)-2*floor(gap/8))}
vgap1 gap1 0 {vdd*(floor(gap/2)-2*floor(gap/4))}
vgap0 gap0 0 {vdd*(floor(gap/1)-2*floor(gap/2))}
vtrim5 trim_in5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vtrim4 trim_in4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vtrim3 trim_in3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim2 trim_in2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim_in1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim_in0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}

* BENCH CLOCK AND RESET
* The clock edges come from a file on the digital side, because an analog clock's 2 ns ramps cut
* the time step to a fraction of a nanosecond at every edge and took most of the CPU time.
* d_cosim cannot step back, so vguard puts an analog breakpoint 0.5 ns ahead of every edge, and
* the step that ends on an edge is too short to be rejected after the sequencer has run.
aclock [clk_d] bench_clock
.model bench_clock d_source(input_file="@CLOCK@")
@GUARD@
vrst rst_n 0 pwl(0 0 1u 0 1.002u {vdd})

* SEQUENCER
* As in benches/sequenced.spice. The input bridge has one threshold, because a band between two
* makes Icarus see 0, x, 1 as two clock edges.
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model sequencer d_cosim simulation="ivlng" sim_args=["@ROOT@/build/rtl/sequencer.vvp"]
ain [rst_n fire amp7 amp6 amp5 amp4 amp3 amp2 amp1 amp0 dur8 dur7 dur6 dur5 dur4 dur3 dur2 dur1 dur0
+ gap8 gap7 gap6 gap5 gap4 gap3 gap2 gap1 gap0 test polarity trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [rst_d fire_d amp7_d amp6_d amp5_d amp4_d amp3_d amp2_d amp1_d amp0_d dur8_d dur7_d dur6_d dur5_d dur4_d dur3_d dur2_d dur1_d dur0_d
+ gap8_d gap7_d gap6_d gap5_d gap4_d gap3_d gap2_d gap1_d gap0_d test_d polarity_d trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d] seq_in
aseq [clk_d rst_d fire_d amp7_d amp6_d amp5_d amp4_d amp3_d amp2_d amp1_d amp0_d dur8_d dur7_d dur6_d dur5_d dur4_d dur3_d dur2_d dur1_d dur0_d
+ gap8_d gap7_d gap6_d gap5_d gap4_d gap3_d gap2_d gap1_d gap0_d test_d polarity_d trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]
+ [busy_q dac_enable_q recovery_enable_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q copy_q track_q sink_reset_q source_enable_q cathodic_q anodic_q cathodic_bus_q anodic_bus_q park_q
+ trim4_q trim3_q trim2_q trim1_q trim0_q] sequencer
adac_busy [busy_q] [busy] seq_out
adac_dac_enable [dac_enable_q] [dac_enable_a] seq_out
adac_recovery_enable [recovery_enable_q] [recovery_enable_a] seq_out
adac_code7 [code7_q] [code7_a] seq_out
adac_code6 [code6_q] [code6_a] seq_out
adac_code5 [code5_q] [code5_a] seq_out
adac_code4 [code4_q] [code4_a] seq_out
adac_code3 [code3_q] [code3_a] seq_out
adac_code2 [code2_q] [code2_a] seq_out
adac_code1 [code1_q] [code1_a] seq_out
adac_code0 [code0_q] [code0_a] seq_out
adac_copy [copy_q] [copy_a] seq_out
adac_track [track_q] [track_a] seq_out
adac_sink_reset [sink_reset_q] [sink_reset_a] seq_out
adac_source_enable [source_enable_q] [source_enable_a] seq_out
adac_cathodic [cathodic_q] [cathodic_a] seq_out
adac_anodic [anodic_q] [anodic_a] seq_out
adac_cathodic_bus [cathodic_bus_q] [cathodic_bus_a] seq_out
adac_anodic_bus [anodic_bus_q] [anodic_bus_a] seq_out
adac_park [park_q] [park_a] seq_out
adac_trim4 [trim4_q] [trim4_a] seq_out
adac_trim3 [trim3_q] [trim3_a] seq_out
adac_trim2 [trim2_q] [trim2_a] seq_out
adac_trim1 [trim1_q] [trim1_a] seq_out
adac_trim0 [trim0_q] [trim0_a] seq_out

* Flip-flop output resistance ahead of the interface buffers.
rq_dac_enable dac_enable_a dac_enable 500
rq_recovery_enable recovery_enable_a recovery_enable 500
rq_code7 code7_a code7 500
rq_code6 code6_a code6 500
rq_code5 code5_a code5 500
rq_code4 code4_a code4 500
rq_code3 code3_a code3 500
rq_code2 code2_a code2 500
rq_code1 code1_a code1 500
rq_code0 code0_a code0 500
rq_copy copy_a copy 500
rq_track track_a track 500
rq_sink_reset sink_reset_a sink_reset 500
rq_source_enable source_enable_a source_enable 500
rq_cathodic cathodic_a cathodic 500
rq_anodic anodic_a anodic 500
rq_cathodic_bus cathodic_bus_a cathodic_bus 500
rq_anodic_bus anodic_bus_a anodic_bus 500
rq_park park_a park 500
rq_trim4 trim4_a trim4 500
rq_trim3 trim3_a trim3 500
rq_trim2 trim2_a trim2 500
rq_trim1 trim1_a trim1 500
rq_trim0 trim0_a trim0 500

* IDLE START
* Every d_cosim output is 0 at the operating point, so the two controls that are high in IDLE
* are held there, which starts the run in IDLE with the electrode at the buffer's settled point.
.ic v(recovery_enable)={vdd} v(sink_reset)={vdd}

xchan iref vmid elec tbus dac_enable recovery_enable code7 code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0
+ copy track sink_reset source_enable cathodic anodic cathodic_bus anodic_bus park vdd vddh 0 channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense) i(vbus) i(vvdd) i(vvddh) v(cathodic) v(anodic) v(cathodic_bus) v(anodic_bus) v(busy) v(elec) v(vmid)
* 1.8 V DEVICE STRESS
.include @ROOT@/build/lv/save.spice
* A 50 ns step ceiling, as in benches/channel.sp.
tran 5n @STOP@ 0 50n
.include @ROOT@/build/lv/check.spice
wrdata @DATA@ i(vsense) i(vbus) i(vvdd) i(vvddh) v(cathodic) v(anodic) v(cathodic_bus) v(anodic_bus) v(busy)
+ v(elec) v(vmid)

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
