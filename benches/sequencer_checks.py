# =============================================================================
# sequencer_checks.py -- cocotb cases of the sequencer around the model
# =============================================================================

from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from hilweigh import model, sar, sequencer, trim

PERIOD   = 35714                         # ps, the 28 MHz clock
SAMPLE   = PERIOD // 4                   # ps after the rising edge, after valid and before the falling edge
RATE     = 28e6 / sequencer.CYCLES       # conversions a second
SEED     = 11
WORD     = 14                            # bits a trim pin
REPORTED = 5                             # failing conversions logged a case


def steps():
    return np.array(model.Parameters.read(cocotb.plusargs["model_parameters"]).steps)


def fitted():
    """The tester's fit on the ideal converter with the model's own steps."""
    return trim.fit(sar.convert(trim.Ramp().inputs(), steps()))


def read(handle):
    """A port as an integer, -1 while any bit is unknown."""
    try:
        return int(handle.value)
    except ValueError:
        return -1


async def until(begin, offset):
    delay = begin + offset - get_sim_time("ps")
    if delay > 0:
        await Timer(delay, "ps")


# -----------------------------------------------------------------------------
# One case: reset, convert, compare
# -----------------------------------------------------------------------------

async def run(dut, name, inputs, trim_values, unresolved=None, late=False):
    """Convert inputs after a reset and write the case's tally.

    Reset is released in the high phase of cycle 0 (or in its low phase when
    late), so the first conversion must start to track on the falling edge of
    cycle 0 (or 1).
    """
    inputs = np.asarray(inputs, dtype=float)
    wanted = sequencer.expected(inputs, steps(), trim_values, unresolved)
    held = sequencer.pack(sar.held_comparisons(unresolved, inputs.size))
    first_track = 1 if late else 0
    length = sequencer.done_cycle(first_track, inputs.size - 1) + sequencer.CYCLES // 2

    # Reset
    Clock(dut.clk, PERIOD, "ps").start()
    dut.rst_n.value = 0
    dut.vin.value = 0.0
    dut.unresolved.value = 0
    dut.words.value = sum(word << (WORD * k) for k, word in enumerate(trim_values.words()))
    await ClockCycles(dut.clk, 3)

    # Cycles from the release
    record = []
    for number in range(length):
        if number:
            await RisingEdge(dut.clk)
        begin = get_sim_time("ps")
        if number == 0 and not late:
            await until(begin, PERIOD // 8)
            dut.rst_n.value = 1

        await until(begin, SAMPLE)
        record.append(sequencer.Cycle(read(dut.done), read(dut.dout), read(dut.decisions), read(dut.dp), read(dut.dn)))

        # Each input is applied in the first cycle of its conversion, while the switches track.
        conversion, phase = divmod(number - first_track - 1, sequencer.CYCLES)
        if phase == 0 and conversion >= 0:
            inside = conversion < inputs.size
            dut.vin.value = float(inputs[conversion]) if inside else 0.0
            dut.unresolved.value = int(held[conversion]) if inside else 0

        if number == 0 and late:
            await until(begin, 5 * PERIOD // 8)
            dut.rst_n.value = 1

    # Compare
    found = sequencer.failures(record, wanted, first_track)
    tally = sequencer.Tally(inputs.size, found)
    sequencer.write_tally(Path.cwd() / f"{name}.json", tally)
    dut._log.info("%s: %d conversions, failures %s", name, inputs.size, found)

    reported = 0
    for conversion in range(inputs.size):
        cycle = record[sequencer.done_cycle(first_track, conversion)]
        if (cycle.dout, cycle.decisions) != (wanted.codes[conversion], wanted.decisions[conversion]) and reported < REPORTED:
            dut._log.info("%s conversion %d, vin %.6f V, held %03x: dout %d, decisions %03x, expected %d, %03x",
                          name, conversion, inputs[conversion], held[conversion], cycle.dout, cycle.decisions,
                          wanted.codes[conversion], wanted.decisions[conversion])
            reported += 1


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

@cocotb.test()
async def sine(dut):
    time = np.arange(400) / RATE
    await run(dut, "sine", 0.99 * np.sin(2 * np.pi * 0.969e6 * time + 0.3), fitted())


@cocotb.test()
async def ramp(dut):
    # Both ends reach a little beyond full scale.
    inputs = -1.02 + (np.arange(512) + 0.37) * 2.04 / 512
    await run(dut, "ramp", inputs, fitted(), late=True)


@cocotb.test()
async def saturation(dut):
    # Alternate ends, so that no conversion starts from its neighbour's state.
    # The first inputs land within two codes of each bound, on either side.
    edges = (np.arange(-2.2, 2.2, 0.3) + 0.5) * sar.LSB
    beyond = np.concatenate([edges, [0.003, 0.01, 0.05, 0.1, 0.13, 0.2, 0.5, 1.0]])
    inputs = np.ravel(np.column_stack([1.0 + beyond, -1.0 - beyond]))
    await run(dut, "saturation", np.tile(inputs, 2), fitted())


@cocotb.test()
async def negative_offset(dut):
    # The most negative offset word (-512 LSB) sends the lower half of the range to code 0.
    result = fitted()
    inputs = -1.0 + (np.arange(60) + 0.43) * 2.0 / 60
    await run(dut, "negative_offset", inputs, trim.Trim(result.weights, -trim.OFFSET_RANGE), late=True)


@cocotb.test()
async def unresolved(dut):
    # Every decision held alone ten times, then pairs, then all twelve and none.
    generator = np.random.default_rng(SEED)
    marks = [np.eye(sar.DECISIONS, dtype=int)[j % sar.DECISIONS] for j in range(10 * sar.DECISIONS)]
    for _ in range(8 * sar.DECISIONS):
        pair = np.zeros(sar.DECISIONS, dtype=int)
        pair[generator.choice(sar.DECISIONS, 2, replace=False)] = 1
        marks.append(pair)
    marks += [np.ones(sar.DECISIONS, dtype=int)] * 4 + [np.zeros(sar.DECISIONS, dtype=int)] * 4
    inputs = generator.uniform(-1.0, 1.0, len(marks))
    await run(dut, "unresolved", inputs, fitted(), np.array(marks))
