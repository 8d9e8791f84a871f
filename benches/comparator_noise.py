# =============================================================================
# comparator_noise.py -- input-referred noise from the .noise densities
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from hilweigh.noise import check_log, integrated_rms, latch_share, read_columns, read_number, read_wrdata  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("comparator_noise: SIGNOFF_DIR is not set")
    try:
        check_log(os.path.join(folder, "run.log"))
        frequency, density = read_wrdata(os.path.join(folder, "noise_density.txt"))
        preamp = integrated_rms(frequency, density)
        steps = read_columns(os.path.join(folder, "latch_steps.txt"), 4)
        gain = read_number(os.path.join(folder, "decision_gain.txt"))
        latch = latch_share(*steps, gain, (frequency[0], frequency[-1]))
    except ValueError as error:
        sys.exit(f"comparator_noise: {error}")

    print(f"density_top_nv = {density[-1] * 1e9:.4g}")
    print(f"bandwidth_mhz = {frequency[-1] / 1e6:.4g}")
    print(f"noise_preamp_mv_rms = {preamp * 1e3:.4f}")
    print(f"noise_latch_mv_rms = {latch * 1e3:.4f}")
    print(f"noise_mv_rms = {np.hypot(preamp, latch) * 1e3:.4f}")


if __name__ == "__main__":
    main()
