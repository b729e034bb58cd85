.subckt az_switches col vref_col ip sn fp out vref az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb vdd vss

* summing-node switch
* sn and out sit near 0.75 V, where a pfet half conducts little at any supply, so the switch is one lvt nfet with a half-size dummy on sn that takes its channel charge back
* w=3 puts the pole of its resistance with the 1.3 pF on sn near 40 MHz at ss_cold, inside the auto-zero loop
xmsn out az_e sn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsnd sn az_eb sn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* feedback plate to vref
* the plate switches are outside the charge balance of sn, so they are sized for settling alone
xmfvn vref az_d fp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfvp vref az_db fp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback plate to out
xmfon out amp fp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfop out ampb fp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input plates to col
* pfet half twice as wide, because col reaches about 1.0 V at ss_cold where the nfet half is off
xmicn col smp_col ip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmicp col smp_colb ip vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input plates to vref_col
xmirn vref_col smp_ref ip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirp vref_col smp_refb ip vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends az_switches
