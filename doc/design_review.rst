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
     - trim bench (range_error); the logic bench case is not built yet and
       is listed in signoff/pending
   * - N1
     - Pixel noise was missing from the trim budget, and each bit rested on
       one decision that compares two independent noisy samples. The
       estimate of kT/(kappa Cm) gave 0.64 % of the step for each decision,
       so 3.8 % at three sigma against 3 %.
     - high
     - trim_ctrl decides each bit by the majority of VOTES full acquisitions,
       9 in the product and 1 in transistor runs, which steepens the decision
       by a factor of 2.46. The noise is now estimated from .noise on the
       pixel and column. That estimate gives 1.44 % a decision at tt, so
       1.75 % at three sigma after nine votes, against the budget's 1.1 %
       margin. It leaves out the stage's closed-loop bandwidth, so it is an
       upper estimate, and the case stays open.
     - trim_noise bench (vote9_3sigma_pct, a row of the project's own);
       trim_ctrl's Icarus bench (majority with 4 and 5 of 9 votes wrong)
