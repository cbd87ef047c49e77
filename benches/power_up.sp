charge into the electrode while the supplies come up, VDDH first
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/channel.spice
.include benches/electrode.spice

* CASE
* VDDH and VMID ramp over ramp with VDD at 0, then VDD ramps over the same time.
* iref_on and tbus_high are stepped by the control block.
.param ramp=1u iref_on=1 tbus_high=0
.param tvdd={1.5*ramp} tstop={3*ramp+20u}

* SUPPLIES
vvddh vddh 0 pwl(0 0 {ramp} {vddh})
vvmid vmid 0 pwl(0 0 {ramp} {vddh/2})
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+ramp} {vdd})

* REFERENCE CURRENT
iiref vdd iref {25.5u*iref_on}
rrefout vdd iref 100meg
crefout vdd iref 1p

* TEST BUS
etbus tbus 0 vddh 0 {tbus_high}

* SEQUENCER IN RESET
* With rst_n low the sequencer holds recovery_enable and sink_reset high and every
* other control low. The high ones follow VDD as it comes up.
erecovery recovery_enable_d 0 vdd 0 1
esink_reset sink_reset_d 0 vdd 0 1
rq_recovery_enable recovery_enable_d recovery_enable 500
rq_sink_reset sink_reset_d sink_reset 500
rq_low low_d low 500
vlow low_d 0 0

xchan iref vmid elec tbus low recovery_enable low low low low low low low low low low low low low
+ low low sink_reset low low low low low low vdd vddh 0 channel

.csparam tstop={tstop} ramp={ramp} tvdd={tvdd}

.control
set num_threads=1
save i(vsense) v(vddh) v(xchan.copy_h) v(xchan.copy_hb) v(xchan.track_h) v(xchan.track_hb)
+ v(xchan.source_enable_h) v(xchan.source_enable_hb) v(xchan.cathodic_h) v(xchan.cathodic_hb)
+ v(xchan.anodic_h) v(xchan.anodic_hb) v(xchan.cathodic_bus_h) v(xchan.cathodic_bus_hb)
+ v(xchan.anodic_bus_h) v(xchan.anodic_bus_hb) v(xchan.park_h) v(xchan.park_hb)
+ v(xchan.sink_reset_h) v(xchan.sink_reset_hb) v(xchan.recovery_h) v(xchan.recovery_hb)
let step = tstop/4000

foreach iref 1 0
  foreach bus 0 1
    alterparam iref_on = $iref
    alterparam tbus_high = $bus
    reset
    tran $&step $&tstop

* CHARGE
* Largest excursion of the running integral of the electrode current.
    let charge = integ(i(vsense))
    let powerup_charge_nc = 1e9*vecmax(abs(charge))
    print powerup_charge_nc

* SWITCH DRIVE
* Largest gate drive towards closing of any switch once VDDH is up: the true output
* for NMOS gates and VDDH less the complement for PMOS gates. sink_reset is the
* reverse. During the ramp itself the output inverters lag VDDH by up to 1.3 V below
* about 2 V of VDDH, when no switch can conduct, so the charge alone judges the ramp.
    let drive = v(xchan.copy_h)
    let drive = (drive gt v(xchan.track_h))*drive + (drive le v(xchan.track_h))*v(xchan.track_h)
    let drive = (drive gt v(xchan.source_enable_h))*drive + (drive le v(xchan.source_enable_h))*v(xchan.source_enable_h)
    let drive = (drive gt v(xchan.cathodic_h))*drive + (drive le v(xchan.cathodic_h))*v(xchan.cathodic_h)
    let drive = (drive gt v(xchan.anodic_h))*drive + (drive le v(xchan.anodic_h))*v(xchan.anodic_h)
    let drive = (drive gt v(xchan.cathodic_bus_h))*drive + (drive le v(xchan.cathodic_bus_h))*v(xchan.cathodic_bus_h)
    let drive = (drive gt v(xchan.anodic_bus_h))*drive + (drive le v(xchan.anodic_bus_h))*v(xchan.anodic_bus_h)
    let drive = (drive gt v(xchan.park_h))*drive + (drive le v(xchan.park_h))*v(xchan.park_h)
    let drive = (drive gt v(xchan.sink_reset_hb))*drive + (drive le v(xchan.sink_reset_hb))*v(xchan.sink_reset_hb)
    let complement = v(vddh) - v(xchan.copy_hb)
    let drive = (drive gt complement)*drive + (drive le complement)*complement
    let complement = v(vddh) - v(xchan.track_hb)
    let drive = (drive gt complement)*drive + (drive le complement)*complement
    let complement = v(vddh) - v(xchan.source_enable_hb)
    let drive = (drive gt complement)*drive + (drive le complement)*complement
    let complement = v(vddh) - v(xchan.cathodic_hb)
    let drive = (drive gt complement)*drive + (drive le complement)*complement
    let complement = v(vddh) - v(xchan.anodic_hb)
    let drive = (drive gt complement)*drive + (drive le complement)*complement
    let complement = v(vddh) - v(xchan.cathodic_bus_hb)
    let drive = (drive gt complement)*drive + (drive le complement)*complement
    let complement = v(vddh) - v(xchan.anodic_bus_hb)
    let drive = (drive gt complement)*drive + (drive le complement)*complement
    let complement = v(vddh) - v(xchan.park_hb)
    let drive = (drive gt complement)*drive + (drive le complement)*complement
    let complement = v(vddh) - v(xchan.sink_reset_h)
    let drive = (drive gt complement)*drive + (drive le complement)*complement
    let drive = drive*(time ge ramp)

* The recovery switch closes in reset once VDD is up, so only the time without VDD counts for it.
    let recovery_drive = v(xchan.recovery_h)
    let complement = v(vddh) - v(xchan.recovery_hb)
    let recovery_drive = (recovery_drive gt complement)*recovery_drive + (recovery_drive le complement)*complement
    let recovery_drive = recovery_drive*(time ge ramp)*(time lt tvdd)
    let drive = (drive gt recovery_drive)*drive + (drive le recovery_drive)*recovery_drive
    let switch_drive_v = vecmax(drive)
    print switch_drive_v
    echo "case iref_on $iref tbus_high $bus: $&powerup_charge_nc nC, $&switch_drive_v V"
  end
end

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
