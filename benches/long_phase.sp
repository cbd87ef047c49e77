current droop over a long phase into the electrode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/channel.spice
.include benches/fixture.spice
.include benches/electrode.spice

* TIMING
* cycles sets the cathodic phase in 1.38 MHz cycles. The anodic phase has the same
* length when symmetric is 1, and is cut to four cycles otherwise, when only the
* cathodic phase is wanted.
.param code=255 cycles=178 symmetric=1
.param twake=1u tcat={cycles*724.6n} tgap={14*724.6n} tano={(symmetric*cycles + (1-symmetric)*4)*724.6n} tper=1
.include benches/controls.spice
vc_cat cathodic_d 0 pulse(0 {vdd} {tcatst} {tedge} {tedge} {tcat} {tper})
vc_an anodic_d 0 pulse(0 {vdd} {tanst} {tedge} {tedge} {tano} {tper})
rc_cat cathodic_d cathodic 200
rc_an anodic_d anodic 200
vc_off off 0 0

* CODE
vc7 code7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vc6 code6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0 0 {vdd*(code-2*floor(code/2))}

xchan iref vmid elec tbus dac_enable recovery_enable code7 code6 code5 code4 code3 code2 code1 code0 off off off off off
+ copy track sink_reset source_enable cathodic anodic off off park vdd vddh 0 channel
vtbus tbus 0 {vddh/2}

.csparam tcatst={tcatst} tgapst={tgapst} tanst={tanst} tend={tend}

.control
set num_threads=1
save i(vsense) v(elec)
tran 20n $&tend 0 200n

* START AND END OF EACH PHASE
* The start is taken 2 us after the edge, when the current has settled, and the end
* 0.5 us before the closing edge.
let c0 = tcatst + 2u
let c1 = tcatst + 3u
let c2 = tgapst - 1u
let c3 = tgapst - 0.5u
let a0 = tanst + 2u
let a1 = tanst + 3u
let a2 = tend - 1u
let a3 = tend - 0.5u
meas tran cathodic_start avg i(vsense) from=$&c0 to=$&c1
meas tran cathodic_end avg i(vsense) from=$&c2 to=$&c3
meas tran anodic_start avg i(vsense) from=$&a0 to=$&a1
meas tran anodic_end avg i(vsense) from=$&a2 to=$&a3
meas tran elec_low min v(elec) from=$&tcatst to=$&tgapst
meas tran elec_high max v(elec) from=$&tanst to=$&tend
let cathodic_droop_pct = 100*(1 - cathodic_end/cathodic_start)
let anodic_droop_pct = 100*(1 - anodic_end/anodic_start)
print cathodic_droop_pct anodic_droop_pct
print elec_low elec_high

* LONGEST PHASE WITHIN 2 PERCENT
* The first time after the start window at which the cathodic current has fallen
* 2% below its start. When it never does, the figure is the whole phase.
let inside = (time ge c1) * (time le c3)
let short = inside * (abs(i(vsense)) lt 0.98*abs(cathodic_start))
let candidate = time*short + tgapst*(1 - short)
let safe_phase_us = 1e6*(vecmin(candidate) - tcatst)
let safe_phase_cycles = floor(safe_phase_us/0.7246 + 1e-3)
print safe_phase_us safe_phase_cycles

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
