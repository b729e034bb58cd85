comparator decision against the trim reference step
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
save v(q) v(vsrc) i(vsup) v(xcmp.out2p) v(xcmp.out2m) v(xcmp.xcore.sa_p) v(xcmp.xcore.sa_m)
set failures = 0
set runs = 0
set ones_at = ( )
set zeros_at = ( )

* preamplifier line
* The second preamplifier's output difference just before the strobe is linear
* in the step over this span, while the latch there has long regenerated, so two
* runs either side of the designed centring give a first estimate of the flip
* point. Both run on through the latch's reset to show the decision held, and
* at a looser tolerance, since they only place the latch runs. A reset restores
* the deck's own tolerance, so the option follows it.
set wide = ( 0 0.016 )
set preamp = ( )
foreach e $wide
  alterparam estep = $e
  reset
  option reltol=1e-4
  tran 1n 3.85u 0 2n
  let runs = $runs + 1
  set runs = "$&runs"
  let supply = v(vsrc)[0]
  let preamp_out = v(xcmp.out2p) - v(xcmp.out2m)
  let difference = 99
  let q_strobe = -1
  let q_held = -1
  meas tran difference find preamp_out at=3.499u
  meas tran q_strobe find v(q) at=3.65u
  meas tran q_held find v(q) at=3.85u
  let bad = 0
  if difference = 99 | q_strobe lt -0.5 | q_held lt -0.5
    echo "error: preamplifier or q not measured at estep $e"
    let bad = 1
  end
  if abs(q_strobe - supply/2) lt 0.4*supply
    echo "error: q not at a logic level at estep $e"
    let bad = 1
  end
  if abs(q_held - q_strobe) gt 0.1*supply
    echo "error: q not held through reset at estep $e"
    let bad = 1
  end
  let failures = $failures + bad
  set failures = "$&failures"
  if q_strobe gt supply/2
    set ones_at = ( $ones_at $e )
  else
    set zeros_at = ( $zeros_at $e )
  end
  set preamp = ( $preamp "$&difference" )
  if $e = 0
    meas tran idd_reset avg i(vsup) from=3.75u to=3.85u
    let idd = -idd_reset*1e6
    set idd_ua = "$&idd"
  end
end
let slope = ($preamp[2] - $preamp[1])/($wide[2] - $wide[1])
let preamp_zero = $wide[1] - $preamp[1]/slope
if slope ge 0
  echo "error: the preamplifier output does not fall with the step"
  let failures = $failures + 1
  set failures = "$&failures"
  let preamp_zero = 0.008
end
set preamp_zero = "$&preamp_zero"

* latch offset
* Near its flip point the latch's split grows from the moment its common level
* falls through half the supply, and at the flip point it stays put, because a
* part of the split (about 10 mV under mismatch) does not regenerate. So the
* flip point is the zero of the split's growth over the next 0.1 ns, which is
* linear within about 0.03 % of the step and continuous from sample to sample,
* while the split itself has its zero up to 0.01 % away. Two runs 0.03 % either
* side of the preamplifier's zero place it. At ss_cold the growth is no
* longer odd 0.03 % from the flip point, which moves a zero taken from that pair
* by about 0.001 %, so the zero is run again and paired with the nearer run, and
* is taken once it lies within 0.005 % of the newest run. Where the growth's
* zero lies farther out, the split's own zero, linear over a wider span, sets
* the next run.
set spread = 0.0003
let next = $preamp_zero - $spread
set next = "$&next"
set latch_runs = 0
set e_new = 0
set s_new = 0
set g_new = 0
set zero = 0
set usable = 0
set searching = 1
while $searching = 1
  alterparam estep = $next
  reset
  tran 1n 3.66u 0 2n
  let runs = $runs + 1
  set runs = "$&runs"
  let latch_runs = $latch_runs + 1
  set latch_runs = "$&latch_runs"
  let supply = v(vsrc)[0]
  let q_strobe = -1
  meas tran q_strobe find v(q) at=3.65u
  if q_strobe lt -0.5 | abs(q_strobe - supply/2) lt 0.4*supply
    echo "error: no clean decision at estep $next"
    let failures = $failures + 1
    set failures = "$&failures"
  end
  let sa_common = (v(xcmp.xcore.sa_p) + v(xcmp.xcore.sa_m))/2
  let sa_split = v(xcmp.xcore.sa_p) - v(xcmp.xcore.sa_m)
  let half = supply/2
  let t_common = 0
  meas tran t_common when sa_common=$&half fall=1 td=3.5u
  let split_early = 0
  let split_late = 0
  if t_common gt 3.5e-6
    let t_late = t_common + 1e-10
    meas tran split_early find sa_split at=$&t_common
    meas tran split_late find sa_split at=$&t_late
  else
    echo "error: latch common level not found at estep $next"
    let failures = $failures + 1
    set failures = "$&failures"
  end
  let growth = split_late - split_early
  echo "search at $next: q $&q_strobe, latch split $&split_early V, growth $&growth V"
  if q_strobe gt supply/2
    set ones_at = ( $ones_at $next )
  else
    set zeros_at = ( $zeros_at $next )
  end

  * zeros of the growth and of the split, from this run and the one kept
  set e_old = $e_new
  set s_old = $s_new
  set g_old = $g_new
  set e_new = $next
  set s_new = "$&split_early"
  set g_new = "$&growth"
  set searching = 0
  if $latch_runs = 1
    let next = $preamp_zero + $spread
    set next = "$&next"
    set searching = 1
  else
    let gap = $e_new - $e_old
    let growth_slope = ($g_new - $g_old)/gap
    let split_slope = ($s_new - $s_old)/gap
    set usable = 0
    set near = 0
    if growth_slope lt 0
      let zero = $e_new - $g_new/growth_slope
      set zero = "$&zero"
      if (abs($zero - $e_old) le 2*$spread) & (abs($zero - $e_new) le 2*$spread)
        set near = 1
        if abs($zero - $e_new) le $spread/6
          set usable = 1
        end
      end
    end
    if $usable = 0 & $latch_runs lt 6
      if $near = 1
        set next = $zero
      else
        if split_slope ge 0
          set next = 0
        else
          let split_zero = $e_new - $s_new/split_slope
          set next = "$&split_zero"
        end
      end
      if abs($next - $e_old) lt abs($next - $e_new)
        set e_new = $e_old
        set s_new = $s_old
        set g_new = $g_old
      end
      if split_slope lt 0 | $near = 1
        set searching = 1
      end
    end
  end
end
if $usable = 0 & $near = 1
  set usable = 1
end

* flip point
* The latch's late offset moves the output's own flip point up to about
* 0.002 % from the growth's zero, so decisions within 0.005 % of it are not
* judged. Where the growth gives no zero, or the set-reset latch decides against
* the latch farther out, the flip point of q is bisected between its decisions.
set band = 0.00005
set flip = $zero
set wrong = 0
foreach e $ones_at
  if $e gt $flip + $band
    set wrong = 1
  end
end
foreach e $zeros_at
  if $e lt $flip - $band
    set wrong = 1
  end
end
if $usable = 0 | $wrong = 1
  echo "note: growth zero not used, flip point of q bisected"
  set band = 0
  set low = -1
  set high = 1
  foreach e $ones_at
    if $e gt $low
      set low = $e
    end
  end
  foreach e $zeros_at
    if $e lt $high
      set high = $e
    end
  end
  set bisections = 0
  let width = $high - $low
  while (width gt 1e-6) & ($bisections lt 16) & ($low lt $high)
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam estep = $middle
    reset
    tran 1n 3.66u 0 2n
    let runs = $runs + 1
    set runs = "$&runs"
    let bisections = $bisections + 1
    set bisections = "$&bisections"
    let supply = v(vsrc)[0]
    let q_strobe = -1
    meas tran q_strobe find v(q) at=3.65u
    if q_strobe lt -0.5 | abs(q_strobe - supply/2) lt 0.4*supply
      echo "error: no clean decision at estep $middle"
      let failures = $failures + 1
      set failures = "$&failures"
    end
    echo "bisection at $middle: q $&q_strobe"
    if q_strobe gt supply/2
      set low = $middle
      set ones_at = ( $ones_at $middle )
    else
      set high = $middle
      set zeros_at = ( $zeros_at $middle )
    end
    let width = $high - $low
  end
  let flip = ($low + $high)/2
  set flip = "$&flip"
  if $low ge $high | $low = -1 | $high = 1
    echo "error: no change of decision around the flip point"
    let failures = $failures + 1
    set failures = "$&failures"
    set flip = 0.99
  end
end

* every decision on its side of the flip point
set decision_errors = 0
foreach e $ones_at
  if $e gt $flip + $band
    let decision_errors = $decision_errors + 1
    set decision_errors = "$&decision_errors"
  end
end
foreach e $zeros_at
  if $e lt $flip - $band
    let decision_errors = $decision_errors + 1
    set decision_errors = "$&decision_errors"
  end
end
if $#ones_at = 0 | $#zeros_at = 0
  echo "error: every decision on one side"
  let failures = $failures + 1
  set failures = "$&failures"
end

let flip_pct = 100*$flip
let preamp_zero_pct = 100*$preamp_zero
let latch_offset_pct = flip_pct - preamp_zero_pct
echo "decided 1 at $ones_at, 0 at $zeros_at"
echo "decision_errors = $decision_errors"
echo "preamp_zero_pct = $&preamp_zero_pct"
echo "latch_offset_pct = $&latch_offset_pct"
echo "cmp_flip_pct = $&flip_pct"
echo "search_runs = $runs"
echo "idd_ua = $idd_ua"
echo "measure_failures = $failures"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
