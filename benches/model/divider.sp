divider and master at the model's codes, master current against output voltage
.include @HEADER@
.include @NETLIST@
.include @KIT@

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
iiref vdd iref 25.5u
rrefout vdd iref 100meg
crefout vdd iref 1p

* CODE
* The source value is the code, and each bit source takes its binary digit.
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

* DIVIDER INTO THE MASTER
* vdivider reads the divider output. The master drives the forced output through its anodic
* switch, and park holds the sink node at VMID so that no node of the stage floats.
vvddh_controls high 0 {vddh}
xdiv iref iin_divider ibp ibn iota bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 lo lo lo lo lo hi lo vdd vddh 0 divider
vdivider iin_divider iin 0
xout iin ibp ibn psrc nsnk elec high 0 lo high lo high high 0 lo high high 0 high 0 vmid vddh 0 output_stage
vvmid vmid 0 {vddh/2}
vforce elec 0 {vddh/2}
vtail vddh iota 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RATIO AT EVERY BIT
@RATIO_STEPS@

* MASTER CURRENT AGAINST OUTPUT VOLTAGE
@SWEEP_STEPS@

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
