.subckt bias iref vbp_pix vbn_col vcn_col ib_ota ib_buf ib_cmp vdd vss

* reference
xref1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units for 1 ua; long against the drain swing of the mirror
xref2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit
xnp vbp_pix iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 0.5 ua

* pixel load gate
xpd vbp_pix vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same device as the pixel load

* readout currents
xota1 ib_ota vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two load units for 1 ua
xota2 ib_ota vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second unit
xbuf1 ib_buf vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two load units for 1 ua
xbuf2 ib_buf vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second unit
xcmp1 ib_cmp vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two load units for 1 ua
xcmp2 ib_cmp vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second unit

* column sink replica
* four units of each, so that the replica noise mirrored into the sink is a quarter of one unit's
xpbn1 vbn_col vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half a load unit, about 0.27 ua
xpbn2 vbn_col vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbn3 vbn_col vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbn4 vbn_col vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbc1 vbn_col vcn_col rmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc2 vbn_col vcn_col rmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc3 vbn_col vcn_col rmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc4 vbn_col vcn_col rmid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs1 rmid vbn_col vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs2 rmid vbn_col vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs3 rmid vbn_col vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs4 rmid vbn_col vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-voltage cascode gate
xpcn vcn_col vbp_pix vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 60 na
xcn vcn_col vcn_col vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak device, sets vcn so the sink keeps about 0.11 v of drain

* bias line decoupling
* vbp_pix to vdd, because it biases pfet gates
xdp1 vbp_pix vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdp2 vbp_pix vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdp3 vbp_pix vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdp4 vbp_pix vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdn1 vbn_col vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdn2 vbn_col vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
