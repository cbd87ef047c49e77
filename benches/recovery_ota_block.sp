recovery OTA alone as a buffer, recovery current at a 1 V deviation and offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddh=5.0
.include cells/recovery_ota.spice

* SUPPLIES
vhigh vddh 0 {vddh}
vmid vmid 0 {vddh/2}

* FORCED ELECTRODE
* The tail current is the divider's simulated IREF/100, with its output
* resistance and capacitance beside it. ELEC sits 1 V below VMID for 30 us,
* then 1 V above it.
xforced vmid elec elec tail_forced vddh 0 recovery_ota
itail_forced tail_forced 0 231n
rtail_forced tail_forced 0 100meg
ctail_forced tail_forced 0 1p
vforce elec 0 pwl(0 {vddh/2-1} 30u {vddh/2-1} 30.1u {vddh/2+1})

* CLOSED LOOP ON THE ELECTRODE
* At the operating point the electrode capacitor is open, so ELEC settles where
* the OTA output current is zero, which is the offset.
xloop vmid elec_loop elec_loop tail_loop vddh 0 recovery_ota
itail_loop tail_loop 0 231n
rtail_loop tail_loop 0 100meg
ctail_loop tail_loop 0 1p
relectrode elec_loop electrode 5.6k
celectrode electrode vmid 100n

.control
set num_threads=1

* OFFSET
op
let offset_mv = 1000*(v(elec_loop)-v(vmid))
print offset_mv

* RECOVERY CURRENT
save i(vforce)
tran 20n 60u
meas tran ibelow avg i(vforce) from=25u to=30u
meas tran iabove avg i(vforce) from=55u to=60u
let current_na = 1e9*abs(ibelow)
print current_na
let current_na = 1e9*abs(iabove)
print current_na
let signs_opposed = (ibelow*iabove) lt 0
print signs_opposed

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
