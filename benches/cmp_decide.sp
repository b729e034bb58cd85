comparator decision against the trim reference step
.include $ROOT/cells/comparator.spice

.param estep=0
.options reltol=1e-5 chgtol=1e-18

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

* timestep limit
* These 300 pulses into a resistor only force time points every 10 ps through the
* first 3 ns of the strobe, where the latch regenerates.
vbreak breaks 0 pulse(0 1m 3.5u 2p 2p 3p 10p 300)
rbreak breaks 0 1k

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
save v(q) v(vsrc) i(vsup) v(xcmp.xcore.sa_p) v(xcmp.xcore.sa_m)
set failures = 0
set decision_errors = 0
set decisions = ( )
set found = 0
set previous_e = -0.12

* the four cases, expected 1 1 1 0 with the search centred at +0.8 %
set cases = ( -0.015 -0.005 0.005 0.015 )
foreach e $cases
  alterparam estep = $e
  reset
  tran 1n 3.9u 0 2n
  let supply = v(vsrc)[0]
  let q_strobe = -1
  let q_held = -1
  meas tran q_strobe find v(q) at=3.65u
  meas tran q_held find v(q) at=3.85u
  let bad = 0
  if q_strobe lt 0 | q_held lt 0
    echo "error: q not measured at estep $e"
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
  let decision = q_strobe gt supply/2
  let wrong = $decision_errors + abs(decision - ($e lt 0.008))
  set decision_errors = "$&wrong"
  set decisions = ( $decisions $&decision )
  if decision = 0 & $found = 0
    set low = $previous_e
    set high = $e
    set found = 1
  end
  set previous_e = $e
  if $e = -0.015
    meas tran idd_reset avg i(vsup) from=3.75u to=3.85u
    let idd = -idd_reset*1e6
    set idd_ua = "$&idd"
  end
end

* bracket of the flip point
* Mismatch can move the flip point well outside the four cases, so the bracket
* widens to plus or minus 12 % of the step when the cases do not change.
if $found = 0
  set low = 0.015
  set high = 0.12
end
set low_decision = 1
set high_decision = 0
if $low = -0.12 | $high = 0.12
  foreach e $low $high
    if $e = -0.12 | $e = 0.12
      alterparam estep = $e
      reset
      tran 1n 3.66u 0 2n
      let supply = v(vsrc)[0]
      let q_strobe = -1
      meas tran q_strobe find v(q) at=3.65u
      if q_strobe lt 0 | abs(q_strobe - supply/2) lt 0.4*supply
        echo "error: no clean decision at estep $e"
        let failures = $failures + 1
        set failures = "$&failures"
      end
      let decision = q_strobe gt supply/2
      if $e = -0.12
        set low_decision = "$&decision"
      else
        set high_decision = "$&decision"
      end
    end
  end
end

* flip point by bisection
* Each run keeps the latch's output difference at the moment its common level
* falls through half the supply. Near the flip point the latch is still linear
* there, so the last two runs are interpolated to its zero, which keeps the
* figure continuous for the sigma of a mismatch run. Where the set-reset side
* decides against that early difference, the zero falls outside the bracket,
* and the bisection goes on to 0.0001 % instead.
set e_last = 0
set split_last = 0
set e_before = 1
set split_before = 0
if $low_decision = 0 | $high_decision = 1
  echo "error: no change of decision from -12 % to +12 %"
  set flip_pct = 99
  let failures = $failures + 1
  set failures = "$&failures"
else
  let keep_going = 1
  while keep_going
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam estep = $middle
    reset
    tran 1n 3.66u 0 2n
    let supply = v(vsrc)[0]
    let q_strobe = -1
    meas tran q_strobe find v(q) at=3.65u
    if q_strobe lt 0 | abs(q_strobe - supply/2) lt 0.4*supply
      echo "error: no clean decision in the search"
      let failures = $failures + 1
      set failures = "$&failures"
    end
    let sa_common = (v(xcmp.xcore.sa_p) + v(xcmp.xcore.sa_m))/2
    let sa_split = v(xcmp.xcore.sa_p) - v(xcmp.xcore.sa_m)
    let half = supply/2
    let t_common = 0
    meas tran t_common when sa_common=$&half fall=1 td=3.5u
    let split = 0
    if t_common gt 3.5e-6
      meas tran split find sa_split at=$&t_common
    end
    echo "search at $middle: q $&q_strobe, latch split $&split V"
    set e_before = $e_last
    set split_before = $split_last
    set e_last = $middle
    set split_last = "$&split"
    if q_strobe gt supply/2
      set low = $middle
    else
      set high = $middle
    end
    let width = $high - $low
    let usable = 0
    let slope = ($split_last - $split_before)/($e_last - $e_before)
    if slope lt 0
      let zero = $e_last - $split_last/slope
      if abs(zero - ($low + $high)/2) lt width
        let usable = 1
      end
    end
    let keep_going = (width gt 1e-4) | ((usable eq 0) & (width gt 1e-6))
  end
  let flip = 50*($low + $high)
  if usable
    let flip = 100*zero
  else
    echo "note: latch split zero outside the bracket, flip point taken at its middle"
  end
  set flip_pct = "$&flip"
end

echo "q_minus_1p5 = $decisions[1]"
echo "q_minus_0p5 = $decisions[2]"
echo "q_plus_0p5 = $decisions[3]"
echo "q_plus_1p5 = $decisions[4]"
echo "decision_errors = $decision_errors"
echo "cmp_flip_pct = $flip_pct"
echo "idd_ua = $idd_ua"
echo "measure_failures = $failures"
.endc
.end
