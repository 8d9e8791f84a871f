# =============================================================================
# distortion.py -- sampler distortion from the switch_thd record
# =============================================================================

import re
from pathlib import Path

import numpy as np

from . import ngspice, spectrum

DECK       = ngspice.ROOT / "benches" / "switch_thd.sp"
SAMPLES    = 200
CYCLES     = 99
HARMONICS  = range(2, 10)
FULL_SCALE = 1.2                                 # V, beyond any held sample
TRACKING   = 0.05                                # held tone against the input, either way


def read_held(path):
    """The held differential samples, one row each as conversion index and value."""
    path = Path(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            index, value = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not an index and a value: {line!r}") from None
        rows.append((index, value))
    table = np.array(rows)
    if len(rows) != SAMPLES:
        raise ValueError(f"{path.name} holds {len(rows)} samples, not {SAMPLES}")
    if not np.array_equal(table[:, 0], np.arange(SAMPLES)):
        raise ValueError(f"{path.name} does not number its samples 0 ... {SAMPLES - 1}")
    if not np.all(np.abs(table[:, 1]) <= FULL_SCALE):
        raise ValueError(f"{path.name} holds samples beyond {FULL_SCALE} V, or not numbers")
    return table[:, 1]


def deck_amplitude(text):
    """Differential peak (V) of the deck's input, twice its amplitude parameter."""
    found = re.findall(r"(?im)^\.param\s+amplitude\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"the deck sets its amplitude {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"the deck's amplitude {found[0]!r} is not a number") from None
    if not value > 0:
        raise ValueError(f"the deck's amplitude {value} is not positive")
    return 2 * value


def coefficients(held, amplitude, cycles=CYCLES):
    """Quadratic and cubic coefficients (1/V, 1/V^2) of a static polynomial with the record's harmonics.

    An input A cos(t + p) through c2 x^2 gives c2 A^2/2 cos(2t + 2p), and through
    c3 x^3 gives c3 A^3/4 cos(3t + 3p). The held fundamental sets p, and the
    second and third harmonics are projected on 2p and 3p. Their quadrature
    parts, which no static polynomial can give, are left out.
    """
    held = np.asarray(held, dtype=float)
    if held.shape != (SAMPLES,):
        raise ValueError(f"the record holds {held.size} samples, not {SAMPLES}")
    if not amplitude > 0:
        raise ValueError(f"the input amplitude {amplitude} is not positive")
    fundamental = spectrum.amplitude(held, cycles)
    if abs(fundamental / amplitude - 1) > TRACKING:
        raise ValueError(f"held tone of {fundamental:.4f} V peak is not near the input's {amplitude:.4f} V")

    # Harmonics above Nyquist are read at their own frequency, which folds them
    # with the right phase.
    phase = 2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES
    tones = [2 / SAMPLES * np.sum(held * np.exp(-1j * harmonic * phase)) for harmonic in (1, 2, 3)]
    reference = np.angle(tones[0])
    quadratic = np.real(tones[1] * np.exp(-2j * reference)) * 2 / amplitude ** 2
    cubic = np.real(tones[2] * np.exp(-3j * reference)) * 4 / amplitude ** 3
    return float(quadratic), float(cubic)


def switch_record(condition, folder):
    """Held samples of the switch_thd deck at the condition and the differential input peak (V)."""
    folder = Path(folder)
    lines = DECK.read_text().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise ngspice.SimulationError(f"{DECK} does not end in .end")
    body = "\n".join(lines[1:-1])
    amplitude = deck_amplitude(body)
    ngspice.run(folder, "sampling switch record at 0.99 MHz", body, condition)
    return read_held(folder / "held.txt"), amplitude
