# hamlin-logread

hamlin-logread is a hard macro in SKY130 that holds one logarithmic pixel column of a high-dynamic-range vision sensor. A photodiode is held in short-circuit operation by a common-source feedback amplifier, whose weak-inversion feedback device sets a voltage that follows the logarithm of the photocurrent. A source follower and an lvt row switch drive the column line, which carries 255 idle pixels and a cascoded current sink. Behind the column, an auto-zeroed switched-capacitor gain stage with a 5-bit gain word scales the column's log slope to 100 mV per decade of photocurrent, and a source follower inside the stage's loop drives the 2 pF output. A comparator with an auto-zeroed preamplifier and a StrongARM latch, run by the SystemVerilog controller trim_ctrl, sets the gain word once in production at 27 C.

Every block is a hand-written transistor-level SPICE subcircuit on the SKY130 devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1). Nothing is drawn yet, so every figure below comes from the schematic.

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
| pixel | cells/pixel.spice | photoreceptor loop with Miller capacitor, lvt follower and lvt row switch |
| column_load | cells/column_load.spice | 2.56 mm of met2 as an RC ladder and the 255 idle select devices |
| column_sink | cells/column_sink.spice | 4 uA low-voltage cascoded sink |
| bias | cells/bias.spice | mirrors from the 1 uA reference to the pixel load, the sink and three 1 uA readout references |
| ota | cells/ota.spice | folded cascode with an lvt input pair and 3 pF at its output |
| cap_array | cells/cap_array.spice | 134 units of 2 um by 2 um: C0 of 56, bits of 1 to 16, Cf of 47 |
| az_switches | cells/az_switches.spice | summing-node, feedback-plate and input-plate switches |
| azstage | cells/azstage.spice | ota, cap_array and az_switches |
| buffer | cells/buffer.spice | lvt follower with its body on its source, 10 uA sink |
| preamp, strongarm, comparator | cells/*.spice | auto-zeroed preamplifier, StrongARM latch, set-reset latch, signal and reference capacitors |
| phases | cells/phases.spice | early and non-overlapping phases with complements |
| logread_column | cells/logread_column.spice | top level |
| trim_ctrl | rtl/trim_ctrl.sv | acquisition sequence, binary search with a majority vote of VOTES acquisitions a bit, range_error |

## Results

Every figure is from the schematic, in the run `signoff run signoff/logread.toml` that `.ci/run` made on a clean clone of this commit (4.4 minutes on 8 cores) at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). The worst value over the three corners is given, unless a corner is named.

| Row | Limit | Figure | Status |
|---|---|---|---|
| Slope after trim, at 27 C at each process | 97 to 103 mV/dec | 100.60 (tt), 99.60 (ss), 100.13 (ff) | met on the schematic; extraction not built |
| Trimmed word, at 27 C | 1 to 30 | 13 (tt), 15 (ss), 12 (ff) | met |
| Whole column trims itself at tt | 97 to 103 mV/dec | 100.60, word 13 | met |
| Whole column trims at every corner | 97 to 103 mV/dec | 100.60 (tt), 99.67 (ss_cold, word 23), 100.48 (ff_hot, word 4) | met |
| Deviation from the log line, 10 pA to 100 nA | at most 0.1 decade | 0.039 (ff_hot) | met |
| Pixel bandwidth at 1 nA | at least 20 kHz | 100.6 (ss_cold) | met |
| Pixel peaking, each decade | at most 1.5 dB | 0.22 (ff_hot, 100 nA) | met |
| Dark start-up at 10 pA | at most 1000 us | 277 (tt) | met |
| Column settling 2 us after row select, ss_cold | at most 1 mV | 0.007 | met on the schematic; extraction not built |
| Largest gain step | at most 2 % | 1.79 (word 0 to 1) | met |
| Offset after auto-zero, sigma of 30 samples | at most 1.5 mV (stretch 0.5 mV) | 0.027 | met |
| Offset without auto-zero, sigma of 30 samples | reported | 8.1 mV | reported |
| OTA phase margin, auto-zero and both ends of the word | at least 60 deg | 70.2 (ff_hot, auto-zero) | met |
| Preamplifier phase margin in auto-zero | at least 60 deg | 86.9 (ss_cold) | met |
| Supply power at tt | at most 110 uW | 70.8 | met |
| Model against transistors | at most 2 % | none | the model is not built yet |
| Logic bench, reset test, slack, routing | | none | not built yet |

Rows of the project's own:

| Row | Limit | Figure | Status |
|---|---|---|---|
| Absolute read at 100 nA above the buffer sink | at least 0 mV of margin above 0.2 V | 98.9 (ff_hot) | met |
| Auto-zero level in absolute mode | at most 2 mV from vref | 0.51 (ff_hot) | met |
| Bias outputs over 0.4 V to 0.9 V | at most 2 % drift | 0.91 (ss_cold) | met |
| Sink current from 0.4 V down to 0.2 V | at most 1 % drop | 0.42 (ff_hot) | met |
| Stage linearity down to 0.29 V | at most 2 mV | 0.58 (ss_cold) | met |
| Smallest phase gap | at least 1 ns | 2.26 (ff_hot) | met |
| Comparator flip point, centring the search | 0.5 % to 1.1 % | 0.75 (ss_cold), 0.79 (tt), 0.83 (ff_hot) | met |
| Noise of a nine-vote trim decision, three sigma | at most 1.1 % | 1.77 (ff_hot), 1.75 (tt), an estimate from .noise | missed, listed in signoff/pending |

signoff/pending lists every row that is not met and every part not built yet: the drawn auto-zero stage, the real-number model, the logic bench and flow, the planted faults and the crossings outside CI.

## Use

Run the production trim of the whole column at tt, with trim_ctrl co-simulated in Icarus through ngspice's d_cosim:

    make sim BENCH=trim CORNER=tt

Run the tests, exactly as CI does (unit tests of the measurement code and of trim_ctrl, then `signoff run` on every configuration in signoff/, then signoff/pending):

    make test

`make` builds every view from source (the d_cosim image of trim_ctrl in build/rtl).

## Tools

signoff is a required tool: it judges every row of the specification at every corner. Only a run whose last line is SIGNOFF PASS is signed off. While signoff/pending holds rows, a run closes with SIGNOFF OPEN or SIGNOFF FAIL, and this commit is not signed off.

The flow also needs ngspice 45 with its d_cosim code model for Icarus (ivlng), Icarus Verilog with libvvp, the sky130A PDK under $PDK_ROOT, GNU make and Python 3 with pytest and NumPy (the CI script installs the last two from Debian).

## Documents

The Design review in doc/ holds the findings of both reviews of the plan and the runs that cover them. The Design notes in doc/ hold each design failure met on the way, with its cause and its fix, the CPU time of the trim run and the crossings run outside CI.
