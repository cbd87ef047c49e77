.subckt recovery_ota inp inn out tail vddh vss

* INPUT PAIR
* NMOS with the body on vss, so the divider can sink the tail from below. Body
* effect puts Vgs near 1.1 to 1.3 V, which holds the tail node between 1.1 and
* 2.5 V with ELEC at VMID +/- 1 V. W/L 20 keeps the pair in weak inversion. Its
* capacitance sets a Gm pole near 3 MHz, so the area is not made larger.
* Each side is two 20/2 fingers in the row D A B B A D (A is xm1, B is xm2).
xm1a mirror inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1b mirror inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2a out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b out inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdn1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdn2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS MIRROR
* Long and narrow, so it runs in moderate inversion. There it matches better and
* its output moves less with drain voltage. It sets most of the random offset.
* Each side is two 1/16 fingers in the row D A B B A D (A is xm3, B is xm4).
xm3a mirror mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b mirror mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a out mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b out mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp1 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp2 vddh vddh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT CAPACITOR
* Between pulses out is on ELEC through the electrode switch. During a pulse the switch is open
* and the buffer drives only its own node, where this unit keeps the phase margin above 70
* degrees. It is the output stage's 20 x 20 um hold unit.
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends recovery_ota
