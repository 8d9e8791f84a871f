# =============================================================================
# comparator_noise.py -- input-referred noise from the .noise density
# =============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from hilweigh.noise import integrated_rms, read_wrdata  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("comparator_noise: SIGNOFF_DIR is not set")
    try:
        frequency, density = read_wrdata(os.path.join(folder, "noise_density.txt"))
        rms = integrated_rms(frequency, density)
    except ValueError as error:
        sys.exit(f"comparator_noise: {error}")
    print(f"density_top_nv = {density[-1] * 1e9:.4g}")
    print(f"bandwidth_mhz = {frequency[-1] / 1e6:.4g}")
    print(f"noise_mv_rms = {rms * 1e3:.4f}")


if __name__ == "__main__":
    main()
