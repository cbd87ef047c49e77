output stage alone, full-scale current against electrode voltage in each phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/output_stage.spice

* SUPPLY
* The block has no VDD pin, so only vddh follows the corner.
vhigh vddh 0 {vddh}
vcentre vmid 0 {vddh/2}

* BENCH CURRENTS
* Full scale from the divider, each sink with 100 MOhm and 1 pF beside it
iin iin 0 25.4u
rin iin 0 100meg
cin iin 0 1p
iibp ibp 0 2.55u
ribp ibp 0 100meg
cibp ibp 0 1p
iibn ibn 0 2.55u
ribn ibn 0 100meg
cibn ibn 0 1p

* TIMING
* IDLE, COPY (4 cycles), HOLD (2 cycles), CATHODIC, GAP, ANODIC. ELEC is ramped
* across the compliance range in the middle 20 us of each 24 us phase. The copy
* switch stays closed through HOLD and GAP, and the park switch closes in the
* second HOLD cycle and in GAP.
.param tclk=724.6n tedge=5n rdrive=300
.param tcopy=1u thold={tcopy+4*tclk} tpark={thold+tclk} tcatst={thold+2*tclk}
.param tgapst={tcatst+24u} tanst={tgapst+1u} tend={tanst+24u}
.param hi={vddh} e={tedge}

* CONTROLS AT 0 AND VDDH
vsen sen_d 0 pwl(0 0 {tcopy} 0 {tcopy+e} {hi} {tcatst} {hi} {tcatst+e} 0 {tgapst} 0 {tgapst+e} {hi})
vsenb senb_d 0 pwl(0 {hi} {tcopy} {hi} {tcopy+e} 0 {tcatst} 0 {tcatst+e} {hi} {tgapst} {hi} {tgapst+e} 0)
vcopy copy_d 0 pwl(0 0 {tcopy} 0 {tcopy+e} {hi} {tcatst} {hi} {tcatst+e} 0 {tgapst} 0 {tgapst+e} {hi} {tanst} {hi} {tanst+e} 0)
vcopyb copyb_d 0 pwl(0 {hi} {tcopy} {hi} {tcopy+e} 0 {tcatst} 0 {tcatst+e} {hi} {tgapst} {hi} {tgapst+e} 0 {tanst} 0 {tanst+e} {hi})
vtrack track_d 0 pwl(0 0 {tcopy} 0 {tcopy+e} {hi} {thold} {hi} {thold+e} 0)
vtrackb trackb_d 0 pwl(0 {hi} {tcopy} {hi} {tcopy+e} 0 {thold} 0 {thold+e} {hi})
vrst rst_d 0 pwl(0 {hi} {tcopy} {hi} {tcopy+e} 0 {tanst} 0 {tanst+e} {hi})
vrstb rstb_d 0 pwl(0 0 {tcopy} 0 {tcopy+e} {hi} {tanst} {hi} {tanst+e} 0)
vcat cat_d 0 pwl(0 0 {tcatst} 0 {tcatst+e} {hi} {tgapst} {hi} {tgapst+e} 0)
vcatb catb_d 0 pwl(0 {hi} {tcatst} {hi} {tcatst+e} 0 {tgapst} 0 {tgapst+e} {hi})
van an_d 0 pwl(0 0 {tanst} 0 {tanst+e} {hi} {tend} {hi} {tend+e} 0)
vanb anb_d 0 pwl(0 {hi} {tanst} {hi} {tanst+e} 0 {tend} 0 {tend+e} {hi})
vpark park_d 0 pwl(0 0 {tpark} 0 {tpark+e} {hi} {tcatst} {hi} {tcatst+e} 0 {tgapst} 0 {tgapst+e} {hi} {tanst} {hi} {tanst+e} 0)
vparkb parkb_d 0 pwl(0 {hi} {tpark} {hi} {tpark+e} 0 {tcatst} 0 {tcatst+e} {hi} {tgapst} {hi} {tgapst+e} 0 {tanst} 0 {tanst+e} {hi})
rsen sen_d source_enable {rdrive}
rsenb senb_d source_enable_b {rdrive}
rcopy copy_d copy {rdrive}
rcopyb copyb_d copy_b {rdrive}
rtrack track_d track {rdrive}
rtrackb trackb_d track_b {rdrive}
rrst rst_d sink_reset {rdrive}
rrstb rstb_d sink_reset_b {rdrive}
rcat cat_d cathodic {rdrive}
rcatb catb_d cathodic_b {rdrive}
ran an_d anodic {rdrive}
ranb anb_d anodic_b {rdrive}
rpark park_d park {rdrive}
rparkb parkb_d park_b {rdrive}

xdut iin ibp ibn psrc nsnk elec source_enable source_enable_b copy copy_b track track_b
+ sink_reset sink_reset_b cathodic cathodic_b anodic anodic_b park park_b vmid vddh 0 output_stage

* FORCED ELECTRODE
.param vlow=0.5 vhigh={vddh-0.5}
vforce elec 0 pwl(0 {vddh/2} {tcatst+2u} {vddh/2} {tcatst+2.1u} {vlow} {tcatst+22u} {vhigh}
+ {tanst+2u} {vhigh} {tanst+2.1u} {vlow} {tanst+22u} {vhigh} {tend+1u} {vddh/2})

.csparam tcatst={tcatst} tanst={tanst} tend={tend}

* Gear integration, because the trapezoidal rule rings on i(vforce) from one
* step to the next after the electrode step, and the max and min measures
* pick up the ringing (0.5% at ff_hot).
.option method=gear

.control
set num_threads=1
save i(vforce)
let c0 = tcatst + 2.2u
let c1 = tcatst + 22u
let cm = tcatst + 12.05u
let a0 = tanst + 2.2u
let a1 = tanst + 22u
let am = tanst + 12.05u
tran 10n $&tend
meas tran icmid find i(vforce) at=$&cm
meas tran icmax max i(vforce) from=$&c0 to=$&c1
meas tran icmin min i(vforce) from=$&c0 to=$&c1
meas tran iamid find i(vforce) at=$&am
meas tran iamax max i(vforce) from=$&a0 to=$&a1
meas tran iamin min i(vforce) from=$&a0 to=$&a1

* CATHODIC
let d1 = abs(icmax-icmid)
let d2 = abs(icmin-icmid)
let deviation_pct = 100*((d1 gt d2)*d1 + (d1 le d2)*d2)/abs(icmid)
print deviation_pct

* ANODIC
let d1 = abs(iamax-iamid)
let d2 = abs(iamin-iamid)
let deviation_pct = 100*((d1 gt d2)*d1 + (d1 le d2)*d2)/abs(iamid)
print deviation_pct

let sink_ua = -1e6*icmid
let source_ua = 1e6*iamid
print sink_ua source_ua

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
