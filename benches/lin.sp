pixel and column log response
vsupply supply 0 {vdd}
rsupply supply vdd 10
vpixel vdd vdd_pixel 0

iiref vdd iref dc 1u
xbias iref vbp vbn vcn ib_ota ib_buf ib_cmp vdd 0 bias
xota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* photodiode, swept from 10 pA (decades = 0) to 100 nA (decades = 4)
vdecades decades 0 dc 0
cpd pd 0 80f
bph pd 0 i = 10p * pow(10, v(decades))

rsel vdd sel 10k
xpixel pd sel far vbp vdd_pixel 0 pixel
xload far near 0 column_load
xsink near vbn vcn 0 column_sink
* gain stage input, estimated with its bottom-plate parasitics
cstage near 0 0.85p

.control
set num_threads=1
option gmin=1e-15
save v(near) v(pd) v(xpixel.vo) v(decades) i(vpixel)
dc vdecades 0 4 0.05
let photocurrent = 10p * 10^v(decades)
setscale photocurrent
wrdata lin.txt v(near)

let last = length(v(near)) - 1
let vo_dark_v = v(xpixel.vo)[0]
let vo_bright_v = v(xpixel.vo)[last]
let vpd_dark_v = v(pd)[0]
let vpd_bright_v = v(pd)[last]
let pixel_supply_ua = i(vpixel)[0] * 1e6
let amp_gain = (vo_bright_v - vo_dark_v) / (vpd_dark_v - vpd_bright_v)
print vo_dark_v vo_bright_v vpd_dark_v vpd_bright_v pixel_supply_ua amp_gain

* five decades from 1 pA for the datasheet, against decades above 10 pA
dc vdecades -1 4 0.05
wrdata lin_wide.txt v(near)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
