stage_swing: output swing of the stage from vref down to 0.29 V at word 31
.include $ROOT/cells/azstage.spice
.param b0=1 b1=1 b2=1 b3=1 b4=1
* the gain is taken from a 10 mV step, which needs a tighter tolerance than the default
.options reltol=1e-4

vsupply supply 0 dc {vdd}
rsupply supply vdd 10
iib vdd ib dc 1u
iibbuf vdd ibbuf dc 1u

* references
vvref vref_s 0 dc 0.75
rvref vref_s vref 1k
cvref vref 0 10p
vvrefcol vref_col_s 0 dc 0.6
rvrefcol vref_col_s vref_col 1k

* column, a 10 mV gain step and then a ramp that ideally takes out to 0.29 V
vcol col_s 0 pwl(0 0.6 3u 0.6 3.02u 0.61 5u 0.61 7u 0.849 10u 0.849)
rcol col_s col 10k
* wire and idle pixels only, since the stage brings its own 0.85 pF of the 1.65 pF column
ccol col 0 0.8p

* phases
vaze aze_s 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
raze aze_s az_e 1k
vazeb azeb_s 0 pwl(0 0 2u 0 2.002u {vdd})
razeb azeb_s az_eb 1k
vazd azd_s 0 pwl(0 {vdd} 2.01u {vdd} 2.012u 0)
razd azd_s az_d 1k
vazdb azdb_s 0 pwl(0 0 2.01u 0 2.012u {vdd})
razdb azdb_s az_db 1k
vamp amp_s 0 pwl(0 0 2.02u 0 2.022u {vdd})
ramp amp_s amp 1k
vampb ampb_s 0 pwl(0 {vdd} 2.02u {vdd} 2.022u 0)
rampb ampb_s ampb 1k
vsmc smc_s 0 dc {vdd}
rsmc smc_s smp_col 1k
vsmcb smcb_s 0 dc 0
rsmcb smcb_s smp_colb 1k
vsmr smr_s 0 dc 0
rsmr smr_s smp_ref 1k
vsmrb smrb_s 0 dc {vdd}
rsmrb smrb_s smp_refb 1k

* gain word
vg0 g0_s 0 dc {vdd*b0}
rg0 g0_s g0 1k
vg1 g1_s 0 dc {vdd*b1}
rg1 g1_s g1 1k
vg2 g2_s 0 dc {vdd*b2}
rg2 g2_s g2 1k
vg3 g3_s 0 dc {vdd*b3}
rg3 g3_s g3 1k
vg4 g4_s 0 dc {vdd*b4}
rg4 g4_s g4 1k

xstage col vref_col vref drv out g0 g1 g2 g3 g4 az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb ib vdd 0 azstage
xbuf drv out ibbuf vdd 0 buffer
cload out 0 2p

.control
set num_threads=1
save v(out) v(col) v(drv)
tran 2n 10u
meas tran drv_max_v find v(drv) at=1.9u
meas tran out_release find v(out) at=2.9u
meas tran col_release find v(col) at=2.9u
meas tran out_step find v(out) at=4.9u
meas tran col_step find v(col) at=4.9u
meas tran out_end find v(out) at=9.9u
meas tran col_end find v(col) at=9.9u
meas tran out_min_v min v(out) from=3u to=9.9u
let gain = -(out_step - out_release)/(col_step - col_release)
let out_ideal = out_release - gain*(col_end - col_release)
let swing_err_mv = 1000*abs(out_end - out_ideal)
echo "out_min_v = $&out_min_v"
echo "drv_max_v = $&drv_max_v"
echo "swing_err_mv = $&swing_err_mv"
print gain out_ideal
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
