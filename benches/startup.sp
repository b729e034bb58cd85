dark start-up of pixel and column
* supply ramps in 5 us through its source resistance
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 100

* the reference ramps with the supply it is taken from
iiref vdd iref pwl(0 0 5u 1u)
xbias iref vbp vbn vcn ib_ota ib_buf ib_cmp vdd 0 bias
xota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

cpd pd 0 80f
iph pd 0 dc 10p

rsel vdd sel 10k
xpixel pd sel far vbp vdd 0 pixel
xload far near 0 column_load
xsink near vbn vcn 0 column_sink
* gain stage input, estimated with its bottom-plate parasitics
cstage near 0 0.85p

.control
set num_threads=1
option gmin=1e-15
option method=gear
save v(near)
tran 0.5u 4m 0 1u

* settled value and a check that the run was long enough
let final = v(near)[length(v(near)) - 1]
let earlier = 1e30
meas tran earlier find v(near) at=3m
if abs(final - earlier) gt 0.5m
  echo "startup: column still moving at the end of the run"
  quit 1
end

* last time outside the 5 mV band
let outside = abs(v(near) - final) gt 5m
let t_settle_us = vecmax(outside * time) / 1u
let col_settled_v = final
print t_settle_us col_settled_v
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
