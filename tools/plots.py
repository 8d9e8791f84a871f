#!/usr/bin/env python3
# =============================================================================
# plots.py -- datasheet figures from a signoff run
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hilweigh import linearity, settling, spectrum  # noqa: E402

CORNERS     = ("tt", "ss_hot", "ss_cold", "ff_hot")
SINE_CYCLES = 2027                               # model_sndr's record
PER_LSB     = 64                                 # model_linearity's ramp


def read_codes(folder):
    """dout of each conversion of a model run, as the model's runner wrote them."""
    path = folder / "conversions.txt"
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise ValueError(f"{path} holds no conversions")
    return np.array([int(row[-1]) for row in rows])


def finish(figure, output, note):
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def model_spectrum(run, output):
    codes = read_codes(run / "spec" / "model_sndr" / "ss_hot" / "sine")
    window = codes - codes.mean()
    power = np.abs(np.fft.rfft(window)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(power.size) / codes.size * 2.0
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency, power_db, linewidth=0.6)
    axes.set_ylim(-120, 5)
    axes.set_xlim(0, 1)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dB, tone at 0)")
    axes.set_title(f"Model at ss_hot after trim, 0.99 MHz at -1 dBFS, SNDR {spectrum.sndr_db(codes, SINE_CYCLES):.1f} dB")
    finish(figure, output, "tools/plots.py, from the model_sndr run at ss_hot (model, block runs on the extracted DAC).")


def model_linearity(run, output):
    folder = run / "spec" / "model_linearity" / "ss_hot"
    before = linearity.code_density(read_codes(folder / "ramp_design"), PER_LSB)
    after = linearity.code_density(read_codes(folder / "ramp_fitted"), PER_LSB)
    codes = np.arange(1, 1023)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for result, label, colour in ((before, "design weights", "0.6"), (after, "fitted weights", "C0")):
        axes[0].plot(codes, result.dnl, linewidth=0.5, color=colour, label=f"{label}, peak {result.dnl_peak:.2f}")
        axes[1].plot(codes, result.inl, linewidth=0.6, color=colour, label=f"{label}, peak {result.inl_peak:.2f}")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("Code")
    for axes_one in axes:
        axes_one.legend(fontsize=7, loc="upper right")
    axes[0].set_title("Model at ss_hot, 64 samples a code, before and after trim")
    finish(figure, output, "tools/plots.py, from the model_linearity run at ss_hot without mismatch (model).")


def dac_settling(run, output):
    data = settling.read_wrdata(run / "spec" / "settling" / "ss_cold" / "settling.dat",
                                ["v(topp)", "v(topn)", "v(dp11)", "v(dn7)"])
    time = data["time"]
    difference = data["v(topp)"] - data["v(topn)"]
    edge = settling.edge_time(time, data["v(dp11)"], rising=True)
    stop = settling.edge_time(time, data["v(dn7)"], rising=True) - 1e-9
    start, final = settling.settle_time(time, difference, edge, stop)
    inside = (time >= edge - 2e-9) & (time <= stop)
    error = settling.to_lsb(difference[inside] - final)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot((time[inside] - edge) * 1e9, error, linewidth=0.8)
    axes.axhspan(-0.25, 0.25, color="0.85", zorder=0)
    axes.axvline(start * 1e9, color="0.4", linewidth=0.6)
    axes.set_ylim(-2, 2)
    axes.set_xlabel("Time after the driver input of C11 (ns)")
    axes.set_ylabel("Error from final (LSB)")
    axes.set_title(f"C11 step at ss_cold, within 0.25 LSB after {start * 1e9:.2f} ns")
    finish(figure, output, "tools/plots.py, from the settling run at ss_cold (extracted DAC, schematic driver).")


def dc_points(run, output):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        log = run / "spec" / "dc_error" / corner / "command.log"
        rows = re.findall(r"point \d+: ([-+.\d]+) V ideal ([-.\d]+) transistors (\d+) model (\d+)", log.read_text())
        if len(rows) != 8:
            raise ValueError(f"{log} holds {len(rows)} points, not 8")
        table = np.array(rows, dtype=float)
        axes.plot(table[:, 0], table[:, 2] - table[:, 1], "o-", label=corner)
    axes.axhspan(-2, 2, color="0.9", zorder=0)
    axes.set_xlabel("Input (V differential)")
    axes.set_ylabel("Code less ideal (LSB)")
    axes.set_title("DC error after trim on transistors")
    axes.legend(fontsize=7, ncol=4)
    finish(figure, output, "tools/plots.py, from the dc_error runs (extracted DAC, schematic leaves, sequencer RTL).")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=Path("build/signoff/hilweigh"))
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    model_spectrum(args.run, args.out / "model_spectrum_ss_hot.png")
    model_linearity(args.run, args.out / "model_linearity_ss_hot.png")
    dac_settling(args.run, args.out / "dac_settling_ss_cold.png")
    dc_points(args.run, args.out / "dc_error.png")


if __name__ == "__main__":
    main()
