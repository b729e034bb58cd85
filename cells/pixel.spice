.subckt pixel pd sel col vbp vdd vss

* photoreceptor loop
xin vo pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow for vgs near 0.68 v at 2 ua, which places vpd; long for gain
* four bias units, 2 ua, because the amplifier noise that reaches a trim decision falls with its transconductance
xload1 vo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion keeps the saturation voltage low; long for gain
xload2 vo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload3 vo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload4 vo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfb vdd vo pd vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ w/l of 16 holds weak inversion at 100 na with a small source junction on pd
xcm pd vo sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 103 ff, which sets the feedback device noise and the dark start-up time; top plate on pd

* readout
xsf vdd vo src vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a low vgs at 4 ua
xsel src sel col vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt passes the bright level at 1.62 v; narrow for a small junction on col

.ends
