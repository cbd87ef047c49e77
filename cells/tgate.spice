.subckt tgate a b en en_b vddh vss

* PASS DEVICES
* Sized like the steering switches, so the bus sees the electrode's own path drop.
* The drop does not set the current, which comes from the cascoded source or sink.
xn a en b vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5 as=10 pd=22 ps=44
xp a en_b b vddh sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=10 as=20 pd=44 ps=88

.ends tgate
