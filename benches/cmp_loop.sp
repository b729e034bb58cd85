comparator preamplifier loops in auto-zero
.include $ROOT/cells/comparator.spice

* supply and bias
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
cdec vdd 0 10p
iib vdd ib dc 1u

* phase levels in auto-zero
rhi vdd high 1k
rlo low 0 1k

* signal source and trim levels
vsig sig_src 0 0.75
rsig sig_src sig 5k
csig sig 0 2p
vth th_src 0 0.75
rth th_src vth 1k
vtl tl_src 0 0.65
rtl tl_src vtl 1k

* comparator with each stage's auto-zero loop opened at its ports
* Each probe sits between a stage output (y) and the short that returns it to the
* opposite input (x). A probe at rest closes its loop.
xcmp sig vth vtl high low high low low high low q ib
+ out1p out1m fb1p fb1m out2p out2m fb2p fb2m vdd 0 comparator_core
cq q 0 5f

vinj1m fb1m out1m dc 0 ac 0
iinj1m 0 fb1m dc 0 ac 0
vinj1p fb1p out1p dc 0 ac 0
iinj1p 0 fb1p dc 0 ac 0
vinj2m fb2m out2m dc 0 ac 0
iinj2m 0 fb2m dc 0 ac 0
vinj2p fb2p out2p dc 0 ac 0
iinj2p 0 fb2p dc 0 ac 0

.control
set num_threads=1
save v(fb1m) v(out1m) v(fb1p) v(out1p) v(fb2m) v(out2m) v(fb2p) v(out2p)
+ i(vinj1m) i(vinj1p) i(vinj2m) i(vinj2p)

* stage 1, differential mode, antisymmetric injection
alter vinj1m acmag = 1
alter vinj1p acmag = 1
alter vinj1p acphase = 180
ac dec 40 1k 10g
alter vinj1m acmag = 0
alter vinj1p acmag = 0
alter iinj1m acmag = 1
alter iinj1p acmag = 1
alter iinj1p acphase = 180
ac dec 40 1k 10g

* stage 1, common mode, symmetric injection
alter iinj1m acmag = 0
alter iinj1p acmag = 0
alter vinj1m acmag = 1
alter vinj1p acmag = 1
alter vinj1p acphase = 0
ac dec 40 1k 10g
alter vinj1m acmag = 0
alter vinj1p acmag = 0
alter iinj1m acmag = 1
alter iinj1p acmag = 1
alter iinj1p acphase = 0
ac dec 40 1k 10g
alter iinj1m acmag = 0
alter iinj1p acmag = 0

* stage 1, return ratios seen from each side
let tv = -ac1.v(out1m)/ac1.v(fb1m)
let iy = ac2.i(vinj1m)
let ti = iy/(1 - iy)
let loop_m = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(out1p)/ac1.v(fb1p)
let iy = -ac2.i(vinj1p)
let ti = iy/(1 - iy)
let loop_p = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(out1m)/ac3.v(fb1m)
let iy = ac4.i(vinj1m)
let ti = iy/(1 - iy)
let loop_cm = (tv*ti - 1)/(tv + ti + 2)
let db_m = db(loop_m)
let db_p = db(loop_p)
let deg_m = cph(loop_m)*180/pi
let deg_p = cph(loop_p)*180/pi
let db_cm = db(loop_cm)

* stage 1, phase margin from each side
let ugf_m = 0
let ugf_p = 0
meas ac ugf_m when db_m=0 fall=1
meas ac ugf_p when db_p=0 fall=1
let phase_m = -360
let phase_p = -360
if ugf_m gt 0
  meas ac phase_m find deg_m at=$&ugf_m
else
  echo "error: stage 1 loop never crosses unity gain from the m side"
end
if ugf_p gt 0
  meas ac phase_p find deg_p at=$&ugf_p
else
  echo "error: stage 1 loop never crosses unity gain from the p side"
end
let pm_m = 180 + phase_m
let pm_p = 180 + phase_p
let ugf_m_mhz = ugf_m/1e6
let ugf_p_mhz = ugf_p/1e6
let dc_m = db_m[0]
let dc_p = db_p[0]
let cm_peak = vecmax(db_cm)
echo "pm_deg = $&pm_m"
echo "pm_deg = $&pm_p"
echo "ugf_mhz = $&ugf_m_mhz"
echo "ugf_mhz = $&ugf_p_mhz"
echo "loop_gain_db = $&dc_m"
echo "loop_gain_db = $&dc_p"
echo "cm_loop_peak_db = $&cm_peak"

* stage 2, differential mode, antisymmetric injection
alter vinj2m acmag = 1
alter vinj2p acmag = 1
alter vinj2p acphase = 180
ac dec 40 1k 10g
alter vinj2m acmag = 0
alter vinj2p acmag = 0
alter iinj2m acmag = 1
alter iinj2p acmag = 1
alter iinj2p acphase = 180
ac dec 40 1k 10g

* stage 2, common mode, symmetric injection
alter iinj2m acmag = 0
alter iinj2p acmag = 0
alter vinj2m acmag = 1
alter vinj2p acmag = 1
alter vinj2p acphase = 0
ac dec 40 1k 10g
alter vinj2m acmag = 0
alter vinj2p acmag = 0
alter iinj2m acmag = 1
alter iinj2p acmag = 1
alter iinj2p acphase = 0
ac dec 40 1k 10g
alter iinj2m acmag = 0
alter iinj2p acmag = 0

* stage 2, return ratios seen from each side
let tv = -ac5.v(out2m)/ac5.v(fb2m)
let iy = ac6.i(vinj2m)
let ti = iy/(1 - iy)
let loop_m = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac5.v(out2p)/ac5.v(fb2p)
let iy = -ac6.i(vinj2p)
let ti = iy/(1 - iy)
let loop_p = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac7.v(out2m)/ac7.v(fb2m)
let iy = ac8.i(vinj2m)
let ti = iy/(1 - iy)
let loop_cm = (tv*ti - 1)/(tv + ti + 2)
let db_m = db(loop_m)
let db_p = db(loop_p)
let deg_m = cph(loop_m)*180/pi
let deg_p = cph(loop_p)*180/pi
let db_cm = db(loop_cm)

* stage 2, phase margin from each side
let ugf_m = 0
let ugf_p = 0
meas ac ugf_m when db_m=0 fall=1
meas ac ugf_p when db_p=0 fall=1
let phase_m = -360
let phase_p = -360
if ugf_m gt 0
  meas ac phase_m find deg_m at=$&ugf_m
else
  echo "error: stage 2 loop never crosses unity gain from the m side"
end
if ugf_p gt 0
  meas ac phase_p find deg_p at=$&ugf_p
else
  echo "error: stage 2 loop never crosses unity gain from the p side"
end
let pm_m = 180 + phase_m
let pm_p = 180 + phase_p
let ugf_m_mhz = ugf_m/1e6
let ugf_p_mhz = ugf_p/1e6
let dc_m = db_m[0]
let dc_p = db_p[0]
let cm_peak = vecmax(db_cm)
echo "pm_deg = $&pm_m"
echo "pm_deg = $&pm_p"
echo "ugf_mhz = $&ugf_m_mhz"
echo "ugf_mhz = $&ugf_p_mhz"
echo "loop_gain_db = $&dc_m"
echo "loop_gain_db = $&dc_p"
echo "cm_loop_peak_db = $&cm_peak"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
