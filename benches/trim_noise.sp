pixel and column noise in one trim decision
vsupply supply 0 {vdd}
rsupply supply vdd 10

iiref vdd iref dc 1u
xbias iref vbp vbn vcn ib_ota ib_buf ib_cmp vdd 0 bias
xota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

cpd pd 0 80f
iph pd 0 dc 1n ac 1
rsel vdd sel 10k
xpixel pd sel far vbp vdd 0 pixel
xload far near 0 column_load
xsink near vbn vcn 0 column_sink
* gain stage input, estimated with its bottom-plate parasitics
cstage near 0 0.85p

.control
set num_threads=1
option gmin=1e-15
* klu gives wrong noise in ngspice, so this deck solves with the sparse package
option sparse

* column step of one decade
op
let level = v(near)
set col_1n = "$&level"
alter iph dc = 10n
op
let level = v(near)
set col_10n = "$&level"

* one decision takes the difference of two samples about 13 us apart, one at
* each light level, so the column noise density at 10 nA (the larger) is
* weighted by that difference, 4 sin^2(pi f t)
noise v(near) iph dec 50 1 1g
setplot noise2
let weight = 4 * sin(pi * frequency * 13u)^2
let density = onoise_spectrum^2 * weight
let total = integ(density)
let sigma_decision = sqrt(total[length(total) - 1])

* the majority of nine votes steepens the decision by 9 C(8,4) / 2^8 = 2.461
let step = $col_10n - $col_1n
let noise_decision_pct = 100 * sigma_decision / step
let vote9_3sigma_pct = 3 * noise_decision_pct / 2.461
let sigma_decision_uv = sigma_decision * 1e6
let step_mv = step * 1e3
print sigma_decision_uv step_mv noise_decision_pct vote9_3sigma_pct
.endc
.end
