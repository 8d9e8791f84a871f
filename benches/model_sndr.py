#!/usr/bin/env python3
# =============================================================================
# model_sndr.py -- post-trim SNDR of the real-number model
# =============================================================================

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hilweigh import blocks, distortion, model, ngspice, spectrum

SAMPLES   = 4096
CYCLES    = 2027                                 # prime, 0.990 MHz at 2 MS/s
AMPLITUDE = 10 ** (-1 / 20)                      # V peak differential, -1 dBFS
SEED      = 2


def main():
    condition = ngspice.Condition.from_environment()

    # The bench runs without mismatch, so the comparator noise takes the
    # latch's share as well, whose gain is read about 0 V of input.
    at_trim, at_corner = blocks.at_trim_and_corner(condition, latch=True)
    fitted = model.fit(at_trim, condition.folder / "fit")

    # The sine takes its quadratic and cubic terms from the sampler's record
    # at the test frequency, with the DC levels' gain and offset. This is the
    # distortion at 0.99 MHz alone, not a dynamic model of the switch.
    held, amplitude = distortion.switch_record(condition, condition.folder / "switch")
    quadratic, cubic = distortion.coefficients(held, amplitude)
    at_sine = dataclasses.replace(at_corner, gain=(*at_corner.gain[:2], quadratic, cubic))

    inputs = AMPLITUDE * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)
    codes = model.run(condition.folder / "sine", at_sine, fitted, inputs, SEED).codes
    sndr = spectrum.sndr_db(codes, CYCLES)
    with_dc_cubic = model.run(condition.folder / "sine_dc_cubic", at_corner, fitted, inputs, SEED).codes
    steps = np.asarray(at_corner.steps)

    print(f"sndr_db = {sndr:.3f}")
    print(f"* sndr_db with the DC levels' cubic {spectrum.sndr_db(with_dc_cubic, CYCLES):.3f}")
    print(f"enob = {(sndr - 1.76) / 6.02:.3f}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")
    print(f"sampler_gain = {at_corner.gain[1]:.5f}")
    print(f"sampler_quadratic_dc = {at_corner.gain[2]:.4e}")
    print(f"sampler_cubic_dc = {at_corner.gain[3]:.4e}")
    print(f"sampler_quadratic_sine = {quadratic:.4e}")
    print(f"sampler_cubic_sine = {cubic:.4e}")
    print(f"switch_thd_dbc = {spectrum.thd_dbc(held, distortion.CYCLES, distortion.HARMONICS):.2f}")
    print(f"sampled_noise_uv = {at_corner.sampled_noise * 1e6:.2f}")
    print(f"comparator_noise_uv = {at_corner.comparator_noise * 1e6:.2f}")
    print(f"comparator_offset_mv = {at_corner.comparator_offset * 1e3:.4f}")
    print(f"step_sum_v = {steps[1:].sum():.5f}")
    print(f"residue_max = {np.abs(at_corner.residues).max():.2e}")
    print(f"trim_offset_lsb = {fitted.offset:.4f}")


if __name__ == "__main__":
    ngspice.bench(main)
