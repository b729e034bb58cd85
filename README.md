# hamlin-logread

hamlin-logread is a hard macro in SKY130 that holds one logarithmic pixel column of a high-dynamic-range vision sensor. A photodiode is held in short-circuit operation by a common-source feedback amplifier, whose weak-inversion feedback device sets a voltage that follows the logarithm of the photocurrent. A source follower and an lvt row switch drive the column line, which carries 255 idle pixels and a cascoded current sink. Behind the column, an auto-zeroed switched-capacitor gain stage with a 5-bit gain word scales the column's log slope to 100 mV per decade of photocurrent, and a source follower inside the stage's loop drives the 2 pF output. A comparator with two auto-zeroed preamplifier stages and a StrongARM latch, run by the SystemVerilog controller trim_ctrl, sets the gain word once in production at 27 C.

Every block is a hand-written transistor-level SPICE subcircuit on the SKY130 devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1). The auto-zero stage (ota, cap_array and az_switches) is drawn by a Magic Tcl script from the kit's device generators, and every bench that holds it simulates its extracted netlist (capacitance only). The pixel, column, bias, buffer, comparator and phases stay schematic, with estimated wire loads.

## Block diagram

```
 pd ──┤pixel├── col_far ──┤column_load├── col ──┬── column_sink
 80 fF + Iph       sel                           │
                                                 └── azstage ── drv ──┤buffer├── out (2 pF)
 iref ──┤bias├── every bias current              cap_array, ota,           │
                                                 az_switches               └── comparator ── cmp_out
 az, azc, absmode ──┤phases├── switch phases                 vth, vtl ──┘       cmp_clk
 gain[4:0] ◄── trim_ctrl (clk, rst_n, start, cmp_out; light selects 1 nA or 10 nA on the bench)
```

| Block | File | Contents |
|---|---|---|
| pixel | cells/pixel.spice | photoreceptor loop at 2 uA with a 103 fF Miller capacitor, lvt follower and lvt row switch |
| column_load | cells/column_load.spice | 2.56 mm of met2 as an RC ladder and the 255 idle select devices |
| column_sink | cells/column_sink.spice | 4 uA low-voltage cascoded sink |
| bias | cells/bias.spice | mirrors from the 1 uA reference to the pixel load, the sink and three 1 uA readout references, with vbp_pix and vbn_col decoupled |
| ota | cells/ota.spice | folded cascode with an lvt input pair and 3 pF at its output |
| cap_array | cells/cap_array.spice | 134 units of 2 um by 2 um: C0 of 56, bits of 1 to 16, Cf of 47 |
| az_switches | cells/az_switches.spice | summing-node, feedback-plate and input-plate switches |
| azstage | cells/azstage.spice, layout/azstage.tcl | ota, cap_array and az_switches, drawn as a column 39.9 um wide and 223.9 um long: the OTA under its 3 pF, the sn spine beside the input pair, the array of 5 by 29 units in a ring of dummy units with the bottom-plate tracks beneath and every capacitor's centroid at its centre (measured by layout/centroids.py), the switches on top |
| buffer | cells/buffer.spice | lvt follower with its body on its source, 10 uA sink |
| preamp, strongarm, comparator | cells/*.spice | two auto-zeroed preamplifier stages coupled by 0.3 pF, StrongARM latch, set-reset latch, 0.52 pF signal and reference plates with the 0.8 % centring on the signal input |
| phases | cells/phases.spice | early and non-overlapping phases with complements |
| logread_column | cells/logread_column.spice | top level |
| trim_ctrl | rtl/trim_ctrl.sv | acquisition sequence, binary search with a majority vote of VOTES acquisitions for each bit and for the verification read, range_error; placed and routed by the stock OpenROAD flow (flow/) |
| model | model/*.sv | real-number model of the column (pixel after Joseph and Collins, stage with per-bit gains, comparator with seeded noise), fitted at each corner by model/agreement.py from block runs in benches/model/ |

## Results

Every figure is from the run `signoff run signoff/logread.toml` that `.ci/run` made on a clean clone of this commit, with `signoff run signoff/azstage.toml` before it, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). That CI run took 13.0 minutes on 8 cores and 75.7 CPU-minutes in all (74.5 in the benches); .ci/run prints the CPU time of each bench and of the whole run. The worst value over the three corners is given, unless a corner is named. In the Source column, "extracted stage" means that the bench holds the auto-zero stage, which is simulated from its extracted netlist, while every other block in that bench is schematic (signoff prints such a row as met on the schematic, because not all of its blocks are drawn). "Schematic" means that the bench holds no drawn block.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| Slope after trim, at 27 C at each process, trimmed and read at the same supply | 97 to 103 mV/dec | 100.53 (tt), 100.10 (ss), 99.76 (ff) | extracted stage | met |
| Trimmed word, at 27 C | 1 to 30 | 13 (tt), 15 (ss), 12 (ff) | extracted stage | met |
| Whole column trims itself at tt | 97 to 103 mV/dec | 100.53, word 13 | extracted stage | met |
| Whole column trims at every corner | 97 to 103 mV/dec | 100.53 (tt), 100.36 (ss_cold, word 23), 100.05 (ff_hot, word 4) | extracted stage | met |
| Deviation from the log line, 10 pA to 100 nA | at most 0.1 decade | 0.039 (ff_hot) | schematic | met |
| Pixel bandwidth at 1 nA | at least 20 kHz | 41.5 (ss_cold) | schematic | met |
| Pixel peaking at vo, each decade | at most 1.5 dB | 0.00 | schematic | met |
| Dark start-up at 10 pA | at most 1000 us | 692 (tt) | schematic | met |
| Column settling 2 us after row select, ss_cold | at most 1 mV | 0.011 | extracted stage | met |
| Largest gain step | at most 2 % | 1.79 (ff_hot) | extracted stage | met |
| Offset after auto-zero, sigma of 30 samples, worst of words 0, 16, 31 | at most 1.5 mV (stretch 0.5 mV) | 0.045 | extracted stage | met |
| Offset without auto-zero, sigma of 30 samples | reported | 6.5 mV | extracted stage | reported |
| OTA phase margin, auto-zero and both ends of the word, loop opened at the stage's out port | at least 60 deg | 69.2 (ff_hot) | extracted stage | met |
| Comparator preamplifier phase margins in auto-zero, both stages | at least 60 deg | 72.9 (ss_cold) | schematic | met |
| Supply power at tt | at most 110 uW | 75.2 | extracted stage | met |
| Trimmed slope of the model against the transistors | at most 2 % | 0.071 (tt), 0.087 (ss_cold), 0.093 (ff_hot); the model's word equals the transistors' own at every corner | model and extracted stage | met |
| Controller bench around the model | no failure | 0 failures | model and RTL in Icarus | met |
| Reset test, outputs still unknown | none | 0 | RTL in Icarus | met |
| Setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 796 setup, 0.22 hold (fast) | routed controller | met |
| Routing DRC and antenna violations | none | 0 | routed controller | met |

Rows of the project's own:

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| Absolute read at 100 nA above the buffer sink | at least 0 mV of margin above 0.2 V | 100.3 (ff_hot) | extracted stage | met |
| Auto-zero level in absolute mode | at most 2 mV from vref | 0.50 (ff_hot) | extracted stage | met |
| Bias outputs over 0.4 V to 0.9 V | at most 2 % drift | 0.91 (ss_cold) | schematic | met |
| Sink current from 0.4 V down to 0.2 V | at most 1 % drop | 0.42 (ff_hot) | schematic | met |
| Stage linearity down to 0.29 V | at most 2 mV | 0.57 (ss_cold) | extracted stage | met |
| Smallest phase gap | at least 1 ns | 2.26 (ff_hot) | schematic | met |
| Comparator flip point, centring the search | 0.5 % to 1.1 % | 0.74 (ff_hot), 0.79 (tt), 0.83 (ss_cold) | schematic | met |
| Flip point under mismatch, sigma of 30 samples at tt | at most 0.23 % | 0.131 | schematic | met |
| Whole-column trim under mismatch, 30 samples at tt | 97 to 103 mV/dec in every sample | 100.23 to 100.66 | extracted stage | met |
| Noise of a nine-vote trim decision, three sigma, an estimate from .noise | at most 1.1 % | 0.93 (ss_cold), 0.84 (tt), 0.82 (ff_hot) | extracted stage | met |
| Pixel loop phase margin at 100 nA, estimated from a two-pole fit at vo | at least 60 deg | 75.4 (ff_hot) | schematic | met |
| Absolute-read changeover: col at vref_col, input plates switched from vref_col to col after auto-zero, change of out referred to the column | at most 0.3 mV | 0.00054 (tt) | extracted stage | met |
| Absolute read with col 0.15 V above vref_col, against vref - G (col - vref_col) with G of the same run | at most 0.3 mV | 0.128 (ss_cold) | extracted stage | met |
| Model's column level against the top level's transistors, 3 pA to 300 nA off the fitted points | at most 0.02 decade | 0.0089 (ff_hot) | model and extracted stage | met |
| Model's gain at words 3, 6, 15, 19, 23, 31 and every single-bit word, through the top level | at most 0.2 % | 0.022 (ff_hot) | model and extracted stage | met |
| Comparator decision 0.25 % either side of the model's flip point, model against transistors | no disagreement | 0 | model and extracted stage | met |
| Model bench's fit against the committed parameter file | at most 0.1 % | 0 | model and extracted stage | met |

The drawn stage alone, in `signoff run signoff/azstage.toml` of the same CI run: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, a width of 39.9 um (row column_width, at most 40 um, 8,932 um2 in all), every capacitor's centroid within 0.0000 um of the array's centre (row array_centroids, at most 0.05 um, measured from the GDS by layout/centroids.py), and a largest gain step of 1.79 % over the 32 words on its extraction at every corner (the buffer load schematic).

Planted faults, each a patch applied to a copy: in the stage's configuration, one column of the array's bottom plates left unwired is caught by LVS, and bit 0's centre unit traded with a unit of bit 4 (which LVS passes) is caught by array_centroids (39.9 um); in the column's configuration, the pixel's Miller capacitor returned to vss is caught by the peaking row at ff_hot (5.9 dB), gain bits 1 and 2 crossed at the top level are caught by model_gain at every corner (3.44 %), and the controller's majority threshold moved by one is caught by the logic bench (9 failures). tb/logic.sh itself exits non-zero under that fault (tests/test_logic.py).

Each pixel's amplifier now draws 2 uA, which the column's power row counts once. A sensor array pays it in every pixel, about 0.9 mW in a column of 256 pixels at 1.8 V, where 0.5 uA cost 0.23 mW.

Every bench was also run once at the crossings outside CI (`make crossings` at this commit, stage extracted): every row of the specification and of the project's own was met, except the rows that compare the model with its committed parameter files, which hold the three CI corners only and so read off or give no value at a crossing (Design notes, section Crossings outside CI). signoff/pending is empty: every row of the specification is built and met.

## Use

Run the production trim of the whole column at tt, with trim_ctrl co-simulated in Icarus through ngspice's d_cosim:

    make sim BENCH=trim CORNER=tt

Run the tests, exactly as CI does (unit tests of the measurement code and of trim_ctrl, then `signoff run` on every configuration in signoff/, then signoff/pending). signoff/azstage.toml signs off the drawn stage alone (DRC, LVS, extraction, the gain step over the 32 words on its extraction with a schematic buffer as its load, and the planted layout fault); signoff/logread.toml holds every row of the specification with the stage extracted:

    make test

`make` builds every view from source: the d_cosim image of trim_ctrl in build/rtl, the model's trim in build/model, and the drawn stage in build/layout/azstage.gds (`make layout`, Magic with the kit's sky130A.magicrc). `$PYTHON_EXE doc/plot_layout.py` redraws doc/azstage.png from it.

Run every bench once at the crossings outside CI (ss at 1.62 V and 70 C, ff at 1.62 V and 70 C, ff at 1.98 V and 0 C, and each extreme of the transistors against the opposite passives); the rows go to build/crossings/summary.txt:

    make crossings

Run the controller's bench around the model, and its OpenROAD flow (into build/logic and build/flow):

    make logic
    make flow

Write the model's long records (trim over a spread of the column slope, trim under decision noise, absolute transfer) and the transistors' records (slope from 0 C to 70 C after a 27 C trim at each corner, the column over five decades, the stage's gain against the word, one trim search) to doc/records, and draw the datasheet's plots from them (needs matplotlib, from Debian's python3-matplotlib):

    make records
    make transistor-records
    make plots

Run the model bench at the three corners and install each corner's parameter file in model/params, which a chip simulation includes (Datasheet, section Real-number model):

    make params

## Tools

signoff is a required tool: it judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. While signoff/pending holds rows, a run closes with SIGNOFF OPEN or SIGNOFF FAIL, and this commit is not signed off.

The flow also needs OpenROAD-flow-scripts in $FLOW_HOME with the sky130hd platform, Yosys and OpenROAD, ngspice 45 with its d_cosim code model for Icarus (ivlng), Icarus Verilog with libvvp, Magic, the sky130A PDK under $PDK_ROOT, GNU make and Python 3 with pytest and NumPy (the CI script installs the last two from Debian). The layout picture needs KLayout's Python module ($PYTHON_EXE).

## Documents

The Datasheet in doc/ gives the pins, the characteristics, the production trim procedure and the real-number model with its parameters at each corner. The Design review in doc/ holds the findings of every review of the plan and of the first cut (R, N, C, V, D and M) and the runs that cover them. The Design notes in doc/ hold each design failure met on the way, with its cause and its fix, the CPU time of the searches and the crossings run outside CI.
