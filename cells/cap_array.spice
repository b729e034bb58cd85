.subckt cap_array ip sn fp g0 g1 g2 g3 g4 vref vdd vss

* bit complements
* minimum inverters, since the word is static
xinvn0 g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp0 g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn1 g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp1 g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn2 g2b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp2 g2b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn3 g3b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp3 g3b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn4 g4b g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp4 g4b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* bit plate switches
* lvt nfet halves, because the plates sit near 0.75 V where a standard nfet barely conducts at ss_cold
* one size for every bit, since even the 16-unit plate settles in well under 1 ns
xsin0 ip g0 p0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsip0 ip g0b p0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn0 vref g0b p0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp0 vref g0 p0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsin1 ip g1 p1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsip1 ip g1b p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn1 vref g1b p1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp1 vref g1 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsin2 ip g2 p2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsip2 ip g2b p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn2 vref g2b p2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp2 vref g2 p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsin3 ip g3 p3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsip3 ip g3b p3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn3 vref g3b p3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp3 vref g3 p3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsin4 ip g4 p4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsip4 ip g4b p4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn4 vref g4b p4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp4 vref g4 p4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed input capacitor
* every capacitor is built of the smallest drawable plate, 2 um by 2 um, one instance a unit so that each draws its own mismatch
xcfix0 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix1 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix2 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix3 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix4 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix5 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix6 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix7 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix8 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix9 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix10 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix11 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix12 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix13 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix14 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix15 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix16 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix17 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix18 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix19 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix20 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix21 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix22 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix23 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix24 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix25 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix26 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix27 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix28 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix29 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix30 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix31 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix32 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix33 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix34 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix35 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix36 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix37 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix38 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix39 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix40 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix41 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix42 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix43 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix44 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix45 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix46 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix47 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix48 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix49 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix50 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix51 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix52 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix53 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix54 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfix55 sn ip sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 0
xcbit0u0 sn p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 1
xcbit1u0 sn p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit1u1 sn p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 2
xcbit2u0 sn p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit2u1 sn p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit2u2 sn p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit2u3 sn p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 3
xcbit3u0 sn p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit3u1 sn p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit3u2 sn p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit3u3 sn p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit3u4 sn p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit3u5 sn p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit3u6 sn p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit3u7 sn p3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 4
xcbit4u0 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u1 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u2 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u3 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u4 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u5 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u6 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u7 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u8 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u9 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u10 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u11 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u12 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u13 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u14 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcbit4u15 sn p4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* feedback capacitor
xcfb0 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb1 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb2 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb3 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb4 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb5 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb6 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb7 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb8 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb9 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb10 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb11 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb12 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb13 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb14 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb15 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb16 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb17 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb18 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb19 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb20 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb21 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb22 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb23 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb24 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb25 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb26 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb27 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb28 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb29 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb30 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb31 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb32 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb33 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb34 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb35 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb36 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb37 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb38 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb39 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb40 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb41 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb42 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb43 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb44 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb45 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfb46 sn fp sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends cap_array
