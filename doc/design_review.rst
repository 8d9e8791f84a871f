.. =============================================================================
.. design_review.rst -- review findings of the plan and what covers them
.. =============================================================================

====================================
Hilweigh design review of the plan
====================================

1  Findings
===========

The plan was reviewed before design work by working concrete cases through it
(headroom, range, timing at the worst corner, the logic's sequences and the run
time of the longest simulation). Each finding that held is listed below with
its fix and the test or run that covers it. Every finding is covered by the
rows and tests named, and R8's row is not met (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reset held the sampler tracking, and the boost capacitors charge only while
       the switch is off, so the first conversion after reset sampled with almost
       no gate drive.
     - high
     - Reset holds the switches off with the boost capacitors charging. The
       sequencer holds its counter in cycle 13 until the first falling edge after
       release, so the first conversion tracks for 2 T wherever reset is released.
     - Row ``startup`` (bench startup, power-up and reset release, every corner).
       The sine_tt segments and every dc_error point start from reset and use the
       first conversions.
   * - R2
     - A decision register clocked by valid that took the SR latch output stored
       the previous decision after a 1-0 change.
     - high
     - The register takes its data from the comparator's output pair (``data`` of the
       sequencer is the buffered ``outp``), and valid is delayed behind the pair.
     - Row ``comparator_sequence`` (bench comparator_sequence, ss_cold and
       ff_hot). Rows ``comparator_data_lead_slow``, ``comparator_data_lead_fast``
       and ``comparator_data_lead_fast_cold`` hold the lead that the sequencer's
       constraints assume at slow and fast process. The planted fault
       comparator_outputs_crossed must fail the first. Row
       ``comparator_floating_input`` (bench comparator_floating) repeats 0.5 mV
       decisions of either sign on floating top plates after large moves.
   * - R3
     - vcm switches sized for tracking left C11 4.8 to 7.5 LSB from its final
       value at 17.8 ns at ss_cold.
     - high
     - Every bottom-plate switch gives an RC of at most 3 ns with the cap-high
       unit at ss_cold. The vcm gate uses lvt devices.
     - Rows ``dac_settling`` (C11) and ``dac_settling_mid`` (C7) of bench
       settling at ss_cold, on the extracted DAC with its driver leaf, the
       sampler in hold and the comparator as load. Row ``cdac_settling`` of the
       drawn DAC's own configuration.
   * - R4
     - The unit was taken as 8 fF. The model gives 9.25 fF at tt, 11.24 fF at the
       cap-high corners and 7.52 fF at ff_hot.
     - medium
     - Switches sized at cap high, budgets restated per corner.
     - settling and switch_thd run at the slow corners with the kit's cap-high
       models. Bench mim_unit prints the unit value (reported row
       ``mim_mismatch``, 30 samples at tt).
   * - R5
     - The LSB-array steps did not follow from the capacitors, and the binary tail
       has no redundancy, so 0.37 fF from a tail bottom-plate net to the top plate
       breaks it.
     - medium
     - Table regenerated with a termination of 2 units. Redundancy rules per move,
       and a coupling limit of 0.05 fF for the drawn DAC.
     - tests/test_plan.py (rules and trimmed accuracy for top-plate parasitics of
       4.3, 6 and 8 units, and the 0.37 fF case). Row ``cdac_lsb_top_coupling``
       of the drawn DAC (bench cdac_coupling, on the extraction).
   * - R6
     - The fit accepted a reversed ramp and a capture missing its first 300
       samples.
     - medium
     - The fit refuses a capture of the wrong length, a reversed ramp, one that
       does not span full scale, a stuck decision, a rank-deficient system, a
       residue above 4 LSB and results outside the pin ranges.
     - tests/test_trim.py (reversed, start-truncated, end-truncated and padded
       captures, among others).
   * - R7
     - Trim-word rounding was missing from the budgets, and DNL read from a
       16-per-LSB ramp with comparator noise failed in 14 of 20 seeds.
     - medium
     - DC split rebalanced. DNL is read from the model on a ramp of at least 64
       samples per LSB, and the measurement refuses a coarser one.
     - Row ``dc_error`` (every corner). tests/test_linearity.py (converters with a
       known DNL, a missing code and a bow). Row ``dnl_post_trim`` (bench
       model_linearity, 20 samples at ss_hot, a ramp of 64 samples a code on the
       model, with the comparator noise estimate).
   * - R8
     - The boosted gate reaches 3.4 V at ff_hot, so a plain pull-down and a PMOS
       with its well on vdda are overstressed.
     - medium
     - Cascoded gate pull-down, boosted-node PMOS wells on the boosted node, and
       each switch in its own well that follows the boost capacitor.
     - Rows ``sampler_terminal_voltage`` (bench sampler_stress, ff_hot) and
       ``sampler_terminal_voltage_high_supply`` (slow process, 1.98 V, -40 C).
       Neither is met (2.033 V and 2.060 V after nine and three recorded
       attempts, design notes section 2), and both stand in signoff/pending.
   * - R9
     - sine_tt as one transient was estimated at 38 minutes to 1.5 hours.
     - medium
     - Eight segments from reset run in parallel and are joined. dc_error runs one
       point a job. reltol is set explicitly, with KLU.
     - The run time of each bench is recorded in the README from the CI run.
   * - R10
     - Two index rules for the capacitors disagreed.
     - low
     - Decision 11 comes first, C_j moves after decision j through dp[j] and dn[j].
     - The sequencer RTL, bench sine_tt, and row ``sequencer_bench`` (cocotb
       bench of the sequencer around the model, checking dp, dn, decisions and
       dout against the Python reference).
   * - R11
     - 1.5 ns from valid to the DAC drivers is too short for a routed path.
     - low
     - The transistor runs take the routed slow-corner delays, rounded up.
     - Rows ``sequencer_valid_to_dac``, ``sequencer_converter_delay`` and
       ``sequencer_converter_phase_delay`` and the slack rows of bench
       sequencer_flow.
   * - R12
     - The bridge's top plate, reached through metal4 over its own plate, and a
       top-plate strap over an LSB unit couple about 0.4 fF into an LSB
       bottom-plate net, which breaks the binary tail.
     - high
     - The bridge is a block of its own between the arrays, reached by the top
       plate from the MSB side only. Top-plate metal4 stays off the LSB array.
     - Row ``cdac_lsb_top_coupling`` (bench cdac_coupling on the extraction,
       each of the ten LSB bottom-plate nets against topp and topn). The model's
       DNL with the extracted steps is row ``dnl_post_trim`` (bench
       model_linearity), and the rules on the measured steps at every corner are
       rows ``dac_redundancy``, ``dac_small_redundancy`` and ``dac_span`` (bench
       dc_error).
   * - R13
     - The converter runs needed about 260 CPU minutes before the extracted DAC
       added its capacitors.
     - medium
     - A budget of 240 CPU minutes for the converter runs. Runs stop at the
       conversion they need, reset lasts one cycle, and block runs are not
       repeated at the trim condition.
     - Every command bench prints its simulation CPU time, dc_error prints each
       conversion's, and the README records them from the CI run.
   * - R14
     - The latch pair's offset, divided by an integration gain that moves with
       process, supply and temperature, drifts from its trimmed value by up to
       3.8 LSB at ss_cold, which the DC error row can't see without mismatch.
     - high
     - A dynamic preamplifier ahead of the latch and an input pair with little
       drift. DC split restated with 0.6 LSB for the drift.
     - Row ``comparator_offset_drift`` (20 samples at ss_hot, ss_cold and
       ff_hot). The same bench measured the first cut at 0.64, 0.13 and
       0.72 LSB (ss_hot, ss_cold, ff_hot), lower than the finding's estimate
       but still over 0.6 LSB at two corners. Row ``model_dc_error`` (bench
       model_linearity): the model's eight-point DC error over the same 20
       samples at every corner, each sample's steps and offset from its own
       block runs at the trim condition and the corner.
   * - R15
     - A DAC configuration of kind analog that listed the driver, comparator or
       sampler would fail its settling row for want of their layouts.
     - medium
     - signoff/hilweigh_cdac.toml lists hilweigh_cdac alone, and its bench
       brings the other schematics in by include.
     - Row ``cdac_settling`` of signoff/hilweigh_cdac.toml.
   * - C1
     - The settling and DC error rows can pass on the DAC's schematic while the
       extracted DAC misses them.
     - medium
     - Run settling at ss_cold and dc_error at every corner with the extracted DAC
       inside the core, against the same limits.
     - hilweigh_cdac has its layout key in signoff/hilweigh.toml, so settling at
       ss_cold, dc_error at every corner and every converter bench simulate the
       extracted DAC.

A stopped clock drains the boost capacitors of a tracking switch. No circuit fix
is planned, and the datasheet requires the clock to run while the macro is out
of reset.
