divider output at full scale over the 32 trim magnitudes
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.spice

* CONTROLS
* WAKE with the trim bits applied: the divider runs at code 255 into the master input and every
* output-stage switch is open with the copier gate reset. The sweep value is the trim magnitude,
* and each bit source takes its binary digit.
vhi hi 0 {vdd}
vlo lo 0 0
vhh hh 0 {vddh}
vtrim trim 0 0
btrim4 trim4 0 v = {vdd} * (floor((v(trim) + 0.5) / 16) - 2 * floor((v(trim) + 0.5) / 32))
btrim3 trim3 0 v = {vdd} * (floor((v(trim) + 0.5) / 8) - 2 * floor((v(trim) + 0.5) / 16))
btrim2 trim2 0 v = {vdd} * (floor((v(trim) + 0.5) / 4) - 2 * floor((v(trim) + 0.5) / 8))
btrim1 trim1 0 v = {vdd} * (floor((v(trim) + 0.5) / 2) - 2 * floor((v(trim) + 0.5) / 4))
btrim0 trim0 0 v = {vdd} * (floor(v(trim) + 0.5) - 2 * floor((v(trim) + 0.5) / 2))

* DIVIDER
xdiv iref iout ibp ibn iota hi hi hi hi hi hi hi hi trim4 trim3 trim2 trim1 trim0 hi lo vdd vddh 0 divider

* LOADS
* The real master input, cascode bias diodes and recovery tail. vout reads the current into
* the master input.
vout iout_master iout 0
xout iout_master ibp ibn psrc nsnk vmid hi lo lo hh lo hh hh lo lo hh lo hh lo hh vmid vddh 0 output_stage
xota vmid vmid vmid iota vddh 0 recovery_ota

.control
set num_threads=1
set numdgt=10

* One step is 5 nA on 25.4 uA, which the bench reltol of 1e-4 would bury in the solution's
* own tolerance.
option reltol=1e-6
save i(vout)
dc vtrim 0 31 1

* A point that fails to converge ends the sweep early, so the length is checked before any
* value is printed.
let points = length(i(vout))
if points < 32
  echo "error: trim sweep stopped after $&points of 32 points"
  quit 1
end
let output = i(vout)
let magnitude = 0
while magnitude < 32
  let iout_trim_$&magnitude = output[magnitude]
  print iout_trim_$&magnitude
  let magnitude = magnitude + 1
end

* STEP, RANGE AND MONOTONICITY
let steps = output[1,31] - output[0,30]
let trim_range_pct = 100 * (output[31] - output[0]) / output[0]
let trim_step_pct = trim_range_pct / 31
let trim_monotonic = vecmin(steps) gt 0
let trim_step_min_pct = 100 * vecmin(steps) / output[0]
let trim_step_max_pct = 100 * vecmax(steps) / output[0]
print trim_step_pct trim_range_pct trim_monotonic trim_step_min_pct trim_step_max_pct

* SUPPLY
* The DAC's sink runs whenever dac_enable is high and its current comes from the supplies at
* every code, so it is taken from the range: 31/32 of it reaches the ladder input, and 255/256
* of that the master input.
let trim_supply_na = 1e9 * (output[31] - output[0]) * (32 / 31) * (256 / 255)
print trim_supply_na

* CPU TIME OF THE ANALYSES
rusage time
.endc
.end
