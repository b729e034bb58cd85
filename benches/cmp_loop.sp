comparator preamplifier loop in auto-zero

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

* comparator front end with its own sizes
xcs sig_in sig sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcr ref_in ref_plate sky130_fd_pr__cap_mim_m3_1 w=10 l=10.16
xcps sig_in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcpr ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
csig_in sig_in 0 2f
cref_in ref_in 0 2f
xcrp ref_plate 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xthn ref_plate high vth 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthp ref_plate low vth vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtln ref_plate low vtl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtlp ref_plate high vtl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazsn sig_in high sig_loop 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazsp sig_in low sig_loop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xazrn ref_in high ref_loop 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xazrp ref_in low ref_loop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre sig_in ref_in pre_p pre_m ib vdd 0 preamp
cpre_p pre_p 0 2f
cpre_m pre_m 0 2f
xsa pre_p pre_m low sa_p sa_m vdd 0 strongarm

* loop probes, x towards the switch and y on the preamplifier output
vinj_sig sig_loop pre_m dc 0 ac 0
iinj_sig 0 sig_loop dc 0 ac 0
vinj_ref ref_loop pre_p dc 0 ac 0
iinj_ref 0 ref_loop dc 0 ac 0

.control
set num_threads=1
save v(sig_loop) v(pre_m) v(ref_loop) v(pre_p) i(vinj_sig) i(vinj_ref)

* differential mode, antisymmetric injection
alter vinj_sig acmag = 1
alter vinj_ref acmag = 1
alter vinj_ref acphase = 180
ac dec 40 1k 10g
alter vinj_sig acmag = 0
alter vinj_ref acmag = 0
alter iinj_sig acmag = 1
alter iinj_ref acmag = 1
alter iinj_ref acphase = 180
ac dec 40 1k 10g

* common mode, symmetric injection
alter iinj_sig acmag = 0
alter iinj_ref acmag = 0
alter vinj_sig acmag = 1
alter vinj_ref acmag = 1
alter vinj_ref acphase = 0
ac dec 40 1k 10g
alter vinj_sig acmag = 0
alter vinj_ref acmag = 0
alter iinj_sig acmag = 1
alter iinj_ref acmag = 1
alter iinj_ref acphase = 0
ac dec 40 1k 10g

* return ratios seen from each side
let tv = -ac1.v(pre_m)/ac1.v(sig_loop)
let iy = ac2.i(vinj_sig)
let ti = iy/(1 - iy)
let dm_sig = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(pre_p)/ac1.v(ref_loop)
let iy = -ac2.i(vinj_ref)
let ti = iy/(1 - iy)
let dm_ref = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(pre_m)/ac3.v(sig_loop)
let iy = ac4.i(vinj_sig)
let ti = iy/(1 - iy)
let cm_sig = (tv*ti - 1)/(tv + ti + 2)

let dm_sig_db = db(dm_sig)
let dm_ref_db = db(dm_ref)
let dm_sig_deg = cph(dm_sig)*180/pi
let dm_ref_deg = cph(dm_ref)*180/pi
let cm_sig_db = db(cm_sig)

* phase margin of the differential loop from each side
let ugf_sig = 0
let ugf_ref = 0
meas ac ugf_sig when dm_sig_db=0 fall=1
meas ac ugf_ref when dm_ref_db=0 fall=1
let phase_sig = -360
let phase_ref = -360
if ugf_sig > 0
  meas ac phase_sig find dm_sig_deg at=ugf_sig
else
  echo "error: signal-side loop never crosses unity gain"
end
if ugf_ref > 0
  meas ac phase_ref find dm_ref_deg at=ugf_ref
else
  echo "error: reference-side loop never crosses unity gain"
end
let pm_sig = 180 + phase_sig
let pm_ref = 180 + phase_ref
let ugf_sig_mhz = ugf_sig/1e6
let ugf_ref_mhz = ugf_ref/1e6
let dc_sig = dm_sig_db[0]
let dc_ref = dm_ref_db[0]
let cm_peak = vecmax(cm_sig_db)

echo "pm_deg = $&pm_sig"
echo "pm_deg = $&pm_ref"
echo "ugf_mhz = $&ugf_sig_mhz"
echo "ugf_mhz = $&ugf_ref_mhz"
echo "loop_gain_db = $&dc_sig"
echo "loop_gain_db = $&dc_ref"
echo "cm_loop_peak_db = $&cm_peak"
.endc
.end
