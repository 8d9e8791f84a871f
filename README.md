<!-- =========================================================================
     README.md -- Hilweigh SAR ADC macro
     ========================================================================= -->

# Hilweigh

Hilweigh is a 10-bit, 2 MS/s differential SAR ADC hard macro on SKY130, one
channel of a time-interleaved baseband ADC. Its split capacitor DAC is
sub-radix-2 (twelve decisions at a radix near 1.85), and the weight of every
decision is fitted once per process from a tester ramp and held on 14-bit
trim pins. The redundancy absorbs MIM mismatch, the bridge capacitor's error
and incomplete settling.

Every analog block runs on transistors, and the whole converter runs in ngspice
with the sequencer RTL co-simulated in Icarus. The DAC array with its switches
is drawn in common centroid and every bench simulates its extraction. The
sampler, the DAC's driver and the comparator are schematics with junction
areas and estimated wire loads. A real-number model of the analog core, whose
parameters come from block runs at each corner, gives the long records
(post-trim SNDR, DNL over 20 mismatch samples), and the sequencer is placed and
routed with sky130_fd_sc_hd by the stock OpenROAD flow. The datasheet is
doc/datasheet.rst and the tester's steps are in doc/trim_procedure.rst.

## 1 Blocks

```
 vinp ──┤ hilweigh_sampler ├── topp ──┬── hilweigh_cdac (P: MSB array | bridge | LSB array) ──┐
 vinn ──┤  (bootstrapped)  ├── topn ──┼── hilweigh_cdac (N: mirror)                           │
              ▲ track                 └── hilweigh_comparator (double tail, SR latch) ── outp, valid
              │                                    ▲ clk_cmp = clk AND compare_enable
 clk ── clock buffer ── hilweigh_sequencer (SystemVerilog, sky130_fd_sc_hd)
                          track, compare_enable, dp[11:1], dn[11:1] ──► hilweigh_cdac_driver ──► hilweigh_cdac
                          weight_0 ... weight_11, offset ──► dout[9:0], decisions[11:0], done
 vrefp 1.5 V, vcm 0.9 V, vrefn 0.3 V ──► hilweigh_cdac bottom-plate switches
```

The files are listed in the next table.

| Path | Contents |
|---|---|
| circuits/hilweigh_sampler.sp | Bootstrapped differential sampling switch |
| circuits/hilweigh_cdac.sp | Split DAC, 129 MIM units a side, bottom-plate switches and LSB-node resets (the drawn cell) |
| circuits/hilweigh_cdac_driver.sp | Break-before-make drivers of the eleven moves |
| circuits/hilweigh_comparator.sp | Double-tail comparator (dynamic preamplifier and latch), SR latch and valid |
| circuits/hilweigh_core.sp | The four leaves, clock buffer, clock gate and kit buffers (level above, never a listed cell) |
| layout/hilweigh_cdac.tcl | Magic script that draws hilweigh_cdac from the kit's generators |
| rtl/hilweigh_sequencer.sv | Conversion sequencer with the accumulator and trim pins |
| rtl/hilweigh_model.sv | Real-number model of the analog core |
| flow/ | Settings, constraints and scripts of the sequencer's OpenROAD flow |
| hilweigh/ | Trim fit and its command, block runs, the model's runner, measurements and the converter runs (Python) |
| benches/ | ngspice decks and the command benches |
| signoff/ | Sign-off configurations (the macro, and the drawn DAC), locked limits and the pending list |
| runs/ | Configuration of the crossed corners, run outside CI |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | Datasheet, trim procedure, design notes, design review and figures |
| tools/ | Generators of the datasheet's figures and of the layout picture |

## 2 Tools

The project needs ngspice (45, with XSPICE and the Icarus co-simulation
library), Icarus Verilog, Verilator 5, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, the SKY130
kit under `$PDK_ROOT` with sky130_fd_sc_hd, Python 3 with numpy, scipy,
matplotlib, pytest and cocotb, and `signoff`, the sign-off command of this
machine. The sequencer's self-checking bench runs in cocotb on Icarus, and the
model benches run the real-number model with the sequencer in a Verilator
build. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that all that failed is on signoff/pending.

## 3 Use

```
make layout   # draws hilweigh_cdac into build/layout
make model    # builds the real-number model with the sequencer into build/model
make sim      # converts eight DC inputs at typical on transistors and prints their codes
make check    # runs the tests, then signoff run on each configuration in signoff/
make crossed  # each block's shortest bench at the crossed corners, outside CI (make -j3)
make flow     # places and routes the sequencer into build/flow, prints its slack, delay and power
```

`.ci/run` installs what the project uses and calls `make check`.

## 4 Results

The figures below come from the `signoff run` of both configurations in
`.ci/run` on a clean clone of commit 49cbe73 (8 cores, empty HOME), which ended
in SIGNOFF OPEN for signoff/hilweigh.toml and SIGNOFF PASS for
signoff/hilweigh_cdac.toml. An earlier CI run of commit 3553db8 gave the same
value for every figure. In every converter bench and in the settling bench
the DAC is its extraction (build/layout/hilweigh_cdac.gds through Magic), while
the sampler, the DAC's driver and the comparator are schematics with estimated
wire loads. The sequencer is its RTL in co-simulation. The model in this cut is
an ideal quantizer whose DAC steps and sampler transfer come from block runs of
the core at the same corner.

| Row | Limit | Figure | Worst corner | Run | Source |
|---|---|---|---|---|---|
| DC error after trim, eight points | at most 2 LSB | 0.102 LSB | all four corners alike | dc_error, every corner | extracted DAC |
| Model against transistors, eight codes | at most 1 LSB | 0 LSB | all four corners alike | dc_error, every corner | extracted DAC and model |
| SNDR of a 64-sample sine after trim | at least 55 dB | 59.1 dB | tt | sine_tt | extracted DAC |
| Analog power, 2 MS/s | at most 150 uW | 33.1 uW | tt | sine_tt | extracted DAC |
| Analog power in reset, clock running (reported) | none | 1.71 uW | tt | sine_tt | extracted DAC |
| DAC settling to 0.25 LSB, C11 | at most 17.8 ns | 8.54 ns | ss_cold | settling | extracted DAC |
| DAC settling to 0.25 LSB, C7 | at most 17.8 ns | 5.69 ns | ss_cold | settling | extracted DAC |
| Drawn DAC alone, C11 settling | at most 17.8 ns | 8.54 ns | ss_cold | cdac_settling (hilweigh_cdac.toml) | extracted DAC |
| LSB bottom-plate coupling to topp and topn | at most 0.05 fF | 0 fF | every pair | cdac_coupling (hilweigh_cdac.toml) | extracted DAC |
| Comparator noise, .noise estimate | at most 0.6 mV | 0.388 mV | ss_hot | comparator_noise | schematic |
| Comparator clock to valid, 0.5 mV | at most 5 ns | 2.84 ns | ss_cold | comparator_sequence | schematic |
| Comparator 1-0-1 decisions stored wrongly | 0 | 0 | ss_cold, ff_hot | comparator_sequence | schematic |
| Output pair ahead of valid | at least 0 ps | 158 ps | ff_hot (317 ps at ss_cold) | comparator_sequence | schematic |
| Comparator current with its clock low | at most 1000 nA | 342 nA | ff_hot (1.5 nA at tt) | comparator_sequence | schematic |
| Wrong decisions at 0.5 mV on floating top plates | 0 | 0 | ss_cold, ff_hot | comparator_floating | schematic |
| Comparator offset drift from the trim condition, 20 samples | at most 0.6 LSB | 0.205 LSB | ss_hot | comparator_offset_drift | schematic |
| Sampling switch THD | at most -66 dBc | -85.0 dBc | ss_hot | switch_thd | schematic, extracted DAC as load |
| Boosted drive at the first sample after power-up | at most 2 % | 0.16 % | ss_cold | startup, every corner | extracted DAC |
| Largest voltage across a sampler device | at most 1.98 V | 2.033 V, missed | ff_hot | sampler_stress | schematic |
| The same at slow process, -40 C and 1.98 V | at most 1.98 V | 2.059 V, missed | ss_cold at 1.98 V | sampler_stress | schematic |
| DC error at 3 MS/s (stretch) | at most 2 LSB | 0.102 LSB | tt | dc_3msps | extracted DAC |
| MIM unit sigma over mean, 30 samples (reported) | none | 0.250 % | tt | mim_unit | schematic |

The drawn DAC (doc/figures/hilweigh_cdac_layout.png) is 161.5 um by 158.2 um,
25,551 um2, with zero DRC errors in KLayout and Magic and an LVS match of 330
devices and 63 ports in netgen. Its extraction holds 1,599 fF of wiring. The
planted faults comparator_outputs_crossed and dummy_on_top_plate were both
caught. The rows of the real-number model, the sequencer's own benches and
flow are not built yet and are not measured. The comparator noise is an
estimate from .noise at the decision instant, because ngspice has no periodic
noise analysis, and it covers the preamplifier alone.

The CPU time of each command bench, as it printed it, is listed in the next
table for both CI runs. The CPU time of the same runs moves by up to 10 %
with the load of the machine. The converter benches took 203 and 222 CPU
minutes against their budget of 240. A conversion took 1.5 to 1.6 CPU minutes
inside a sine segment and 1.9 to 2.4 CPU minutes as a one-conversion DC point,
which includes reset and the operating point.

| Bench | Corner | CPU minutes, 49cbe73 | CPU minutes, 3553db8 |
|---|---|---|---|
| sine_tt | tt | 102.1 | 109.6 |
| dc_error | tt, ss_hot, ss_cold, ff_hot | 17.3, 18.0, 17.3, 17.4 | 18.7, 18.5, 21.9, 19.1 |
| dc_3msps | tt | 15.6 | 17.3 |
| startup | tt, ss_hot, ss_cold, ff_hot | 4.0, 3.7, 3.7, 3.6 | 4.4, 4.0, 4.5, 4.1 |
| comparator_offset_drift | 20 samples at ss_hot, ss_cold and ff_hot | 13.7 | 14.3 |

signoff runs the plain decks itself and the project does not measure their CPU
time. Their wall times in the run of 49cbe73, from the run folders, were
2.0 minutes for switch_thd, 3.8 for settling, and 0.1 to 0.7 for the
comparator decks, sampler_stress and mim_unit. The spec check of
signoff/hilweigh_cdac.toml (cdac_settling and cdac_coupling) took 2.6 minutes.
The whole `.ci/run` took 33.1 minutes of wall time and 230 CPU minutes (39.3
and 252 in the run of 3553db8), above the 30 minutes that CI aims at, because
the converter benches alone need about 26 minutes of 8 cores.

## 5 Open items

signoff/pending lists every row that is not met and every row, cell and fault
of the specification that is not built yet, each with its reason. CI prints it.
