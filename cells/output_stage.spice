.subckt output_stage iin ibp ibn psrc nsnk elec source_enable source_enable_b copy copy_b track track_b
+ sink_reset sink_reset_b cathodic cathodic_b anodic anodic_b park park_b vmid vddh vss

* MASTER, 1:10 WIDE-SWING PMOS CASCODE
* Unit W/L 60/1 runs 25.4 uA at full scale with Vdsat near 0.13 V, which leaves
* compliance at VDDH - 0.5 V. The input cascode sets the same Vds on every unit.
xmi psi iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xci iin ibp psi vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmo0 psm iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmo1 psm iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmo2 psm iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmo3 psm iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmo4 psm iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmo5 psm iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmo6 psm iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmo7 psm iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmo8 psm iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xmo9 psm iin vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xco0 pdrv ibp psm vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xco1 pdrv ibp psm vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xco2 pdrv ibp psm vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xco3 pdrv ibp psm vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xco4 pdrv ibp psm vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xco5 pdrv ibp psm vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xco6 pdrv ibp psm vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xco7 pdrv ibp psm vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xco8 pdrv ibp psm vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xco9 pdrv ibp psm vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* MASTER CASCODE BIAS
* ibp is the cascode gate itself. The divider sinks IREF/10 through this long
* diode, which sits one Vdsat plus margin below the cascode gate voltage.
xbp ibp ibp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MASTER CASCODE BIAS DECOUPLING
* pdrv falls from VDDH to VMID at the start of GAP and pulls ibp down through the ten cascodes by
* up to 1.5 V. The master gate then overshot and a code-1 anodic phase after a one-cycle gap took
* 1.8 us to settle at ff_hot. About 1 pF of gate to VDDH holds that to about 110 ns.
xcbp vddh ibp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 nf=20 ad=13.92 as=16.82 pd=101.8 ps=123.0

* SOURCE ENABLE
* Wide so its drop stays under 30 mV at 254 uA.
xsen psrc source_enable_b pdrv vddh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* COPIER, NMOS WITH CASCODE AND HELD GATE
* W/L 80/1 puts Vdsat near 0.2 V, so gm/I stays low and each fF of charge
* on the held gate moves the copy less.
xcn nsc ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xcc ncc vcasn nsc vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* HIGH-VOLTAGE CASCODE
* With ELEC near VDDH the copier cascode alone would see 4 V, where impact
* ionisation adds 2% to the drain current. This device takes the top of it.
* Its gate sits at the master cascode bias level, VDDH - 1.5 V, because a gate on
* VMID held the copy diode below the copier's Vgs at ss_cold.
xhv nsnk vhv ncc vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* HIGH-VOLTAGE CASCODE BIAS
* A diode of its own, not ibp. pdrv swings 4 V at each source edge and kicks ibp
* through the master cascodes, which took about 2 us to recover and drew about
* 0.35 uA from ELEC through this gate at code 5. The diode is xbp at three times
* the width and current, so vhv sits at ibp's level and recovers in about 10 ns.
* The sink below it copies the vcasn replica stack.
xbh vhv vhv vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=3 as=3 pd=13 ps=13
xbh3 vhv vcasn nbh vss sky130_fd_pr__nfet_g5v0d10v5 w=7.2 l=1 ad=3.6 as=3.6 pd=15.4 ps=15.4
xbh4 nbh vcasn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.6 as=0.6 pd=3.4 ps=3.4

* HOLD CAPACITOR
* About 3.3 pF keeps the sampled-charge error near 0.3% and the droop negligible.
* Four 20 x 20 um units, because the kit's MIM generator stops at 30 um a side.
xch0 ng vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch1 ng vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch2 ng vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch3 ng vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* TRACK SWITCH AND HALF-SIZE DUMMY
* The switch closes the copier's diode loop at the cascode drain, so the
* copier's own drain sits at the same voltage in the copy and in the phase.
xtk ncc track ng vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtd ng track_b ng vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.609 pd=1.42 ps=6.52

* GATE RESET
* Long, because at 0.42/0.5 its subthreshold current at ff and 70 C took 35 to
* 48 pA off the held gate. At L = 4 it leaks under 0.1 pA and still empties ng
* from 1.3 V in 0.8 us at ss_cold. Its gate stays low from COPY to GAP.
xrs ng sink_reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* COPIER CASCODE BIAS
* ibn is turned round by a PMOS pair into a replica stack. The top diode is the
* cascode at 3/100 of its width, so at full scale its source sits where the
* copier's drain does, and the triode device below holds that at 0.31 to 0.35 V
* over the three corners.
* The pair is long because at L = 2 the 4 V on xbn2 against 1.3 V on xbn1 raised
* the replica current to 1.5 to 3.6 times ibn, most at VDDH 5.5 V and 70 C.
* xbn2 is three times xbn1 (7.3 uA) so that vcasn recharges quickly after the
* cascode's gate charge pulls it down when the sink is squeezed at ELEC = 0.5 V.
xbn1 ibn ibn vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xbn2 vcasn ibn vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=3 as=3 pd=13 ps=13
xbn3 vcasn vcasn nbx vss sky130_fd_pr__nfet_g5v0d10v5 w=7.2 l=1 ad=3.6 as=3.6 pd=15.4 ps=15.4
xbn4 nbx vcasn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=2 ad=0.6 as=0.6 pd=3.4 ps=3.4

* COPY SWITCH
* Both ends sit near 1 V in the copy, so one NMOS is enough.
xscp psrc copy nsnk vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* STEERING SWITCHES
* Transmission gates, because ELEC spans 0.5 V to VDDH - 0.5 V in either phase.
xcan nsnk cathodic elec vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcap nsnk cathodic_b elec vddh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xann psrc anodic elec vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xanp psrc anodic_b elec vddh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* PARK SWITCH
* Holds nsnk, and psrc through the copy switch, at VMID in the last HOLD cycle and in GAP. Both
* nodes then start each phase near the electrode instead of at a rail, so the switch and master
* drain capacitance no longer dump about 3.5 pC into ELEC at the anodic edge and take 1.9 pC at
* the cathodic edge, which was 0.7% of a code-5 phase. It carries only the copy error.
xpark_n nsnk park vmid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark_p nsnk park_b vmid vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends output_stage
