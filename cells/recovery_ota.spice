.subckt recovery_ota inp inn out tail vddh vss

* INPUT PAIR
* NMOS with the body on vss, so the divider can sink the tail from below. Body
* effect puts Vgs near 1.1 to 1.3 V, which holds the tail node between 1.1 and
* 2.5 V with ELEC at VMID +/- 1 V. W/L 20 keeps the pair in weak inversion. Its
* capacitance sets a Gm pole near 3 MHz, so the area is not made larger.
xm1 mirror inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
xm2 out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81

* PMOS MIRROR
* Long and narrow, so it runs in moderate inversion. There it matches better and
* its output moves less with drain voltage. It sets most of the random offset.
xm3 mirror mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1 as=1 pd=5 ps=5
xm4 out mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1 as=1 pd=5 ps=5

.ends recovery_ota
