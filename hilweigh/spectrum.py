# =============================================================================
# spectrum.py -- coherent-record THD and SNDR
# =============================================================================

import math

import numpy as np

SHORTEST = 16                    # samples in the shortest record judged


def _record(samples, cycles):
    """Checked record and the power of each bin from DC to Nyquist."""
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"record is not numeric: {error}") from None
    if record.ndim != 1:
        raise ValueError(f"record must be one-dimensional, not of shape {record.shape}")
    if record.size < SHORTEST:
        raise ValueError(f"record of {record.size} samples is shorter than {SHORTEST}")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds non-finite samples")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise ValueError(f"cycles must be a whole number, not {cycles!r}")
    if not 0 < cycles < record.size / 2:
        raise ValueError(f"{cycles} cycles do not fit below Nyquist in {record.size} samples")
    if math.gcd(int(cycles), record.size) != 1:
        raise ValueError(f"{cycles} cycles in {record.size} samples repeat the same phases")

    spectrum = np.fft.rfft(record - record.mean())
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if record.size % 2 == 0:
        power[-1] /= 2
    power /= record.size ** 2

    # A coherent record puts its tone in one bin, so any other peak means the
    # cycles are wrong or the record is not the sine that it claims to be.
    loudest = int(np.argmax(power[1:])) + 1
    if loudest != cycles:
        raise ValueError(f"the loudest tone is at bin {loudest}, not at bin {cycles}")
    return record, power


def folded_bin(harmonic, cycles, size):
    """Bin of a harmonic after aliasing into 0 ... size / 2."""
    position = (harmonic * cycles) % size
    return min(position, size - position)


def thd_dbc(samples, cycles, harmonics=range(2, 6)):
    """THD of a coherent, unwindowed sine record in dB below the fundamental."""
    record, power = _record(samples, cycles)
    harmonics = list(harmonics)
    if not harmonics or any(isinstance(h, bool) or int(h) != h or h < 2 for h in harmonics):
        raise ValueError(f"harmonics must be whole numbers from 2 up, not {harmonics!r}")
    bins = [folded_bin(int(h), cycles, record.size) for h in harmonics]
    clashes = [h for h, b in zip(harmonics, bins) if b in (0, cycles)]
    if clashes:
        raise ValueError(f"harmonics {clashes} fold onto DC or the fundamental")
    distortion = sum(power[b] for b in bins)
    if distortion == 0:
        return -math.inf
    return 10 * math.log10(distortion / power[cycles])


def sndr_db(codes, cycles):
    """SNDR of a coherent, unwindowed record, every bin but DC and the tone as noise."""
    record, power = _record(codes, cycles)
    rest = power[1:].sum() - power[cycles]
    if rest <= 0:
        return math.inf
    return 10 * math.log10(power[cycles] / rest)


def amplitude(samples, cycles):
    """Peak amplitude of the tone at bin cycles."""
    _, power = _record(samples, cycles)
    return math.sqrt(2 * power[cycles])
