.. =============================================================================
.. datasheet.rst -- Hilweigh 10-bit 2 MS/s SAR ADC macro
.. =============================================================================

==========================================
Hilweigh 10-bit 2 MS/s SAR ADC, SKY130
==========================================

1  Description
==============

Hilweigh is a differential successive-approximation ADC hard macro on SKY130
for one channel of a time-interleaved baseband receiver, and it can be used on
its own. It converts at 2 MS/s from a 28 MHz clock, fourteen cycles a
conversion, with 10-bit output codes.

The capacitor DAC is a split array whose twelve decisions step at a radix near
1.85, below 2, so the search has redundancy. Both sub-arrays are sub-radix,
the LSB array to its last capacitor, whose step is about 0.63 LSB. Every
decision carries a weight
that is fitted once per process from a tester ramp at 1.8 V and 27 C and held
on 14-bit trim pins, and the sequencer accumulates the output code as the
offset plus the sum of the weights of the decisions while it converts. The
redundancy and the fitted weights absorb MIM mismatch, the bridge capacitor's
error and incomplete settling.

The specification names a StrongARM comparator, and Hilweigh deviates from it
with a double-tail comparator, a dynamic preamplifier ahead of the latch. The
first cut was a StrongARM, and its offset drift from the trim condition over 20
mismatch samples (comparator_offset_drift, schematic) reached 0.64, 0.13 and
0.72 LSB at ss_hot, ss_cold and ff_hot, against the 0.6 LSB that the DC-error
budget allows for it. The preamplifier divides the latch's share of the drift
by its gain of about 11 (section 6.3).

2  Block diagram
================

The blocks and their connections are shown below.

::

   vinp ──┤ hilweigh_sampler ├── topp ──┬── hilweigh_cdac (P: MSB array | bridge | LSB array)
   vinn ──┤  (bootstrapped)  ├── topn ──┼── hilweigh_cdac (N: mirror)
                ▲ track                 └── hilweigh_comparator (double tail, SR latch) ── data, valid
                │                                      ▲ clk AND compare_enable
   clk ── clock buffer ── hilweigh_sequencer (sky130_fd_sc_hd, placed and routed)
                            track, compare_enable, dp[11:1], dn[11:1] ──► hilweigh_cdac_driver ──► hilweigh_cdac
                            weight_0..11, offset ──► dout[9:0], decisions[11:0], done
   vrefp 1.5 V, vcm 0.9 V, vrefn 0.3 V ──► bottom-plate switches of hilweigh_cdac

The blocks are listed in the next table.

=====================  ==========================================================
Block                  Contents
=====================  ==========================================================
hilweigh_sampler       Two bootstrapped NMOS switches with boost capacitors,
                       cascoded gate pull-downs and phase inverters
hilweigh_cdac          Split arrays of 129 MIMs a side (44, 24, 13, 7, 4, 2
                       units, a bridge of 4, then 12, 6, 3.1, 1.5, 1 and a
                       termination of 9), dummy rings, bottom-plate switches to
                       vrefp, vcm and vrefn in eleven slices on the bottom
                       edge, LSB-node resets; drawn in common centroid
                       (section 6.6)
hilweigh_cdac_driver   Break-before-make drivers of the eleven moves
hilweigh_comparator    Double-tail comparator with a dynamic preamplifier, an
                       SR latch and a valid detector
hilweigh_sequencer     Gray counter, phases, decoded pointer, valid-clocked and
                       gated decision registers, accumulator and gated output
                       registers
=====================  ==========================================================

3  Pins
=======

The macro pins are listed in the next table.

=======================  =========  ===================================================
Pin                      Direction  Function
=======================  =========  ===================================================
vinp, vinn               in         Input, 2 Vpp differential full scale around vcm
vrefp, vcm, vrefn        in         References, 1.5 V, 0.9 V and 0.3 V
clk                      in         Master clock, 28 MHz, fourteen cycles a conversion
rst_n                    in         Reset, asserted low, released synchronously
weight_0 ... weight_11   in         Fitted weights, 14 bits, 10.4 unsigned (LSB)
offset                   in         Fitted offset, 14 bits, 10.4 two's complement (LSB)
dout[9:0]                out        Rounded and saturated code
decisions[11:0]          out        Raw decisions of the last conversion, for the tester
done                     out        One-cycle strobe, dout and decisions valid
vdda, vssa               supply     Analog supply
vddd, vssd               supply     Logic supply
=======================  =========  ===================================================

Decision 11 is the first comparison and decision 0 the last, and weight_j
belongs to decision j.

4  Timing
=========

4.1  Conversion
---------------

A conversion spans cycles 0 to 13 of the master clock, with a period T of
35.71 ns. The switches track for 2 T, from the falling edge of cycle 13 of the
previous conversion to the falling edge of cycle 1, which is the sampling
instant. Decision j is taken on the rising edge of cycle 13 - j, and capacitor
C_j moves as soon as the comparison resolves. The code and the raw decisions
appear on the rising edge of the next cycle 0, with done. The sequence is
listed in the next table.

=========================================================  =====================  ==========
Event                                                      Edge                   Time
=========================================================  =====================  ==========
Bottom plates to vcm, LSB-array nodes reset, track         falling, cycle 13      -0.5 T
Sampling instant, LSB-array reset released                 falling, cycle 1       1.5 T
Comparison of decision j                                   rising, cycle 13 - j   (13 - j) T
Move of C_j (j = 11 ... 1)                                 valid of decision j
Decision j recorded and accumulated                        falling, same cycle
dout, decisions and done                                   rising, next cycle 0   14 T
=========================================================  =====================  ==========

A comparison that has not resolved by the falling edge of its cycle leaves
its capacitor at vcm, and the accumulator adds half of its weight.

4.2  Reset
----------

Reset holds the switches off with the boost capacitors charging, the
comparator idle and every bottom plate at vcm, and it clears the outputs.
After release the sequencer starts tracking on the next falling edge of clk,
so the first conversion tracks for the full 2 T and its done strobe comes 14
cycles after that edge. Reset may be asserted at any cycle.

5  Operating conditions
=======================

The operating conditions are listed in the next table.

=====================  ===================================================
Item                   Range
=====================  ===================================================
vdda, vddd             1.62 V to 1.98 V
Temperature            -40 C to 85 C
vrefp, vcm, vrefn      1.5 V, 0.9 V, 0.3 V, each through at most 10 ohm
clk                    28 MHz, 200 ps edges, from at most 50 ohm
Input                  2 Vpp differential full scale, common mode 0.9 V,
                       from at most 50 ohm per side
Trim pins              static while the macro converts
=====================  ===================================================

The clock must run whenever the macro is out of reset, because leakage drains
the boost capacitors of a switch that is left tracking. Stop the clock only
with rst_n low.

6  Characteristics
==================

6.1  Corners
------------

Every figure below comes from one of the four corners of the sign-off,
listed in the next table. The weights are fitted at the trim condition
(1.8 V, 27 C, same process) and held at each corner.

==========  =========  ======  ===========  =====================
Corner      Process    Supply  Temperature  Resistors, capacitors
==========  =========  ======  ===========  =====================
tt          typical    1.80 V  27 C         typical
ss_hot      slow       1.62 V  85 C         high
ss_cold     slow       1.62 V  -40 C        high
ff_hot      fast       1.98 V  85 C         low
==========  =========  ======  ===========  =====================

6.2  Converter
--------------

The characteristics of the converter are listed in the next table. Each
figure is the worst over the corners named, from the `signoff run` of
signoff/hilweigh.toml in the CI run of commit ada36f8, except the two SNDR
rows at 0.99 MHz, which come from `signoff sim` of model_sndr at tt and at
ss_hot on commit 92ba6e9. The source
names what was simulated: the model is the real-number model with parameters
from block runs, transistors means the whole converter in ngspice with the
extracted DAC, schematic leaves and the sequencer RTL, and schematic means a
block's schematic alone.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Parameter
     - Limit
     - Figure
     - Corner
     - Source (bench)
   * - SNDR after trim, 0.99 MHz, -1 dBFS
     - at least 55 dB
     - 58.6 dB
     - ss_hot
     - model (model_sndr), 4096 samples
   * - SNDR after trim, 0.99 MHz, -1 dBFS (stretch)
     - at least 57 dB
     - 58.7 dB
     - tt
     - model (model_sndr)
   * - DNL after trim, within 0.8 LSB
     - 19 of 20 samples
     - 20 of 20, peak 0.66 LSB
     - ss_hot
     - model (model_linearity), 64 samples a code
   * - DC error after trim, eight inputs at -0.8752 V + k 0.25 V
       (k = 0 ... 7), each 0.10 LSB from a code
     - at most 2 LSB
     - 0.10 LSB
     - every corner
     - transistors (dc_error)
   * - DC error after trim, the same eight inputs, 20 samples
     - at most 2 LSB
     - 0.90 LSB
     - tt, sample 4 (20 samples at each corner)
     - model (model_linearity)
   * - Model against transistors, eight codes
     - at most 1 LSB
     - 0 LSB
     - every corner
     - transistors and model (dc_error)
   * - SNDR of a 64-sample sine after trim
     - at least 55 dB
     - 60.3 dB
     - tt
     - transistors (sine_tt)
   * - DC error at 3 MS/s, 42 MHz clock, the same eight inputs, each 0.10 LSB
       from a code (stretch)
     - at most 2 LSB
     - 0.10 LSB
     - tt
     - transistors (dc_3msps)
   * - Offset before and after trim
     - reported
     - -0.017 and 0.130 LSB
     - ss_cold / ss_hot
     - model (model_linearity)
   * - Peak INL before and after trim
     - reported
     - 1.266 and 0.723 LSB
     - ff_hot / ff_hot
     - model (model_linearity)
   * - Analog power, 2 MS/s (vdda and references)
     - at most 150 uW
     - 34.7 uW
     - tt
     - transistors (sine_tt)
   * - Analog power in reset, clock running
     - reported
     - 1.71 uW
     - tt
     - transistors (sine_tt)
   * - Sequencer power, 2 MS/s, without cell delays
     - reported
     - 117.3 uW
     - tt library
     - routed netlist (sequencer_flow)
   * - Sequencer power, 2 MS/s, with the SDF's delays
     - at most 150 uW
     - 142.4 uW
     - tt library
     - routed netlist (sequencer_flow)
   * - Boosted drive at the first sample after power-up, error
     - at most 2 %
     - 0.21 %
     - tt
     - transistors (startup)

Offset is the mean of the code less the ideal code over the inner codes of
the ramp. Before trim means the words that a part carries without a tester,
the weights and offset of the capacitor plan at its planned parasitics in the
pin format. After trim means the words fitted to the tester ramp at 1.8 V and
27 C.

6.3  Blocks
-----------

The characteristics of the blocks are listed in the next table, from the same
run, except the sampling switch THD, which comes from `signoff sim` of
switch_thd at ss_hot on commit 92ba6e9.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Parameter
     - Limit
     - Figure
     - Corner
     - Source (bench)
   * - DAC settling to 0.25 LSB, C11
     - at most 17.8 ns
     - 9.93 ns
     - ss_cold
     - extracted DAC (settling)
   * - DAC settling to 0.25 LSB, C7
     - at most 17.8 ns
     - 9.44 ns
     - ss_cold
     - extracted DAC (settling)
   * - Sum of the DAC's steps
     - at least 1.05 V
     - 1.122 V
     - ff_hot
     - extracted DAC in the core (dc_error)
   * - Least redundancy, moves above 2 LSB / the others
     - at least 0.3 / 0.1 LSB
     - 0.368 / 0.277 LSB
     - ss_cold
     - extracted DAC in the core (dc_error)
   * - Last step
     - at most 0.72 LSB
     - 0.640 LSB
     - ss_hot
     - extracted DAC in the core (dc_error)
   * - Coupling of an LSB bottom-plate net to a top plate
     - at most 0.05 fF
     - 0 fF
     - every pair
     - extraction (cdac_coupling)
   * - Comparator input noise
     - at most 0.6 mV rms
     - 0.394 mV rms
     - ss_hot
     - schematic, estimate from .noise (comparator_noise)
   * - Comparator clock to valid, 0.5 mV
     - at most 5 ns
     - 3.92 ns
     - ss_cold
     - schematic (comparator_sequence)
   * - Output pair ahead of valid
     - at least 1200 / 700 / 500 ps
     - 1400 / 777 / 610 ps
     - ss_cold / ss_cold at 1.98 V / ff_hot at -40 C
     - schematic (comparator_sequence)
   * - Comparator offset drift from the trim condition, 20 samples
     - at most 0.6 LSB
     - 0.20 LSB
     - ss_hot
     - schematic (comparator_offset_drift)
   * - Sampling switch THD, 0.99 MHz, -1 dBFS
     - at most -66 dBc
     - -92.3 dBc
     - ss_hot
     - schematic, extracted DAC as load (switch_thd)
   * - Largest voltage across a sampler device
     - at most 1.98 V
     - 2.0175 V, out of reach
     - ff_hot
     - schematic (sampler_stress)
   * - MIM unit sigma over mean, 30 samples
     - reported
     - 0.250 %
     - tt
     - schematic (mim_unit)

The largest voltage between two terminals of a sampler device is out of reach
at ff_hot (2.0175 V) and at slow process, -40 C and 1.98 V (2.0337 V), against
a limit of 1.98 V (schematic, sampler_stress). The limit equals the highest
supply, so it allows no excursion past a rail at any instant. The kit's
sky130_fd_sc_hd__buf_2 that drives the sampler's track input passes its own
rails at every edge, through the gate-drain overlap of its output devices. It
reaches 2.0157 V and 2.0337 V under those two conditions, and every device on
that net has a terminal there. Away from the track edges the figures are
1.9801 V and 1.9803 V. Both rows stay unmet on the pending list, with the
records of three attempts each in the design notes.

6.4  Sequencer
--------------

The routed sequencer's figures are listed in the next table, from the flow
bench (sequencer_flow, in the CI run of commit ada36f8) on sky130_fd_sc_hd with
a 5 % derate, each library corner judged alone. The slow corner is the worse of ss_n40C_1v60 and
ss_100C_1v60, the fast corner the worse of ff_n40C_1v95 and ff_100C_1v95.

=======================================  ===============  ==================
Parameter                                Limit            Figure
=======================================  ===============  ==================
Detailed-route and antenna violations    0                0 and 0
Setup slack, slow and fast               at least 0       0.105 and 0.500 ns
Hold slack, slow and fast                at least 0       0.618 and 0.207 ns
Setup slack, ss_n40C_1v76, 0.7 ns lead   at least 0       0.646 ns
valid to dp and dn, slow                 at most 2.5 ns   2.395 ns
Clock fall to track, slow                reported         1.66 ns
Power at tt, 2 MS/s, with delays         at most 150 uW   142.4 uW
Power at tt, 2 MS/s, without delays      reported         117.3 uW
Cells                                    reported         819
=======================================  ===============  ==================

The library ss_n40C_1v76 stands for slow process at 1.98 V and -40 C, where
the comparator's output pair leads valid by the least, and is timed with the
lead of 0.7 ns that the constraints take for it. The power with delays comes
from a simulation of the routed netlist in Icarus with the kit's timing models
and the SDF that OpenSTA writes for the tt library, so that glitches count.
Icarus checks no setup or hold there, which the timing runs judge.

The self-checking bench (sequencer_bench, 1288 conversions around the model)
found no failure, and the reset test (sequencer_reset, reset at each of the 14
cycles in both clock phases) found no unknown output.

6.5  Integration
----------------

The loads that the macro puts on the chip around it are listed in the next
table, from sine_tt at tt in the same run. Each input samples onto its DAC
side, and the capacitance is taken from the kT/C charge of the core's block
run, both sides equal. The reference charges are averaged over six
conversions of the sine, and a negative figure flows into the pin.

=====================================  ==============  ==================
Item                                   Figure          Per conversion
=====================================  ==============  ==================
Sampling capacitance of each input     1.05 pF
Average current from vrefp, 2 MS/s     2.02 uA         1.01 pC
Average current from vcm, 2 MS/s       0.06 uA         0.03 pC
Average current from vrefn, 2 MS/s     -2.08 uA        -1.04 pC
=====================================  ==============  ==================

The area of each block is listed in the next table. The DAC is drawn and the
sequencer is placed and routed. The other leaves are not drawn yet, and their
areas are estimates at 15 um2 a transistor with the MIM plates added.

=======================  ===================  =========================
Block                    Area (um2)           Source
=======================  ===================  =========================
hilweigh_cdac            31,272               drawn, 161.5 by 193.7 um
hilweigh_sequencer       15,197               routed die, 123.3 by 123.3 um
hilweigh_cdac_driver     about 6,300          estimate, 418 transistors
hilweigh_sampler         about 920            estimate, 40 transistors, 320 um2 of MIM
hilweigh_comparator      about 750            estimate, 50 transistors
=======================  ===================  =========================

6.6  Figures
------------

The model's spectrum at ss_hot is shown in doc/figures/model_spectrum_ss_hot.png,
its DNL and INL before and after trim in doc/figures/model_linearity_ss_hot.png,
the settling of C11 at ss_cold in doc/figures/dac_settling_ss_cold.png, and the
DC error of the eight inputs at each corner in doc/figures/dc_error.png. All
four are drawn by tools/plots.py, the spectrum from `signoff sim` of model_sndr
at ss_hot on commit 92ba6e9 and the other three from the CI run of commit
ada36f8. The drawn
DAC is shown in doc/figures/hilweigh_cdac_layout.png (tools/layout_png.py,
161.5 um by 193.7 um, 31,272 um2) and the routed sequencer in
doc/figures/hilweigh_sequencer_routed.png (tools/sequencer_png.py, from a run
of the flow bench on commit 87e18f5).

7  Trim
=======

The weights are fitted once per process at 1.8 V and 27 C, from a ramp of
17,203 conversions at 16 samples per LSB, and are held over supply and
temperature. The tester's steps, the capture format, the fit command and its
refusals are given in the Hilweigh trim procedure. The output code is the
offset plus the sum of the weights of the decisions that were 1, rounded to
the nearest code and saturated to 0 ... 1023.

8  Limits of the simulation
===========================

The figures of section 6 come from ngspice with the kit's device models at the
corners of section 6.1, from the real-number model, and from the routed
sequencer in OpenSTA. The following was simulated in part or not at all.

* Only the DAC with its switches is drawn. Its extraction holds capacitance
  alone, without resistance or inductance. The sampler, the driver row and the
  comparator are schematics with junction areas and estimated wire loads, and
  the wires between the blocks are estimates.
* ngspice has no periodic noise analysis and its devices are silent in a
  transient. The comparator's noise is an estimate from .noise at the decision
  instant, the sampled noise is kT/C of the capacitance that a block run finds,
  and the transistor runs of the converter carry no noise at all.
* The long records (SNDR at 0.99 MHz, DNL and INL, the DC error over 20
  mismatch samples) come from the model. Its sampler is a cubic of held DC
  levels whose quadratic and cubic terms, in the SNDR bench, come from the
  sampler's distortion at the test frequency. Its comparator has an offset and
  a noise, but no memory, no kickback and a fixed clock-to-valid delay.
* Mismatch was drawn with fixed seeds for the MIM unit (30 samples), the
  comparator's offset drift and the model's block runs (20 samples each). The
  transistor runs of the converter are nominal.
* The corners are the four of section 6.1. The crossings of the supply,
  temperature and process ranges were run once outside the sign-off, for the
  shortest bench of each block.
* In the transistor runs the sequencer is its RTL, whose outputs reach the
  analog core after the routed netlist's slow-corner delays. The routed
  netlist itself was simulated only without cell delays, for its power.
* Not simulated: reference and supply ripple, substrate coupling, the package,
  input signals beyond 0.99 MHz, ageing, and a stopped clock out of reset.
