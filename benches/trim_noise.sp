noise of one trim decision along the whole read path
.include $ROOT/cells/azstage.spice
.include $ROOT/cells/comparator.spice
.param light = 1n
.param stage_az = 0
.param comparator_az = 1

vsupply supply 0 {vdd}
rsupply supply vdd 2
cdecouple vdd 0 100p
iiref vdd iref dc 1u
xbias iref vbp vbn vcn ib_ota ib_buf ib_cmp vdd 0 bias

* pixel and column
cpd pd 0 80f
iph pd 0 dc {light} ac 1
rsel vdd sel 10k
xpixel pd sel far vbp vdd 0 pixel
xload far col 0 column_load
xsink col vbn vcn 0 column_sink

* references
vvref vref_source 0 0.75
rvref vref_source vref 200
cvref vref 0 20p
vvrefcol vref_col_source 0 0.75
rvrefcol vref_col_source vref_col 1k
cvrefcol vref_col 0 5p
vvth vth_source 0 1.0
rvth vth_source vth 500
cvth vth 0 5p
vvtl vtl_source 0 0.9
rvtl vtl_source vtl 500
cvtl vtl 0 5p

* static phases
vaze aze_source 0 {vdd * stage_az}
raze aze_source az_e 1k
vazeb azeb_source 0 {vdd * (1 - stage_az)}
razeb azeb_source az_eb 1k
vazd azd_source 0 {vdd * stage_az}
razd azd_source az_d 1k
vazdb azdb_source 0 {vdd * (1 - stage_az)}
razdb azdb_source az_db 1k
vamp amp_source 0 {vdd * (1 - stage_az)}
ramp amp_source amp 1k
vampb ampb_source 0 {vdd * stage_az}
rampb ampb_source ampb 1k
vsmc smp_col_source 0 {vdd}
rsmc smp_col_source smp_col 1k
vsmcb smp_colb_source 0 0
rsmcb smp_colb_source smp_colb 1k
vsmr smp_ref_source 0 0
rsmr smp_ref_source smp_ref 1k
vsmrb smp_refb_source 0 {vdd}
rsmrb smp_refb_source smp_refb 1k
vazce azce_source 0 {vdd * comparator_az}
razce azce_source azc_e 1k
vazceb azceb_source 0 {vdd * (1 - comparator_az)}
razceb azceb_source azc_eb 1k
vazcd azcd_source 0 {vdd * comparator_az}
razcd azcd_source azc_d 1k
vazcdb azcdb_source 0 {vdd * (1 - comparator_az)}
razcdb azcdb_source azc_db 1k
vcmp cmp_source 0 {vdd * (1 - comparator_az)}
rcmp cmp_source cmp 1k
vcmpb cmpb_source 0 {vdd * comparator_az}
rcmpb cmpb_source cmpb 1k
vclk clk_source 0 0
rclk clk_source cmp_clk 1k

* mid word 10000, which lies between the words trimmed at the corners
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 {vdd}

* gain stage, buffer and comparator
xstage col vref_col vref drv out g0 g1 g2 g3 g4 az_e az_eb az_d az_db amp ampb
+ smp_col smp_colb smp_ref smp_refb ib_ota vdd 0 azstage
xbuffer drv out ib_buf vdd 0 buffer
xcmp out vth vtl azc_e azc_eb azc_d azc_db cmp cmpb cmp_clk cmp_out ib_cmp vdd 0 comparator
ccmp_out cmp_out 0 5f

* operating point of the held nodes
* In amplify the summing node and, after release, the comparator inputs hold
* charge with no DC path, so noiseless resistors give them their auto-zero
* levels. The summing node takes 10 GOhm, because the leakage of its off
* switch would drop volts across more, and its pole near 40 Hz lies far below
* the 90 kHz that the decision's delay passes.
rhold_sn xstage.sn out 1e10 noisy=0
rhold_sig xcmp.xcore.sig_in xcmp.out1m 1e12 noisy=0
rhold_ref xcmp.xcore.ref_in xcmp.out1p 1e12 noisy=0
rhold_second_p xcmp.xcore.in2p xcmp.out2m 1e12 noisy=0
rhold_second_m xcmp.xcore.in2m xcmp.out2p 1e12 noisy=0

.control
set num_threads=1
option gmin=1e-15
* klu gives wrong noise in ngspice, so this deck solves with the sparse package
option sparse
let invalid = -1e30

* ngspice has no periodic noise analysis, so the decision is estimated from .noise
* at its sampling instants. The comparator stores the stage output when it
* releases (1 nA, stage amplifying) and the latch compares it at the strobe
* (10 nA). The stage's own auto-zero sample lies in both levels and cancels.
* comparator release to strobe, the release and bright states of trim_ctrl
let release_to_strobe = 11u

* column step of one decade
alterparam light = 10n
reset
op
let level = v(col)
set col_10n = "$&level"
alterparam light = 1n
reset
op
let level = v(col)
set col_1n = "$&level"

* charge held by the stage at its release
* printed only, since the comparator stores it with its own level
alterparam stage_az = 1
reset
noise v(xstage.ip, xstage.sn) iph dec 50 1 1g
let sampled = onoise_total
set stage_sample = "$&sampled"

* stage output at the comparator release
alterparam stage_az = 0
reset
noise v(out) iph dec 50 1 1g
setplot previous
set release_plot = "$curplot"

* comparator inputs at its release
noise v(xcmp.xcore.sig_in, xcmp.xcore.ref_in) iph dec 50 1 1g
let sampled = onoise_total
set comparator_sample = "$&sampled"
noise v(xcmp.xcore.in2p, xcmp.xcore.in2m) iph dec 50 1 1g
let sampled = onoise_total
set second_sample = "$&sampled"

* gains at the strobe
alterparam comparator_az = 0
alterparam light = 10n
reset
ac dec 50 1 1g
set ac_plot = "$curplot"
let column_level = mag(v(col))
let output_level = mag(v(out))
let input_level = mag(v(xcmp.xcore.sig_in) - v(xcmp.xcore.ref_in))
let first_level = mag(v(xcmp.out1p) - v(xcmp.out1m))
let preamp_level = mag(v(xcmp.out2p) - v(xcmp.out2m))
let gain_col = invalid
let gain_out = invalid
let gain_input = invalid
let gain_pre = invalid
let gain_first = invalid
meas ac gain_col find column_level at = 10k
meas ac gain_out find output_level at = 10k
meas ac gain_input find input_level at = 10k
meas ac gain_pre find preamp_level at = 10k
meas ac gain_first find first_level at = 10k
if gain_col le 0 or gain_out le 0 or gain_input le 0 or gain_pre le 0 or gain_first le 0
  echo "trim_noise: a gain measure failed"
  quit 1
end
let stage_gain = gain_out / gain_col
let plate_ratio = gain_input / gain_out
let preamp_gain = gain_pre / gain_input
set stage_gain = "$&stage_gain"
set plate_ratio = "$&plate_ratio"
set preamp_gain = "$&preamp_gain"
let first_gain = gain_first / gain_input
set first_gain = "$&first_gain"

* preamplifier output and stage output at the strobe
noise v(xcmp.out2p, xcmp.out2m) iph dec 50 1 1g
setplot previous
set preamp_plot = "$curplot"
noise v(out) iph dec 50 1 1g
setplot previous

* preamplifier's own noise at the strobe
* The stage output reaches the preamplifier output through the transfer of the ac
* run. Taking that share away leaves the comparator's own noise.
let to_preamp = {$ac_plot}.preamp_level / {$ac_plot}.output_level
let own = {$preamp_plot}.onoise_spectrum^2 - to_preamp^2 * onoise_spectrum^2
let own = own * (own gt 0)
let own_total = integ(own)
let strobe_col = sqrt(own_total[length(own_total) - 1]) / ($preamp_gain * $plate_ratio * $stage_gain)

* difference of the two instants, referred to the column
* The cross term takes the two densities as fully correlated at each frequency,
* which holds for the pixel's sources, and weights them by the cosine over the
* delay, averaged across each bin so that the grid does not alias it.
let release_density = ({$release_plot}.onoise_spectrum / $stage_gain)^2
let strobe_density = (onoise_spectrum / $stage_gain)^2
let bin = frequency * (10^(1/100) - 10^(-1/100))
let phase = 2 * pi * frequency * release_to_strobe
let spread = pi * bin * release_to_strobe
let coherence = cos(phase) * sin(spread) / spread
let difference = release_density + strobe_density - 2 * sqrt(release_density * strobe_density) * coherence
let difference_total = integ(difference)
let pixel_col = sqrt(difference_total[length(difference_total) - 1])

* comparator samples, referred to the column
* the second stage's sample reaches the input divided by the first stage's gain
let comparator_input = sqrt($comparator_sample^2 + ($second_sample / $first_gain)^2)
let comparator_col = comparator_input / ($plate_ratio * $stage_gain)
let sigma_decision = sqrt(pixel_col^2 + comparator_col^2 + strobe_col^2)

* nine-vote decision
* the majority of nine votes steepens the decision by 9 C(8,4) / 2^8 = 2.461
let step = $col_10n - $col_1n
let noise_decision_pct = 100 * sigma_decision / step
let vote9_3sigma_pct = 3 * noise_decision_pct / 2.461

let step_mv = step * 1e3
let stage_gain = $stage_gain
let plate_ratio = $plate_ratio
let preamp_gain = $preamp_gain
let stage_sample_uv = $stage_sample * 1e6
let column_uv = pixel_col * 1e6
let comparator_release_uv = comparator_col * 1e6
let comparator_strobe_uv = strobe_col * 1e6
let sigma_decision_uv = sigma_decision * 1e6
print step_mv stage_gain plate_ratio preamp_gain
print stage_sample_uv column_uv comparator_release_uv comparator_strobe_uv sigma_decision_uv
print noise_decision_pct vote9_3sigma_pct
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
