#!/usr/bin/env python3
# =============================================================================
# model_sndr.py -- post-trim SNDR of the real-number model
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hilweigh import blocks, model, ngspice, spectrum

SAMPLES   = 4096
CYCLES    = 2027                                 # prime, 0.990 MHz at 2 MS/s
AMPLITUDE = 10 ** (-1 / 20)                      # V peak differential, -1 dBFS
SEED      = 2


def main():
    condition = ngspice.Condition.from_environment()
    at_trim, at_corner = blocks.at_trim_and_corner(condition)
    fitted = model.fit(at_trim, condition.folder / "fit")

    inputs = AMPLITUDE * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)
    codes = model.run(condition.folder / "sine", at_corner, fitted, inputs, SEED).codes
    sndr = spectrum.sndr_db(codes, CYCLES)
    steps = np.asarray(at_corner.steps)

    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {(sndr - 1.76) / 6.02:.3f}")
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")
    print(f"sampler_gain = {at_corner.gain[1]:.5f}")
    print(f"sampled_noise_uv = {at_corner.sampled_noise * 1e6:.2f}")
    print(f"comparator_noise_uv = {at_corner.comparator_noise * 1e6:.2f}")
    print(f"comparator_offset_mv = {at_corner.comparator_offset * 1e3:.4f}")
    print(f"step_sum_v = {steps[1:].sum():.5f}")
    print(f"residue_max = {np.abs(at_corner.residues).max():.2e}")
    print(f"trim_offset_lsb = {fitted.offset:.4f}")


if __name__ == "__main__":
    ngspice.bench(main)
