.. =============================================================================
.. datasheet.rst -- Hilweigh 10-bit 2 MS/s SAR ADC macro
.. =============================================================================

==========================================
Hilweigh 10-bit 2 MS/s SAR ADC, SKY130
==========================================

1  Description
==============

Hilweigh is a differential successive-approximation ADC macro on SKY130 for one
channel of a time-interleaved baseband receiver. Its split capacitor DAC is
sub-radix-2, so every one of its twelve decisions carries a weight that is
fitted once per process from a tester ramp and held on trim pins. The
redundancy of the search absorbs MIM mismatch, the bridge capacitor's error and
incomplete settling.

The input is sampled on the DAC's top plates through bootstrapped switches.
Bottom plates start at vcm, and each decision moves one capacitor of each side
in opposite directions, so the comparator sees a constant common
mode of 0.9 V. A conversion takes fourteen cycles of a 28 MHz clock.

The DAC array with its switches is drawn and extracted, and every converter
run simulates its extraction. The sampler, the DAC's driver and the comparator
are schematics with estimated wire loads, and the sequencer does not yet hold
the accumulator or the trim pins (section 4).

2  Pins
=======

The macro pins are listed in the next table.

=====================  =========  ===================================================
Pin                    Direction  Function
=====================  =========  ===================================================
vinp, vinn             in         Input, 2 Vpp differential full scale around vcm
vrefp, vcm, vrefn      in         References, 1.5 V, 0.9 V and 0.3 V
clk                    in         Master clock, 28 MHz, fourteen cycles a conversion
rst_n                  in         Reset, asserted low, released synchronously
weight_0 ... weight_11 in         Fitted weights, 14 bits, 10.4 unsigned (LSB)
offset                 in         Fitted offset, 14 bits, 10.4 two's complement (LSB)
dout[9:0]              out        Rounded and saturated code
decisions[11:0]        out        Raw decisions of the last conversion
done                   out        One-cycle strobe, dout and decisions valid
vdda, vssa             supply     Analog supply, 1.62 V to 1.98 V
vddd, vssd             supply     Logic supply, 1.62 V to 1.98 V
=====================  =========  ===================================================

3  Operation
============

3.1  Conversion
---------------

A conversion spans cycles 0 to 13 of the master clock, with period T of
35.71 ns. The switches track for 2 T, from the falling edge of cycle 13 of the
previous conversion to the falling edge of cycle 1, which is the sampling
instant. Decision j (11 first, 0 last) is taken on the rising edge of cycle
13 - j, and capacitor C_j moves as soon as its comparison resolves. The output
and the raw decisions appear on the rising edge of the next cycle 0, with done.

The sequence is listed in the next table.

=========================================================  =====================  ==========
Event                                                      Edge                   Time
=========================================================  =====================  ==========
Bottom plates to vcm, LSB-array nodes reset, track         falling, cycle 13      -0.5 T
Sampling instant, LSB-array reset released                 falling, cycle 1       1.5 T
Comparison of decision j                                   rising, cycle 13 - j   (13 - j) T
Move of C_j (j = 11 ... 1)                                 valid of that decision within 7.5 ns
Decision j recorded                                        falling, same cycle
dout, decisions and done                                   rising, next cycle 0   14 T
=========================================================  =====================  ==========

A comparison that has not resolved by the falling edge of its cycle leaves its
capacitor at vcm and counts half of its weight.

3.2  Reset and clock
--------------------

Reset holds the switches off with the boost capacitors charging and every
bottom plate at vcm. After release the sequencer starts tracking on the next
falling edge, so the first conversion tracks for the full 2 T. The clock must
run whenever the macro is out of reset, because leakage drains the boost
capacitors of a stopped switch.

4  Trim
=======

4.1  Procedure
--------------

The weights are fitted once per process at 1.8 V and 27 C and are then held
over supply and temperature.

1. Apply the ramp program: -1.05 V to +1.05 V differential, LSB/16 apart
   (17,203 conversions, 16 samples per LSB).
2. Capture the raw decisions of every conversion.
3. Fit the weights and the offset by least squares of the decisions against the
   ramp's ideal codes (hilweigh/trim.py), and round them to 4 fractional bits.
4. Load the words on weight_0 ... weight_11 and offset.

The fit refuses a capture whose length differs from the ramp program, one that
does not span both ends of full scale, a reversed ramp, a decision that never
toggles, a rank-deficient system, a residue above 4 LSB, and any weight outside
0 to 1024 LSB or offset outside -512 to +512 LSB.

4.2  Output code
----------------

The output is the offset plus the sum of the weights of the decisions that
were 1, rounded to the nearest code and saturated to 0 ... 1023. In this cut
the sum is formed from the raw decisions outside the sequencer, in
hilweigh/trim.py, and the benches use the same function.

5  Characteristics
==================

The figures are listed in section 4 of the README, each with the run that
made it and whether it comes from the schematic, the extracted DAC or the
model. The model is the real-number model of the analog core, with parameters
from block runs at each corner and at the trim condition (design notes,
section 4).

The drawn DAC is shown in doc/figures/hilweigh_cdac_layout.png, drawn by
tools/layout_png.py from the GDS that `make layout` writes.

The spectrum of the 64-sample sine converted on transistors at tt is shown in
doc/figures/sine_tt_spectrum.png, and the DC error of the eight points at each
corner in doc/figures/dc_error.png. Both were drawn by tools/plots.py from the
sign-off run named in the README.
