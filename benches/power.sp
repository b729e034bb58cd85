logread column supply power over one read cycle
.include $ROOT/cells/azstage.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/logread_column.spice
.include $ROOT/benches/column_env.inc

* one acquisition of the trim after a first strobe, which settles the latch
* that the operating point leaves balanced: 1 nA, auto-zero, release, 10 nA, strobe
vlight light 0 pwl(0 0 25u 0 25.001u {vdd})
bphoto pd 0 i = 1n + 9n * v(light) / {vdd}
vaz az_source 0 pwl(0 {vdd} 22u {vdd} 22.002u 0)
raz az_source az 1k
vazc azc_source 0 pwl(0 {vdd} 24u {vdd} 24.002u 0)
razc azc_source azc 1k
vclk clk_source 0 pwl(0 0 0.5u 0 0.502u {vdd} 1.5u {vdd} 1.502u 0 35u 0 35.002u {vdd} 36u {vdd} 36.002u 0)
rclk clk_source cmp_clk 1k
vabs absmode_source 0 0
rabs absmode_source absmode 1k

* mid word 10000
vg0 g0_source 0 0
vg1 g1_source 0 0
vg2 g2_source 0 0
vg3 g3_source 0 0
vg4 g4_source 0 {vdd}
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
save i(vsupply) v(vdd_source)
tran 20n 36.5u
meas tran supply_current avg i(vsupply) from=2u to=36u
meas tran supply_volts find v(vdd_source) at=1u
let supply_uw = -supply_current * supply_volts * 1e6
print supply_uw
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
