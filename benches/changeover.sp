changeover: absolute read with the column held at vref_col, against the same read without the changeover
.include $ROOT/cells/azstage.spice
.include $ROOT/cells/buffer.spice
.param absm=1 b0=0 b1=0 b2=0 b3=0 b4=0 level=0.6 apart=0
* the error sought is a few tenths of a millivolt at out, so the tolerance is tight
.options reltol=1e-5

vsupply supply 0 dc {vdd}
rsupply supply vdd 2
iiref vdd iref dc 1u

* references, as the column's bench holds them
vvref vref_s 0 dc 0.75
rvref vref_s vref 200
cvref vref 0 20p
vvrefcol vref_col_s 0 dc {level}
rvrefcol vref_col_s vref_col 1k
cvrefcol vref_col 0 5p

* column held at vref_col through the auto-zero and the changeover, then stepped up by 20 mV for the gain
vcol col_s 0 pwl(0 {level+apart} 6u {level+apart} 6.02u {level+apart+0.02})
rcol col_s col 10k
* wire and idle pixels only, since the stage brings its own input
ccol col 0 0.8p

* stage auto-zero released at 3 us; the phases block makes every switch phase from az and absmode
vaz az_s 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
raz az_s az 1k
vazc azc_s 0 dc {vdd}
razc azc_s azc 1k
vabs abs_s 0 dc {vdd*absm}
rabs abs_s absmode 1k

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

xbias iref vbp_pix vbn_col vcn_col ib_ota ib_buf ib_cmp vdd 0 bias
xphases az azc absmode az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb
+ azc_e azc_eb azc_d azc_db cmp cmpb vdd 0 phases
xstage col vref_col vref drv out g0 g1 g2 g3 g4 az_e az_eb az_d az_db amp ampb
+ smp_col smp_colb smp_ref smp_refb ib_ota vdd 0 azstage
xbuf drv out ib_buf vdd 0 buffer
cload out 0 2p

.control
set num_threads=1
save v(out) v(col)
set worst_text = 0
set worst_read = 0
foreach word 0 31
  let bit0 = $word - 2*floor($word/2)
  let bit1 = floor($word/2) - 2*floor($word/4)
  let bit2 = floor($word/4) - 2*floor($word/8)
  let bit3 = floor($word/8) - 2*floor($word/16)
  let bit4 = floor($word/16)
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  alterparam b3=$&bit3
  alterparam b4=$&bit4
  foreach level 0.6 0.9
    alterparam level=$level
    * absolute mode: the input plates hold vref_col in auto-zero and take col after it
    alterparam absm=1
    reset
    tran 2n 8u
    let out_read = -1
    let out_step = -1
    let col_read = -1
    let col_step = -1
    meas tran out_read find v(out) at=5.9u
    meas tran out_step find v(out) at=8u
    meas tran col_read find v(col) at=5.9u
    meas tran col_step find v(col) at=8u
    if out_read lt 0 | out_step lt 0 | col_read lt 0 | col_step lt 0
      echo "changeover: a level was not measured at word $word"
      quit 1
    end
    let gain = -(out_step - out_read)/(col_step - col_read)
    set gain_text = "$&gain"
    set abs_text = "$&out_read"
    destroy all
    * normal mode: the input plates stay on col, which is the same voltage
    alterparam absm=0
    reset
    tran 2n 8u
    let out_read = -1
    meas tran out_read find v(out) at=5.9u
    if out_read lt 0
      echo "changeover: a level was not measured at word $word"
      quit 1
    end
    let error = 1000*abs($abs_text - out_read)/$gain_text
    echo "gain_word{$word}_at{$level} = $gain_text"
    echo "changeover_word{$word}_at{$level}_mv = $&error"
    if error gt $worst_text
      set worst_text = "$&error"
    end
    set normal_text = "$&out_read"
    destroy all

    * absolute read with col 0.15 V above vref_col, against vref - G (col - vref_col)
    alterparam absm=1
    alterparam apart=0.15
    reset
    tran 2n 6u
    let out_read = -1
    meas tran out_read find v(out) at=5.9u
    if out_read lt 0
      echo "changeover: a level was not measured at word $word"
      quit 1
    end
    let error = 1000*abs((out_read - $normal_text)/$gain_text + 0.15)
    echo "read_word{$word}_at{$level}_mv = $&error"
    if error gt $worst_read
      set worst_read = "$&error"
    end
    alterparam apart=0
    destroy all
  end
end
echo "changeover_mv = $worst_text"
echo "abs_read_err_mv = $worst_read"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
