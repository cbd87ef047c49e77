* PULSE CONTROLS WITHOUT THE SEQUENCER
* One pulse every tper, starting with WAKE at twake, in the state order of the
* sequencer. The copy runs from WAKE to the end of COPY. Each deck sets twake, tcat
* (cathodic length), tgap, tano (anodic length) and tper. source_enable, copy and
* park have two high spans each, so each is two sources in series.
.param tclk=724.6n tedge=2n
.param tcopy={twake+8*tclk} thold={tcopy+4*tclk} tcatst={thold+2*tclk}
.param tgapst={tcatst+tcat} tanst={tgapst+tgap} tend={tanst+tano}

vc_dac dac_enable_d 0 pulse(0 {vdd} {twake} {tedge} {tedge} {tend-twake} {tper})
vc_rec recovery_enable_d 0 pulse({vdd} 0 {twake} {tedge} {tedge} {tend-twake} {tper})
vc_copy1 copy_d copy_mid pulse(0 {vdd} {twake} {tedge} {tedge} {tcatst-twake} {tper})
vc_copy2 copy_mid 0 pulse(0 {vdd} {tgapst} {tedge} {tedge} {tanst-tgapst} {tper})
vc_track track_d 0 pulse(0 {vdd} {twake} {tedge} {tedge} {thold-twake} {tper})
vc_src1 source_enable_d src_mid pulse(0 {vdd} {twake} {tedge} {tedge} {tcatst-twake} {tper})
vc_src2 src_mid 0 pulse(0 {vdd} {tgapst} {tedge} {tedge} {tend-tgapst} {tper})
vc_rst sink_reset_d 0 pulse({vdd} 0 {twake} {tedge} {tedge} {tanst-twake} {tper})
vc_park1 park_d park_mid pulse(0 {vdd} {tcatst-tclk} {tedge} {tedge} {tclk} {tper})
vc_park2 park_mid 0 pulse(0 {vdd} {tgapst} {tedge} {tedge} {tanst-tgapst} {tper})

* SOURCE IMPEDANCE OF THE LOGIC
rc_dac dac_enable_d dac_enable 200
rc_rec recovery_enable_d recovery_enable 200
rc_copy copy_d copy 200
rc_track track_d track 200
rc_src source_enable_d source_enable 200
rc_rst sink_reset_d sink_reset 200
rc_park park_d park 200
