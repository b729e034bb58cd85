whole column against the model where no fit looked
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/logread_column.spice
.include $ROOT/benches/column_env.inc

* gain bits and the forced column of every acquisition, written by model/check.py
.include check_stimulus.inc

iphoto pd 0 dc 1n

* normal mode
vabs absmode_source 0 0
rabs absmode_source absmode 1k

* one acquisition every 8 us
* auto-zero 2.5 us, comparator release 1 us later, column step 1 us after that,
* strobe 2.5 us after the step
vaz az_source 0 pulse({vdd} 0 2.5u 1n 1n 5.5u 8u)
vazc azc_source 0 pulse({vdd} 0 3.5u 1n 1n 4.5u 8u)
vclk clk_source 0 pulse(0 {vdd} 7u 1n 1n 0.8u 8u)
raz az_source az 1k
razc azc_source azc 1k
rclk clk_source cmp_clk 1k

* The column is forced through rforce during the transient, over the active
* pixel, and left to the pixel while the levels are read.
rforce force col 1e12
rg0 g0_source g0 1k
rg1 g1_source g1 1k
rg2 g2_source g2 1k
rg3 g3_source g3 1k
rg4 g4_source g4 1k

xdut pd sel col out vref vref_col vth vtl az azc absmode g0 g1 g2 g3 g4 cmp_clk cmp_out iref vdd 0
+ logread_column
ccmp_out cmp_out 0 5f

.control
set num_threads=1
option gmin=1e-15
option method=gear
save v(col) v(out) v(cmp_out) v(vdd)

* column levels, photocurrents in pA
foreach pa 1000 10000 3 5 15 40 200 700 2500 20000 65000 150000 200000 300000
  let current = $pa * 1e-12
  alter iphoto dc = $&current
  op
  let level = v(col)
  echo "col_pa_$pa = $&level"
end

alter iphoto dc = 1n
alter rforce = 1
tran 20n 104u
let supply = v(vdd)[length(v(vdd)) - 1]
foreach slot 0 1 2 3 4 5 6 7 8 9 10 11 12
  let start = $slot * 8e-6
  let before = start + 4.4e-6
  let after = start + 6.9e-6
  let strobe = start + 7.7e-6
  let col_before = -1
  let col_after = -1
  let out_before = -1
  let out_after = -1
  let decision_v = -1
  meas tran col_before find v(col) at=$&before
  meas tran col_after find v(col) at=$&after
  meas tran out_before find v(out) at=$&before
  meas tran out_after find v(out) at=$&after
  meas tran decision_v find v(cmp_out) at=$&strobe
  if col_before lt 0 | col_after lt 0 | out_before lt 0 | out_after lt 0 | decision_v lt 0
    echo "model check: acquisition $slot not measured"
    quit 1
  end
  if abs(decision_v - supply/2) lt 0.4*supply
    echo "model check: cmp_out not at a logic level in acquisition $slot"
    quit 1
  end
  let step = col_after - col_before
  let gain = (out_before - out_after) / step
  let decision = decision_v gt supply/2
  echo "col_step_$slot = $&step"
  echo "gain_$slot = $&gain"
  echo "decision_$slot = $&decision"
end
.endc
.end
