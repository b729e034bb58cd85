ota_loop: stage loop broken at the stage's out port by Tian's method
.include $ROOT/cells/azstage.spice
.param az=1 b0=1 b1=1 b2=1 b3=1 b4=1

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

* column source
vcol col_s 0 dc 0.6
rcol col_s col 10k
* wire and idle pixels only, since the stage brings its own 0.85 pF of the 1.65 pF column
ccol col 0 0.8p

* phases held static
* az = 1 holds auto-zero, az = 0 amplify. In amplify sn has no DC path, so az_e
* is held by a replica of the summing-node switch at 100 pA, which leaves the
* switch near 0.3 GOhm between out and sn. Its pole lies near 1 kHz, far below the
* crossing, and nothing of the bench sits inside the stage.
ireplica vdd az_replica dc 100p
xreplica az_replica az_replica vref 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
eaze aze_replica 0 az_replica 0 {1-az}
vaze aze_s aze_replica dc {vdd*az}
raze aze_s az_e 1k
vazeb azeb_s 0 dc {vdd*(1-az)}
razeb azeb_s az_eb 1k
vazd azd_s 0 dc {vdd*az}
razd azd_s az_d 1k
vazdb azdb_s 0 dc {vdd*(1-az)}
razdb azdb_s az_db 1k
vamp amp_s 0 dc {vdd*(1-az)}
ramp amp_s amp 1k
vampb ampb_s 0 dc {vdd*az}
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

xstage col vref_col vref drv stage_out g0 g1 g2 g3 g4 az_e az_eb az_d az_db amp ampb smp_col smp_colb smp_ref smp_refb ib vdd 0 azstage

* loop probe between the buffer and the stage
vprobe stage_out out dc 0 ac 0
iprobe 0 out dc 0 ac 0

* buffer and load
xbuf drv out ibbuf vdd 0 buffer
cload out 0 2p

.control
set num_threads=1
save v(out) v(stage_out) i(vprobe)
let mode = 0
while mode < 3
  if mode = 0
    alterparam az=1
  else
    alterparam az=0
  end
  if mode = 1
    alterparam b0=0
    alterparam b1=0
    alterparam b2=0
    alterparam b3=0
    alterparam b4=0
  else
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
  end
  reset

  op
  let out_op = v(out)
  echo "out_op_v = $&out_op"

  * voltage injection, then current injection
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1k 1g
  set vplot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1k 1g

  * double-injection loop gain, returned over injected
  let tv = -{$vplot}.v(out)/{$vplot}.v(stage_out)
  let ti = (1 + i(vprobe))/(-i(vprobe))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let ugf_hz = -1
  let phase_deg = 0
  meas ac ugf_hz when loopdb=0
  if ugf_hz lt 0
    echo "ota_loop: no unity-gain crossing in mode $&mode"
    quit 1
  end
  meas ac phase_deg find loopph at=ugf_hz
  let pm = 180 + phase_deg
  let ugf_mhz = ugf_hz/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
  destroy all
  let mode = mode + 1
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
