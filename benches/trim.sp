logread column production trim with trim_ctrl in d_cosim
.include $ROOT/cells/azstage.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/logread_column.spice

.include $ROOT/benches/column_env.inc

* waveforms written for the datasheet's record when record is 1
.param record=0
vrecord record 0 {record}

* photocurrent of 1 nA, or 10 nA while light is high
bphoto pd 0 i = 1n + 9n * v(light) / {vdd}

* normal mode
vabs absmode_source 0 0
rabs absmode_source absmode 1k

* clock, reset and start
* The 1 MHz clock is an event-driven oscillator that reaches only the
* controller, because an analog pulse restarts the time step of the whole
* column at each of its 424 edges.
vclk_rate clk_rate 0 1
aclk clk_rate clk_d clock
.model clock d_osc(cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0
+ rise_delay=2n fall_delay=2n)
vrst rst_n 0 pwl(0 0 1.2u 0 1.202u {vdd})
vstart start 0 pwl(0 0 2.2u 0 2.202u {vdd} 3.2u {vdd} 3.202u 0)

* trim controller, in Icarus
ain [cmp_out start rst_n] [cmp_d start_d rst_d] bridge_in
adut [cmp_d start_d rst_d clk_d]
+ [error_d done_d busy_d light_d cmp_clk_d azc_d az_d g4_d g3_d g2_d g1_d g0_d] controller
aout [error_d done_d busy_d light_d cmp_clk_d azc_d az_d g4_d g3_d g2_d g1_d g0_d]
+ [range_error done busy light cmp_clk_ctl azc_ctl az_ctl g4_ctl g3_ctl g2_ctl g1_ctl g0_ctl] bridge_out
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_cosim.vvp"]
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
ccmp_in cmp_out 0 5f

* controller drive into the macro, as a small standard cell
raz az_ctl az 1k
razc azc_ctl azc 1k
rclk cmp_clk_ctl cmp_clk 1k
rg0 g0_ctl g0 1k
rg1 g1_ctl g1 1k
rg2 g2_ctl g2 1k
rg3 g3_ctl g3 1k
rg4 g4_ctl g4 1k

xdut pd sel col out vref vref_col vth vtl az azc absmode g0 g1 g2 g3 g4 cmp_clk cmp_out iref vdd 0
+ logread_column

.control
set num_threads=1
option gmin=1e-15
option method=gear
save v(out) v(col) v(light) v(cmp_clk) v(done) v(range_error) v(g0) v(g1) v(g2) v(g3) v(g4) v(cmp_out) v(az) v(azc)
+ v(record)
tran 100n 212u
if v(record)[0] gt 0.5
  wrdata trim_wave.txt v(g4) v(g3) v(g2) v(g1) v(g0) v(light) v(cmp_clk) v(out) v(cmp_out)
end

* verification read: the sixth acquisition, at the final word
meas tran out_dark find v(out) when v(light)=0.9 rise=6
meas tran out_bright find v(out) when v(cmp_clk)=0.9 rise=6
meas tran done_end find v(done) at=211u
meas tran error_end find v(range_error) at=211u
meas tran b0 find v(g0) at=211u
meas tran b1 find v(g1) at=211u
meas tran b2 find v(g2) at=211u
meas tran b3 find v(g3) at=211u
meas tran b4 find v(g4) at=211u
if done_end lt 0.9
  echo "trim: done was not raised"
  quit 1
end
let slope_mv_dec = (out_dark - out_bright) * 1000
let code = (b0 gt 0.9) + 2 * (b1 gt 0.9) + 4 * (b2 gt 0.9) + 8 * (b3 gt 0.9) + 16 * (b4 gt 0.9)
let range_error = error_end gt 0.9
print slope_mv_dec code range_error
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
