Design review
=============

The plan was broken by reviewers who saw only the requirements and the plan.
Each finding is kept below with the case that failed, its severity, the fix
now in the design and the run that covers it. Findings R1 to R7 come from the
first review of the architecture. Findings N1 onward come from a second
reading of the plan, which simulated nothing.

Severity is high where a row of the specification would be missed, medium
where margin is lost, and low where only a figure would be reported wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A 4 fF capacitor unit cannot be drawn. Magic's generator clamps
       cap_mim_m3_1 to 2 um by 2 um (9.3 fF at tt), so the extracted gain
       would differ from the schematic.
     - high
     - Every capacitor of the array is built from one 2 um by 2 um unit:
       C0 of 56 units, bits of 1 to 16 units and Cf of 47 units. The column
       budget takes the full input capacitance.
     - gain bench (gain_code0 and step_max_pct at every corner); column
       bench (settle_err_mv with the full azstage input on the column)
   * - R2
     - The binary search truncates. It keeps the largest word whose step is
       below the reference, so the error is one-sided and reaches one whole
       step (1.79 %).
     - high
     - The reference step reaches the preamplifier 0.8 % larger than the
       signal step, which centres the search to plus or minus half a step.
       A larger reference capacitor alone does nothing, because the step on
       each input follows C/(C + Cp) and Cp was a few fF. Each input carries
       a matched Cp equal to Cs, and Cr is 1.6 % larger than Cs.
     - trim bench (code and slope_mv_dec of the verification read at every
       trim condition); cmp_decide bench (cmp_flip_pct, a row of the
       project's own)
   * - R3
     - A loop gain A times kappa of 3.4 or less leaves Vpd moving with the
       light and cuts the column slope below the gain range.
     - high
     - A times kappa of 30 or more, with the amplifier at 0.5 uA and a
       Miller capacitor from its output to pd that splits the poles.
     - pixel_ac bench (f3db_khz at 1 nA, peak_db at each decade from 10 pA
       to 100 nA); startup bench at 10 pA
   * - R4
     - A long, narrow feedback device reaches an inversion coefficient near
       2 at 100 nA, which bends the top decade off the log line.
     - high
     - The feedback device has a W/L of 2 or more, so it stays in weak
       inversion up to 100 nA.
     - lin bench (dev_dec, col_low_v and col_high_v at every corner)
   * - R5
     - The OTA cannot reach its auto-zero level at ss_cold when the buffer's
       body sits at vss, and a full-range absolute read at 70 C has no room
       below vref.
     - high
     - The buffer's body is tied to its source, vref is 0.75 V, and the
       OTA's PMOS source and cascode each keep at most 0.12 V.
     - ota_loop bench (pm_deg in auto-zero); swing bench (absolute reads
       at 10 pA and 100 nA)
   * - R6
     - The pixel window is about 0.1 V short between ff_hot at 10 pA and
       ss_cold at 100 nA, and a thick-threshold row switch caps Vo.
     - high
     - A low-voltage cascoded sink that holds its current down to 0.2 V, a
       pixel load in weak inversion, an lvt row switch and Vo(10 pA) near
       0.85 V at tt.
     - lin bench (col_low_v and col_high_v at every corner)
   * - R7
     - A slope outside the gain range ends at word 31 or 0 with done raised,
       and nothing shows that the target was missed.
     - medium
     - trim_ctrl raises range_error with done when the verification read at
       word 31 still finds the step below the reference, or at word 0 still
       finds it above.
     - trim bench (range_error); logic bench (decision held at 1 and at 0,
       and 4 and 5 of the verification read's 9 votes inverted)
   * - N1
     - Pixel noise was missing from the trim budget, and each bit rested on
       one decision that compares two independent noisy samples. The
       estimate of kT/(kappa Cm) gave 0.64 % of the step for each decision,
       so 3.8 % at three sigma against 3 %.
     - high
     - trim_ctrl decides each bit and the verification read by the majority
       of VOTES full acquisitions, 9 in the product and 1 in transistor runs.
       The noise is estimated from .noise along the whole decision (the
       column at the comparator's release and at the strobe, both through
       the amplifying stage, and the comparator's own sampled noise). With
       the 103 fF Miller capacitor, the 2 uA pixel amplifier and the
       decoupled bias lines of V4, a nine-vote decision carries at most
       0.93 % at three sigma (ss_cold) against the 1.1 % share. Closed.
     - trim_noise bench (vote9_3sigma_pct, a row of the project's own) at
       every corner; trim_ctrl's Icarus bench (majority with 4 and 5 of 9
       votes wrong)

Review of the changed plan
--------------------------

The first cut changed the plan in four places: a majority vote of VOTES
acquisitions for each bit of the trim, the pixel's operating point (Vo near
0.95 V at 10 pA and a feedback device of W/L 16), the stage's switches and
OTA, and the comparator's reference plate and preamplifier. A reviewer who
saw only the specification and the changed plan worked cases through these
changes by hand, without simulation. Its findings follow, with what the
simulations of this commit show.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C1
     - Pixel loop at 100 nA: an input device estimated in moderate inversion
       gives a split pole of 8 to 9.5 MHz against a loop crossing of 9 to
       11.5 MHz, so 36 to 44 degrees of margin.
     - high
     - None. The simulation does not show the case: the closed-loop peaking
       at 100 nA is at most 0.22 dB (ff_hot). The gm of the hand estimate was
       not compared with the device models.
     - pixel_ac bench (peak_db at each decade, every corner)
   * - C2
     - Bright end at ss_cold: with Vo(10 pA) raised to 0.95 V, Vo(100 nA)
       was estimated at 1.46 V against a 1.50 V ceiling.
     - medium
     - None. The lin bench reads Vo(100 nA) of 1.358 V at ss_cold, 142 mV
       under the ceiling, and a deviation of 0.020 decade.
     - lin bench (vo_bright_v, col_high_v, dev_dec)
   * - C3
     - The 0.8 % larger reference capacitor is diluted by the few fF of the
       preamplifier inputs, so the search is not centred and quantisation
       reaches one whole step.
     - medium
     - Fixed, and since redesigned under V3. The signal and reference plates
       drive their floating inputs directly and the signal input carries
       4.3 fF more to vss, so the flip point is +0.787 % at tt, +0.829 % at
       ss_cold and +0.737 % at ff_hot. The plates' mismatch is drawn in the
       30 mismatch samples of the flip point, whose sigma is 0.131 %.
     - cmp_decide bench (rows search_centring and flip_sigma); trim bench
       (code)
   * - C4
     - Noise: one decision carries at least 0.6 mV, so nine votes still give
       1.5 % to 2 % at three sigma against a budget that assumed 0.9 %, and
       the verification read is one noisy acquisition.
     - medium
     - Closed with N1 and V4. The verification read that sets the range
       flag is a majority of VOTES acquisitions, as every bit is, and a
       nine-vote decision carries at most 0.93 % at three sigma.
     - trim_noise bench (row trim_noise) at every corner
   * - C5
     - range_error at the ends of the word: the verification read at word 31
       repeats the test that brought the search there, so it is always
       raised, and at word 0 the test is against the reference, not against
       the 3 % limit.
     - low
     - None in this cut. The flag is conservative: it never reports a part
       outside the range as trimmed, which is its purpose, and no corner of
       the trim reaches either end (words 4 to 23). Bench levels at 97 mV and
       103 mV would make it exact.
     - trim bench (range_error); logic bench (slopes of 0.054 and
       0.085 V/decade, decision held at 1 and at 0)
   * - C6
     - Preamplifier tail headroom at ss_cold and 1.62 V with diode loads and
       a gain of 8, unproven without a threshold from the models.
     - medium
     - None. The tail keeps 0.41 V at ss_cold, and the comparator decides
       correctly there.
     - cmp_decide bench at ss_cold (decisions and cmp_flip_pct)
   * - C7
     - The 0.5 pF on the reference plate does not make it as stiff as the
       signal plate, which the buffer holds through 2 pF.
     - low
     - The comment in the comparator netlist is corrected. Both switches are
       closed at the strobe, so the figure is not affected.
     - cmp_decide bench

Review of the first cut
-----------------------

The whole column of the first cut was rerun at tt, ss_cold and ff_hot with
its waveforms and netlists read. Three of its figures did not hold, and three
of its benches could not serve the drawn stage or were out of proportion.
Figures below are from the schematic unless the extracted stage is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - pixel_ac at 100 nA read its peaking on the column, behind the pole
       of the follower and 1.65 pF near 8 MHz, and reported 0.22 dB. Read
       at the pixel output vo, the loop peaked by 1.41 dB at tt, 1.65 dB at
       ff_hot and 1.88 dB at ff, 1.98 V and 0 C, against 1.5 dB.
     - high
     - The bench reads peak_db at v(xpixel.vo) at every decade and estimates
       the loop's phase margin at 100 nA from a two-pole fit at the same
       node. The Miller capacitor is 103 fF and the amplifier runs at 2 uA,
       so no decade peaks at any corner or crossing, the bandwidth at 1 nA
       is 33 kHz or more and the dark start-up stays under 880 us.
     - pixel_ac bench (peak_db, loop_pm_deg, f3db_khz) at every corner;
       startup bench; the planted fault miller_to_vss
   * - V2
     - cmp_decide with 30 mismatch samples at tt: the flip point's sigma
       was 2.05 % against 0.23 %, because the latch's offset was never
       stored and reached the input through a preamplifier gain of about 8
       behind two halving dividers. Two of eight mismatch trims fell outside
       97 to 103 mV/decade.
     - high
     - Two auto-zeroed preamplifier stages of gain about 9 sit ahead of a
       larger latch (input pair 8/1, cross-coupled pairs 2/0.3). The second
       stage stores the first stage's output, so the first stage's residual
       cancels and the latch's offset is divided by both gains. The flip
       point's sigma is 0.131 % (30 samples, tt), from 0.522 % to 0.973 %.
       The 30 mismatch trims read 100.23 to 100.66 mV/decade on the stage
       drawn as a column, extracted, in the CI run of this commit, 99.48 to
       99.83 on the first drawn stage, and 99.23 to 100.76 on the schematic
       stage before it was drawn.
     - cmp_decide with 30 samples (row flip_sigma); trim with 30 samples
       (row trim_mismatch); cmp_loop at every corner
   * - V3
     - The four 10 um centring plates carried 0.28 % sigma each, so the
       ratio that centres the search moved by 0.84 % at three sigma.
     - high
     - The 16 um signal and reference plates drive their floating inputs
       directly, so a step arrives whole and the plates count only through
       the input's small parasitic share. The signal input carries 4.3 fF
       more to vss than the reference input, 0.8 % of the input
       capacitance. Note that the kit's models draw MIM mismatch as 0.47 %
       over the square root of the area in um2, well below the 2.8 % the
       finding assumed, so its 0.84 % was itself high.
     - cmp_decide with 30 samples (row flip_sigma) and without mismatch at
       every corner (row search_centring)
   * - V4
     - The trim noise estimate left out the stage and the comparator and
       read 1.77 % at three sigma after nine votes against 1.1 %.
     - high
     - The estimate now follows the decision from the comparator's release
       (1 nA) to the strobe (10 nA), both through the amplifying stage,
       and adds the comparator's sampled noise, referred to the column by
       the stage gain measured in the same run. The stage's own auto-zero
       sample lies in both levels that the latch compares and cancels. The
       bias lines are decoupled with MIM capacitors, the Miller capacitor is
       103 fF and the amplifier carries 2 uA. VOTES stays at 9.
     - trim_noise bench (vote9_3sigma_pct) at every corner
   * - V5
     - The offset bench referred the output offset to the column by an
       ideal 72/47 at word 16 alone.
     - low
     - The bench measures the stage gain from a column step in the same run
       at words 0, 16 and 31, and reports the worst word for each sample.
     - offset bench with 30 samples (rows offset, offset_stretch,
       offset_before)
   * - V6
     - ota_loop rebuilt the stage from its cells to open the loop at the
       summing node, so it could not simulate the drawn stage.
     - medium
     - The loop is opened at the stage's out port, between the buffer and
       the stage. A bench replica of the summing-node switch biases az_e in
       amplify, so the summing node keeps a DC path of about 0.3 GOhm.
     - ota_loop bench on the extracted stage at every corner
   * - V7
     - benches/phases.sp was 643 lines of repeated measures.
     - low
     - The bench is one page that loops over the ten changeovers and the
       sixteen gates and prints the same figures (2.845 ns at tt and
       2.261 ns at ff_hot, as before).
     - phases bench (gap_min_ns) at every corner

Review of the second changed plan
---------------------------------

The pixel loop, the noise model of a trim decision, the comparator and the
drawn stage changed the plan again. A reviewer who saw only the
specification and the changed plan worked cases through them by hand and
with small ngspice decks of its own, on sizes that it had to assume where the
plan gave none. Its findings follow, with what the runs of this commit show.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - The trim sets the 1 nA to 10 nA step, while the best-fit slope from
       10 pA to 100 nA is about 1 % lower, because the local slope grows
       with the current. Read as the fitted slope, a trimmed column could
       fall 3.1 % to 3.6 % low.
     - low
     - None. The slope row reads the trimmed step between the bench
       photocurrents of the trim, 1 nA and 10 nA, in the verification read,
       and the linearity row bounds the deviation from the fitted line
       separately. The first review measured the two slopes within 0.8 % of
       each other.
     - trim bench (slope_mv_dec); lin bench (dev_dec)
   * - D2
     - The centring is divided by the whole input node, about 0.71 %, not
       0.8 %, and the search's error at word 0 reaches the centring less one
       whole step of 1.79 %, about -1.0 %, which the linear budget of
       exactly 3 % does not hold.
     - medium
     - The centring was set in simulation with the real input node, and the
       flip point reads 0.787 % at tt, 0.829 % at ss_cold and 0.737 % at
       ff_hot. The trims at 27 C end at words 12 to 15 and the corner trims
       at words 3 to 23, and the 30 mismatch trims lie within 0.8 % of 100 mV/decade. The
       quantisation bound at word 0 is taken as stated.
     - cmp_decide bench (row search_centring); trim with 30 samples (row
       trim_mismatch)
   * - D3
     - The second preamplifier stage releases a few nanoseconds after the
       first, while the first stage's output settles its release injection
       with a time constant of 80 ns or more, so about 50 uV sigma of that
       injection is not stored.
     - low
     - None in this cut. The mismatch samples draw the switches' mismatch
       too, and the flip point's sigma is 0.131 % against 0.23 %. A release
       of the second stage one clock after the first would remove the term.
     - cmp_decide with 30 samples (row flip_sigma)
   * - D4
     - Every pixel of an array carries its own 2 uA amplifier, so a column of
       256 pixels draws about 0.92 mW in pixel amplifiers where 0.5 uA drew
       0.23 mW, and vbp_pix drives 1024 load units a column.
     - low
     - None. The macro holds one active pixel and 255 idle pixels as loads,
       as the specification asks, and its power row is met (about 75 uW at
       tt). The cost to an array is stated in the README, and a bias bench
       with an array's load on vbp_pix is left to the array.
     - power bench
   * - D5
     - Cf of 47 units cannot be placed in pairs mirrored about the centre
       when bit 0 takes the centre site.
     - low
     - The drawn array meets Cf's odd unit with three units whose offsets
       from the centre sum to zero, so every capacitor's centroid is the
       array centre.
     - layout/azstage.tcl; LVS of the drawn stage and the gain row on its
       extraction

Review of the model, controller and flow
----------------------------------------

The real-number model, the model bench, the controller's voted verification
read, the logic bench and the OpenROAD flow changed the plan once more. A
reviewer who saw only the specification and the changed plan computed cases
from the plan's own equations in small Python scripts, and simulated no
circuit. Its findings follow, with what the runs of this commit show.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - M1
     - The transistors were read at the model's own word only, so no
       decision was made on the transistor side. A flip point misread by a
       factor of 100 would trim the model to word 31 at 128 mV/decade, the
       transistors at word 31 would read the same, and the row would pass.
     - high
     - Fixed. The model bench reads the whole column's decision at the
       model's word and walks one word at a time until the decision
       changes, which is where the transistors' own binary search ends. The
       row's figure is the larger of the error at the model's word and the
       error against the transistors' slope at their own word. The flip
       point's bisection already stops the bench when it ends at either
       bound.
     - model bench (transistor_code, same_word_err_pct, trimmed_err_pct)
   * - M2
     - No case split the votes of the verification read, so a controller
       that kept only the last verification acquisition would pass.
     - high
     - Fixed. The logic bench inverts 4 and 5 of the nine verification
       votes at searches that end at word 31, at word 0 and mid-range.
     - logic bench
   * - M3
     - A trim that ends at word 31 always raises range_error, because the
       verification read repeats the last bit's test, although the slope
       can still lie within 3 % (100.5 mV/decade at a column slope of
       54.3 mV/decade). At word 0 the flag means the step is still above
       the reference.
     - medium
     - None, as C5. The flag stays conservative and the datasheet states
       that a part trimmed to word 31 is rejected. A second bench level
       for the top end would make it exact.
     - logic bench (column slopes just outside each end of the range)
   * - M4
     - A small-signal time constant stood in for the large-signal dark
       settling, which a weak-inversion pixel follows more slowly in its
       tail, and the agreement row cannot see a settling error that both
       sides share.
     - medium
     - Fixed. TAU_1NA is fitted to the column's residual 22 us after a
       step from 10 nA to 1 nA on the transistors, where the comparator
       releases in the trim. The residual there is 0.10 % at tt and 0.13 %
       at ss_cold, and the trim's read falls short of the DC step times the
       stage gain by 0.06 % to 0.08 % at the three corners, inside the
       0.3 % that the trim budget gives settling.
     - model bench (dark_residual_pct, settling_pct)
   * - M5
     - A line through the gains at words 0, 16 and 31 cannot see a bit
       whose weight is wrong, and the crossed-bit fault is invisible at 16
       of the 32 words.
     - medium
     - Fixed in part. The model now takes each bit's weight from the gain
       at word 0 and at each single-bit word, and checks their sum at word
       31. A wrong bit weight in the stage is the gain bench's to catch
       (step_max_pct over all 32 words at every corner). The planted fault
       is caught at tt and ff_hot, where the trimmed word has one of the
       crossed bits set, and not at ss_cold (word 23 has both).
     - model bench (gain_bit0 to gain_bit4, gain_sum_err_pct); gain bench
   * - M6
     - A start held high across done restarted the search and overwrote the
       word, and no case clocked the controller after the release of reset
       with start low.
     - medium
     - Fixed. start acts on its rising edge, from a flop that resets high,
       so a level held through done or through the release of reset starts
       nothing. The logic bench holds start high across done and through
       the release of reset, and clocks 100 us after release with start
       low. rst_n must be released synchronously to clk by the chip's reset
       synchroniser, and its release is timed for recovery and removal.
     - logic bench; flow bench (recovery and removal in the slack)
   * - M7
     - The fast Liberty is characterised at 1.95 V, 30 mV under the top of
       the supply range, and one nominal extraction serves both corners.
     - low
     - None. The sky130_fd_sc_hd views hold no 1.98 V corner. The hold slack
       of 0.22 ns and the setup slack of 796 ns include the 5 % derate, which
       is also taken to cover the supply and RC spread. The datasheet says
       so.
     - flow bench
   * - M8
     - The plan did not say how a slope comes out of a voted read.
     - low
     - Both slopes are the step of out from the rising edge of light to the
       strobe in the last acquisition, for one decade of photocurrent.
     - trim bench; model bench

Review of the signed-off design
-------------------------------

The signed-off design was read as netlists, layout and model, and rerun
outside CI: the drawn stage's GDS measured for centroids, neighbours and
area, the extracted stage against its schematic in gain, loop and an
absolute read, the model's fit and agreement bench with deliberately wrong
parameters, the logic bench with a register's reset removed, the flow, and
corners that no row names. Its findings follow, with the fix and the run of
this commit that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - L1
     - An absolute read on the extracted stage at tt, with col held at
       vref_col and the input plates switched from vref_col to col after
       auto-zero, moved out by -3.6 mV (about 2.8 mV at the column) against
       +0.011 mV on the schematic. sn ran 249 um on the outermost met3 trunk,
       68 um of it beside smp_refb, and carried 126 fF to vss.
     - high
     - The stage is redrawn along the column. sn runs from the OTA's input
       pair, which sits right below the array, on one met2 track between
       vss tracks and then on met4 only, through the array's column gaps
       and a spine at its foot. No smp line runs beside it (extracted
       coupling to the smp lines is zero, to az_e and az_eb under 0.1 fF),
       and sn carries 60 fF to vss in place of 126 fF. The changeover on
       the new extraction is 0.00054 mV (tt; 0.00022 mV at best over the three corners) at most, against 3.05 mV
       referred to the column on the old extraction in the same bench.
     - changeover bench (row changeover, at most 0.3 mV referred to the
       column) on the extracted stage at every corner
   * - L2
     - The drawn stage was 107 um by 279 um, with devices and capacitors on
       15 % of its area, so it could not sit in a column.
     - high
     - The stage is stacked along the column, 39.9 um wide and 223.85 um
       long (8,932 um2 against 29,867 um2): the OTA under its two 27 um
       compensation plates, the input pair and the sn spine, the array
       of 5 by 29 places in its ring of dummies with the bottom-plate
       tracks on met1 beneath the units, and the switches on top.
     - azstage.width_um (row stage_width, at most 40 um) in
       signoff/azstage.toml
   * - L3
     - Wiring set the unit weights: the coupling to sn per unit ran from
       0.895 fF (Cf) to 1.055 fF (bit 0), so the step from word 15 to 16
       was 1.246 % extracted against 1.409 %, and ip, fp and drv carried
       241 to 431 fF, 286 fF and 167 fF against 30, 26 and 3 fF estimated.
     - high
     - Every active unit has the same neighbours and its top plate reaches
       sn by the same strap, so the extracted coupling to sn per unit is
       0.884 fF to 0.905 fF over the seven capacitors. Bit lines never
       cross sn, and vss lies between the ip and fp tracks, which now
       couple by 20.7 fF (76 fF before), mostly between neighbouring
       plates in the array. ip, fp and drv carry 283, 223 and 154 fF of
       wiring in all, and the column bench takes the stage's input from
       the extraction.
     - gain bench (row gain_step) on the extracted stage at every corner,
       in both configurations; column bench (row column_settling)
   * - L4
     - The OTA's mirror was drawn AB side by side, its sources ABAB and its
       cascodes without dummies, and nothing checked placement, since LVS
       merges parallel units.
     - medium
     - The NMOS mirror is split ABBA with dummies, the PMOS sources LRRL
       three times with dummies, the cascodes have dummies, and the input
       pair stays ABBA on a shared tail. layout/centroids.py traces each
       unit's bottom-plate net through the drawn metal and vias of the
       GDS and prints the largest distance of any capacitor's centroid
       from the array's centre (0.0000 um), with tests on small layouts
       of known answer, a swapped unit and missing or garbled files.
     - centroid bench (row array_centroids) and the planted fault
       array_units_swapped, which LVS passes and that row catches
   * - L5
     - The model's agreement row could hardly fail: its pixel curve was
       forced through the trim's own points and its settling fitted at the
       trim's own instant, so a dark term 1000 times too large read 0.05 %.
     - high
     - The pixel is fitted by least squares over the whole sweep as
       A + B log10(C + iph) + D sqrt(iph / 100 nA), because the plain
       logarithm let C take the bend of the bright decade and missed
       0.08 decade at 3 pA. The residual is printed. The model_check bench
       compares the committed model with the whole column's transistors
       at column levels between and beyond the sweep's points, at gains
       of words no fit used, and at decisions either side of the flip
       point. Rerun on the model side alone against the transistors'
       printout at tt, a dark term 1000 times too large reads 1.52 decade
       there, and a flip point three times too large gives one
       disagreement.
       The dark settling is still fitted at the trim's own instant, which
       is left open.
     - model_check bench (rows model_level, model_gain,
       model_decision) at every corner; model bench (fit_residual_dec)
   * - L6
     - The crossed gain bits were caught at tt and ff_hot only, because the
       trimmed word at ss_cold (23) holds both bits.
     - medium
     - The gain at every single-bit word, read through the top level's
       gain pins, is compared with the model, so the crossed bits miss
       by 3.43 % at every corner.
     - the planted fault gain_bits_crossed, aimed at row model_gain
   * - L7
     - The model shipped with placeholder defaults (the column at -0.12 V at
       10 pA), and its fitted values existed only in a run folder.
     - medium
     - The model bench writes one parameter file per corner
       (model/params), committed with its generator, and a chip
       simulation passes the corner's file as the instance's parameter
       list. The modules' defaults are the tt values, and a row holds the
       fresh fit within 0.1 % of the committed file.
     - model bench (row model_params) at every corner; unit test of the
       defaults against the tt file
   * - L8
     - tb/logic.sh exited 0 with 42 failures and 18 unknown outputs, and
       sampled unknown outputs at about ten instants.
     - medium
     - The bench checks all twelve outputs at every clock edge after
       reset, and tb/logic.sh exits non-zero on any failure or unknown
       output (9 failures under the planted majority fault, 42 failures
       and 3995 unknown samples with the light register's reset removed).
       signoff counts a command that exits non-zero as giving no value,
       so its bench runs the script with --figures, which exits zero once
       the bench has run and prints both counts.
     - logic bench (rows logic_bench, logic_reset); unit test that runs
       tb/logic.sh on a clean copy and on a copy with the majority fault
   * - L9
     - The datasheet gave no tolerance for what the tester holds, no error
       budget of the trim, nothing on word 0's range_error or on how the
       word is stored, and none of the records that a user needs.
     - low
     - The datasheet has a tester table with the tolerance that the 3 %
       row leaves each level, the trim's error budget, range_error at both
       ends of the word, the storage of the word, and four records with
       plots (slope from 0 C to 70 C after a 27 C trim, log response, gain
       against the word, a trim search).
     - the Datasheet, sections Production trim and Plots; doc/records
   * - L10
     - CI took 182 CPU-minutes, 101 of them in cmp_decide's bisection, so
       a 2-core machine would need about 100 of the 120 minutes that CI may
       run.
     - high
     - The comparator benches place the flip point from the second
       preamplifier's output difference at the strobe and the zero of the
       latch split's growth (P5), in 4 to 7 transients a sample (30 to 56 s
       of CPU at tt) against 9 to 13 (about 228 s). The trim bench clocks
       only the controller, by an event-driven oscillator, with a 100 ns
       step limit (58 s to about 33 s a run at tt alone, 38 s to 43 s
       in the CI run). Every bench prints its
       CPU time, and .ci/run prints each bench's and the whole run's
       (scripts/cpu_report.py). The CI run of this commit took 75.7
       CPU-minutes in all and 13.0 minutes on 8 cores, with every corner,
       sample and row kept: cmp_decide 22.6, trim 23.4 (36 runs), changeover
       4.1, model 4.0, offset 3.6, model_check 3.1, gain 3.0 and 2.8 in the
       stage's configuration, the planted faults 3.0 and the rest under 2.1
       each.
     - the CPU table that .ci/run prints at the end of every run; not
       run on a 2-core machine, where the same CPU time gives about 38
       minutes at best
   * - L11
     - At ff, 1.98 V, 27 C the comparator's set-reset latch decided against
       the StrongARM's split in 7 of 11 mismatch samples.
     - high
     - Open. The output latch is mended with the drawn comparator, which
       follows this work.
     - not yet covered: a flip_sigma row at ff, 1.98 V, 27 C is planned with
       the drawn comparator

Review of the plan for the drawn column
---------------------------------------

The section of the architecture on the drawn column was read against the
specification by a reviewer who had no part in it, with hand estimates from
the netlists and the kit's values. P4 and P5 concern this work. P1 to P3
concern parts of the drawn column that follow it and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - A gain word that follows temperature on a fixed step of about 5 K
       misses 3 % (a word-12 part read at 0 C lands 2.3 % low), and an
       unsaturated word wraps.
     - high
     - Open. The temperature mode is not built yet. The plan carries a
       table of the law (56 + word) T, a half-step decision kept from the
       trim, a saturated word with range_error and rows at 0 C and 70 C.
     - not yet covered; the record of the slope from 0 C to 70 C after a
       27 C trim (Datasheet, section Plots) shows the drift it must remove
   * - P2
     - Drawing the column makes the idle pixels live on vbp_pix and on the
       rails: 110 to 210 us to bring the bias line up, a kick of about
       1 mV from each light step, and about 19 mV of rail drop at the far
       row.
     - high
     - Open. The pixel's own bias line, its driver and the sized rails come
       with the drawn pixel and column.
     - not yet covered
   * - P3
     - A low-power mode on the shared bias line would starve the sink, the
       OTA and the comparator and cost the pixel loop its margin.
     - high
     - Open. The mode is not built yet. The plan switches only the pixels'
       own line, at about 1 uA.
     - not yet covered
   * - P4
     - Most of the planned model checks compared the fit with itself: the
       gains at the single-bit words were the fit's inputs, the flip point
       was copied from the comparator bench, and the planned reads lay on
       the fitted sweep.
     - high
     - As L5. The compared levels lie off the sweep's points and up to
       half a decade beyond its ends, the gains are read at words 3, 6,
       15, 19, 23 and 31 and at the single-bit words through the top
       level, and the decisions are taken 0.25 % either side of the
       model's flip point, about twice its sigma.
     - model_check bench (rows model_level, model_gain, model_decision)
   * - P5
     - Halving on the latch's split voltage still needs 8 to 10 transients
       for each of 33 runs, because the split is linear only within a few
       tenths of a percent of the flip point.
     - high
     - Two runs at 0 % and 1.6 %, the ends of the old bracket, place the
       zero of the preamplifier's line, and runs 0.03 % either side of it
       the zero of the latch split's growth over 0.1 ns, rerun with the
       nearer run until it lies within 0.005 % of the newest run. The issue
       asked for three or four transients a sample; the CI run of this
       commit took 4 to 7 (4 in 1, 5 in 16, 6 in 13, 7 in 3 of the 33
       runs), because the growth is not odd far from the flip point at
       ss_cold and under mismatch. q is bisected only where the growth
       gives no zero or the set-reset latch decides against the StrongARM.
     - cmp_decide (rows search_centring, flip_sigma with 30 samples),
       which prints search_runs for each run; the new flip point against the
       bisected one at tt: 0.786877 % against 0.78686 %

Review of the drawn stage, the model's checks and the CI cost
-------------------------------------------------------------

The drawn stage, the model's new term and checks, the logic bench's exit
and the plan for the CI cost changed the plan. A reviewer who saw only the
specification and the changed plan worked cases through them with small
ngspice decks and Python scripts of its own, on a representative pixel of
its own where the plan gave no netlist. Its findings follow, with what the
runs of this commit show. It also recomputed the array's counts and
centroids, the unit and compensation capacitances, the MIM spacings at the
5 um by 3.6 um pitch, the gain range with the extracted coupling and the
bits' superposition under finite OTA gain, and those held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G1
     - The changeover row holds col at vref_col, so ip sits at the same
       voltage whichever way the plates switch, and a slip that moves the
       plates to col before the summing node opens reads 0 mV where a real
       read would be 0.2 V wrong at the column.
     - medium
     - The changeover bench also reads with col 0.15 V above vref_col and
       compares out with vref - G (col - vref_col), G measured in the same
       run. The error is 0.128 mV (ss_cold; 0.069 mV at tt) at most.
     - changeover bench (row abs_read) at every corner
   * - G2
     - By the plan's own figure of about half a CPU-minute an acquisition,
       the trims, the 30 mismatch trims and the gain row's 13 acquisitions
       add up to about 140 CPU-minutes before any other bench.
     - high
     - The trim runs take about 40 s of CPU each after the clock change
       (L10), and the 36 trim runs of a CI run (three corners, tt again at
       27 C for the slope row, 30 mismatch samples) took 23.4 CPU-minutes
       in the CI run of this commit; the whole run took 75.7.
     - the CPU table of .ci/run (L10)
   * - G3
     - A flip point placed where the second preamplifier's output
       difference crosses zero leaves out the StrongARM's own offset, which
       a 10 mV threshold shift in one latch device moves by 10 mV over the
       preamplifiers' gain.
     - medium
     - The flip point is the zero of the growth of the StrongARM's own
       split over 0.1 ns after its common level falls through half the
       supply, which includes the latch's offset; the preamplifier's line
       only places the latch runs. Where the growth gives no zero, or the
       set-reset latch decides against the StrongARM, q is bisected between
       its decisions.
     - cmp_decide with 30 samples (row flip_sigma)
   * - G4
     - ngspice's default gmin of 1 pS leaks about 0.6 pA out of pd, which
       the fit would fold into C.
     - medium
     - None needed. Every deck that holds a pixel, the model bench's and
       model_check's among them, sets gmin to 1e-15 (Design notes, Leakage
       at the dark end).
     - lin, model and model_check benches
   * - G5
     - In the reviewer's own pixel the residual 22 us after the step from
       10 nA to 1 nA was -75 nV, below the simulator's accuracy, so a time
       constant fitted there is meaningless.
     - low
     - Not the case in this pixel, whose residual there is 0.10 % of the
       step at tt and 0.13 % at ss_cold (tens of microvolts). The dark
       settling is still first order and fitted at that one instant, which
       stays open under L5.
     - model bench (dark_residual_pct, settling_pct)
   * - G6
     - D is negative at ss_cold (-2.3 mV), so the model turns over near
       50 uA, and the square-root term there stands for some compression
       at the top of the range rather than the feedback device's bend.
     - low
     - None in this work. The model is checked up to 300 nA at every
       corner, three times the specification's range, and the Datasheet
       gives 3 pA to 300 nA as the model's range. The cause at ss_cold was
       not traced.
     - model_check bench (row model_level, 150 to 300 nA points)
   * - G7
     - A relative check of C against the committed file is ill-conditioned,
       since 1 uV on the sweep moves C by 0.2 % to 0.7 % and C can sit at
       zero.
     - low
     - The parameter row already compares C against C + 10 pA and D
       against B, so a C near zero does not divide by zero. The model's
       levels themselves are held by model_level.
     - model bench (row model_params)
   * - G8
     - A synchronous-reset slip leaves outputs unknown from the fall of
       rst_n to the next clock edge, and a bench that checks only at clock
       edges counts none.
     - low
     - None in this work. The controller's reset is asynchronous, and the
       bench starts its checks at the first edge that finds rst_n low.
       A check 1 ns after the fall of rst_n is left open.
     - logic bench (row logic_reset)
   * - G9
     - Icarus 13 returns 1 from $isunknown of a concatenation whose bits are
       all known.
     - low
     - Already avoided. Both controller benches test every output bit on
       its own, and their comments say why.
     - logic bench; trim_ctrl's Icarus bench
