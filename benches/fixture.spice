* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvmid vmid 0 {vddh/2}

* REFERENCE CURRENT
* The bench reference is a current source with its own 100 MOhm and 1 pF.
iiref vdd iref 25.5u
rrefout vdd iref 100meg
crefout vdd iref 1p
