test-bus current against electrode current at codes 5 and 255
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/channel.spice
.include benches/fixture.spice
.include benches/electrode.spice

* TIMING
* Three pulses: both phases to the electrode, then the cathodic phase alone to
* the bus, then the anodic phase alone to the bus.
.param twake=1u tcat=3u tgap=1u tano=3u tper=20u
.include benches/controls.spice
vc_cat cathodic_d 0 pulse(0 {vdd} {tcatst} {tedge} {tedge} {tcat} 1)
vc_an anodic_d 0 pulse(0 {vdd} {tanst} {tedge} {tedge} {tano} 1)
vc_catbus cathodic_bus_d 0 pulse(0 {vdd} {tcatst+tper} {tedge} {tedge} {tcat} 1)
vc_anbus anodic_bus_d 0 pulse(0 {vdd} {tanst+2*tper} {tedge} {tedge} {tano} 1)
rc_cat cathodic_d cathodic 200
rc_an anodic_d anodic 200
rc_catbus cathodic_bus_d cathodic_bus 200
rc_anbus anodic_bus_d anodic_bus 200

* CODE
.param c7=1 c6=1 c5=1 c4=1 c3=1 c2=1 c1=1 c0=1
vc7 code7 0 {vdd*c7}
vc6 code6 0 {vdd*c6}
vc5 code5 0 {vdd*c5}
vc4 code4 0 {vdd*c4}
vc3 code3 0 {vdd*c3}
vc2 code2 0 {vdd*c2}
vc1 code1 0 {vdd*c1}
vc0 code0 0 {vdd*c0}

xchan iref vmid elec tbus dac_enable recovery_enable code7 code6 code5 code4 code3 code2 code1 code0 0 0 0 0 0
+ copy track sink_reset source_enable cathodic anodic cathodic_bus anodic_bus park vdd vddh 0 channel
vtbus tbus 0 {vddh/2}

.csparam tgapst={tgapst} tend={tend} tper={tper}

.control
set num_threads=1
save i(vsense) i(vtbus)
let g0 = tgapst - 1u
let e0 = tend - 1u
let g1 = tgapst + tper
let gs1 = g1 - 1u
let e2 = tend + 2*tper
let es2 = e2 - 1u
let tstop = e2 + 1u
foreach code 255 5
  if $code = 5
    alterparam c7=0
    alterparam c6=0
    alterparam c5=0
    alterparam c4=0
    alterparam c3=0
    alterparam c1=0
    reset
  end
  tran 5n $&tstop 0 50n
  meas tran icat avg i(vsense) from=$&g0 to=$&tgapst
  meas tran ian avg i(vsense) from=$&e0 to=$&tend
  meas tran ibuscat avg i(vtbus) from=$&gs1 to=$&g1
  meas tran ibusan avg i(vtbus) from=$&es2 to=$&e2
  let error_pct = 100*abs(abs(ibuscat)-abs(icat))/abs(icat)
  print error_pct
  let error_pct = 100*abs(abs(ibusan)-abs(ian))/abs(ian)
  print error_pct
  echo "code $code: electrode $&icat $&ian bus $&ibuscat $&ibusan"
end

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
