model parameters of the gain stage
.param b0=0 b1=0 b2=0 b3=0 b4=0
* each bit's weight is a difference of two gains, needed to 0.01 %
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

* column, stepped up by 50 mV after release
vcol col_s 0 pwl(0 0.6 3u 0.6 3.02u 0.65)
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
save v(out) v(col)
foreach code 0 1 2 4 8 16 31
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16)
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  alterparam b3=$&bit3
  alterparam b4=$&bit4
  reset
  tran 2n 5u
  meas tran out_before find v(out) at=2.9u
  meas tran out_after find v(out) at=5u
  meas tran col_before find v(col) at=2.9u
  meas tran col_after find v(col) at=5u
  let gain = -(out_after - out_before)/(col_after - col_before)
  echo "gain_word_$code = $&gain"
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
