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
| circuits/hilweigh_cdac.sp | Split DAC, 129 MIMs of 130.6 units a side with a sub-radix LSB array, bottom-plate switches and LSB-node resets (the drawn cell) |
| circuits/hilweigh_cdac_driver.sp | Break-before-make drivers of the eleven moves |
| circuits/hilweigh_comparator.sp | Double-tail comparator (dynamic preamplifier and latch), SR latch and valid |
| circuits/hilweigh_core.sp | The four leaves, clock buffer, clock gate and kit buffers (level above, never a listed cell) |
| layout/hilweigh_cdac.tcl | Magic script that draws hilweigh_cdac from the kit's generators, its switches in eleven slices above their gate pins |
| layout/primitives.tcl | Boxes, wires, vias, pins and kit devices that the layout scripts source |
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

`.ci/run` installs what the project uses, calls `make check` and prints its
own CPU and wall minutes at the end. `make check` runs the drawn DAC's
configuration beside the macro's and prints its report after the macro's.

## 4 Results

The figures below come from the `signoff run` of both configurations in
`.ci/run` on a clean clone of commit ada36f8 (8 cores, empty HOME), which ended
in SIGNOFF OPEN for signoff/hilweigh.toml, with only the two sampler rows of
section 5 failing (both out of reach), and SIGNOFF PASS for
signoff/hilweigh_cdac.toml. In every converter bench and in the settling bench
the DAC is its extraction, while the sampler, the DAC's driver and the
comparator are schematics with estimated wire loads, and the sequencer is its
RTL in co-simulation with the routed slow-corner delays. The model is the
real-number model of rtl/hilweigh_model.sv with the sequencer RTL, whose
parameters come from block runs of the core at the trim condition and at the
corner. The two SNDR rows at 0.99 MHz and the sampling switch THD come instead
from `signoff sim` of model_sndr at tt and at ss_hot and of switch_thd at
ss_hot on commit 92ba6e9.

| Row | Limit | Figure | Worst corner | Bench | Source |
|---|---|---|---|---|---|
| SNDR after trim, 0.99 MHz, -1 dBFS | at least 55 dB | 58.57 dB | ss_hot | model_sndr | model |
| The same at typical (stretch) | at least 57 dB | 58.72 dB | tt | model_sndr | model |
| DNL after trim within 0.8 LSB, 20 samples | 19 of 20 | 20 of 20 (peak 0.66 LSB) | ss_hot | model_linearity | model |
| DC error after trim, eight inputs at -0.8752 V + k 0.25 V (k = 0 ... 7), each 0.10 LSB from a code | at most 2 LSB | 0.102 LSB | every corner | dc_error | extracted DAC |
| Model DC error, the same eight inputs, 20 samples at every corner | at most 2 LSB | 0.898 LSB | tt, sample 4 (80 runs) | model_linearity | model |
| Model against transistors, eight codes | at most 1 LSB | 0 LSB | every corner | dc_error | extracted DAC and model |
| SNDR of a 64-sample sine after trim | at least 55 dB | 60.26 dB | tt | sine_tt | extracted DAC |
| Analog power, 2 MS/s | at most 150 uW | 34.67 uW | tt | sine_tt | extracted DAC |
| Analog power in reset, clock running (reported) | none | 1.71 uW | tt | sine_tt | extracted DAC |
| DC error at 3 MS/s, the same eight inputs, each 0.10 LSB from a code (stretch) | at most 2 LSB | 0.102 LSB | tt | dc_3msps | extracted DAC |
| Offset before / after trim (reported) | none | -0.017 / 0.130 LSB | ss_cold / ss_hot | model_linearity | model |
| Peak INL before / after trim (reported) | none | 1.266 / 0.723 LSB | ff_hot / ff_hot | model_linearity | model |
| Sampling capacitance of each input (reported) | none | 1.048 pF | tt | sine_tt | extracted DAC |
| Current from vrefp / vcm / vrefn, 2 MS/s (reported) | none | 2.019 / 0.064 / -2.083 uA | tt | sine_tt | extracted DAC |
| Boosted drive at the first sample after power-up | at most 2 % | 0.214 % | tt | startup | extracted DAC |
| DAC settling to 0.25 LSB, C11 / C7 | at most 17.8 ns | 9.93 / 9.44 ns | ss_cold | settling | extracted DAC |
| Drawn DAC alone, C11 settling | at most 17.8 ns | 9.94 ns | ss_cold | cdac_settling (hilweigh_cdac.toml) | extracted DAC |
| LSB bottom-plate coupling to topp and topn | at most 0.05 fF | 0 fF | every pair | cdac_coupling (hilweigh_cdac.toml) | extracted DAC |
| Sum of the measured DAC steps | at least 1.05 V | 1.122 V | ff_hot | dc_error | extracted DAC |
| Least redundancy, moves above 2 LSB / the others | at least 0.3 / 0.1 LSB | 0.368 / 0.277 LSB | ss_cold | dc_error | extracted DAC |
| Last step | at most 0.72 LSB | 0.640 LSB | ss_hot | dc_error | extracted DAC |
| Comparator noise, .noise estimate with the latch's share | at most 0.6 mV | 0.394 mV | ss_hot | comparator_noise | schematic |
| Comparator clock to valid, 0.5 mV | at most 5 ns | 3.92 ns | ss_cold | comparator_sequence | schematic |
| Comparator 1-0-1 decisions stored wrongly | 0 | 0 | ss_cold, ff_hot | comparator_sequence | schematic |
| Output pair ahead of valid, slow / fast / fast at -40 C | at least 1200 / 500 / 500 ps | 1400 / 695 / 610 ps | ss_cold / ff_hot / ff_hot at -40 C | comparator_sequence | schematic |
| The same at slow process, 1.98 V and -40 C | at least 700 ps | 777 ps | ss_cold at 1.98 V | comparator_sequence | schematic |
| Comparator current with its clock low | at most 1000 nA | 342 nA | ff_hot (1.5 nA at tt) | comparator_sequence | schematic |
| Wrong decisions at 0.5 mV on floating top plates | 0 | 0 | ss_cold, ff_hot | comparator_floating | schematic |
| Comparator offset drift from the trim condition, 20 samples | at most 0.6 LSB | 0.205 LSB | ss_hot | comparator_offset_drift | schematic |
| Sampling switch THD | at most -66 dBc | -92.27 dBc | ss_hot | switch_thd | schematic, extracted DAC as load |
| Largest voltage across a sampler device | at most 1.98 V | 2.0175 V, out of reach | ff_hot | sampler_stress | schematic |
| The same at slow process, -40 C and 1.98 V | at most 1.98 V | 2.0337 V, out of reach | ss_cold at 1.98 V | sampler_stress | schematic |
| MIM unit sigma over mean, 30 samples (reported) | none | 0.250 % | tt | mim_unit | schematic |
| Sequencer bench failures, 1288 conversions | 0 | 0 | | sequencer_bench | RTL and model |
| Sequencer unknown outputs and wrong conversions after reset, 28 cases | 0 | 0 and 0 | | sequencer_reset | RTL and model |
| Route and antenna violations | 0 | 0 and 0 | | sequencer_flow | routed netlist |
| Setup slack, slow / fast, 5 % derate | at least 0 ns | 0.105 / 0.500 ns | | sequencer_flow | routed netlist |
| Hold slack, slow / fast, 5 % derate | at least 0 ns | 0.618 / 0.207 ns | | sequencer_flow | routed netlist |
| Setup slack at ss_n40C_1v76 with a 0.7 ns lead | at least 0 ns | 0.646 ns | | sequencer_flow | routed netlist |
| valid to dp and dn, slow | at most 2.5 ns | 2.395 ns | | sequencer_flow | routed netlist |
| Sequencer power, 2 MS/s, with the SDF's delays | at most 150 uW | 142.4 uW | tt library | sequencer_flow | routed netlist |
| Sequencer power, 2 MS/s, without delays (reported) | none | 117.3 uW | tt library | sequencer_flow | routed netlist |

The drawn DAC (doc/figures/hilweigh_cdac_layout.png) is 161.5 um by 193.7 um,
31,272 um2, with a sub-radix LSB array and its switches in eleven slices above
their gate pins on the bottom edge, zero DRC errors in KLayout and Magic and an
LVS match in netgen. The routed sequencer (doc/figures/hilweigh_sequencer_routed.png)
holds 819 cells of sky130_fd_sc_hd. The planted faults
comparator_outputs_crossed, driver_controls_crossed,
saturation_bound_off_by_one and dummy_on_top_plate were all caught. The
comparator noise is an estimate from .noise at the decision instant, because
ngspice has no periodic noise analysis. The converter runs use device bypass,
and the DC points at ff_hot agree with the model only on their last pair of
decisions, which the same runs without bypass turn the other way at one point
(0.898 LSB and 1 LSB, design notes, sections 1.9 and 2).

The CPU time of each command bench, as it printed it, is listed in the next
table for the same run. The CPU time of the same runs moves by up to 30 %
with the load of the machine.

| Bench | Corners and samples | CPU minutes |
|---|---|---|
| comparator_offset_drift, 20 samples a corner | ss_hot, ss_cold, ff_hot | 6.3, 7.6, 6.1 |
| dc_3msps | tt | 15.7 |
| dc_error | tt, ss_hot, ss_cold, ff_hot | 16.5, 15.6, 17.0, 16.8 |
| model_linearity | tt, ss_hot, ss_cold, ff_hot | 0.8, 1.8, 1.7, 1.7 |
| model_linearity, 20 samples a corner | tt, ss_hot, ss_cold, ff_hot | 17.7, 35.8, 32.0, 32.1 |
| model_sndr | tt, ss_hot | 4.5, 9.0 |
| sequencer_bench | tt | 0.3 |
| sequencer_flow | tt | 23.2 |
| sequencer_reset | tt | 0.0 |
| sine_tt | tt | 103.9 |
| startup | tt, ss_hot, ss_cold, ff_hot | 3.8, 3.5, 3.9, 4.1 |

`.ci/run` printed 417.2 CPU minutes and 57.2 wall minutes, against its
budget of 200 CPU minutes and 30 wall minutes, which it misses (section 5).
The command benches above took 381 CPU minutes of it. signoff runs the plain decks itself, and their CPU time is
part of the total but not listed by bench.

The `.ci/run` of commit 8991d87 on a clean clone (8 cores, empty HOME) printed
187.3 CPU minutes and 25.7 wall minutes, within the budget. Its benches are
those of ada36f8 but for startup and the switch_thd deck, and each command bench
of more than 2 CPU minutes that is the same took 1.5 to 2.6 times less CPU there
(sine_tt 40.2, dc_error 6.7 to 8.0 a corner, model_linearity's samples 8.3 to
19.5 a corner, comparator_offset_drift 3.7 to 4.0 a corner, sequencer_flow
11.5). The code of those benches did not change, so the difference is not a cut
of the project's. The budget stays open until it holds on the slower machine.

## 5 Open items

signoff/pending lists every row that is not met and every row, cell and fault
of the specification that is not built yet, each with its reason. CI prints it.
It holds the sampler's two terminal-voltage rows, out of reach at 2.0175 V and
2.0337 V after three recorded attempts (doc/attempts, design notes section 2),
the latch's share of the comparator noise, which the model's mismatch samples
leave out, the three leaves that are not drawn yet, the interleaving work, and
the CI budget, which the run above misses.
