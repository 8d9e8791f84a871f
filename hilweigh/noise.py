# =============================================================================
# noise.py -- integrated noise from a noise density
# =============================================================================

from pathlib import Path

import numpy as np

from . import ngspice

DECK = ngspice.ROOT / "benches" / "comparator_noise.sp"


def integrated_rms(frequency, density):
    """RMS (in the density's unit times root hertz) of a density in unit per root hertz.

    The power density is taken as a power law between neighbouring points, which
    is exact for white and 1/f stretches on ngspice's logarithmic grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be records of equal length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the record holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density can't be negative")

    power = density ** 2
    low, high = frequency[:-1], frequency[1:]
    start, end = power[:-1], power[1:]
    total = 0.0
    for f1, f2, p1, p2 in zip(low, high, start, end):
        if p1 == 0 or p2 == 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(total))


def read_wrdata(path):
    """Frequency and density columns of an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise ValueError(f"{path}: expected two columns and two rows or more, found shape {table.shape}")
    return table[:, 0], table[:, 1]


def comparator_estimate(condition, folder, vdd=None, temp=None):
    """Comparator input-referred noise (V rms), the .noise estimate of the comparator_noise deck at one condition."""
    lines = DECK.read_text().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise ngspice.SimulationError(f"{DECK} does not end in .end")
    ngspice.run(folder, "comparator noise estimate", "\n".join(lines[1:-1]), condition, vdd, temp)
    return integrated_rms(*read_wrdata(Path(folder) / "noise_density.txt"))
