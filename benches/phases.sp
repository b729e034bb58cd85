phase generator timing into switch loads

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
cdec vdd 0 10p

* inputs with 1 ns edges
* absmode is high for the first cycle, so that smp_ref and smp_col both switch, and low for the second.
vaz az_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 400n 0 401n {vdd} 600n {vdd} 601n 0 800n 0 801n {vdd})
vazc azc_src 0 pwl(0 {vdd} 200n {vdd} 201n 0 400n 0 401n {vdd})
vabs abs_src 0 pwl(0 {vdd} 500n {vdd} 501n 0)
raz az_src az 1k
razc azc_src azc 1k
rabs abs_src absmode 1k

xdut az azc absmode az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb azc_e azc_eb azc_d azc_db cmp cmpb vdd 0 phases

* switch gate loads
cl_az_e az_e 0 50f
cl_az_eb az_eb 0 50f
cl_az_d az_d 0 50f
cl_az_db az_db 0 50f
cl_amp amp 0 50f
cl_ampb ampb 0 50f
cl_smp_col smp_col 0 50f
cl_smp_colb smp_colb 0 50f
cl_smp_ref smp_ref 0 50f
cl_smp_refb smp_refb 0 50f
cl_azc_e azc_e 0 50f
cl_azc_eb azc_eb 0 50f
cl_azc_d azc_d 0 50f
cl_azc_db azc_db 0 50f
cl_cmp cmp 0 50f
cl_cmpb cmpb 0 50f

.control
set num_threads=1
set gates = ( az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb azc_e azc_eb azc_d azc_db cmp cmpb )
save v(vsrc) i(vsup) v(az_e) v(az_eb) v(az_d) v(az_db) v(amp) v(ampb) v(smp_col) v(smp_colb) v(smp_ref) v(smp_refb) v(azc_e) v(azc_eb) v(azc_d) v(azc_db) v(cmp) v(cmpb)
tran 0.1n 1000n

meas tran supply find v(vsrc) at=1n
let level = 0.2*supply
set lo = "$&level"
let level = 0.8*supply
set hi = "$&level"
let level = 0.1*supply
set low10 = "$&level"
let level = 0.9*supply
set high90 = "$&level"
let failures = 0

* changeovers
* Each switch is an nmos gate x and a pmos gate xb. The first switch counts as open
* once x is below 20 % and xb above 80 % of the supply. The second closes when
* either gate passes the same levels towards conduction, or, for an early phase,
* starts to open when either gate leaves its rail by 20 %.
set gap_names = ( gap_early_az_ns gap_azd_amp_ns gap_amp_azd_ns gap_amp_aze_ns gap_ref_col_ns gap_col_ref_ns gap_early_azc_ns gap_azcd_cmp_ns gap_cmp_azcd_ns gap_cmp_azce_ns )
set opening = ( az_e az_d amp amp smp_ref smp_col azc_e azc_d cmp cmp )
set closing = ( az_d amp az_d az_e smp_col smp_ref azc_d cmp azc_d azc_e )
set closing_level = ( $hi $lo $lo $lo $lo $lo $hi $lo $lo $lo )
set closing_edge = ( fall rise rise rise rise rise fall rise rise rise )
set closing_level_b = ( $lo $hi $hi $hi $hi $hi $lo $hi $hi $hi )
set closing_edge_b = ( rise fall fall fall fall fall rise fall fall fall )
set window_from = ( 100n 100n 400n 400n 100n 400n 200n 200n 400n 400n )
set window_to = ( 400n 400n 500n 500n 400n 500n 400n 400n 500n 500n )
let gaps = vector(10)
set i = 1
repeat 10
  set first = $opening[$i]
  set second = $closing[$i]
  set from = $window_from[$i]
  set to = $window_to[$i]
  let t_x = -1
  let t_xb = -1
  let t_y = -1
  let t_yb = -1
  meas tran t_x when v($first)=$lo fall=1 from=$from to=$to
  meas tran t_xb when v({$first}b)=$hi rise=1 from=$from to=$to
  meas tran t_y when v($second)=$closing_level[$i] $closing_edge[$i]=1 from=$from to=$to
  meas tran t_yb when v({$second}b)=$closing_level_b[$i] $closing_edge_b[$i]=1 from=$from to=$to
  if t_x lt 0 | t_xb lt 0 | t_y lt 0 | t_yb lt 0
    echo "error: an edge of $first or $second not found from $from to $to"
    let failures = failures + 1
  end
  let gap = (min(t_y, t_yb) - max(t_x, t_xb))*1e9
  let index = $i - 1
  let gaps[index] = gap
  echo "$gap_names[$i] = $&gap"
  let next = $i + 1
  set i = "$&next"
end
let gap_min_ns = vecmin(gaps)

* input plate skew against the feedback plate
let azd_mid = -1
let ref_mid = -1
let level = 0.5*supply
meas tran azd_mid when v(az_d)=$&level fall=1 from=100n to=400n
meas tran ref_mid when v(smp_ref)=$&level fall=1 from=100n to=400n
if azd_mid lt 0 | ref_mid lt 0
  echo "error: az_d or smp_ref midpoint not found"
  let failures = failures + 1
end
let smp_ref_skew_ns = abs(ref_mid - azd_mid)*1e9

* input plates while absmode is low
meas tran col_low min v(smp_col) from=550n to=1000n
meas tran ref_high max v(smp_ref) from=550n to=1000n
let smp_static_error_v = max(supply - col_low, ref_high)

* output edges, 10 % to 90 %
let edge_max_ns = 0
foreach gate $gates
  let t_a = -1
  let t_b = -1
  let t_c = -1
  let t_d = -1
  meas tran t_a when v($gate)=$low10 rise=1 from=90n to=500n
  meas tran t_b when v($gate)=$high90 rise=1 from=90n to=500n
  meas tran t_c when v($gate)=$high90 fall=1 from=90n to=500n
  meas tran t_d when v($gate)=$low10 fall=1 from=90n to=500n
  if t_a lt 0 | t_b lt 0 | t_c lt 0 | t_d lt 0
    echo "error: an edge of $gate not found"
    let failures = failures + 1
  end
  let edge_max_ns = max(edge_max_ns, max(abs(t_b - t_a), abs(t_d - t_c))*1e9)
end

meas tran idd_avg avg i(vsup) from=0 to=1000n
let supply_ua = -idd_avg*1e6

echo "gap_min_ns = $&gap_min_ns"
echo "smp_ref_skew_ns = $&smp_ref_skew_ns"
echo "smp_static_error_v = $&smp_static_error_v"
echo "edge_max_ns = $&edge_max_ns"
echo "supply_ua = $&supply_ua"
echo "measure_failures = $&failures"
if failures gt 0
  quit 1
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
