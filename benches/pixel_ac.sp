pixel small-signal response
vsupply supply 0 {vdd}
rsupply supply vdd 10

iiref vdd iref dc 1u
xbias iref vbp vbn vcn ib_ota ib_buf ib_cmp vdd 0 bias
xota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

cpd pd 0 80f
iph pd 0 dc 1n ac 1

rsel vdd sel 10k
xpixel pd sel far vbp vdd 0 pixel
xload far near 0 column_load
xsink near vbn vcn 0 column_sink
* gain stage input, estimated with its bottom-plate parasitics
cstage near 0 0.85p

.control
set num_threads=1
option gmin=1e-15
save v(xpixel.vo)
let invalid = -1e30

* every figure is read at vo, because the column's own pole near 8 MHz hides the loop's peaking
foreach current 10p 100p 1n 10n 100n
  alter iph dc = $current
  ac dec 50 1 1g
  let response = vdb(xpixel.vo)
  let low_db = response[0]
  let peak = vecmax(response) - low_db
  if peak lt 0
    let peak = 0
  end
  echo "peak_db = $&peak"

  if $current = 1n
    let corner_hz = invalid
    let level = low_db - 3
    meas ac corner_hz when response = $&level fall = 1
    if corner_hz = invalid
      echo "pixel_ac: 3 dB measure failed"
      quit 1
    end
    let f3db_khz = corner_hz / 1e3
    print f3db_khz
  end

  * loop phase margin, estimated
  * The loop is closed inside the cell and cannot be opened from a port, so the
  * closed-loop response is fitted with two poles: at the natural frequency its
  * phase has turned by 90 degrees and its magnitude is Q times the low-frequency
  * level. A two-pole loop with that Q has pm = atan(2z / sqrt(sqrt(1 + 4z^4) - 2z^2)), z = 1/2Q.
  if $current = 100n
    let turn = (cph(v(xpixel.vo)) - cph(v(xpixel.vo))[0]) * 180 / pi
    let natural_hz = invalid
    meas ac natural_hz when turn = -90 fall = 1
    if natural_hz = invalid
      echo "pixel_ac: 90 degree point not found"
      quit 1
    end
    let magnitude_db = invalid
    meas ac magnitude_db find response at = $&natural_hz
    if magnitude_db = invalid
      echo "pixel_ac: level at the natural frequency not found"
      quit 1
    end
    let q = 10^((magnitude_db - low_db) / 20)
    let z = 1 / (2 * q)
    let loop_pm_deg = atan(2 * z / sqrt(sqrt(1 + 4 * z^4) - 2 * z^2)) * 180 / pi
    let natural_mhz = natural_hz / 1e6
    print natural_mhz q loop_pm_deg
  end
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
