model parameters of the pixel and column
vsupply supply 0 {vdd}
rsupply supply vdd 10

iiref vdd iref dc 1u
xbias iref vbp vbn vcn ib_ota ib_buf ib_cmp vdd 0 bias
xota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* photodiode, swept from 10 pA (decades = 0) to 100 nA (decades = 4)
* the transient steps from 10 nA down to 1 nA at 1 us
vdecades decades 0 dc 0 pwl(0 3 1u 3 1.001u 2)
cpd pd 0 80f
bph pd 0 i = 10p * pow(10, v(decades))

rsel vdd sel 10k
xpixel pd sel far vbp vdd 0 pixel
xload far near 0 column_load
xsink near vbn vcn 0 column_sink
* gain stage input, estimated with its bottom-plate parasitics
cstage near 0 0.85p

.control
set num_threads=1
option gmin=1e-15
save v(near)
* written against decades above 10 pA
dc vdecades 0 4 0.125
wrdata column_dc.txt v(near)

let dark_v = v(near)[16]
set dark_text = "$&dark_v"

* dark settling 22 us after 10 nA, where the comparator releases in the trim, sets the model's time constant
tran 20n 23.1u
let start_v = -1
let end_v = -1
meas tran start_v find v(near) at=0.9u
meas tran end_v find v(near) at=23.001u
if start_v lt 0 | end_v lt 0
  echo "model column: settling not measured"
  quit 1
end
let residual = (end_v - $dark_text) / (start_v - $dark_text)
echo "dark_residual = $&residual"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
