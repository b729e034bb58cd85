column settling after row select
.include $ROOT/cells/azstage.spice
vsupply supply 0 {vdd}
rsupply supply vdd 10

iiref vdd iref dc 1u
xbias iref vbp vbn vcn ib_ota ib_buf ib_cmp vdd 0 bias
xcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pixel a, bright, at the far end
cpda pda 0 80f
ipha pda 0 dc 100n
xpixela pda sela far vbp vdd 0 pixel

* pixel b, dark, at the near end
cpdb pdb 0 80f
iphb pdb 0 dc 10p
xpixelb pdb selb near vbp vdd 0 pixel

xload far near 0 column_load
xsink near vbn vcn 0 column_sink
* gain stage at word 31, the full input capacitance, in auto-zero
vvref vref_source 0 0.75
rvref vref_source vref 200
cvref vref 0 20p
vhigh high 0 {vdd}
vlow low 0 0
xstage near near vref drv out high high high high high high low high low low high high low low high
+ ib_ota vdd 0 azstage
xbuffer drv out ib_buf vdd 0 buffer
cout out 0 2p

* row decoder: a until 20 us, b until 60 us, then a again, 20 ns gaps
.param first = 1
vrowa rowa 0 pwl(0 {vdd*first} 20u {vdd*first} 20.002u 0 60.02u 0 60.022u {vdd})
vrowb rowb 0 pwl(0 {vdd*(1-first)} 20.02u {vdd*(1-first)} 20.022u {vdd} 60u {vdd} 60.002u 0)
rrowa rowa sela 1k
rrowb rowb selb 1k

.control
set num_threads=1
option gmin=1e-15
option method=gear

* settled column level with each row selected
op
let level = v(near)
set level_a = "$&level"
alterparam first = 0
reset
op
let level = v(near)
set level_b = "$&level"
alterparam first = 1
reset

save v(near) v(sela) v(selb)
tran 2n 100u 0 10n
let edge_b = -1
let edge_a = -1
meas tran edge_b when v(selb) = 0.9 rise = 1
meas tran edge_a when v(sela) = 0.9 rise = 1
if edge_b lt 0 or edge_a lt 0
  echo "column: select edge not found"
  quit 1
end
let probe_b = edge_b + 2u
let probe_a = edge_a + 2u
let near_b = -1
let near_a = -1
meas tran near_b find v(near) at = $&probe_b
meas tran near_a find v(near) at = $&probe_a
if near_b lt 0 or near_a lt 0
  echo "column: level measure failed"
  quit 1
end
let error_to_dark = abs(near_b - $level_b) / 1m
let error_to_bright = abs(near_a - $level_a) / 1m
echo "settle_err_mv = $&error_to_dark"
echo "settle_err_mv = $&error_to_bright"
echo "level_a_v = $level_a"
echo "level_b_v = $level_b"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
