.subckt preamp inp inm outp outm ib vdd vss

* bias
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of every nmos mirror, 1 uA reference diode
xpsink vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 1 uA into the pmos bias diode
xtail1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit, four make 4 uA
xtail2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit, four make 4 uA
xtail3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit, four make 4 uA
xtail4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit, four make 4 uA
xpdiode1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, four share 1 uA
xpdiode2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, four share 1 uA
xpdiode3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, four share 1 uA
xpdiode4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, four share 1 uA

* input pair
* The pair sits in its own p-well over a deep n-well with the body on the tail,
* because the body effect would otherwise push the tail out of saturation at ss_cold.
xinp outm inp tail tail sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt and wide, weak inversion for low vgs
xinm outp inm tail tail sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xinp

* loads
* Seven sources of 0.25 uA take 1.75 uA of each side's 2 uA, so the diode that sets
* the output level carries 0.25 uA and the gain is about 8.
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

.ends preamp
