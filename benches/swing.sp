logread column absolute reads at 10 pA and 100 nA
.include $ROOT/cells/azstage.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/logread_column.spice
.include $ROOT/benches/column_env.inc

* absolute mode: the input plates take vref_col during auto-zero
iphoto pd 0 dc 10p pulse(10p 100n 25u 10n 10n 1 2)
bkelvin kelvin 0 v = temper + 273.15
vabs absmode_source 0 {vdd}
rabs absmode_source absmode 1k
vaz az_source 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
raz az_source az 1k
vazc azc_source 0 {vdd}
razc azc_source azc 1k
vclk clk_source 0 0
rclk clk_source cmp_clk 1k

vg0 g0_source 0 0
vg1 g1_source 0 0
vg2 g2_source 0 0
vg3 g3_source 0 0
vg4 g4_source 0 0
rg0 g0_source g0 1k
rg1 g1_source g1 1k
rg2 g2_source g2 1k
rg3 g3_source g3 1k
rg4 g4_source g4 1k
ccmp_in cmp_out 0 5f

xdut pd sel col out vref vref_col vth vtl az azc absmode g0 g1 g2 g3 g4 cmp_clk cmp_out iref vdd 0
+ logread_column

.control
set num_threads=1
option gmin=1e-15
option method=gear

* word of a 27 C trim, from the column slope at 1 nA and 10 nA
alter iphoto dc = 1n
op
let level = v(col)
set col_1n = "$&level"
alter iphoto dc = 10n
op
let gain_trim = 0.1 * (v(kelvin) / 300.15) / (v(col) - $col_1n)
let code = floor(gain_trim * 47 - 56 + 0.5)
if code lt 0
  let code = 0
end
if code gt 31
  let code = 31
end
set code = "$&code"
let rest = code
if rest ge 16
  alter vg4 dc = {vdd}
  let rest = rest - 16
end
if rest ge 8
  alter vg3 dc = {vdd}
  let rest = rest - 8
end
if rest ge 4
  alter vg2 dc = {vdd}
  let rest = rest - 4
end
if rest ge 2
  alter vg1 dc = {vdd}
  let rest = rest - 2
end
if rest ge 1
  alter vg0 dc = {vdd}
end

* vref_col at the column's own dark level
alter iphoto dc = 10p
op
let level = v(col)
set col_dark = "$&level"
alter vvrefcol dc = $col_dark

save v(out) v(xdut.drv) v(vref) v(col)
tran 20n 45u
meas tran out_az find v(out) at=19u
meas tran vref_az find v(vref) at=19u
meas tran drv_az find v(xdut.drv) at=19u
meas tran out_dark_v find v(out) at=24u
meas tran out_bright_v find v(out) at=44u
let az_error_mv = abs(out_az - vref_az) * 1000
let sink_margin_mv = (out_bright_v - 0.2) * 1000
echo "code = $code"
echo "col_dark_v = $col_dark"
print drv_az az_error_mv out_dark_v out_bright_v sink_margin_mv
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
