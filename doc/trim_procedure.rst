.. =============================================================================
.. trim_procedure.rst -- tester steps from power-up to loaded trim pins
.. =============================================================================

===========================
Hilweigh trim procedure
===========================

1  Principle
============

Every decision of Hilweigh carries a weight that depends on the capacitor
ratios of the part, so the weights are measured once per part on the tester
and held on the trim pins. The part converts a slow, precise ramp, the raw
decisions of every conversion are captured, and a least-squares fit of the
decisions against the ideal codes of the ramp gives twelve weights and an
offset. The fit is made at 1.8 V and 27 C and is then held over the whole
supply and temperature range. The decisions do not depend on the trim pins, so
any words may be loaded while the ramp is converted.

2  Conditions
=============

The conditions of the capture are listed in the next table.

=====================  ===================================================
Item                   Value
=====================  ===================================================
vdda, vddd             1.80 V
Temperature            27 C
vrefp, vcm, vrefn      1.50 V, 0.90 V, 0.30 V, each through at most 10 ohm
clk                    28 MHz, fourteen cycles a conversion
Input source           differential, at most 50 ohm, common mode 0.90 V
=====================  ===================================================

3  Steps
========

3.1  Power-up
-------------

1. Apply vdda, vddd and the references with rst_n low and the clock running.
2. Hold rst_n low for at least one clock cycle, then release it
   synchronously to clk. Tracking starts on the next falling edge, and the
   first done strobe comes 14 cycles later.
3. Load any words on the trim pins, for example those of a previous part.

3.2  Ramp program
-----------------

The ramp program is fixed, because the fit refuses a capture of any other
length or direction.

=====================  ===================================================
Item                   Value
=====================  ===================================================
Start                  -1.05 V differential
Step                   LSB/16, 122.07 uV (LSB = 2 V / 1024)
Conversions            17,203, one input level each
End                    +1.05 V differential
=====================  ===================================================

The input changes once per conversion, after the sampling instant (the
falling edge of cycle 1) and before the switches track again (the falling
edge of cycle 13), and must be settled within 0.1 LSB when tracking starts.
The ramp overdrives full scale by 25 LSB at each end, so that every decision
toggles and both end codes are reached.

3.3  Capture format
-------------------

The tester reads decisions[11:0] on each done strobe and writes one line for
each conversion of the ramp, in order, as twelve binary digits with
decision 11 first. Conversions before the first level of the ramp are left
out. Lines that start with # are comments, for example the part's serial
number. A capture starts as follows::

    # part 1, ramp from -1.05 V
    000000000000
    000000000000
    000000000001

A comparison that never resolves appears as a 0 on the decisions pins, while
the accumulator counts half of its weight. The transistor runs of the
converter (dc_error at every corner, sine_tt at tt) gave no unresolved
comparison.

3.4  Fit
--------

The fit command reads the capture and prints the thirteen pin words::

    python3 -m hilweigh.trim capture.txt

It exits with 0 and a table of pins, values in LSB and words in hexadecimal,
or with 2 and one line that starts with ``refused:``. The meaning of each
refusal is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Refusal
     - Cause
     - Action
   * - ``is not twelve binary digits``, ``holds no conversions``
     - The capture file is garbled or empty.
     - Write the capture again.
   * - ``capture holds N conversions, the ramp program 17203``
     - Conversions were missed or added, or the capture did not start at
       the ramp.
     - Check the capture trigger and convert the ramp again.
   * - ``capture is a reversed ramp``
     - The ramp ran from +1.05 V down, or vinp and vinn are swapped.
     - Correct the ramp or the connections.
   * - ``does not span both ends of full scale``
     - The ramp's amplitude or common mode is wrong, or a reference is off.
     - Check the source and the references.
   * - ``decision j never toggles``
     - A decision is stuck, from a DAC switch, the comparator or the logic.
     - Reject the part.
   * - ``rank-deficient system``
     - Two decisions follow each other exactly.
     - Reject the part.
   * - ``does not follow the ramp``
     - A stretch of the ramp was missed or repeated, or a conversion was
       disturbed, so the fit is more than 4 LSB off at one conversion.
     - Convert the ramp again. Reject the part if it repeats.
   * - ``weight j ... outside 0 to 1024 LSB``, ``offset ... outside``
     - The weights can't be held on the pins, which no working part gives.
     - Reject the part.

3.5  Pin words
--------------

Each weight is rounded to 4 fractional bits and loaded as a 14-bit unsigned
word (weight_j = round(16 h_j)). The offset is rounded the same way and loaded
as a 14-bit two's complement word. The output code is the offset plus the sum
of the weights of the decisions that were 1, rounded to the nearest code and
saturated to 0 ... 1023.

3.6  Check
----------

With the words loaded, convert a few DC inputs across full scale and compare
dout with the ideal code. The specification's DC error after trim is at most
2 LSB at every corner.

4  Worked example
=================

The example is the fit that the dc_error bench makes at tt in the CI run of
commit 6c07e8e. The capture is not from silicon but from the real-number
model at the trim condition (typical process, 1.8 V, 27 C), whose parameters
come from block runs of the core with the extracted DAC. Its ramp capture
holds, in the capture format with comments added::

    # conversion 1, -1.05 V
    000001101011
    # conversion 8602, -0.07 mV
    011101110010
    # conversion 17,203, +1.05 V
    111110010100

The fit gives the words in the next table.

=========  ==========  ======
Pin        LSB         Word
=========  ==========  ======
weight_0   0.6250      0x000a
weight_1   1.3125      0x0015
weight_2   2.5625      0x0029
weight_3   5.1250      0x0052
weight_4   10.1250     0x00a2
weight_5   17.7500     0x011c
weight_6   24.6250     0x018a
weight_7   48.7500     0x030c
weight_8   85.1875     0x0553
weight_9   157.6875    0x09db
weight_10  290.0000    0x1220
weight_11  530.3750    0x2126
offset     -75.0625    0x3b4f
=========  ==========  ======

With these words loaded, the transistor run of the same bench converted
+0.1248 V (ideal code 575.90) with the decisions 100101010001. Decisions 11,
8, 6, 4 and 0 were 1, so the sum is -75.0625 + 530.3750 + 85.1875 + 24.6250 +
10.1250 + 0.6250 = 575.875, and dout is 576. The eight inputs of the bench,
-0.8752 V + k 0.25 V for k = 0 ... 7, each lie 0.10 LSB from a code, and all
eight were converted within 0.102 LSB of their ideal codes at tt.
