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
save v(az_e) v(az_eb) v(az_d) v(az_db) v(amp) v(ampb) v(smp_col) v(smp_colb) v(smp_ref) v(smp_refb) v(azc_e) v(azc_eb) v(azc_d) v(azc_db) v(cmp) v(cmpb) v(vsrc) i(vsup)
tran 0.1n 1000n

meas tran supply find v(vsrc) at=1n
let lo = 0.2*supply
let hi = 0.8*supply
let mid = 0.5*supply
let low10 = 0.1*supply
let high90 = 0.9*supply
let failures = 0

* az falls
let aze_off_x = -1
meas tran aze_off_x when v(az_e)=$&lo fall=1 from=100n to=400n
if aze_off_x < 0
  echo "error: aze_off_x not found"
  let failures = failures + 1
end
let aze_off_xb = -1
meas tran aze_off_xb when v(az_eb)=$&hi rise=1 from=100n to=400n
if aze_off_xb < 0
  echo "error: aze_off_xb not found"
  let failures = failures + 1
end
let aze_off = max(aze_off_x, aze_off_xb)
let azd_leave_x = -1
meas tran azd_leave_x when v(az_d)=$&hi fall=1 from=100n to=400n
if azd_leave_x < 0
  echo "error: azd_leave_x not found"
  let failures = failures + 1
end
let azd_leave_xb = -1
meas tran azd_leave_xb when v(az_db)=$&lo rise=1 from=100n to=400n
if azd_leave_xb < 0
  echo "error: azd_leave_xb not found"
  let failures = failures + 1
end
let azd_leave = min(azd_leave_x, azd_leave_xb)
let azd_off_x = -1
meas tran azd_off_x when v(az_d)=$&lo fall=1 from=100n to=400n
if azd_off_x < 0
  echo "error: azd_off_x not found"
  let failures = failures + 1
end
let azd_off_xb = -1
meas tran azd_off_xb when v(az_db)=$&hi rise=1 from=100n to=400n
if azd_off_xb < 0
  echo "error: azd_off_xb not found"
  let failures = failures + 1
end
let azd_off = max(azd_off_x, azd_off_xb)
let amp_on_x = -1
meas tran amp_on_x when v(amp)=$&lo rise=1 from=100n to=400n
if amp_on_x < 0
  echo "error: amp_on_x not found"
  let failures = failures + 1
end
let amp_on_xb = -1
meas tran amp_on_xb when v(ampb)=$&hi fall=1 from=100n to=400n
if amp_on_xb < 0
  echo "error: amp_on_xb not found"
  let failures = failures + 1
end
let amp_on = min(amp_on_x, amp_on_xb)
let ref_off_x = -1
meas tran ref_off_x when v(smp_ref)=$&lo fall=1 from=100n to=400n
if ref_off_x < 0
  echo "error: ref_off_x not found"
  let failures = failures + 1
end
let ref_off_xb = -1
meas tran ref_off_xb when v(smp_refb)=$&hi rise=1 from=100n to=400n
if ref_off_xb < 0
  echo "error: ref_off_xb not found"
  let failures = failures + 1
end
let ref_off = max(ref_off_x, ref_off_xb)
let col_on_x = -1
meas tran col_on_x when v(smp_col)=$&lo rise=1 from=100n to=400n
if col_on_x < 0
  echo "error: col_on_x not found"
  let failures = failures + 1
end
let col_on_xb = -1
meas tran col_on_xb when v(smp_colb)=$&hi fall=1 from=100n to=400n
if col_on_xb < 0
  echo "error: col_on_xb not found"
  let failures = failures + 1
end
let col_on = min(col_on_x, col_on_xb)
let azd_mid = -1
meas tran azd_mid when v(az_d)=$&mid fall=1 from=100n to=400n
if azd_mid < 0
  echo "error: azd_mid not found"
  let failures = failures + 1
end
let ref_mid = -1
meas tran ref_mid when v(smp_ref)=$&mid fall=1 from=100n to=400n
if ref_mid < 0
  echo "error: ref_mid not found"
  let failures = failures + 1
end

* az and azc rise
let amp_off_x = -1
meas tran amp_off_x when v(amp)=$&lo fall=1 from=400n to=500n
if amp_off_x < 0
  echo "error: amp_off_x not found"
  let failures = failures + 1
end
let amp_off_xb = -1
meas tran amp_off_xb when v(ampb)=$&hi rise=1 from=400n to=500n
if amp_off_xb < 0
  echo "error: amp_off_xb not found"
  let failures = failures + 1
end
let amp_off = max(amp_off_x, amp_off_xb)
let azd_on_x = -1
meas tran azd_on_x when v(az_d)=$&lo rise=1 from=400n to=500n
if azd_on_x < 0
  echo "error: azd_on_x not found"
  let failures = failures + 1
end
let azd_on_xb = -1
meas tran azd_on_xb when v(az_db)=$&hi fall=1 from=400n to=500n
if azd_on_xb < 0
  echo "error: azd_on_xb not found"
  let failures = failures + 1
end
let azd_on = min(azd_on_x, azd_on_xb)
let aze_on_x = -1
meas tran aze_on_x when v(az_e)=$&lo rise=1 from=400n to=500n
if aze_on_x < 0
  echo "error: aze_on_x not found"
  let failures = failures + 1
end
let aze_on_xb = -1
meas tran aze_on_xb when v(az_eb)=$&hi fall=1 from=400n to=500n
if aze_on_xb < 0
  echo "error: aze_on_xb not found"
  let failures = failures + 1
end
let aze_on = min(aze_on_x, aze_on_xb)
let col_off_x = -1
meas tran col_off_x when v(smp_col)=$&lo fall=1 from=400n to=500n
if col_off_x < 0
  echo "error: col_off_x not found"
  let failures = failures + 1
end
let col_off_xb = -1
meas tran col_off_xb when v(smp_colb)=$&hi rise=1 from=400n to=500n
if col_off_xb < 0
  echo "error: col_off_xb not found"
  let failures = failures + 1
end
let col_off = max(col_off_x, col_off_xb)
let ref_on_x = -1
meas tran ref_on_x when v(smp_ref)=$&lo rise=1 from=400n to=500n
if ref_on_x < 0
  echo "error: ref_on_x not found"
  let failures = failures + 1
end
let ref_on_xb = -1
meas tran ref_on_xb when v(smp_refb)=$&hi fall=1 from=400n to=500n
if ref_on_xb < 0
  echo "error: ref_on_xb not found"
  let failures = failures + 1
end
let ref_on = min(ref_on_x, ref_on_xb)
let cmp_off_x = -1
meas tran cmp_off_x when v(cmp)=$&lo fall=1 from=400n to=500n
if cmp_off_x < 0
  echo "error: cmp_off_x not found"
  let failures = failures + 1
end
let cmp_off_xb = -1
meas tran cmp_off_xb when v(cmpb)=$&hi rise=1 from=400n to=500n
if cmp_off_xb < 0
  echo "error: cmp_off_xb not found"
  let failures = failures + 1
end
let cmp_off = max(cmp_off_x, cmp_off_xb)
let azcd_on_x = -1
meas tran azcd_on_x when v(azc_d)=$&lo rise=1 from=400n to=500n
if azcd_on_x < 0
  echo "error: azcd_on_x not found"
  let failures = failures + 1
end
let azcd_on_xb = -1
meas tran azcd_on_xb when v(azc_db)=$&hi fall=1 from=400n to=500n
if azcd_on_xb < 0
  echo "error: azcd_on_xb not found"
  let failures = failures + 1
end
let azcd_on = min(azcd_on_x, azcd_on_xb)
let azce_on_x = -1
meas tran azce_on_x when v(azc_e)=$&lo rise=1 from=400n to=500n
if azce_on_x < 0
  echo "error: azce_on_x not found"
  let failures = failures + 1
end
let azce_on_xb = -1
meas tran azce_on_xb when v(azc_eb)=$&hi fall=1 from=400n to=500n
if azce_on_xb < 0
  echo "error: azce_on_xb not found"
  let failures = failures + 1
end
let azce_on = min(azce_on_x, azce_on_xb)

* azc falls
let azce_off_x = -1
meas tran azce_off_x when v(azc_e)=$&lo fall=1 from=200n to=400n
if azce_off_x < 0
  echo "error: azce_off_x not found"
  let failures = failures + 1
end
let azce_off_xb = -1
meas tran azce_off_xb when v(azc_eb)=$&hi rise=1 from=200n to=400n
if azce_off_xb < 0
  echo "error: azce_off_xb not found"
  let failures = failures + 1
end
let azce_off = max(azce_off_x, azce_off_xb)
let azcd_leave_x = -1
meas tran azcd_leave_x when v(azc_d)=$&hi fall=1 from=200n to=400n
if azcd_leave_x < 0
  echo "error: azcd_leave_x not found"
  let failures = failures + 1
end
let azcd_leave_xb = -1
meas tran azcd_leave_xb when v(azc_db)=$&lo rise=1 from=200n to=400n
if azcd_leave_xb < 0
  echo "error: azcd_leave_xb not found"
  let failures = failures + 1
end
let azcd_leave = min(azcd_leave_x, azcd_leave_xb)
let azcd_off_x = -1
meas tran azcd_off_x when v(azc_d)=$&lo fall=1 from=200n to=400n
if azcd_off_x < 0
  echo "error: azcd_off_x not found"
  let failures = failures + 1
end
let azcd_off_xb = -1
meas tran azcd_off_xb when v(azc_db)=$&hi rise=1 from=200n to=400n
if azcd_off_xb < 0
  echo "error: azcd_off_xb not found"
  let failures = failures + 1
end
let azcd_off = max(azcd_off_x, azcd_off_xb)
let cmp_on_x = -1
meas tran cmp_on_x when v(cmp)=$&lo rise=1 from=200n to=400n
if cmp_on_x < 0
  echo "error: cmp_on_x not found"
  let failures = failures + 1
end
let cmp_on_xb = -1
meas tran cmp_on_xb when v(cmpb)=$&hi fall=1 from=200n to=400n
if cmp_on_xb < 0
  echo "error: cmp_on_xb not found"
  let failures = failures + 1
end
let cmp_on = min(cmp_on_x, cmp_on_xb)

* gaps between the two sides of each changeover
let gap_early_az_ns = (azd_leave - aze_off)*1e9
let gap_azd_amp_ns = (amp_on - azd_off)*1e9
let gap_amp_azd_ns = (azd_on - amp_off)*1e9
let gap_amp_aze_ns = (aze_on - amp_off)*1e9
let gap_ref_col_ns = (col_on - ref_off)*1e9
let gap_col_ref_ns = (ref_on - col_off)*1e9
let gap_early_azc_ns = (azcd_leave - azce_off)*1e9
let gap_azcd_cmp_ns = (cmp_on - azcd_off)*1e9
let gap_cmp_azcd_ns = (azcd_on - cmp_off)*1e9
let gap_cmp_azce_ns = (azce_on - cmp_off)*1e9
let smp_ref_skew_ns = abs(ref_mid - azd_mid)*1e9
let gaps = vector(10)
let gaps[0] = gap_early_az_ns
let gaps[1] = gap_azd_amp_ns
let gaps[2] = gap_amp_azd_ns
let gaps[3] = gap_amp_aze_ns
let gaps[4] = gap_ref_col_ns
let gaps[5] = gap_col_ref_ns
let gaps[6] = gap_early_azc_ns
let gaps[7] = gap_azcd_cmp_ns
let gaps[8] = gap_cmp_azcd_ns
let gaps[9] = gap_cmp_azce_ns
let gap_min_ns = vecmin(gaps)

* input plates while absmode is low
meas tran col_low min v(smp_col) from=550n to=1000n
meas tran ref_high max v(smp_ref) from=550n to=1000n
let smp_static_error_v = max(supply - col_low, ref_high)

* output edges, 10 % to 90 %
let edges = vector(32)
let t_a = -1
let t_b = -1
meas tran t_a when v(az_e)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(az_e)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: az_e rise edge not found"
  let failures = failures + 1
end
let edges[0] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(az_e)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(az_e)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: az_e fall edge not found"
  let failures = failures + 1
end
let edges[1] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(az_eb)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(az_eb)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: az_eb rise edge not found"
  let failures = failures + 1
end
let edges[2] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(az_eb)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(az_eb)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: az_eb fall edge not found"
  let failures = failures + 1
end
let edges[3] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(az_d)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(az_d)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: az_d rise edge not found"
  let failures = failures + 1
end
let edges[4] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(az_d)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(az_d)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: az_d fall edge not found"
  let failures = failures + 1
end
let edges[5] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(az_db)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(az_db)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: az_db rise edge not found"
  let failures = failures + 1
end
let edges[6] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(az_db)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(az_db)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: az_db fall edge not found"
  let failures = failures + 1
end
let edges[7] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(amp)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(amp)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: amp rise edge not found"
  let failures = failures + 1
end
let edges[8] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(amp)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(amp)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: amp fall edge not found"
  let failures = failures + 1
end
let edges[9] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(ampb)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(ampb)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: ampb rise edge not found"
  let failures = failures + 1
end
let edges[10] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(ampb)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(ampb)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: ampb fall edge not found"
  let failures = failures + 1
end
let edges[11] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(smp_col)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(smp_col)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: smp_col rise edge not found"
  let failures = failures + 1
end
let edges[12] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(smp_col)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(smp_col)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: smp_col fall edge not found"
  let failures = failures + 1
end
let edges[13] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(smp_colb)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(smp_colb)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: smp_colb rise edge not found"
  let failures = failures + 1
end
let edges[14] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(smp_colb)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(smp_colb)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: smp_colb fall edge not found"
  let failures = failures + 1
end
let edges[15] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(smp_ref)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(smp_ref)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: smp_ref rise edge not found"
  let failures = failures + 1
end
let edges[16] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(smp_ref)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(smp_ref)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: smp_ref fall edge not found"
  let failures = failures + 1
end
let edges[17] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(smp_refb)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(smp_refb)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: smp_refb rise edge not found"
  let failures = failures + 1
end
let edges[18] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(smp_refb)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(smp_refb)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: smp_refb fall edge not found"
  let failures = failures + 1
end
let edges[19] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(azc_e)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(azc_e)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: azc_e rise edge not found"
  let failures = failures + 1
end
let edges[20] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(azc_e)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(azc_e)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: azc_e fall edge not found"
  let failures = failures + 1
end
let edges[21] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(azc_eb)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(azc_eb)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: azc_eb rise edge not found"
  let failures = failures + 1
end
let edges[22] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(azc_eb)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(azc_eb)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: azc_eb fall edge not found"
  let failures = failures + 1
end
let edges[23] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(azc_d)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(azc_d)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: azc_d rise edge not found"
  let failures = failures + 1
end
let edges[24] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(azc_d)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(azc_d)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: azc_d fall edge not found"
  let failures = failures + 1
end
let edges[25] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(azc_db)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(azc_db)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: azc_db rise edge not found"
  let failures = failures + 1
end
let edges[26] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(azc_db)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(azc_db)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: azc_db fall edge not found"
  let failures = failures + 1
end
let edges[27] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(cmp)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(cmp)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: cmp rise edge not found"
  let failures = failures + 1
end
let edges[28] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(cmp)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(cmp)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: cmp fall edge not found"
  let failures = failures + 1
end
let edges[29] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(cmpb)=$&low10 rise=1 from=90n to=500n
meas tran t_b when v(cmpb)=$&high90 rise=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: cmpb rise edge not found"
  let failures = failures + 1
end
let edges[30] = abs(t_b - t_a)*1e9
let t_a = -1
let t_b = -1
meas tran t_a when v(cmpb)=$&high90 fall=1 from=90n to=500n
meas tran t_b when v(cmpb)=$&low10 fall=1 from=90n to=500n
if t_a < 0 | t_b < 0
  echo "error: cmpb fall edge not found"
  let failures = failures + 1
end
let edges[31] = abs(t_b - t_a)*1e9
let edge_max_ns = vecmax(edges)
meas tran idd_avg avg i(vsup) from=0 to=1000n
let supply_ua = -idd_avg*1e6

echo "gap_early_az_ns = $&gap_early_az_ns"
echo "gap_azd_amp_ns = $&gap_azd_amp_ns"
echo "gap_amp_azd_ns = $&gap_amp_azd_ns"
echo "gap_amp_aze_ns = $&gap_amp_aze_ns"
echo "gap_ref_col_ns = $&gap_ref_col_ns"
echo "gap_col_ref_ns = $&gap_col_ref_ns"
echo "gap_early_azc_ns = $&gap_early_azc_ns"
echo "gap_azcd_cmp_ns = $&gap_azcd_cmp_ns"
echo "gap_cmp_azcd_ns = $&gap_cmp_azcd_ns"
echo "gap_cmp_azce_ns = $&gap_cmp_azce_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "smp_ref_skew_ns = $&smp_ref_skew_ns"
echo "smp_static_error_v = $&smp_static_error_v"
echo "edge_max_ns = $&edge_max_ns"
echo "supply_ua = $&supply_ua"
echo "measure_failures = $&failures"
.endc
.end
