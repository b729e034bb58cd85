.subckt comparator sig vth vtl azc_e azc_eb azc_d azc_db cmp cmpb clk q ib vdd vss

* input capacitors
* A step on either plate reaches the preamplifier input in the ratio C/(C + Cp),
* where Cp is the capacitance of that input to fixed nodes. Each input therefore
* carries its own Cp equal to Cs, and Cr is 1.6 % larger than Cs, so the reference
* step arrives 0.8 % larger and centres the search. Without Cp the ratio of Cr to
* Cs had no effect. Lengths count with the kit's 0.15 um edge allowance.
xcs sig_in sig sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ smallest plate allowed, for the ratio match
xcr ref_in ref_plate sky130_fd_pr__cap_mim_m3_1 w=10 l=10.16 $ cs plus twice half the mid-range gain step, halved by cp
xcps sig_in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ cp of the signal input, equal to cs
xcpr ref_in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ cp of the reference input, matched to the signal side
csig_in sig_in vss 2f $ wire estimate
cref_in ref_in vss 2f $ wire estimate

* reference plate switches
* The reference plate carries its own 0.5 pF, so that the injection of its switch
* and the auto-zero shorts moves it little. Held only through its switch, it let
* Cr take a smaller share of that charge and left a 0.4 mV offset.
xcrp ref_plate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF keeps the auto-zero residual under 50 uV
xthn ref_plate azc_d vth vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos carries most of a 0.75 V level
xthp ref_plate azc_db vth vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the nmos injection
xtln ref_plate cmp vtl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the vth switch
xtlp ref_plate cmpb vtl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the vth switch

* auto-zero shorts
* The pmos halves are 0.5 um long. While the reference step drives the preamplifier
* output near vdd, a minimum-length pmos leaks about 1 nA at ff_hot into the floating
* input, which moved the decision by 0.8 %.
xazsn sig_in azc_e pre_m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, still conducts at 0.9 V on 1.62 V, keeps the loop fast at ss_cold
xazsp sig_in azc_eb pre_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the high output level at ff_hot, long for low leakage
xazrn ref_in azc_e pre_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the signal side
xazrp ref_in azc_eb pre_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the signal side

* preamplifier and latch
xpre sig_in ref_in pre_p pre_m ib vdd vss preamp
cpre_p pre_p vss 2f $ wire estimate
cpre_m pre_m vss 2f $ wire estimate
xsa pre_p pre_m clk sa_p sa_m vdd vss strongarm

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

.ends comparator
