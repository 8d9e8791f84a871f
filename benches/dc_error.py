#!/usr/bin/env python3
# =============================================================================
# dc_error.py -- eight DC points on transistors and on the model
# =============================================================================

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hilweigh import converter, dacsteps, ngspice, sampling, sar, trim

POINTS      = -0.8752 + 0.25 * np.arange(8)      # V differential
CONVERSIONS = 1                                  # the first after reset, as a tester takes it
TRIM_VDD    = 1.8
TRIM_TEMP   = 27


def transistor_point(condition, timing, reltol, fitted, number, vin):
    folder = condition.folder / f"point{number}"
    converter.link_sequencer(folder, fitted)
    body = converter.deck_body(converter.differential(vin), CONVERSIONS, timing, condition.vddd, condition.vdd, reltol=reltol)
    ngspice.run(folder, f"DC point {number} at {vin:+.4f} V", body, condition)
    return converter.read_conversions(folder, CONVERSIONS, fitted)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clock", type=float, default=28e6, help="master clock (Hz)")
    parser.add_argument("--reltol", type=float, default=converter.RELTOL, help="reltol of the transistor points")
    args = parser.parse_args()
    condition = ngspice.Condition.from_environment()
    timing = converter.Timing(1 / args.clock)

    # fit at the trim condition, so that the sequencer holds the trim words in the transistor runs
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        trim_sampling = pool.submit(sampling.measure, condition, condition.folder / "sampling_trim", TRIM_VDD, TRIM_TEMP)
        trim_steps = pool.submit(dacsteps.measure, condition, condition.folder / "dac_steps_trim", TRIM_VDD, TRIM_TEMP)
    trim_sampling, trim_steps = trim_sampling.result(), trim_steps.result()
    ramp = trim.Ramp().inputs()
    fitted = trim.fit(sar.convert(np.polyval(trim_sampling, ramp), trim_steps))

    # transistor points and the corner's block runs side by side
    at_trim = condition.vdd == TRIM_VDD and condition.temp == TRIM_TEMP
    with concurrent.futures.ThreadPoolExecutor(converter.workers()) as pool:
        points = [pool.submit(transistor_point, condition, timing, args.reltol, fitted, number, vin)
                  for number, vin in enumerate(POINTS)]
        if not at_trim:
            corner_sampling = pool.submit(sampling.measure, condition, condition.folder / "sampling_corner")
            corner_steps = pool.submit(dacsteps.measure, condition, condition.folder / "dac_steps_corner")
    if at_trim:
        corner_sampling, corner_steps = trim_sampling, trim_steps
    else:
        corner_sampling, corner_steps = corner_sampling.result(), corner_steps.result()
    points = [point.result() for point in points]
    decisions = np.array([found.decisions[-1] for found in points])
    resolved = np.array([found.resolved[-1] for found in points])
    model_decisions = sar.convert(np.polyval(corner_sampling, POINTS), corner_steps)
    transistors = np.array([found.codes[-1] for found in points])
    model = trim.accumulate(model_decisions, fitted)
    transistors_exact = trim.exact(decisions, fitted, resolved)
    model_exact = trim.exact(model_decisions, fitted)
    ideal = sar.ideal_code(POINTS)

    for number, vin in enumerate(POINTS):
        bits = "".join(str(bit) for bit in decisions[number][::-1])
        print(f"* point {number}: {vin:+.4f} V ideal {ideal[number]:.2f}"
              f" transistors {transistors[number]} ({transistors_exact[number]:.3f}, decisions {bits})"
              f" model {model[number]} ({model_exact[number]:.3f})"
              f" cpu {ngspice.cpu_minutes(condition.folder / f'point{number}'):.2f} min")
    print(f"dc_error_lsb = {np.abs(transistors - ideal).max():.3f}")
    print(f"model_difference_lsb = {np.abs(model - transistors).max():.3f}")
    print(f"unresolved = {int(np.sum(resolved == 0))}")
    print(f"trim_offset_lsb = {fitted.offset:.4f}")
    print(f"sampler_gain = {corner_sampling[-2]:.5f}")


if __name__ == "__main__":
    ngspice.bench(main)
