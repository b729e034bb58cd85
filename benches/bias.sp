bias outputs over their port range
vsupply supply 0 {vdd}
rsupply supply vdd 10

iiref vdd iref dc 1u
xbias iref vbp vbn vcn ib_ota ib_buf ib_cmp vdd 0 bias

* each output is held in turn across 0.4 V to 0.9 V
vota ib_ota 0 dc 0.65
vbuf ib_buf 0 dc 0.65
vcmp ib_cmp 0 dc 0.65

* column sink held across its range
vcol col 0 dc 0.4
xsink col vbn vcn 0 column_sink

.control
set num_threads=1
option gmin=1e-15

op
let bias_supply_ua = -i(vsupply) * 1e6
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let vcn_v = v(vcn)
print bias_supply_ua vbp_v vbn_v vcn_v

foreach port vota vbuf vcmp
  dc $port 0.4 0.9 0.05
  let current = i($port)
  let middle = current[5]
  let ib_ua = middle * 1e6
  let ib_drift_pct = (vecmax(current) - vecmin(current)) / middle * 100
  print ib_ua ib_drift_pct
end

dc vcol 0.2 0.4 0.01
let current = -i(vcol)
let sink_ua = current[length(current) - 1] * 1e6
let sink_drop_pct = (current[length(current) - 1] - current[0]) / current[length(current) - 1] * 100
let sink_mid_v = v(xsink.mid1)[0]
print sink_ua sink_drop_pct sink_mid_v
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
