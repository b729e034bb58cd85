transistor read of the whole column at one gain word
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/logread_column.spice

.include $ROOT/benches/column_env.inc

.param b0=0 b1=0 b2=0 b3=0 b4=0

* photocurrent of 1 nA, or 10 nA while light is high
bphoto pd 0 i = 1n + 9n * v(light) / {vdd}

* normal mode
vabs absmode_source 0 0
rabs absmode_source absmode 1k

* two acquisitions in the controller's timing, the second one read
* dark 20 us, hold 2 us, release 1 us, bright 10 us, strobe 1 us
vaz az_source 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 34u 0 34.001u {vdd} 54u {vdd} 54.001u 0 68u 0 68.001u {vdd})
vazc azc_source 0 pwl(0 {vdd} 22u {vdd} 22.001u 0 34u 0 34.001u {vdd} 56u {vdd} 56.001u 0 68u 0 68.001u {vdd})
vlight light 0 pwl(0 0 23u 0 23.001u {vdd} 34u {vdd} 34.001u 0 57u 0 57.001u {vdd} 68u {vdd} 68.001u 0)
vclk clk_source 0 pwl(0 0 33u 0 33.001u {vdd} 34u {vdd} 34.001u 0 67u 0 67.001u {vdd} 68u {vdd} 68.001u 0)
raz az_source az 1k
razc azc_source azc 1k
rclk clk_source cmp_clk 1k

* gain word
vg0 g0_source 0 dc {vdd*b0}
rg0 g0_source g0 1k
vg1 g1_source 0 dc {vdd*b1}
rg1 g1_source g1 1k
vg2 g2_source 0 dc {vdd*b2}
rg2 g2_source g2 1k
vg3 g3_source 0 dc {vdd*b3}
rg3 g3_source g3 1k
vg4 g4_source 0 dc {vdd*b4}
rg4 g4_source g4 1k

xdut pd sel col out vref vref_col vth vtl az azc absmode g0 g1 g2 g3 g4 cmp_clk cmp_out iref vdd 0
+ logread_column
ccmp_out cmp_out 0 5f

.control
set num_threads=1
option gmin=1e-15
option method=gear
save v(out) v(light) v(cmp_clk) v(cmp_out) v(vdd)
tran 20n 67.5u
let out_dark = -1
let out_bright = -1
let decision_v = -1
meas tran out_dark find v(out) when v(light)=0.9 rise=2
meas tran out_bright find v(out) when v(cmp_clk)=0.9 rise=2
meas tran decision_v find v(cmp_out) at=67.4u
if out_dark lt 0 | out_bright lt 0 | decision_v lt 0
  echo "model read: out or cmp_out not measured"
  quit 1
end
let supply = v(vdd)[length(v(vdd)) - 1]
if abs(decision_v - supply/2) lt 0.4*supply
  echo "model read: cmp_out not at a logic level"
  quit 1
end
let read_decision = decision_v gt supply/2
let slope_mv_dec = (out_dark - out_bright) * 1000
echo "read_slope_mv_dec = $&slope_mv_dec"
echo "read_decision = $&read_decision"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
