.subckt divider iref iout ibp ibn iota code7 code6 code5 code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 dac_enable recovery_enable vdd vddh vss

* REFERENCE DIODE
* Every mirror device is the same 8/4 unit. Ten units take IREF, 2.55 uA each.
xreference0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference6 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference7 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference8 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreference9 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LADDER COPY
* 1:1 with the reference
xcopy0 copy_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy1 copy_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy2 copy_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy3 copy_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy4 copy_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy5 copy_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy6 copy_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy7 copy_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy8 copy_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy9 copy_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopy_switch ladder7 copy_enable copy_drain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TRIM DAC
* Adds m x IREF/5120 to the ladder input (m = trim4..trim0), about 0.02% of any code a step.
* The sink and a 5-bit R-2R divider of 1/1 units share the IREF gate and act as one long device of
* about IREF/160. The sink is 1.2/4.5 so that the ratio to the 8/4 reference follows it
* within 15% over the corners, where narrow units alone spread by 25%. Legs are two units like the
* series units, because a single long leg composes differently at each corner.
* A set bit takes its leg top to copy_drain and a clear bit to vdd, both above pinch-off, so the
* division holds in weak inversion. The dump switches are driven from ladder_gate, which holds a
* clear leg top near 1 V instead of vdd. The units' drain-induced gain then differs little between
* set and clear legs, and the steps stay within 10% of each other.
* The dump switches are 0.8/2 so that their gates load the drivers. With minimum switches a 50 ps
* bit edge pulled the driver output 0.11 V below VSS through its overlap, 1.91 V from vdd at tt.
* At 0.8/2 the worst is 1.945 V at ff_hot with the same edge.
xtrim_sink trim_node4 iref trim_sink vss sky130_fd_pr__nfet_01v8 w=1.2 l=4.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xtrim_enable trim_sink dac_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Bit 4
xtrim_leg4_0 trim_leg4 iref trim_node4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_leg4_1 trim_top4 iref trim_leg4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_series4 trim_node3 iref trim_node4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_set4 copy_drain trim4 trim_top4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump4 vdd trim_dump4 trim_top4 vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtrim_dump_p4 trim_dump4 trim4 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump_n4 trim_dump4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Bit 3
xtrim_leg3_0 trim_leg3 iref trim_node3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_leg3_1 trim_top3 iref trim_leg3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_series3 trim_node2 iref trim_node3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_set3 copy_drain trim3 trim_top3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump3 vdd trim_dump3 trim_top3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtrim_dump_p3 trim_dump3 trim3 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump_n3 trim_dump3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Bit 2
xtrim_leg2_0 trim_leg2 iref trim_node2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_leg2_1 trim_top2 iref trim_leg2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_series2 trim_node1 iref trim_node2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_set2 copy_drain trim2 trim_top2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump2 vdd trim_dump2 trim_top2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtrim_dump_p2 trim_dump2 trim2 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump_n2 trim_dump2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Bit 1
xtrim_leg1_0 trim_leg1 iref trim_node1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_leg1_1 trim_top1 iref trim_leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_series1 trim_node0 iref trim_node1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_set1 copy_drain trim1 trim_top1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump1 vdd trim_dump1 trim_top1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtrim_dump_p1 trim_dump1 trim1 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump_n1 trim_dump1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Bit 0
xtrim_leg0_0 trim_leg0 iref trim_node0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_leg0_1 trim_top0 iref trim_leg0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_set0 copy_drain trim0 trim_top0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump0 vdd trim_dump0 trim_top0 vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
xtrim_dump_p0 trim_dump0 trim0 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim_dump_n0 trim_dump0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* End leg, always dumped
xtrim_end_0 trim_end_mid iref trim_node0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_end_1 trim_end iref trim_end_mid vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_end_switch vdd ladder_gate trim_end vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* ENABLE
* The copy switch gate slews over about 60 ns through the long limiter devices. A fast edge
* shares the copy drain charge with the floating ladder and kicks leg nodes to about 2.7 V.
xenable_invert_p enable_b dac_enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_invert_n enable_b dac_enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_load vss enable_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_limit_p enable_pull_up vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slow_p copy_enable enable_b enable_pull_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_slow_n copy_enable enable_b enable_pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_limit_n enable_pull_down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* R-2R LADDER
* R is four units in series and 2R is seven units under the leg's on switch, all 8/1 on
* ladder_gate. Both terminals sit at least 0.2 V above ladder0, so only the switch saturates.
* In the kit model a unit in its linear region carries less than its saturated current implies,
* by a share that grows with absolute temperature. Only the switch of each leg escapes it, so eight
* units a leg cut the untrimmed MSB error from 6.5 to 2.7 LSB and its spread from 0 C to 70 C from
* 1.45 to 0.45 LSB. The series widths are trimmed at tt and 35 C, the middle of that range, which
* leaves at most 0.22 LSB at every corner and crossing. If silicon composes like one long device,
* the untrimmed widths are right.
* Bit 7
xseries7_0 series7_1 ladder_gate ladder7 vss sky130_fd_pr__nfet_01v8 w=8.27 l=1 ad=2.398 as=2.398 pd=17.12 ps=17.12
xseries7_1 series7_2 ladder_gate series7_1 vss sky130_fd_pr__nfet_01v8 w=8.27 l=1 ad=2.398 as=2.398 pd=17.12 ps=17.12
xseries7_2 series7_3 ladder_gate series7_2 vss sky130_fd_pr__nfet_01v8 w=8.27 l=1 ad=2.398 as=2.398 pd=17.12 ps=17.12
xseries7_3 ladder6 ladder_gate series7_3 vss sky130_fd_pr__nfet_01v8 w=8.27 l=1 ad=2.398 as=2.398 pd=17.12 ps=17.12
xleg7_0 leg7_1 ladder_gate ladder7 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg7_1 leg7_2 ladder_gate leg7_1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg7_2 leg7_3 ladder_gate leg7_2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg7_3 leg7_4 ladder_gate leg7_3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg7_4 leg7_5 ladder_gate leg7_4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg7_5 leg7_6 ladder_gate leg7_5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg7_6 leg7 ladder_gate leg7_6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_switch7 out_terminal select7 leg7 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_switch7 dump_terminal deselect7 leg7 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Bit 6
xseries6_0 series6_1 ladder_gate ladder6 vss sky130_fd_pr__nfet_01v8 w=8.245 l=1 ad=2.391 as=2.391 pd=17.07 ps=17.07
xseries6_1 series6_2 ladder_gate series6_1 vss sky130_fd_pr__nfet_01v8 w=8.245 l=1 ad=2.391 as=2.391 pd=17.07 ps=17.07
xseries6_2 series6_3 ladder_gate series6_2 vss sky130_fd_pr__nfet_01v8 w=8.245 l=1 ad=2.391 as=2.391 pd=17.07 ps=17.07
xseries6_3 ladder5 ladder_gate series6_3 vss sky130_fd_pr__nfet_01v8 w=8.245 l=1 ad=2.391 as=2.391 pd=17.07 ps=17.07
xleg6_0 leg6_1 ladder_gate ladder6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg6_1 leg6_2 ladder_gate leg6_1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg6_2 leg6_3 ladder_gate leg6_2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg6_3 leg6_4 ladder_gate leg6_3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg6_4 leg6_5 ladder_gate leg6_4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg6_5 leg6_6 ladder_gate leg6_5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg6_6 leg6 ladder_gate leg6_6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_switch6 out_terminal select6 leg6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_switch6 dump_terminal deselect6 leg6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Bit 5
xseries5_0 series5_1 ladder_gate ladder5 vss sky130_fd_pr__nfet_01v8 w=8.19 l=1 ad=2.375 as=2.375 pd=16.96 ps=16.96
xseries5_1 series5_2 ladder_gate series5_1 vss sky130_fd_pr__nfet_01v8 w=8.19 l=1 ad=2.375 as=2.375 pd=16.96 ps=16.96
xseries5_2 series5_3 ladder_gate series5_2 vss sky130_fd_pr__nfet_01v8 w=8.19 l=1 ad=2.375 as=2.375 pd=16.96 ps=16.96
xseries5_3 ladder4 ladder_gate series5_3 vss sky130_fd_pr__nfet_01v8 w=8.19 l=1 ad=2.375 as=2.375 pd=16.96 ps=16.96
xleg5_0 leg5_1 ladder_gate ladder5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg5_1 leg5_2 ladder_gate leg5_1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg5_2 leg5_3 ladder_gate leg5_2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg5_3 leg5_4 ladder_gate leg5_3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg5_4 leg5_5 ladder_gate leg5_4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg5_5 leg5_6 ladder_gate leg5_5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg5_6 leg5 ladder_gate leg5_6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_switch5 out_terminal select5 leg5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_switch5 dump_terminal deselect5 leg5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Bit 4
xseries4_0 series4_1 ladder_gate ladder4 vss sky130_fd_pr__nfet_01v8 w=8.13 l=1 ad=2.358 as=2.358 pd=16.84 ps=16.84
xseries4_1 series4_2 ladder_gate series4_1 vss sky130_fd_pr__nfet_01v8 w=8.13 l=1 ad=2.358 as=2.358 pd=16.84 ps=16.84
xseries4_2 series4_3 ladder_gate series4_2 vss sky130_fd_pr__nfet_01v8 w=8.13 l=1 ad=2.358 as=2.358 pd=16.84 ps=16.84
xseries4_3 ladder3 ladder_gate series4_3 vss sky130_fd_pr__nfet_01v8 w=8.13 l=1 ad=2.358 as=2.358 pd=16.84 ps=16.84
xleg4_0 leg4_1 ladder_gate ladder4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg4_1 leg4_2 ladder_gate leg4_1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg4_2 leg4_3 ladder_gate leg4_2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg4_3 leg4_4 ladder_gate leg4_3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg4_4 leg4_5 ladder_gate leg4_4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg4_5 leg4_6 ladder_gate leg4_5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg4_6 leg4 ladder_gate leg4_6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_switch4 out_terminal select4 leg4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_switch4 dump_terminal deselect4 leg4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Bit 3
xseries3_0 series3_1 ladder_gate ladder3 vss sky130_fd_pr__nfet_01v8 w=8.075 l=1 ad=2.342 as=2.342 pd=16.73 ps=16.73
xseries3_1 series3_2 ladder_gate series3_1 vss sky130_fd_pr__nfet_01v8 w=8.075 l=1 ad=2.342 as=2.342 pd=16.73 ps=16.73
xseries3_2 series3_3 ladder_gate series3_2 vss sky130_fd_pr__nfet_01v8 w=8.075 l=1 ad=2.342 as=2.342 pd=16.73 ps=16.73
xseries3_3 ladder2 ladder_gate series3_3 vss sky130_fd_pr__nfet_01v8 w=8.075 l=1 ad=2.342 as=2.342 pd=16.73 ps=16.73
xleg3_0 leg3_1 ladder_gate ladder3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg3_1 leg3_2 ladder_gate leg3_1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg3_2 leg3_3 ladder_gate leg3_2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg3_3 leg3_4 ladder_gate leg3_3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg3_4 leg3_5 ladder_gate leg3_4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg3_5 leg3_6 ladder_gate leg3_5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg3_6 leg3 ladder_gate leg3_6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_switch3 out_terminal select3 leg3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_switch3 dump_terminal deselect3 leg3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Bit 2
xseries2_0 series2_1 ladder_gate ladder2 vss sky130_fd_pr__nfet_01v8 w=8.045 l=1 ad=2.333 as=2.333 pd=16.67 ps=16.67
xseries2_1 series2_2 ladder_gate series2_1 vss sky130_fd_pr__nfet_01v8 w=8.045 l=1 ad=2.333 as=2.333 pd=16.67 ps=16.67
xseries2_2 series2_3 ladder_gate series2_2 vss sky130_fd_pr__nfet_01v8 w=8.045 l=1 ad=2.333 as=2.333 pd=16.67 ps=16.67
xseries2_3 ladder1 ladder_gate series2_3 vss sky130_fd_pr__nfet_01v8 w=8.045 l=1 ad=2.333 as=2.333 pd=16.67 ps=16.67
xleg2_0 leg2_1 ladder_gate ladder2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg2_1 leg2_2 ladder_gate leg2_1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg2_2 leg2_3 ladder_gate leg2_2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg2_3 leg2_4 ladder_gate leg2_3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg2_4 leg2_5 ladder_gate leg2_4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg2_5 leg2_6 ladder_gate leg2_5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg2_6 leg2 ladder_gate leg2_6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_switch2 out_terminal select2 leg2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_switch2 dump_terminal deselect2 leg2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Bit 1
xseries1_0 series1_1 ladder_gate ladder1 vss sky130_fd_pr__nfet_01v8 w=8.08 l=1 ad=2.343 as=2.343 pd=16.74 ps=16.74
xseries1_1 series1_2 ladder_gate series1_1 vss sky130_fd_pr__nfet_01v8 w=8.08 l=1 ad=2.343 as=2.343 pd=16.74 ps=16.74
xseries1_2 series1_3 ladder_gate series1_2 vss sky130_fd_pr__nfet_01v8 w=8.08 l=1 ad=2.343 as=2.343 pd=16.74 ps=16.74
xseries1_3 ladder0 ladder_gate series1_3 vss sky130_fd_pr__nfet_01v8 w=8.08 l=1 ad=2.343 as=2.343 pd=16.74 ps=16.74
xleg1_0 leg1_1 ladder_gate ladder1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg1_1 leg1_2 ladder_gate leg1_1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg1_2 leg1_3 ladder_gate leg1_2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg1_3 leg1_4 ladder_gate leg1_3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg1_4 leg1_5 ladder_gate leg1_4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg1_5 leg1_6 ladder_gate leg1_5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg1_6 leg1 ladder_gate leg1_6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_switch1 out_terminal select1 leg1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_switch1 dump_terminal deselect1 leg1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Bit 0
xleg0_0 leg0_1 ladder_gate ladder0 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg0_1 leg0_2 ladder_gate leg0_1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg0_2 leg0_3 ladder_gate leg0_2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg0_3 leg0_4 ladder_gate leg0_3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg0_4 leg0_5 ladder_gate leg0_4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg0_5 leg0_6 ladder_gate leg0_5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleg0_6 leg0 ladder_gate leg0_6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_switch0 out_terminal select0 leg0 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_switch0 dump_terminal deselect0 leg0 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* End leg, always to the dump terminal
xend_leg_0 end_leg_1 ladder_gate ladder0 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xend_leg_1 end_leg_2 ladder_gate end_leg_1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xend_leg_2 end_leg_3 ladder_gate end_leg_2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xend_leg_3 end_leg_4 ladder_gate end_leg_3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xend_leg_4 end_leg_5 ladder_gate end_leg_4 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xend_leg_5 end_leg_6 ladder_gate end_leg_5 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xend_leg_6 end_leg ladder_gate end_leg_6 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xend_switch dump_terminal ladder_gate end_leg vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SWITCH DRIVERS
* Drivers run from ladder_gate, so an on switch gate equals the ladder gate. The code must only
* change while dac_enable is low or at its rising edge, because a step while the ladder runs
* kicks the idle terminal past the 1.8 V rating.
* Each inverted code carries about 15 fF of gate as a load. Without it the fast edge of the code
* buffer lifted the inverter output 61 mV above VDD through its gate-drain overlap at ss, 70 C,
* 1.89/5.5 V, past the 1.95 V rating.
xinvert_p7 code_b7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n7 code_b7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode_load7 vss code_b7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_p7 select7 code_b7 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_n7 select7 code_b7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdeselect_p7 deselect7 code7 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeselect_n7 deselect7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert_p6 code_b6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n6 code_b6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode_load6 vss code_b6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_p6 select6 code_b6 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_n6 select6 code_b6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdeselect_p6 deselect6 code6 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeselect_n6 deselect6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert_p5 code_b5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n5 code_b5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode_load5 vss code_b5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_p5 select5 code_b5 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_n5 select5 code_b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdeselect_p5 deselect5 code5 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeselect_n5 deselect5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert_p4 code_b4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n4 code_b4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode_load4 vss code_b4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_p4 select4 code_b4 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_n4 select4 code_b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdeselect_p4 deselect4 code4 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeselect_n4 deselect4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert_p3 code_b3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n3 code_b3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode_load3 vss code_b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_p3 select3 code_b3 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_n3 select3 code_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdeselect_p3 deselect3 code3 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeselect_n3 deselect3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert_p2 code_b2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n2 code_b2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode_load2 vss code_b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_p2 select2 code_b2 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_n2 select2 code_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdeselect_p2 deselect2 code2 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeselect_n2 deselect2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert_p1 code_b1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n1 code_b1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode_load1 vss code_b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_p1 select1 code_b1 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_n1 select1 code_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdeselect_p1 deselect1 code1 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeselect_n1 deselect1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert_p0 code_b0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n0 code_b0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode_load0 vss code_b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_p0 select0 code_b0 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_n0 select0 code_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdeselect_p0 deselect0 code0 ladder_gate ladder_gate sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeselect_n0 deselect0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT CASCODES
* 40/1, near weak inversion at 25 uA. Dump current returns to vdd.
xout_cascode iout cascode_gate out_terminal vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
xdump_cascode vdd cascode_gate dump_terminal vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81

* TERMINAL CAPACITORS
* The code changes at WAKE while the ladder is still off and both terminals float. The switches that
* turn on draw their channel charge partly from their terminal, which kicked the out terminal to
* 1.99 V at sf, 70 C, 1.89/5.5 V. About 0.8 pF on each terminal keeps both under 1.6 V. The cascode
* sees it as a pole above 100 MHz at full scale, and the code never changes inside a phase.
xout_terminal_cap out_terminal vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdump_terminal_cap dump_terminal vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VDDH BIAS
* IREF/20 from two units in series. The PMOS mirror is 4/8 because a 2/2 device at this current
* carries 3.6 times more at 4 V than at 1 V across it.
xbias_sink_lower bias_sink_mid iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_sink_upper bias_sink iref bias_sink_mid vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_cascode pmos_gate vdd bias_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xpmos_reference pmos_gate pmos_gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
xpmos_gate_replica follower_gate pmos_gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
xpmos_replica cascode_gate pmos_gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9

* LADDER GATE
* Two 2/6 diodes set ladder_gate near 1.58 V. A follower from an identical replica drives it,
* so the gate recovers within about 0.4 us when the ladder wakes or the switch gates charge.
xgate_replica follower_gate follower_gate replica_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xreplica_upper replica_gate replica_gate replica_mid vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_lower replica_mid replica_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_follower vddh follower_gate ladder_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xgate_upper ladder_gate ladder_gate gate_mid vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_lower gate_mid gate_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE GATE REPLICA
* 2/1 at IREF/20 matches the 40/1 cascodes at full scale, on 12/1 diodes near 1.2 V
xreplica cascode_gate cascode_gate replica_terminal vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xterminal_upper replica_terminal replica_terminal terminal_mid vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xterminal_lower terminal_mid terminal_mid vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* While the ladder is off the terminals carry no current and float towards the cascode gate.
* Shorting the upper diode parks the gate one diode lower, which keeps them near 1.1 V.
xterminal_park replica_terminal enable_b terminal_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE BIAS SINKS
* One unit each, IREF/10
xibp_sink ibp_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xibp_switch ibp_source dac_enable ibp_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibp_cascode ibp ladder_gate ibp_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
xibn_sink ibn_drain iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xibn_switch ibn_source dac_enable ibn_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibn_cascode ibn ladder_gate ibn_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9

* RECOVERY TAIL
* One unit wide and ten units long, so IREF/100
xtail0 tail1 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail1 tail2 iref tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail3 iref tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail3 tail4 iref tail3 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail4 tail5 iref tail4 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail5 tail6 iref tail5 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail6 tail7 iref tail6 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail7 tail8 iref tail7 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail8 tail9 iref tail8 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail9 tail_drain iref tail9 vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_switch tail_source recovery_enable tail_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_cascode iota ladder_gate tail_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9

.ends divider
