.subckt preamp inp inm outp outm fbp fbm az azb vbn vbp vdd vss

* tail
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of every nmos mirror, two make 2 uA
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second tail unit

* input pair
* The pair sits in its own p-well over a deep n-well with the body on the tail,
* because the body effect would otherwise push the tail out of saturation at ss_cold.
xinp outm inp tail tail sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt and wide, weak inversion for low vgs
xinm outp inm tail tail sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xinp

* loads
* Seven sources of 0.125 uA take 0.875 uA of each side's 1 uA, so the diode that
* sets the output level carries 0.125 uA and the gain is about 9.
xsrcm1 outm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcm2 outm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcm3 outm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcm4 outm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcm5 outm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcm6 outm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcm7 outm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcp2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcp3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcp4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcp5 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcp6 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xsrcp7 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit as in the bias diode
xloadm outm outm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short and wide for low vsg, keeps the tail in saturation at 1.62 V
xloadp outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xloadm

* auto-zero shorts
* Each input is shorted to the opposite output through fbm or fbp, which the
* comparator ties to that output. The pmos halves are 0.5 um long, because a
* minimum-length pmos leaks about 1 nA at ff_hot into the floating input while
* the reference step drives an output near vdd.
xazpn inp az fbm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, still conducts at 0.9 V on 1.62 V
xazpp inp azb fbm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the high output level at ff_hot, long for low leakage
xazmn inm az fbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the inp side
xazmp inm azb fbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the inp side

.ends preamp
