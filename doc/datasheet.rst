hamlin-logread datasheet
========================

hamlin-logread is one logarithmic pixel column for a high-dynamic-range
vision sensor in SKY130. The active pixel holds its photodiode in
short-circuit operation and gives a column voltage that rises with the
logarithm of the photocurrent. An auto-zeroed switched-capacitor gain stage
with a 5-bit gain word scales the column's slope to 100 mV per decade of
photocurrent at its 2 pF output, and removes its own offset in every read.
The gain word is set once in production at 27 C by the controller trim_ctrl,
which compares the amplified step from 1 nA to 10 nA with a 100 mV bench
level through an auto-zeroed comparator.

Figures below name their source: the model, the schematic, or the extracted
auto-zero stage with every other block schematic. Unless stated otherwise
they are the worst of the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C,
high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C), from the CI run
``signoff run signoff/logread.toml`` of this release.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - iref
     - input
     - 1 uA bias reference, sourced from vdd
   * - pd
     - analog
     - cathode of the active pixel's photodiode (80 fF)
   * - sel
     - input
     - row select of the active pixel
   * - col
     - analog
     - column line, brought out for test
   * - vref
     - input
     - output reference, 0.75 V
   * - vref_col
     - input
     - column reference of an absolute read, near the column's dark level
   * - vth, vtl
     - input
     - trim levels, vth - vtl = 100 mV
   * - az
     - input
     - stage auto-zero, active high
   * - azc
     - input
     - comparator auto-zero, active high
   * - absmode
     - input
     - absolute read when high
   * - gain[4:0]
     - input
     - gain word, static during a read
   * - cmp_clk
     - input
     - latch strobe of the comparator
   * - cmp_out
     - output
     - decision, 1 when the amplified step is below the reference step
   * - out
     - output
     - stage output into 2 pF

trim_ctrl is a separate synchronous block on the digital supply.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz trim clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - starts a trim on its rising edge, ignored while busy
   * - cmp_out
     - input
     - the column's decision
   * - az, azc, cmp_clk
     - output
     - the column's phases during a trim, registered
   * - light
     - output
     - selects 10 nA (high) or 1 nA (low) on the tester's light source
   * - gain[4:0]
     - output
     - gain word under trial, then the trimmed word
   * - busy, done
     - output
     - trim in progress, trim finished
   * - range_error
     - output
     - raised with done when the slope lies outside the gain range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - iref
     -
     - 1 uA
     -
   * - Photocurrent
     - 10 pA
     -
     - 100 nA
   * - Trim temperature
     -
     - 27 C
     -

Operation
---------

A read has two phases. While az is high the OTA and the buffer are closed in
unity gain, the input capacitors hold the column voltage against the summing
node, and the feedback capacitor holds the summing node against vref. When az
falls, the summing-node switch opens first and the feedback capacitor is then
switched to the output, which follows

    out = vref - G(gain) (Vcol - Vcol,az),    G = (C0 + gain Cu) / Cf

with C0 of 56 units, Cu of one unit and Cf of 47 units of 2 um by 2 um
cap_mim_m3_1, so G runs from 1.19 at word 0 to 1.85 at word 31. The offset of
the OTA and of the buffer is removed in every read, and the output falls as
the light rises. With absmode high the input plates take vref_col during
auto-zero, so a read gives vref - G (Vcol - vref_col). vref_col must be
set by the system from a dark read at its own temperature, because the
column's dark level moves with temperature.

Characteristics
---------------

.. list-table::
   :header-rows: 1
   :widths: 36 20 24 20

   * - Characteristic
     - Limit
     - Value
     - Source
   * - Slope after trim at 27 C, trimmed and read at the same supply
     - 97 to 103 mV/decade
     - 99.76 (ff, word 12) to 100.53 (tt, word 13); 100.10 (ss, word 15)
     - extracted stage
   * - Slope after trim, trimmed at 0 C and 70 C
     - 97 to 103 mV/decade
     - 100.05 (ff_hot, word 4) to 100.36 (ss_cold, word 23)
     - extracted stage
   * - Slope after trim, 30 mismatch samples at tt
     - 97 to 103 mV/decade
     - 100.23 to 100.66
     - extracted stage
   * - Deviation from the log line, 10 pA to 100 nA
     - at most 0.1 decade
     - 0.039 decade (ff_hot)
     - schematic
   * - Pixel bandwidth at 1 nA
     - at least 20 kHz
     - 41.5 kHz (ss_cold)
     - schematic
   * - Dark start-up at 10 pA
     - at most 1000 us
     - 692 us
     - schematic
   * - Column settling 2 us after row select, ss_cold
     - at most 1 mV
     - 0.011 mV
     - extracted stage
   * - Largest gain step between adjacent words
     - at most 2 %
     - 1.79 % (ff_hot)
     - extracted stage
   * - Offset after auto-zero, sigma, referred to col
     - at most 1.5 mV
     - 0.045 mV (tt, 30 samples)
     - extracted stage
   * - Offset without auto-zero, sigma, referred to col
     -
     - 6.5 mV (tt, 30 samples)
     - extracted stage
   * - Supply power at tt
     - at most 110 uW
     - 75.2 uW
     - extracted stage
   * - Trimmed slope of the model against the transistors
     - at most 2 %
     - 0.071 % (tt), 0.087 % (ss_cold), 0.093 % (ff_hot)
     - model and extracted stage

Production trim
---------------

The trim runs at 27 C on the tester, at the supply at which the column will
be read, with trim_ctrl clocked at 1 MHz, iref at 1 uA, vref at 0.75 V, and
vth and vtl exactly 100 mV apart (vth 1.0 V and vtl 0.9 V in the benches).
The trimmed slope moves with the supply, so a word trimmed at one supply is
not held within 3 % at another. The tester's light source gives 1 nA while
light is low and 10 nA while light is high, and must settle within one clock.
Tolerances are given in the section on tester levels below.

1. Hold rst_n low for at least one clock, then release it synchronously to
   clk, as the chip's reset synchroniser does. Every output is then at its reset level (az and azc high, gain
   10000, every other output low).
2. Raise start. The trim begins at the first clock edge that finds start high
   after an edge that found it low, and busy rises with the first
   acquisition. start must therefore be low at one clock edge after the
   release of reset, because a start held high through reset is ignored.
   start can stay high for the whole trim, and must fall and rise again for
   the next one.
3. trim_ctrl decides each bit of the word, from bit 4 down, by a majority of
   VOTES acquisitions at the word under trial. A decision of 1 keeps the bit.
4. A verification read of VOTES acquisitions follows at the final word.
   range_error is raised when the read at word 31 still finds the step below
   the reference, or the read at word 0 still finds it above. A part with
   range_error must be rejected, because its slope lies outside the gain
   range. Note that a trim which ends at word 31 always raises range_error,
   because the verification read repeats the test of its last bit, although
   its slope can still lie within 3 % of the target.
5. done rises and busy falls. gain[4:0] holds the trimmed word until the
   next rising edge of start or reset.

The macro stores no word. The system reads gain[4:0] once done has risen
with range_error low, keeps the five bits of each column in its own
non-volatile store (fuses or a one-time-programmable row), and drives them
onto the column's gain[4:0] pins, static, whenever the sensor reads. The
word takes effect at the next auto-zero, so it must not change while az is
low.

range_error is raised at both ends of the word:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Trimmed word
     - Meaning of range_error
   * - 31
     - Always raised, because the verification read repeats the test that
       brought the search there. The part is rejected, although its slope
       can still lie within 3 % (100.5 mV/decade at a column slope of
       54.3 mV/decade, from the model).
   * - 0
     - Raised when the verification read still finds the amplified step
       above the reference, so the column's slope is too steep for the
       smallest gain. A part that trims to word 0 with range_error low
       holds its slope within the quantisation of word 0.
   * - 1 to 30
     - Never raised.

One acquisition takes 34 clocks:

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Step
     - Clocks
     - Levels
   * - Dark
     - 20 (N_DARK)
     - az and azc high, light low: the pixel settles at 1 nA
   * - Hold
     - 2 (N_HOLD)
     - az low: the stage holds the dark column
   * - Release
     - 1
     - azc low: the comparator stores the stage's output and its injection
   * - Bright
     - 10 (N_BRIGHT)
     - light high: the pixel settles at 10 nA, and the reference plate
       moves from vth to vtl
   * - Strobe
     - 1
     - cmp_clk high: the latch decides

With VOTES = 9 a trim is 54 acquisitions, 1.84 ms for each column. The
comparator's flip point sits 0.8 % above the reference step, so that the
binary search stops within half a gain step of the target.

Tester levels and the trim's error budget
-----------------------------------------

The slope row allows 3 % after the trim. The comparator, the quantisation
of the word, the settling of the acquisition and the noise of a nine-vote
decision take the shares in the second table, so the tester's levels must
stay within what is left. The systematic shares add, and the two random
ones, the flip point under mismatch and the decision noise, which are
independent, add as the root of the sum of their squares at three sigma.
The trimmed slope follows vth - vtl one to one, and a light ratio r gives a
step of B log10(r), so a ratio 1 % high leaves the trimmed slope 1/ln(10) =
0.43 % low.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Tester level
     - Nominal
     - Tolerance
     - Effect on the trimmed slope
   * - vth - vtl
     - 100 mV
     - +-0.25 mV
     - one to one (0.25 mV is 0.25 %)
   * - light, ratio of the two levels
     - 10 (1 nA and 10 nA)
     - +-0.6 %
     - 0.43 % of slope per % of ratio, opposite in sign
   * - clk
     - 1 MHz
     - +10 %, -0 %
     - a faster clock shortens the 20 us dark phase, and the pixel's dark
       residual grows from 0.10 % at 22 us towards the 0.3 % share of
       settling at 1.15 MHz (the model's TAU_1NA of 3.2 us to 3.3 us);
       runs were made at 1 MHz only
   * - iref
     - 1 uA
     - +-10 %
     - 100.65 mV/decade at 0.9 uA and 100.40 at 1.1 uA, against 100.53
       at 1 uA, all at word 13 (trim bench at tt on the extracted stage,
       from a copy whose reference source takes a parameter, runs of this
       commit; Design notes, section Tester tolerances)

.. list-table::
   :header-rows: 1
   :widths: 34 18 48

   * - Share of the 3 %
     - Worst case
     - Source
   * - Quantisation of the word
     - -1.05 % to +0.83 %
     - the search ends between the flip point less one gain step and
       the flip point; the step is 1/(56 + word), 1.79 % at word 0 and
       1.15 % at word 31, and the flip point's mean is 0.737 % to
       0.829 % over the corners
       (cmp_decide, row search_centring)
   * - Comparator flip point under mismatch
     - 0.39 %
     - three sigma of 30 mismatch samples at tt (cmp_decide, row
       flip_sigma, 0.131 %)
   * - Noise of a nine-vote decision
     - 0.93 %
     - three sigma, an estimate from .noise (trim_noise, ss_cold; 0.82 %
       at ff_hot, 0.84 % at tt). With the flip point's share, 1.01 % as the
       root of the sum of squares
   * - Settling of pixel, column and stage
     - 0.30 %
     - the transistors' trimmed read against the DC step times the stage
       gain is 0.079 % at worst (model bench, settling_pct, ff_hot) with
       the 1 MHz clock; 0.30 % leaves room for a clock 10 % fast (first
       table)
   * - Tester levels
     - 0.64 %
     - what is left, 3 % less 1.05 %, 1.01 % and 0.30 %: vth - vtl
       0.25 %, the light ratio 0.26 %, iref 0.13 %
   * - Sum
     - 3 %
     - 1.05 % + 1.01 % + 0.30 % + 0.64 %

Real-number model
-----------------

The model in model/ is written in SystemVerilog with real-valued analog
ports, for chip simulation in Icarus Verilog or any simulator that takes
real ports. logread_column has the macro's pins, with the photocurrent iph
in amperes in place of pd.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Equation
   * - logread_pixel
     - Vcol = A + B log10(C + iph) + D sqrt(iph / 100 nA), after Joseph and
       Collins (Modeling, calibration, and correction of nonlinear
       illumination-dependent fixed pattern noise in logarithmic CMOS image
       sensors, section II), with first-order settling at the time constant
       TAU_1NA (1 nA) / (C + iph). The D term takes the bend of the bright
       decade.
   * - logread_stage
     - out = vref + OFFSET - G (Vcol - Vcol,az), held within 0.2 V and
       1.3 V, where G is GAIN_ZERO plus GAIN_BITn for each set bit n of the
       gain word
   * - logread_comparator
     - cmp_out = 1 when the step of its input since azc fell is below
       (vth - vtl) (1 + FLIP_PCT / 100), with seeded Gaussian noise of NOISE
       volts rms at each strobe

Each corner's parameters ship as a generated file, model/params/logread_tt.svh,
logread_ss_cold.svh and logread_ff_hot.svh, which holds the parameter list of
logread_column. A chip simulation includes the file of its corner in the
instance's parameter list and adds the folder to the include path
(``iverilog -I model/params``):

.. code-block:: systemverilog

   logread_column #(
   `include "logread_ss_cold.svh"
   ) column (...);

Without a file the parameters default to the tt values. The model bench
(``signoff sim signoff/logread.toml model --corner CORNER``) fits every
parameter from block runs on the transistors, with the auto-zero stage
extracted, writes the corner's file into its run folder and compares the fit
with the committed file. ``make params`` runs the bench at the three corners
and installs the files, and ``make params-install RUNS="..."`` installs them
from runs already made.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - A, B, C, D
     - least squares over a DC sweep of the pixel and column from 10 pA to
       100 nA in eighths of a decade, with the largest residual printed
   * - TAU_1NA
     - the column's residual 22 us after a step from 10 nA to 1 nA, where
       the comparator releases in the trim
   * - GAIN_ZERO, GAIN_BIT0 to GAIN_BIT4
     - the stage with its buffer and 2 pF at word 0 and at each single-bit
       word, with their sum checked at word 31
   * - FLIP_PCT
     - the comparator's flip point at word 16: two runs place the zero of
       the second preamplifier's output difference at the strobe, and runs
       either side of it the zero of the growth of the latch's split, which
       includes the latch's own offset

The model then trims itself in Icarus with trim_ctrl, and the whole column
on the transistors gives its decision and slope at the model's word and at
the next words, until the decision changes where the transistors' own search
would end. The row compares the model's trimmed slope with the transistors'
at the model's word and at their own word, and gives the larger error. Both
slopes are the step of out from the rising edge of light to the strobe in the
last acquisition.

The committed files are compared with the whole column's transistors at each
corner by the model_check bench, on the top level's netlist and where no fit
looked:

* column levels at 3, 5, 15, 40, 200 and 700 pA and 2.5, 20, 65, 150, 200
  and 300 nA, between the sweep's points and half a decade beyond its ends,
  in decades of the slope from 1 nA to 10 nA of the same run;
* the stage's gain through the top level's gain pins at words 3, 6, 15, 19,
  23 and 31 and at every single-bit word, with the column forced in 50 mV
  steps;
* the comparator's decision at word 16 with the amplified step 0.25 % of the
  reference below and above the model's flip point, about twice the flip
  point's sigma under mismatch.

The model is checked from 3 pA to 300 nA only. Beyond 300 nA the D term is
not bounded by any run, and at ss_cold, where D is negative, the modelled
level turns over near 50 uA.

Parameters of the committed files:

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 9 9 10 30

   * - Corner
     - A (V)
     - B (mV/dec)
     - C (pA)
     - D (mV)
     - TAU_1NA (us)
     - GAIN_ZERO
     - GAIN_BIT0 to GAIN_BIT4
   * - tt
     - 1.1297
     - 67.814
     - 0.105
     - 5.21
     - 3.19
     - 1.1833
     - 0.0212, 0.0423, 0.0847, 0.1691, 0.3383
   * - ss_cold
     - 1.1081
     - 60.692
     - 0
     - -2.33
     - 3.29
     - 1.1837
     - 0.0212, 0.0423, 0.0847, 0.1692, 0.3385
   * - ff_hot
     - 1.1526
     - 77.761
     - 1.05
     - 5.88
     - 3.19
     - 1.1815
     - 0.0211, 0.0422, 0.0846, 0.1689, 0.3379

FLIP_PCT is 0.787 % at tt, 0.829 % at ss_cold and 0.737 % at ff_hot. At 0 C
the dark term C falls to the bottom of the fit's range, so the column
follows the logarithm with its bright term alone there, and D comes out
negative; the cause of the negative D was not traced (Design review, G6).
The model leaves out the supply, the pixel's noise, the stage's settling
and offset, and mismatch. Each file holds one corner's process, supply and
temperature; at other conditions the model bench must make a file there
(Design notes, section Crossings outside CI).

Controller implementation
-------------------------

trim_ctrl is placed and routed by the stock OpenROAD flow on sky130hd
(``make flow``) at 278 cells, tap and fill cells aside, on a die of 76.2 um
by 76.2 um, with 39 flip-flops. With clk at 1 MHz, 200 ns of input and output delay and a 5 %
derate, the setup slack is 796 ns and the hold slack 0.22 ns, at the slow
(ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) views of the cell library.
The fast view is 30 mV under the top of the supply range, and one nominal
extraction serves both corners, so the derate is taken to cover both.
Routing has no DRC or antenna violation.

Drawn stage and the column budget
---------------------------------

The auto-zero stage is drawn as a column 39.9 um wide and 223.85 um long
(layout/azstage.tcl), under the 40 um pitch of the column. Its extraction
(Magic, capacitance only, this commit's ``signoff run signoff/azstage.toml``
and the benches that hold the stage) gives the wiring that the rest of the
column must budget for at the stage's pins and inner nodes:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Net
     - Wiring in all
     - Of it to vss
     - Note
   * - sn
     - 183 fF
     - 60 fF
     - to the units' top plates 0.884 fF to 0.905 fF a unit over the seven
       capacitors; no clock line beside it
   * - ip
     - 283 fF
     - 143 fF
     - the input plates' node; 20.7 fF of it to fp
   * - fp
     - 223 fF
     - 131 fF
     - the feedback plate's node
   * - drv
     - 154 fF
     - 138 fF
     - the OTA's output to the buffer's gate
   * - out
     - 42 fF
     - 16 fF
     - the buffer's output inside the stage's wiring

Every capacitor's centroid lies on the array's centre (0.0000 um, the
array_centroids row, measured from the GDS by layout/centroids.py). The
pins col, vref_col and vref see the plates' bottom through the input
switches only, and the column bench takes the stage's input load from
the extraction.

Plots
-----

The plots are drawn by doc/plot_records.py (``make plots``) from the
records in doc/records. ``make records`` writes the model's records from
model runs at the parameters above, and ``make transistor-records``
(benches/records.py) writes the transistors' records from ``signoff sim``
runs of this commit without mismatch samples, with the auto-zero stage
extracted wherever a run holds it. Each record names its bench, corner and
run, and whether the run held the schematic or the extracted stage.

.. image:: slope_temperature.png

Slope after a trim at 27 C, read from 0 C to 70 C at the trimmed word, at
each corner's process and supply (transistors, extracted stage). The trim
bench at 27 C gives the word (13 at tt, 15 at ss, 12 at ff) and the slope
at 27 C; the read bench of the column at that word gives the slope at 0 C,
27 C and 70 C: 91.76, 100.53 and 114.34 mV/decade at tt, 90.19, 100.10 and
115.03 at ss, 91.12, 99.76 and 113.39 at ff. The slope follows absolute
temperature, so a word trimmed at 27 C holds the 3 % row only near 27 C.
The shaded band is 97 to 103 mV/decade.

.. image:: log_response.png

The column's level from 1 pA to 100 nA at each corner (lin bench,
transistors, schematic; the column holds no part of the stage).

.. image:: gain_word.png

The stage's gain at every word at tt (gain bench, transistors, extracted
stage): 1.1833 at word 0 to 1.8389 at word 31.

.. image:: trim_search.png

One trim search at tt, 27 C (trim bench with record=1, transistors,
extracted stage): the word, light, the strobe, the decision and out, taken
every 0.5 us. The search runs 16, 8, 12, 14, 13 and ends at word 13.

.. image:: transfer.png

Absolute read after the trim at each corner, with vref_col at the dark level
of 10 pA (model).

.. image:: trim_spread.png

Slope after trim over a spread of the column slope from 70 % to 130 % of each
corner's own (model). Slopes that the gain range covers trim within the
limits, and the others end at word 0 or 31 with range_error raised.

.. image:: trim_noise.png

Slope after trim at tt over 200 seeds of the decision noise, with one vote
and with nine votes a bit and in the verification read (model). The noise of
one decision, 0.73 mV rms at the comparator's input, is the estimate of the
trim_noise bench at tt.

.. image:: azstage.png

The drawn auto-zero stage, 39.9 um wide and 223.9 um long: from the bottom,
the OTA under its two 27 um compensation plates, the summing-node spine, the
capacitor array in its ring of dummy units, the plate buses and the switches.
