divider and master transfer over all 256 codes

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* REFERENCE
iref vdd iref 25.5u
rref vdd iref 100meg
cref vdd iref 1p

* CODE
* The sweep value is the code, and each bit source takes its binary digit.
vcode code 0 0
bcode7 bit7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bcode6 bit6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bcode5 bit5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bcode4 bit4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bcode3 bit3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bcode2 bit2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bcode1 bit1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bcode0 bit0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
vhi hi 0 {vdd}
vlo lo 0 0

* DIVIDER AND MASTER
* The master drives a source at mid-supply through its anodic switch, as it drives the electrode,
* and its ten units carry ten copies of the divider output, so one LSB is 0.996 uA. The copier is
* held off. The rest of the channel is left out, because its latches cost gmin stepping at every
* code and move no current here.
vvddh_controls high 0 {vddh}
xdiv iref iin ibp ibn iota bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 lo lo lo lo lo hi lo vdd vddh 0 divider
xout iin ibp ibn psrc nsnk elec high 0 lo high lo high high 0 lo high high 0 lo high vmid vddh 0 output_stage
vvmid vmid 0 {vddh/2}
velec elec vmid 0
vtail vddh iota 0

.control
set num_threads=1
save i(velec)
dc vcode 0 255 1
set wr_singlescale
set wr_vecnames
let master_current = i(velec)
wrdata dnl_currents.txt master_current
let full_scale_ua = master_current[255] * 1e6
echo "full_scale_ua = $&full_scale_ua"

* CPU TIME OF THE ANALYSES
rusage time
.endc

.end
