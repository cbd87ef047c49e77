.subckt channel iref vmid elec tbus dac_enable recovery_enable code7 code6 code5 code4 code3 code2 code1 code0
+ trim_bits4 trim_bits3 trim_bits2 trim_bits1 trim_bits0
+ copy track sink_reset source_enable cathodic anodic cathodic_bus anodic_bus park vdd vddh vss

* INTERFACE BUFFERS
xb_dac_enable dac_enable vss vss vdd vdd dac_enable_buf sky130_fd_sc_hd__buf_2
xb_recovery_enable recovery_enable vss vss vdd vdd recovery_enable_buf sky130_fd_sc_hd__buf_2
xb_code7 code7 vss vss vdd vdd code7_buf sky130_fd_sc_hd__buf_2
xb_code6 code6 vss vss vdd vdd code6_buf sky130_fd_sc_hd__buf_2
xb_code5 code5 vss vss vdd vdd code5_buf sky130_fd_sc_hd__buf_2
xb_code4 code4 vss vss vdd vdd code4_buf sky130_fd_sc_hd__buf_2
xb_code3 code3 vss vss vdd vdd code3_buf sky130_fd_sc_hd__buf_2
xb_code2 code2 vss vss vdd vdd code2_buf sky130_fd_sc_hd__buf_2
xb_code1 code1 vss vss vdd vdd code1_buf sky130_fd_sc_hd__buf_2
xb_code0 code0 vss vss vdd vdd code0_buf sky130_fd_sc_hd__buf_2
xb_trim4 trim_bits4 vss vss vdd vdd trim_bits4_buf sky130_fd_sc_hd__buf_2
xb_trim3 trim_bits3 vss vss vdd vdd trim_bits3_buf sky130_fd_sc_hd__buf_2
xb_trim2 trim_bits2 vss vss vdd vdd trim_bits2_buf sky130_fd_sc_hd__buf_2
xb_trim1 trim_bits1 vss vss vdd vdd trim_bits1_buf sky130_fd_sc_hd__buf_2
xb_trim0 trim_bits0 vss vss vdd vdd trim_bits0_buf sky130_fd_sc_hd__buf_2
xb_copy copy vss vss vdd vdd copy_buf sky130_fd_sc_hd__buf_2
xb_track track vss vss vdd vdd track_buf sky130_fd_sc_hd__buf_2
* sink_reset is inverted here and its shifter's outputs are swapped, so the VDD-absent hold
* of the shifter leaves it high and the copier gate at VSS.
xb_sink_reset sink_reset vss vss vdd vdd sink_reset_b_buf sky130_fd_sc_hd__inv_2
xb_source_enable source_enable vss vss vdd vdd source_enable_buf sky130_fd_sc_hd__buf_2
xb_cathodic cathodic vss vss vdd vdd cathodic_buf sky130_fd_sc_hd__buf_2
xb_anodic anodic vss vss vdd vdd anodic_buf sky130_fd_sc_hd__buf_2
xb_cathodic_bus cathodic_bus vss vss vdd vdd cathodic_bus_buf sky130_fd_sc_hd__buf_2
xb_anodic_bus anodic_bus vss vss vdd vdd anodic_bus_buf sky130_fd_sc_hd__buf_2
xb_park park vss vss vdd vdd park_buf sky130_fd_sc_hd__buf_2

* LEVEL SHIFTERS
xls_copy copy_buf copy_h copy_hb vdd vddh vss level_shifter
xls_track track_buf track_h track_hb vdd vddh vss level_shifter
xls_sink_reset sink_reset_b_buf sink_reset_hb sink_reset_h vdd vddh vss level_shifter
xls_source_enable source_enable_buf source_enable_h source_enable_hb vdd vddh vss level_shifter
xls_cathodic cathodic_buf cathodic_h cathodic_hb vdd vddh vss level_shifter
xls_anodic anodic_buf anodic_h anodic_hb vdd vddh vss level_shifter
xls_cathodic_bus cathodic_bus_buf cathodic_bus_h cathodic_bus_hb vdd vddh vss level_shifter
xls_anodic_bus anodic_bus_buf anodic_bus_h anodic_bus_hb vdd vddh vss level_shifter
xls_park park_buf park_h park_hb vdd vddh vss level_shifter
xls_recovery recovery_enable_buf recovery_h recovery_hb vdd vddh vss level_shifter

* DIVIDER
* The recovery tail runs at all times, so its enable is tied to VDD.
xdiv iref iin ibp ibn ota_tail code7_buf code6_buf code5_buf code4_buf code3_buf code2_buf code1_buf code0_buf
+ trim_bits4_buf trim_bits3_buf trim_bits2_buf trim_bits1_buf trim_bits0_buf dac_enable_buf vdd vdd vddh vss divider

* OUTPUT STAGE
xout iin ibp ibn psrc nsnk elec source_enable_h source_enable_hb copy_h copy_hb track_h track_hb
+ sink_reset_h sink_reset_hb cathodic_h cathodic_hb anodic_h anodic_hb park_h park_hb vmid vddh vss output_stage

* TEST-BUS GATES
xtb_cathodic nsnk tbus cathodic_bus_h cathodic_bus_hb vddh vss tgate
xtb_anodic psrc tbus anodic_bus_h anodic_bus_hb vddh vss tgate

* RECOVERY BUFFER
* The OTA stays biased through the pulse and recovery_enable closes its switch onto ELEC between
* pulses. An OTA that started from cold at the anodic edge drew its tail current from ELEC for
* about 0.5 us while its mirror gate came down.
xota vmid ota_out ota_out ota_tail vddh vss recovery_ota
xsw_recovery ota_out elec recovery_h recovery_hb vddh vss tgate

* ESTIMATED WIRE LOADS
* Lengths taken from a 250 um by 200 um floor plan at about 0.1 fF/um.
cw_dac_enable dac_enable_buf vss 10f
cw_recovery_enable recovery_enable_buf vss 10f
cw_code7 code7_buf vss 10f
cw_code6 code6_buf vss 10f
cw_code5 code5_buf vss 10f
cw_code4 code4_buf vss 10f
cw_code3 code3_buf vss 10f
cw_code2 code2_buf vss 10f
cw_code1 code1_buf vss 10f
cw_code0 code0_buf vss 10f
cw_trim4 trim_bits4_buf vss 10f
cw_trim3 trim_bits3_buf vss 10f
cw_trim2 trim_bits2_buf vss 10f
cw_trim1 trim_bits1_buf vss 10f
cw_trim0 trim_bits0_buf vss 10f
cw_copy copy_buf vss 10f
cw_track track_buf vss 10f
cw_sink_reset sink_reset_b_buf vss 10f
cw_source_enable source_enable_buf vss 10f
cw_cathodic cathodic_buf vss 10f
cw_anodic anodic_buf vss 10f
cw_cathodic_bus cathodic_bus_buf vss 10f
cw_anodic_bus anodic_bus_buf vss 10f
cw_park park_buf vss 10f
cw_copy_h copy_h vss 20f
cw_copy_hb copy_hb vss 20f
cw_track_h track_h vss 20f
cw_track_hb track_hb vss 20f
cw_sink_reset_h sink_reset_h vss 20f
cw_sink_reset_hb sink_reset_hb vss 20f
cw_source_enable_h source_enable_h vss 20f
cw_source_enable_hb source_enable_hb vss 20f
cw_cathodic_h cathodic_h vss 20f
cw_cathodic_hb cathodic_hb vss 20f
cw_anodic_h anodic_h vss 20f
cw_anodic_hb anodic_hb vss 20f
cw_cathodic_bus_h cathodic_bus_h vss 20f
cw_cathodic_bus_hb cathodic_bus_hb vss 20f
cw_anodic_bus_h anodic_bus_h vss 20f
cw_anodic_bus_hb anodic_bus_hb vss 20f
cw_park_h park_h vss 20f
cw_park_hb park_hb vss 20f
cw_recovery_h recovery_h vss 20f
cw_recovery_hb recovery_hb vss 20f
cw_iin iin vss 30f
cw_ibp ibp vss 20f
cw_ibn ibn vss 20f
cw_tail ota_tail vss 20f
cw_ota_out ota_out vss 20f
cw_psrc psrc vss 40f
cw_nsnk nsnk vss 40f
cw_elec elec vss 60f

.ends channel
