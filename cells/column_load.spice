.subckt column_load far near vss

* met2 column, 2.56 mm at 0.3 um
r1 far n1 sky130_fd_pr__res_generic_m2 w=0.3 l=640 $ quarter of the column
r2 n1 n2 sky130_fd_pr__res_generic_m2 w=0.3 l=640 $ quarter of the column
r3 n2 n3 sky130_fd_pr__res_generic_m2 w=0.3 l=640 $ quarter of the column
r4 n3 near sky130_fd_pr__res_generic_m2 w=0.3 l=640 $ quarter of the column
cw0 far vss 50f $ wire estimate
cw1 n1 vss 100f $ wire estimate
cw2 n2 vss 100f $ wire estimate
cw3 n3 vss 100f $ wire estimate
cw4 near vss 50f $ wire estimate

* idle row switches, 255 in all
* The source of each idle switch is tied to its drain with no junction, because the idle follower holds that node near the column level. This keeps the drain junction and overlap on the column without a false leakage path.
xi0 far vss far vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 m=32 $ same switch as the pixel
xi1 n1 vss n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 m=64 $ same switch as the pixel
xi2 n2 vss n2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 m=64 $ same switch as the pixel
xi3 n3 vss n3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 m=64 $ same switch as the pixel
xi4 near vss near vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 m=31 $ same switch as the pixel

.ends
