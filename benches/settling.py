# =============================================================================
# settling.py -- settling figures of the DAC settling bench
# =============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

from hilweigh.settling import LSB, edge_time, mean_over, read_wrdata, settle_time  # noqa: E402

STOP_BEFORE_NEXT = 1e-9              # s, final span ends ahead of the next edge
END_TIME = 139e-9                    # s, the deck runs to 140 ns


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("settling: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "settling.dat")
    if not os.path.isfile(path):
        sys.exit(f"settling: {path} is missing")
    try:
        data = read_wrdata(path, ["v(topp)", "v(topn)", "v(dp11)", "v(dn7)"])
    except ValueError as error:
        sys.exit(f"settling: {error}")

    time = data["time"]
    if time[-1] < END_TIME:
        sys.exit(f"settling: data ends at {time[-1] * 1e9:.2f} ns")
    if max(time[1:] - time[:-1]) > 25e-12:
        sys.exit("settling: a sample gap above 25 ps")
    difference = data["v(topp)"] - data["v(topn)"]

    try:
        edge_large = edge_time(time, data["v(dp11)"], rising=True)
        edge_mid = edge_time(time, data["v(dn7)"], rising=True)
        before = mean_over(time, difference, edge_large - 3e-9, edge_large - 1e-9)
        settle_large, final_large = settle_time(time, difference, edge_large,
                                                edge_mid - STOP_BEFORE_NEXT)
        settle_mid, final_mid = settle_time(time, difference, edge_mid, time[-1])
    except ValueError as error:
        sys.exit(f"settling: {error}")

    print(f"settle_ns = {settle_large * 1e9:.4f}")
    print(f"settle_mid_ns = {settle_mid * 1e9:.4f}")
    print(f"step_c11_lsb = {(final_large - before) / LSB:.3f}")
    print(f"step_c7_lsb = {(final_mid - final_large) / LSB:.3f}")


if __name__ == "__main__":
    main()
