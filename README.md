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
areas and estimated wire loads. The real-number model, the rest of the
sequencer with its flow, and the trim procedure are not built yet. The
datasheet is doc/datasheet.rst.

## 1 Blocks

```
 vinp ──┤ hilweigh_sampler ├── topp ──┬── hilweigh_cdac (P: MSB array | bridge | LSB array) ──┐
 vinn ──┤  (bootstrapped)  ├── topn ──┼── hilweigh_cdac (N: mirror)                           │
              ▲ track                 └── hilweigh_comparator (double tail, SR latch) ── outp, valid
              │                                    ▲ clk_cmp = clk AND compare_enable
 clk ── clock buffer ── hilweigh_sequencer (SystemVerilog)
                          track, compare_enable, dp[11:1], dn[11:1] ──► hilweigh_cdac_driver ──► hilweigh_cdac
                          decisions[11:0], done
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
| rtl/hilweigh_sequencer.sv | Conversion sequencer |
| hilweigh/ | Trim fit, ideal quantizer, measurements and the converter runs (Python) |
| benches/ | ngspice decks and the command benches |
| signoff/ | Sign-off configurations (the macro, and the drawn DAC), locked limits and the pending list |
| runs/ | Configuration of the crossed corners, run outside CI |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | Datasheet, design notes, design review and figures |
| tools/ | Generators of the datasheet's figures and of the layout picture |

## 2 Tools

The project needs ngspice (45, with XSPICE and the Icarus co-simulation
library), Icarus Verilog, Magic, Netgen and KLayout, the SKY130 kit under
`$PDK_ROOT` with sky130_fd_sc_hd, Python 3 with numpy, scipy, matplotlib and
pytest, and `signoff`, the sign-off command of this machine. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that all
that failed is on signoff/pending.

## 3 Use

```
make layout   # draws hilweigh_cdac into build/layout
make sim      # converts eight DC inputs at typical on transistors and prints their codes
make check    # runs the tests, then signoff run on each configuration in signoff/
make crossed  # each block's shortest bench at the crossed corners, outside CI (make -j3)
```

`.ci/run` installs what the project uses and calls `make check`.

## 4 Results

The figures below come from the `signoff run` of `.ci/run` on a clean clone
of commit 09bfd04 (8 cores), which ended in SIGNOFF OPEN. Every analog block
is a schematic with estimated wire loads, the sequencer is its RTL in
co-simulation, and no figure comes from an extracted layout yet. The model
in this cut is an ideal quantizer whose DAC steps and sampler transfer come
from block runs of the core at the same corner.

| Row | Limit | Figure | Worst corner | Run | Source |
|---|---|---|---|---|---|
| DC error after trim, eight points | at most 2 LSB | 1.10 LSB | ss_hot (0.10 at tt, ss_cold) | dc_error, every corner | schematic |
| Model against transistors, eight codes | at most 1 LSB | 1 LSB | ss_hot, ff_hot (0 at tt, ss_cold) | dc_error, every corner | schematic and model |
| SNDR of a 64-sample sine after trim | at least 55 dB | 57.8 dB | tt | sine_tt | schematic |
| Analog power, 2 MS/s | at most 150 uW | 16.0 uW | tt | sine_tt | schematic |
| DAC settling to 0.25 LSB, C11 | at most 17.8 ns | 6.95 ns | ss_cold | settling | schematic |
| DAC settling to 0.25 LSB, C7 | at most 17.8 ns | 3.65 ns | ss_cold | settling | schematic |
| Comparator noise, .noise estimate | at most 0.6 mV | 0.525 mV | ss_hot | comparator_noise | schematic |
| Comparator clock to valid, 0.5 mV | at most 5 ns | 1.05 ns | ss_cold | comparator_sequence | schematic |
| Comparator 1-0-1 decisions stored wrongly | 0 | 0 | ss_cold, ff_hot | comparator_sequence | schematic |
| Output pair ahead of valid | at least 0 ps | 158 ps | ff_hot | comparator_sequence | schematic |
| Sampling switch THD | at most -66 dBc | -85.6 dBc | ss_hot | switch_thd | schematic |
| Boosted drive at the first sample after power-up | at most 2 % | 0.14 % | ss_cold | startup, every corner | schematic |
| Largest voltage across a sampler device | at most 1.98 V | 2.28 V, missed | ff_hot | sampler_stress | schematic |
| DC error at 3 MS/s (stretch) | at most 2 LSB | 0.10 LSB | tt | dc_3msps | schematic |

The rows of the real-number model, the sequencer's own benches and flow, the
unit-cell Monte Carlo run and the drawn DAC are not built yet and are not
measured. The comparator noise is an estimate from .noise at the decision
instant, because ngspice has no periodic noise analysis.

The wall time of each bench in that run is listed in the next table. All
benches ran side by side on 8 cores, and the times include waiting for a run
slot. The whole `signoff run` took 31.6 minutes and `.ci/run` 32.6 minutes.

| Bench | Corner | Minutes |
|---|---|---|
| sine_tt | tt | 31.6 |
| dc_error | tt, ss_hot, ss_cold, ff_hot | 11.2, 16.9, 18.5, 4.5 |
| dc_3msps | tt | 5.9 |
| startup | tt, ss_hot, ss_cold, ff_hot | 11.5, 9.5, 9.6, 3.8 |
| switch_thd | ss_hot | 6.6 |
| sampler_stress | ff_hot | 2.2 |
| settling | ss_cold | 1.9 |
| comparator_sequence | ss_cold, ff_hot | 0.8, 0.8 |
| comparator_noise | ss_hot | 0.1 |

The converter benches need about 220 CPU minutes. On a machine with 2 cores
`.ci/run` is expected to take about two hours, which is the limit of a CI run.

## 5 Open items

signoff/pending lists every row that is not met and every row, cell and fault
of the specification that is not built yet, each with its reason. CI prints it.
