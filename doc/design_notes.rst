Design notes
============

Each failure met while the column was built is kept here with its cause
and its fix. Figures are from runs of ``signoff sim`` at the corner named,
on the schematic, or with the drawn stage extracted where a note says so.

Simulation time
---------------

The first whole-column trim run (``signoff sim signoff/logread.toml trim
--corner tt``, trim_ctrl in d_cosim, six acquisitions over 212 us of
transient) took about 53 s of CPU on one thread, against the 3 minutes that
the plan allowed. It trimmed to word 12 and read 99.1 mV/decade. With the comparator centred (Search not centred, below), the same run ends at word 13 and reads 100.6 mV/decade.

With the larger pixel loop and the two-stage comparator the same run takes
about 106 s of CPU (``signoff sim signoff/logread.toml trim --corner tt -j 1``),
and 40 s in the CI run of this commit after the clock change (Searches, below). In production trim_ctrl
decides each bit and the verification read by a majority of nine
acquisitions, so a trim is 54 acquisitions of 34 us, or 1.84 ms for each
column. The transistor runs use one acquisition a bit, because ngspice's
devices are silent in transient.

Pixel and column
----------------

Pixel load current
  A guessed gate voltage for the pixel's pfet load gave 0.57 nA, because the
  pfet threshold is near 1.03 V in weak inversion. vbp_pix now comes from a
  pfet diode in the bias block that is identical to the load device.

Mirror ratios in the bias block
  Mixing nfet widths of 1 um and 2 um gave 0.81 uA to 0.95 uA on the ib
  outputs, from the narrow-width effect. Every mirror is now built from one
  repeated unit device.

Column sink in triode
  The cascode gate sat only 50 mV above the sink gate, so the sink's drain
  node was at 0.05 V. A weak, long diode for vcn_col now holds that node near
  0.11 V.

Top decade off the log line
  A feedback device with a W/L of 4 gave a deviation of 0.064 decade. A W/L
  of 16 keeps it in weak inversion at 100 nA and brings the deviation to 0.03.

Leakage at the dark end
  ngspice's default gmin of 1 pS across the photodiode node added 0.6 pA to
  the 10 pA point. Every deck that holds a pixel sets ``option gmin=1e-15``.
  A feedback device of 16/1 also leaked 1.7 pA at ff_hot, so it was made
  8/0.5, which halves its source junction.

Column headroom at ff_hot
  The column's dark level was 0.248 V at ff_hot, too close to the sink's
  0.2 V. A narrower amplifier input device raised Vpd to 0.68 V, and Vo at
  10 pA to 0.95 V at tt (the plan placed it near 0.85 V). The dark column is
  now 0.295 V at ff_hot. The cost is a deviation at ss_cold of 0.020 decade.

Idle select devices
  A 4 um select switch put 4.3 fF per idle pixel on the column, 1.1 pF in
  all. A 1 um switch puts 1.07 fF each on it.

Ringing in transient
  Trapezoidal integration rang from point to point at the dark pixel. The
  transient decks use ``method=gear``.

Control-language comparisons
  In ngspice's control language, ``<`` and ``>`` are file redirection. The
  decks compare with ``lt``, ``gt`` and ``ge``. A parameter in braces such as
  ``{vdd}`` is not substituted in an expression of the control block, so the
  power bench measures the supply voltage it multiplies by. Values made with ``let`` are
  lost when a new analysis makes a new plot, so they are kept in ``set``
  variables.

Peaking hidden behind the column
  The pixel_ac bench read its peaking at the column, where the pole of the
  follower and 1.65 pF near 8 MHz hid the loop's peaking (0.22 dB). Read at
  vo, the loop with 40 fF and 0.5 uA peaked by 1.41 dB at tt and 1.88 dB at
  ff, 1.98 V and 0 C. The bench now reads at vo. Cm is 103 fF and the
  amplifier runs at 2 uA, so no decade peaks at any corner or crossing, and
  the bandwidth at 1 nA is 33 kHz or more.

Trim noise taken at the wrong instant
  The trim_noise estimate took the stage's auto-zero sample as the first
  instant of a decision. The comparator auto-zeroes after the stage has
  released and stores the stage output, which already holds that sample, so
  the sample cancels. The bench now takes the column noise at the comparator's
  release (1 nA) and at the strobe (10 nA), 11 us later, both through the
  amplifying stage, and adds the comparator's release and strobe noise.

Pixel noise in the trim decision
  With 40 fF and 0.5 uA, a nine-vote decision carried 1.44 % at three sigma
  at tt, mostly from the feedback device and the amplifier's input device.
  A 103 fF Miller capacitor, a 2 uA amplifier of four load units, decoupled
  bias lines and a column sink replica of four units bring it to 1.06 % at
  tt and 1.09 % at ss_cold. The capacitor sets the dark start-up time (874 us
  at ss, 1.62 V and 70 C), so it cannot grow further.

Stronger reference diode
  Four units in the vbp_pix diode and its nfet mirror raised the trim noise
  from 1.074 % to 1.082 %. The reference diode's noise was then mirrored at
  twice the gain, so the diode stays one unit.

Gain stage and buffer
---------------------

Switches near 0.75 V
  A 1 um pfet half measured 0.6 MOhm to 3.8 MOhm at 0.75 V, and a standard
  nfet 38 kOhm at ss_cold. The switches use lvt nfets, and the summing-node
  switch is one lvt nfet with a half-size dummy in place of a transmission
  gate.

Phase margin in auto-zero
  With 1.5 pF of compensation at the OTA output, the margin was 47.5 degrees
  in auto-zero. It is 70 degrees or more with 3 pF and lighter cascode and
  mirror devices.

Mirror ratios in the OTA
  A pfet of W=24 mirrored from a diode of W=4 carried 4.1 uA in place of
  6 uA, so the cascode branch carried 0.68 uA and the buffer sink 12.3 uA.
  Unit devices are repeated now, and the two bias diodes were resized so that
  the current sources keep 0.145 V to 0.17 V.

Gain read too early
  The amplify loop crosses near 1 MHz, so the stage settles with a time
  constant of about 170 ns. A gain read 0.9 us after the column step was
  0.5 % low, so the gain bench reads 2 us after it.

Open summing node in the loop bench
  In amplify the summing node has no DC path, so the OTA output went to the
  rail in the ota_loop bench. A 1 GOhm resistor from sn to out, in the bench
  only, holds the auto-zero level, and its pole near 100 Hz lies far below
  the crossing.

Comparator and phases
---------------------

Mirror ratios in the preamplifier
  The tail carried 4.65 uA and the load diode 1.47 uA, from the width
  dependence of the devices. Every mirror is built from repeated units.

Preamplifier tail at ss_cold
  The tail kept only 0.13 V at ss_cold. The lvt input pair is wider and sits
  in its own p-well over a deep n-well with its body on the tail, and the pfet
  diode loads are short and wide, so the tail keeps 0.41 V.

Decision that followed the time step
  The StrongARM decision reversed at plus or minus 20 mV with the time step.
  Breakpoints force 10 ps steps at the strobe, with a 0.2 ns maximum step and
  reltol of 1e-4, checked against 1e-5.

Latch that repeated its last decision
  The set-reset latch loads the StrongARM outputs by an amount that depends on
  its state, so the StrongARM repeated its last decision whatever its input.
  Each StrongARM output now drives a pair of matched inverters first.

Soft reference plate
  Charge injection left 0.38 mV of offset, because the reference plate was
  held only through its switch while the signal plate is held by the buffer.
  The reference plate carries its own 0.5 pF.

Leakage of the auto-zero shorts
  Minimum-length pfets in the auto-zero shorts leaked 1.1 nA at ff_hot into
  the floating inputs and moved the flip point by 0.82 %. They are 0.5 um long.
  That slowed the auto-zero loop at ss_cold to 3 MHz and left 0.27 mV
  unsettled, so the nfet halves are lvt devices (16 MHz).

Search not centred
  The reference capacitor was 0.8 % larger than the signal capacitor, as the
  plan asked, and the comparator still flipped within 0.03 % of zero. A step
  on a plate reaches its preamplifier input in the ratio C/(C + Cp), where Cp
  is the input's capacitance to fixed nodes, and Cp was only a few fF, so the
  ratio of Cr to Cs had almost no effect. Each input now carries a matched
  Cp equal to Cs, and Cr is 1.6 % larger than Cs.

Comparator offset under mismatch
  With one auto-zeroed preamplifier of gain 8 behind Cp = Cs dividers, the
  flip point had a sigma of 2.05 % in 30 mismatch samples at tt, because the
  latch's offset is never stored, the dividers halved the step, and a single
  stage keeps its offset divided by one plus its gain. Two auto-zeroed stages
  of gain about 9 now sit ahead of a latch with an 8/1 input pair and 2/0.3
  cross-coupled pairs, and the second stage stores the first stage's output.
  The sigma is 0.131 % (cmp_decide, 30 samples, tt).

Centring plates
  With the signal halved by matched Cp plates, every plate's mismatch entered
  the centring ratio. Each 16 um plate now drives its floating input directly,
  so a step arrives whole and the plates count only through the input's small
  parasitic share. The signal input carries 4.3 fF more to vss than the
  reference input (2 by 3 um against 2 by 2 um), 0.8 % of the input
  capacitance. Note that the kit's models draw MIM mismatch as 0.47 % over the
  square root of the area in um2, not 2.8 %.

Preamplifier recovery in cmp_decide
  With 2 uA tails, the first stage needs about 1 us to recover from the
  saturation that the reference step causes. A strobe 300 ns after the signal
  found 3.8 mV still at its output and read the flip point at 1.56 %. The bench
  now strobes 2 us after the signal (the controller allows 10 us) and reads
  0.787 %.

Decision against the latch's early split
  The latch's output difference when its common level falls through half the
  supply gives a continuous flip point, but in 9 of 30 samples the set-reset
  side decided against a split of up to 11 mV. There the search bisects on to
  0.0001 % of the step, so each sample still prints its own value.

Mismatch draws that follow the deck text
  A deck cut down by hand from a signoff sample run draws other mismatch values
  than the run itself, because signoff appends parameters after the control
  block. Samples are compared only through signoff sim.

d_cosim port order
  With the node lists of d_cosim written LSB first, trim_ctrl took its clock
  from cmp_out and never started. d_cosim maps a node list to a vector MSB
  first, for inputs and outputs alike.

Whole column
------------

Balanced latch after the operating point
  The first power run read 129.5 uW at tt, with 62 uA in the comparator. The
  operating point leaves the comparator's set-reset latch balanced at
  mid-rail, where it draws crowbar current, and a transient without noise
  never leaves that point until the first strobe. The power bench strobes
  once before the acquisition that it averages, and now reads 70.8 uW.

Loop benches out of step with their cells
  The ota_loop and cmp_loop benches rebuild the front end of azstage and of
  the comparator device by device, so that a loop can be opened inside the
  cell. When the comparator gained its input capacitors and lvt shorts,
  cmp_loop still held the old devices and reported the old margin. It was
  brought in step, and both benches must change with their cells.

Drawn auto-zero stage
---------------------

Step of bit 4 after extraction
  The first drawn array gave a step of 2.58 % from word 15 to word 16 in the
  gain bench at tt on the extracted stage. Extraction put 1.72 fF of wiring
  between sn and each unit of bit 4 against 0.93 fF for a unit of C0. The sn
  columns on met4 ran over the plate stubs and crossed every bottom-plate
  track, so each capacitor's share grew with the length of its own tracks.
  Each unit now reaches an sn strip above its own line, a spine outside the
  dummy ring joins the strips, every plate stub runs the whole depth of its
  channel, and sn takes the far track of each channel with vss beside it.
  The step fell to 1.89 %.

Trunk beside bit 4
  The sn trunk ran 3.5 um from the bit 4 trunk over the height of the array,
  with only short trunks between them, and added 4 fF to bit 4. The sn trunk
  is now the outermost, with the vss trunk as its one neighbour. Every unit
  then sees 0.89 fF to 1.05 fF of wiring to sn, and the extracted step is
  1.81 % at tt against 1.79 % on the schematic.

Gain row of the stage's own configuration
  In kind analog, signoff fails a row whose bench holds a listed cell with no
  layout ("buffer has no layout yet; met on the schematic") and judges the
  figure only in the item gain_step/schematic. The buffer, which the row
  needs as the stage's load, is taken into the gain deck by an include and
  is not listed in that configuration, so the row is judged on the extracted
  stage with a schematic buffer, and signoff notes the deck's kit devices
  that lie in no layout. The column's configuration lists the buffer, so
  there the deck's copy is dropped as usual.

Loop bench with an extracted stage
  The stage's loop bench opened the loop between the summing node and the
  OTA input, so it rebuilt the stage from its leaf cells and could not run
  on the drawn block. It now opens the loop at the stage's out port, between
  the buffer and the stage. In amplify the summing node has no DC path there,
  so a replica of the summing-node switch at 100 pA holds az_e and leaves the
  switch near 0.3 GOhm, with its pole far below the crossing. The margins
  moved by less than 0.1 degree against the old bench on the schematic.

Summing node beside a clock
  The first drawn stage, 107 um by 279 um, ran sn 249 um along the outermost
  met3 trunk, 68 um of it beside smp_refb. In the changeover bench (col at
  vref_col, the input plates switched from vref_col to col after auto-zero)
  that extraction moved out by 3.05 mV referred to the column at tt, against
  0.011 mV on the schematic. The stage was redrawn as a column 39.9 um wide:
  the OTA's input pair sits below the array, sn runs on one met2 track
  between vss tracks and then on met4 alone, and no smp line runs beside it.
  The same bench reads 0.00054 mV at tt on the new extraction. Outside CI,
  8 fixed-seed mismatch samples at tt (``signoff sim signoff/logread.toml
  changeover --corner tt --samples 8``, this commit) read 0.00025 mV to
  0.00059 mV, and the absolute read 0.068 mV to 0.072 mV; the CI rows run
  without mismatch.

ip beside fp
  In the first column floorplan the ip and fp tracks ran side by side under
  the units, and the extraction put 76 fF between them, which couples the
  column's step into the feedback plate. Each column's tracks now run fp,
  vss, ip, then the bits, and ip couples to fp by 20.7 fF, mostly between
  neighbouring plates in the array.

Real-number model
-----------------

Sweep written against its own variable
  The model's column deck set the photocurrent as the scale of its DC sweep
  before wrdata, but wrdata still wrote the swept source's voltage, so the
  fit read decades as amperes and refused the sweep. The deck now writes
  decades above 10 pA, and the fit converts them.

Fit of the column curve
  The first fit took A, B and C as the least squares of the whole sweep from
  10 pA to 100 nA. Its step from 1 nA to 10 nA came out 0.28 % above the
  sweep's own at tt (0.19 % at ss_cold, 0.25 % at ff_hot), because the local
  slope grows with the current and three terms cannot follow it over four
  decades. The curve now passes through the sweep's points at the two trim
  photocurrents, and C takes the least squares of the rest. The model then
  reads 99.70 mV/decade at tt against 99.71 on the transistors.

Time constant of the dark settling
  The time constant taken from the column's 3 dB corner at 1 nA (3.70 us at
  tt) happened to cancel most of the fit's error, and the model agreed within
  0.06 %. A review showed that the dark settling of the trim is a large-signal
  step, whose tail a small-signal corner does not give. TAU_1NA now comes from
  the column's residual 22 us after a step from 10 nA to 1 nA (0.10 % at tt,
  giving 3.19 us). A logistic law for the feedback device's current, with the
  small-signal constant, was also tried and predicts nearly the same residual,
  so the simpler first-order law was kept with the fitted constant.

Comparison at the model's word alone
  The first model bench read the transistors only at the model's own word,
  which tests the model's equations but not its decisions. It now walks the
  transistors' decision from the model's word to where their own search
  would end. With the first fit, ss_cold showed why: the model ended at word
  22 and the transistors at 23, 1.1 % apart in trimmed slope.

CPU time
  A model bench run took about 2 minutes of CPU at each corner, most of it in
  the comparator's five bisection runs (about 100 s). The walk adds one whole
  column read of about 14 s when the model's word is right. With the flip
  point placed from the preamplifier's line and the latch's growth (Searches,
  below), ``make params`` runs the bench at the three corners in 82 s of
  wall time and 4.0 CPU-minutes in all.

Dark end of the fit
  With the pixel fitted by least squares over the whole sweep, as a review
  asked (the two-point fit above looked only at the trim photocurrents), a
  fit of A + B log10(C + iph) alone missed the column by 0.08 decade at
  3 pA, below the sweep, because its three terms also had to follow the bend
  of the bright decade. The model takes a fourth term D sqrt(iph / 100 nA)
  for that bend, and the check from 3 pA to 300 nA, where no fit looked,
  holds within 0.009 decade (model_check at the three CI corners).
  At ss_cold D comes out slightly negative (-0.0023); its cause was not
  traced.

Words one apart from the transistors
  At ss_cold and ff_hot the model's trim ended one word away from the
  transistors' in the first model_check runs. Both targets there lie within
  0.09 % of a word boundary, which is below the model's gain error, so the
  word alone cannot judge the model. The check compares the gain at each word
  and the decision at each side of the flip point instead.

Bench that exits on failure
  tb/logic.sh exits non-zero on any failure or unknown output. signoff takes
  no value from a command that exits non-zero, so a planted fault that made
  the bench fail would read as a crashed bench and not as a caught fault.
  signoff's bench runs it with --figures, which exits 0 once the bench has
  printed its figures, and the figures are judged as rows.

Searches
--------

Bisection of the flip point
  cmp_decide halved the step between two decisions until the bracket was
  0.002 % wide, 9 to 13 transients a mismatch sample and about 228 s of CPU
  each at tt, 101 of the 182 CPU-minutes of CI. The latch's split at the
  strobe is linear only within a few tenths of a percent of the flip point,
  so a secant on it does not converge faster. The second preamplifier's
  output difference just before the strobe is linear over the whole bracket,
  so two runs place a first estimate, and two runs 0.03 % either side of it
  place the zero of the latch split's growth over the next 0.1 ns, which
  includes the StrongARM's own offset. A sample now takes 5 to 7 transients
  and about 40 s of CPU.

Zero of the split against zero of its growth
  The split itself has its zero up to 0.01 % away from the flip point under
  mismatch, because about 10 mV of it does not regenerate; the zero of its
  growth lay 0.009 % nearer the bisected flip point at tt. At ss_cold the
  growth is no longer odd 0.03 % from the flip point, which moved a zero
  taken from one pair by about 0.001 %, so the zero is run again with the
  nearer run until it lies within 0.005 % of the newest run.

Slightly negative output
  The search marked an unmeasured q with -1 and then took any negative value
  as unmeasured, so a q of -17 nV after a clean low decision stopped a sample.
  The sentinel is now compared against -0.5 V.

Options after reset
  The preamplifier runs use a looser tolerance. ngspice's reset restores the
  deck's own .options, so the latch runs that followed silently ran at the
  looser tolerance until the option was set again after each reset.

Clock pulses in the trim
  The trim bench's 1 MHz clock was an analog pulse that reached the whole
  column, so each of its 424 edges restarted the time step of every node.
  An event-driven oscillator now clocks only the controller, and a 100 ns
  step limit keeps the acquisitions' edges; the run fell from 58 s to about
  33 s of CPU at tt when run alone, and took 38 s to 43 s in the CI run of
  this commit, beside the other benches. A 500 ns limit was tried first and made d_cosim report
  time running backwards.

Trim run twice at tt
  signoff runs the trim at tt and again at tt with temp=27 for the slope
  row, the same run twice. The rows need both names, so the cost stays; it
  is counted in the CPU table. ``signoff run --only faults`` also reruns
  every bench before it plants a fault, so faults cannot be checked alone
  while working.

Controller and flow
-------------------

Start held high
  A start held high across done began a new search at the next clock and
  overwrote the trimmed word. start now acts on its rising edge, from a flop
  that resets high, so a start held high through the release of reset starts
  nothing either. Every case of the logic bench had raised start before the
  first clock after reset, and now waits one edge with start low.

Single verification read
  The verification read that decides range_error was one acquisition while
  each bit took nine. It is now a majority of VOTES acquisitions, so a trim
  is 54 acquisitions, 1.84 ms for each column. With VOTES = 1, as in the
  co-simulated trim bench, the sequence is unchanged. An equivalence proof in
  yosys left five points undecided, because it cannot see that the vote
  counters stay at zero with one vote, so the old and new controllers were
  instead run side by side at VOTES = 1 for 2 million cycles of random
  starts, resets and decisions, with equal outputs on every cycle.

Tester tolerances
-----------------

The trim bench was run at tt with iref at 0.9 uA and at 1.1 uA, from a copy
of the bench and of its supply include, made under build/iref, whose
reference source takes a parameter, and a copy of the column's
configuration that names it (``signoff sim build/iref/logread.toml trim
--corner tt --samples 0 --at iref=...``). On the first drawn stage both
trimmed to word 12, as at 1 uA, and read 99.83 and 99.59 mV/decade against
99.71. On the stage drawn as a column, extracted, both trim to word 13, as
at 1 uA, and read 100.65 and 100.40 mV/decade against 100.53. The copies
are not committed, since they differ from the bench in one line. The
clock's tolerance in the Datasheet is computed from the model's dark time
constant and was not simulated.

Crossings outside CI
--------------------

``make crossings`` (scripts/crossings.sh) runs every bench of the column's
configuration once at each crossing that the ranges allow beyond the three CI
corners, on the schematic with the drawn stage extracted, and writes the rows
it printed to build/crossings/summary.txt. The supply and temperature
crossings use ``--at`` on a CI corner. The passives crossings use two more
corners in a configuration that the script writes under build/: ss at 1.62 V
and 0 C with low R and C, and ff at 1.98 V and 70 C with high R and C. Benches
run without mismatch samples, except offset, whose sigma rows take two
samples, so its figures there show only that the bench runs. The table
gives the run of this commit, with the stage drawn as a column and extracted
(35 CPU-minutes, 7.6 minutes on 8 cores). Every row of the specification
and every row of the project's own held at every crossing, except the two
rows that compare the model with a committed parameter file: a file holds
one CI corner, and the model has no term for supply or temperature, so at
a crossing the file of the corner it starts from reads model_params 3.4 %
to 26 % and model_level 0.085 to 1.9 decade off, and at the two passives
corners, which have no file, model_params, model_level, model_gain,
model_decision and model_agreement give no value. A chip simulation away
from the three corners needs a file made there by ``make params``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.62 V, 70 C
     - ff, 1.62 V, 70 C
     - ff, 1.98 V, 0 C
     - ss, low R and C
     - ff, high R and C
   * - Trim at the crossing (mV/dec, word)
     - 100.44, 6
     - 99.18, 4
     - 100.50, 19
     - 100.28, 23
     - 99.96, 4
   * - Linearity (decade)
     - 0.028
     - 0.036
     - 0.036
     - 0.015
     - 0.039
   * - Bandwidth at 1 nA (kHz); peaking (dB)
     - 33.1; 0.00
     - 43.0; 0.00
     - 54.0; 0.00
     - 54.2; 0.00
     - 33.0; 0.00
   * - Dark start-up (us)
     - 874
     - 676
     - 530
     - 522
     - 883
   * - Column settling (mV)
     - 0.011
     - 0.004
     - 0.004
     - 0.008
     - 0.004
   * - Largest gain step (%)
     - 1.79
     - 1.79
     - 1.79
     - 1.79
     - 1.79
   * - OTA and preamplifier margins (deg)
     - 69.5; 94.7
     - 68.6; 98.9
     - 69.7; 97.7
     - 67.9; 72.4
     - 71.1; 101.0
   * - Power (uW)
     - 66.9
     - 68.4
     - 84.3
     - 65.3
     - 87.7
   * - Read margin above the sink (mV); auto-zero error (mV)
     - 98.6; 0.37
     - 97.3; 0.53
     - 190.7; 0.53
     - 189.3; 0.40
     - 99.5; 0.50
   * - Stage linearity (mV); smallest phase gap (ns)
     - 0.75; 4.21
     - 0.55; 3.36
     - 0.21; 2.00
     - 0.62; 4.08
     - 0.32; 2.26
   * - Flip point (%); trim noise (%)
     - 0.82; 0.81
     - 0.76; 0.83
     - 0.75; 0.90
     - 0.77; 1.01
     - 0.79; 0.74
   * - Changeover (mV); absolute read (mV)
     - 0.0003; 0.17
     - 0.0003; 0.16
     - 0.0005; 0.07
     - 0.0003; 0.15
     - 0.0004; 0.08
   * - Model bench: trimmed slope against the transistors (%)
     - 0.006
     - 1.60
     - 0.094
     - no value
     - no value
   * - model_check: gain (%); decisions that disagree
     - 0.016; 0
     - 0.023; 0
     - 0.019; 0
     - no value
     - no value

At ff, 1.62 V, 70 C the model, fitted at the crossing, trims to word 5 and
the transistors' own search ends at word 4, because the target lies near a
word boundary; at word 5 the two agree within 0.066 %. At the passives
corners the model bench still fits and compares (0.078 % at both) before it
stops for want of a committed file. The bias figures (at most 0.91 % drift
and 0.43 % sink drop), the pixel loop's margin (at least 73.2 deg) and the
offset bench (two samples) ran at every crossing too.
