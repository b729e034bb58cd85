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
save v(near)
let invalid = -1e30

foreach current 10p 100p 1n 10n 100n
  alter iph dc = $current
  ac dec 20 1 100meg
  let response = vdb(near)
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
end
.endc
.end
