.subckt comparator_core sig vth vtl azc_e azc_eb azc_d azc_db cmp cmpb clk q ib
+ out1p out1m fb1p fb1m out2p out2m fb2p fb2m vdd vss

* bias
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of every nmos mirror, 1 uA reference diode
xpsink vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 1 uA into the pmos bias diode
xpdiode1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, eight share 1 uA
xpdiode2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, eight share 1 uA
xpdiode3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, eight share 1 uA
xpdiode4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, eight share 1 uA
xpdiode5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, eight share 1 uA
xpdiode6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, eight share 1 uA
xpdiode7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, eight share 1 uA
xpdiode8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, eight share 1 uA

* input capacitors
* Each plate drives its floating input directly, so a step arrives whole and the
* plates' own mismatch is weighted only by the input's small parasitic share. The
* signal input carries 4.3 fF more to vss than the reference input, 0.8 % of the
* input capacitance, so the reference step arrives that much larger and centres
* the search. Plate sizes count the kit's 0.15 um edge allowance.
xcs sig_in sig sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, keeps switch injection and leakage small against the step
xcr ref_in ref_plate sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matched to xcs
xcxs sig_in vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3 $ 13.5 fF, centring
xcxr ref_in vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.2 fF, the part of xcxs matched on the reference side
csig_in sig_in vss 2f $ wire estimate
cref_in ref_in vss 2f $ wire estimate
csig_bottom sig vss 8f $ bottom plate of xcs
cref_bottom ref_plate vss 8f $ bottom plate of xcr

* reference plate switches
* The reference plate carries its own 0.5 pF, so that the injection of its switch
* and the auto-zero shorts moves it little. Held only through its switch, it let
* Cr take a smaller share of that charge and left a 0.4 mV offset.
xcrp ref_plate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF keeps the auto-zero residual under 50 uV
xthn ref_plate azc_d vth vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos carries most of a 0.75 V level
xthp ref_plate azc_db vth vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the nmos injection
xtln ref_plate cmp vtl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the vth switch
xtlp ref_plate cmpb vtl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the vth switch

* first stage
* It releases on the early phase, a few nanoseconds ahead of the second stage and
* the reference step. Its switch injection lands on about 0.55 pF of input.
xpre1 sig_in ref_in out1p out1m fb1p fb1m azc_e azc_eb ib vbp vdd vss preamp
cout1p out1p vss 7f $ wire and bottom plate estimate
cout1m out1m vss 7f $ wire and bottom plate estimate

* coupling to the second stage
xccp in2p out1p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF against about 30 fF at the second stage input
xccm in2m out1m sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ matched to xccp
cin2p in2p vss 2f $ wire estimate
cin2m in2m vss 2f $ wire estimate

* second stage
* It stores the first stage's output in auto-zero, so the residual that the first
* stage's own auto-zero leaves (its offset divided by one plus its gain) cancels.
* Its own residual and injection reach the input divided by the first stage's
* gain, and the latch's offset by the product of both gains.
xpre2 in2p in2m out2p out2m fb2p fb2m azc_d azc_db ib vbp vdd vss preamp
cout2p out2p vss 2f $ wire estimate
cout2m out2m vss 2f $ wire estimate

* latch
xsa out2p out2m clk sa_p sa_m vdd vss strongarm

* latch input buffers
* Each latch output drives two inverters before the set-reset latch. The latch's
* gate load changes with its state, and on the bare latch outputs that imbalance
* outweighed a 10 mV input and repeated the last decision.
xbmn1 set_n_a sa_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, equal load on both latch outputs
xbmp1 set_n_a sa_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xbmn2 set_n set_n_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbmp2 set_n set_n_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos
xbpn1 reset_n_a sa_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the set side
xbpp1 reset_n_a sa_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to the set side
xbpn2 reset_n reset_n_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the set side
xbpp2 reset_n reset_n_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to the set side

* set-reset latch
* set_n falls when the signal step is the smaller one, which sets q.
xsn1 q_latch set_n sn_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice minimum
xsn2 sn_s qb_latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice minimum
xsp1 q_latch set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xsp2 q_latch qb_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xrn1 qb_latch reset_n rn_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the set side
xrn2 rn_s q_latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the set side
xrp1 qb_latch reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the set side
xrp2 qb_latch q_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the set side

* output
xqn q qb_latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the controller input and its wire
xqp q qb_latch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for equal edges

.ends comparator_core

.subckt comparator sig vth vtl azc_e azc_eb azc_d azc_db cmp cmpb clk q ib vdd vss
* each stage's auto-zero short returns to its own outputs
xcore sig vth vtl azc_e azc_eb azc_d azc_db cmp cmpb clk q ib
+ out1p out1m out1p out1m out2p out2m out2p out2m vdd vss comparator_core
.ends comparator
