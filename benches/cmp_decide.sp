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
* The stage releases at 0.2 us and the comparator at 0.3 us, and the latch is strobed
* from 0.8 us to 1 us, in the controller's order at a shorter pace.
vaz az_src 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
vazc azc_src 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0)
vclk clk_src 0 pwl(0 0 0.8u 0 0.801u {vdd} 1u {vdd} 1.001u 0)
raz az_src az 1k
razc azc_src azc 1k
rclk clk_src clk 1k
rabs absmode 0 1k

* signal from the stage output
* A 2 mV drop at the stage's release stands for its switch injection, which the
* comparator stores. The amplified column step follows from 0.4 us.
vsig sig_src 0 pwl(0 0.75 0.2u 0.75 0.22u 0.748 0.4u 0.748 0.5u {0.748 - 0.1*(1 + estep)})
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
vbreak breaks 0 pulse(0 1m 0.8u 2p 2p 3p 10p 300)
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
save v(q) v(vsrc) i(vsup)
set failures = 0
set decision_errors = 0
set decisions = ( )
set found = 0
set previous = 0

* the four cases, expected 1 1 1 0 with the search centred at +0.8 %
foreach e -0.015 -0.005 0.005 0.015
  alterparam estep = $e
  reset
  tran 1n 1.15u 0 0.2n
  let supply = v(vsrc)[0]
  let q_strobe = -1
  let q_held = -1
  meas tran q_strobe find v(q) at=0.95u
  meas tran q_held find v(q) at=1.1u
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
  if $previous = 1 & decision = 0 & $found = 0
    set low = $previous_e
    set high = $e
    set found = 1
  end
  set previous = "$&decision"
  set previous_e = $e
  if $e = -0.015
    meas tran idd_az avg i(vsup) from=0.1u to=0.19u
    let idd = -idd_az*1e6
    set idd_ua = "$&idd"
  end
end

* flip point by bisection between the neighbouring cases that differ
if $found = 0
  echo "error: no change of decision from -1.5 % to +1.5 %"
  set flip_pct = 99
  let failures = $failures + 1
  set failures = "$&failures"
else
  repeat 7
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam estep = $middle
    reset
    tran 1n 1.15u 0 0.2n
    let supply = v(vsrc)[0]
    let q_strobe = -1
    meas tran q_strobe find v(q) at=0.95u
    if q_strobe lt 0 | abs(q_strobe - supply/2) lt 0.4*supply
      echo "error: no clean decision in the search"
      let failures = $failures + 1
      set failures = "$&failures"
    end
    if q_strobe gt supply/2
      set low = $middle
    else
      set high = $middle
    end
  end
  let flip = 50*($low + $high)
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
