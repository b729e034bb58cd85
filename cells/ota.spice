.subckt ota inp inn out ib vdd vss

* reference and tail
* l=2 for mirror accuracy at 1 uA a unit
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* six reference units for 6 uA, saturated with the 0.2 V left under the pair at ss_cold
xmtail0 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* lvt in weak inversion, because a pfet pair at vref = 0.75 V would need more than 1.9 V and a standard nfet pair leaves the tail no room
* each side w=10 in two halves of 5, drawn ABBA about the shared tail
xmin1a foldl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmin2a foldr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmin2b foldr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmin1b foldl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos sources and cascodes
* six units of the bias diode for 6 uA each, repeated because a single wide device carries a third less through the narrow-width effect
xmsrcl0 foldl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcl1 foldl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcl2 foldl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcl3 foldl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcl4 foldl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcl5 foldl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcr0 foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcr1 foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcr2 foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcr3 foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcr4 foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrcr5 foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3 uA, half the source width to keep the fold nodes light
* each w=12 in four fingers of 3, so that the cascodes fit the column's width
xmcasl0 mirl vbpc foldl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcasl1 mirl vbpc foldl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcasl2 mirl vbpc foldl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcasl3 mirl vbpc foldl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcasr0 out vbpc foldr vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcasr1 out vbpc foldr vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcasr2 out vbpc foldr vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcasr3 out vbpc foldr vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* nmos cascode mirror
* short cascodes and small mirror devices keep the mirror pole-zero pair far above the crossing
* cascodes w=6 in two fingers of 3; mirror devices w=3 in halves of 1.5, drawn ABBA
xmncl0 mirl vbnc midl vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmncl1 mirl vbnc midl vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmncr0 out vbnc midr vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmncr1 out vbnc midr vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnml0 midl mirl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnml1 midl mirl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnmr0 midr mirl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnmr1 midr mirl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bias legs
* each leg is one reference unit, 1 uA
xmb1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source unit, weak inversion at 1 uA so the sources keep under 0.1 V of saturation voltage
xmpb1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow and long, so its larger vsg leaves about 0.15 V across the sources
xmpb2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpb3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrow and long, for about 0.13 V across the mirror devices
xmnb3 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* compensation
* 3 pF in two plates near the largest drawable size, for 60 degrees or more in auto-zero with the buffer pole inside the loop
xcc1 out vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcc2 out vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.ends ota
