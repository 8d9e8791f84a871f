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
its fix and the test or run that covers it. Every finding but R17 and the
driver half of R18 is covered by the rows and tests named, and R8's rows are
out of reach (signoff/pending).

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
       Both are out of reach (2.0175 V and 2.0337 V after attempts 13 to 15,
       design notes section 2), because the kit buffer that drives track passes
       the 1.98 V supply by itself, and both stand in signoff/pending.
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
   * - R16
     - A sub-radix LSB tail with a last step of 0.79 LSB leaves a DNL floor of
       2q - 1 plus about 0.27 LSB of noise and trim rounding, 0.85 to 0.97 LSB
       at ss_hot against the 0.8 LSB of the DNL row.
     - high
     - The LSB array is sub-radix to its last capacitor, with fractional
       capacitors from whole units and one non-square MIM, and the last step is
       held at 0.72 LSB or less.
     - Rows ``dac_redundancy`` (at least 0.3 LSB), ``dac_small_redundancy`` (at
       least 0.1 LSB) and ``dac_last_step`` (at most 0.72 LSB) on the measured
       steps of the extracted DAC at every corner (bench dc_error). Row
       ``dnl_post_trim`` over 20 samples at ss_hot (bench model_linearity).
       tests/test_plan.py holds the plan to the same rules.
   * - R17
     - Channels on a shared clock start on whole cycles, so an interleaved
       array has 2, 7 or 14 channels, and its THD and skew benches must sit at
       the Nyquist frequencies of those arrays.
     - high
     - The undersampled THD rows sit near 6.99 and 13.99 MHz, and the skew
       bench includes the clock input buffer and the routed clock tree.
     - Not covered yet. The interleaving benches are not built, and
       signoff/pending lists them.
   * - R18
     - A driver column between the DAC's arrays would cross the drawn arrays'
       switch columns and bottom-plate routing.
     - medium
     - The DAC is redrawn with its 55 gate pins on its bottom edge in the
       driver's slice order, and the driver is drawn as a row of eleven slices
       below it.
     - The DAC half is covered by DRC, LVS, ``cdac_settling`` and
       ``cdac_coupling`` of signoff/hilweigh_cdac.toml on the redrawn DAC. The
       driver half is not covered yet, because the driver is not drawn
       (signoff/pending).
   * - R19
     - The CI run of the complete specification took about 273 CPU minutes,
       which a 2-core machine can't finish within its 120 minutes.
     - medium
     - A budget of 200 CPU minutes and 30 minutes of wall time on 8 cores for
       the whole of .ci/run, met by cutting CPU a conversion and a block run,
       each cut measured.
     - .ci/run prints its CPU and wall minutes at the end, every command bench
       prints its simulation CPU time, and the README records both from the
       CI run.
   * - R20
     - Gating single registers does not bring the logic under 100 uW, and
       activity with delays counts glitches that the 456 uW figure left out.
     - medium
     - The running sum stays. The pointer is decoded from a counter, the sum is
       no wider than its range needs, once-a-conversion registers are gated in
       groups with the kit's clock gate, and the target is 150 uW with
       glitches counted.
     - Row ``sequencer_power_delays`` (bench sequencer_flow): the routed
       netlist simulated with the delays that OpenSTA writes, at most 150 uW.
   * - C1
     - The settling and DC error rows can pass on the DAC's schematic while the
       extracted DAC misses them.
     - medium
     - Run settling at ss_cold and dc_error at every corner with the extracted DAC
       inside the core, against the same limits.
     - hilweigh_cdac has its layout key in signoff/hilweigh.toml, so settling at
       ss_cold, dc_error at every corner and every converter bench simulate the
       extracted DAC.
   * - C2
     - switch_thd's rounded track period left its 200-sample record
       incoherent, so the THD read the tone's leakage.
     - low
     - The track period is the expression 1/28meg.
     - tests/test_distortion.py: an ideal sine at the deck's sampling instants
       reads below -120 dBc.

A stopped clock drains the boost capacitors of a tracking switch. No circuit fix
is planned, and the datasheet requires the clock to run while the macro is out
of reset.
