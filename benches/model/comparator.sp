model parameters of the comparator
.include $ROOT/cells/comparator.spice

.param estep=0
* the flip point needs a tight tolerance, and a chgtol of 1e-16 moves it by
* less than 0.0001 % of the step against 1e-18 in a fifth less time
.options reltol=1e-5 chgtol=1e-16

* supply and bias
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
cdec vdd 0 10p
iib vdd ib dc 1u

* controls with 1 ns edges
* The stage releases at 0.2 us and the comparator at 1.2 us, and the latch is strobed
* from 3.5 us to 3.7 us, in the controller's order at a shorter pace.
vaz az_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
vazc azc_src 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
vclk clk_src 0 pwl(0 0 3.5u 0 3.501u {vdd} 3.7u {vdd} 3.701u 0)
raz az_src az 1k
razc azc_src azc 1k
rclk clk_src clk 1k
rabs absmode 0 1k

* signal from the stage output
* A 2 mV drop at the stage's release stands for its switch injection, which the
* comparator stores. The amplified column step follows from 1.4 us, and the
* preamplifiers have 2 us to recover from the reference step before the strobe.
vsig sig_src 0 pwl(0 0.75 0.2u 0.75 0.22u 0.748 1.4u 0.748 1.5u {0.748 - 0.1*(1 + estep)})
rsig sig_src sig 5k
csig sig 0 2p

* trim levels
vth th_src 0 0.75
rth th_src vth 1k
vtl tl_src 0 0.65
rtl tl_src vtl 1k

xph az azc absmode az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb azc_e azc_eb azc_d azc_db cmp cmpb vdd 0 phases
xcmp sig vth vtl azc_e azc_eb azc_d azc_db cmp cmpb clk q ib vdd 0 comparator

* stage switch gates and controller input
cl_az_e az_e 0 30f
cl_az_eb az_eb 0 30f
cl_az_d az_d 0 30f
cl_az_db az_db 0 30f
cl_amp amp 0 30f
cl_ampb ampb 0 30f
cl_smp_col smp_col 0 30f
cl_smp_colb smp_colb 0 30f
cl_smp_ref smp_ref 0 30f
cl_smp_refb smp_refb 0 30f
cl_q q 0 10f

.control
set num_threads=1
save v(q) v(vsrc) v(xcmp.out2p) v(xcmp.out2m) v(xcmp.xcore.sa_p) v(xcmp.xcore.sa_m)

* preamplifier line
* The second preamplifier's output difference just before the strobe is linear
* in the step from 0 to +1.6 %, and its zero gives a first estimate, for which
* a looser tolerance serves. A reset restores the deck's own, so the option
* follows it.
set wide = ( 0 0.016 )
set preamp = ( )
foreach e $wide
  alterparam estep = $e
  reset
  option reltol=1e-4
  tran 1n 3.51u 0 2n
  let preamp_out = v(xcmp.out2p) - v(xcmp.out2m)
  let difference = 99
  meas tran difference find preamp_out at=3.499u
  if difference = 99
    echo "model comparator: preamplifier not measured at $e"
    quit 1
  end
  set preamp = ( $preamp "$&difference" )
end
let slope = ($preamp[2] - $preamp[1])/($wide[2] - $wide[1])
if slope ge 0
  echo "model comparator: the preamplifier output does not fall with the step"
  quit 1
end
let preamp_zero = $wide[1] - $preamp[1]/slope

* latch offset
* At the flip point the latch's split stops growing after its common level falls
* through half the supply, so the zero of the growth over the next 0.1 ns, from
* two runs 0.03 % either side of the preamplifier's zero, places the flip point.
* The zero is run again with the nearer run, and taken once it lies within
* 0.005 % of the newest run, up to six runs in all.
set spread = 0.0003
let next = preamp_zero - $spread
set next = "$&next"
set preamp_zero = "$&preamp_zero"
set latch_runs = 0
set e_new = 0
set g_new = 0
set searching = 1
while $searching = 1
  alterparam estep = $next
  reset
  tran 1n 3.66u 0 2n
  let latch_runs = $latch_runs + 1
  set latch_runs = "$&latch_runs"
  let supply = v(vsrc)[0]
  let q_strobe = -1
  meas tran q_strobe find v(q) at=3.65u
  if q_strobe lt -0.5 | abs(q_strobe - supply/2) lt 0.4*supply
    echo "model comparator: no clean decision at $next"
    quit 1
  end
  let sa_common = (v(xcmp.xcore.sa_p) + v(xcmp.xcore.sa_m))/2
  let sa_split = v(xcmp.xcore.sa_p) - v(xcmp.xcore.sa_m)
  let half = supply/2
  let t_common = 0
  meas tran t_common when sa_common=$&half fall=1 td=3.5u
  if t_common le 3.5e-6
    echo "model comparator: latch common level not found at $next"
    quit 1
  end
  let t_late = t_common + 1e-10
  meas tran split_early find sa_split at=$&t_common
  meas tran split_late find sa_split at=$&t_late
  let growth = split_late - split_early
  if (q_strobe gt supply/2) ne (growth gt 0)
    echo "model comparator: the decision at $next goes against the latch"
    quit 1
  end

  set e_old = $e_new
  set g_old = $g_new
  set e_new = $next
  set g_new = "$&growth"
  set searching = 0
  if $latch_runs = 1
    let next = $preamp_zero + $spread
    set next = "$&next"
    set searching = 1
  else
    let slope = ($g_new - $g_old)/($e_new - $e_old)
    if slope ge 0
      echo "model comparator: the latch's growth does not fall with the step"
      quit 1
    end
    let zero = $e_new - $g_new/slope
    set zero = "$&zero"
    if abs($zero - $e_new) gt $spread/6
      if $latch_runs ge 6
        echo "model comparator: no flip point within six latch runs"
        quit 1
      end
      if abs($zero - $e_old) lt abs($zero - $e_new)
        set e_new = $e_old
        set g_new = $g_old
      end
      set next = $zero
      set searching = 1
    end
  end
end
let flip = 100*$zero
echo "flip_pct = $&flip"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
