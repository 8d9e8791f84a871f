# =============================================================================
# settling.py -- settling time of a stepped waveform
# =============================================================================

import numpy as np

LSB = 2.0 / 1024                     # V, differential
TOLERANCE = 0.25 * LSB               # V


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value need one equal length")
    if time.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("samples are not all finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, value


def edge_time(time, value, rising=True, after=None):
    """First crossing of the midpoint between the waveform's extremes.

    Only the part after `after` (s) is searched. The time is interpolated
    between samples.
    """
    time, value = _checked(time, value)
    low, high = value.min(), value.max()
    if high - low <= 0:
        raise ValueError("the control does not move")
    level = 0.5 * (low + high)
    above = value > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if after is not None:
        hits = hits[time[hits + 1] > after]
    if hits.size == 0:
        raise ValueError("no %s edge found" % ("rising" if rising else "falling"))
    index = hits[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_over(time, value, start, stop):
    """Time-weighted mean of the waveform between start and stop (s)."""
    time, value = _checked(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("span %.4g s to %.4g s lies outside the data" % (start, stop))
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, value)))


def settle_time(time, value, start, stop, tolerance=TOLERANCE, final_span=2e-9):
    """Time from start to the last exit of the band around the final value.

    The final value is the mean over the last final_span seconds before stop.
    Returns (settling time in s, final value in V). A waveform that never
    leaves the band settles in zero time.
    """
    time, value = _checked(time, value)
    if start < time[0] or stop > time[-1] or stop <= start + final_span:
        raise ValueError("window %.4g s to %.4g s lies outside the data" % (start, stop))
    final = mean_over(time, value, stop - final_span, stop)

    inside = (time >= start) & (time <= stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_error = np.abs(np.interp(window_time, time, value) - final)
    outside = np.nonzero(window_error > tolerance)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last == window_time.size - 1:
        return stop - start, final

    # interpolate the band crossing
    error_out, error_in = window_error[last], window_error[last + 1]
    fraction = (error_out - tolerance) / (error_out - error_in)
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return crossing - start, final


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise ValueError("%s: no header with a time column" % path)
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError("%s: missing columns %s" % (path, ", ".join(missing)))
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError("%s: garbled line (%s)" % (path, error)) from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError("%s: rows do not match the header" % path)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError("%s: short or non-finite data" % path)
    columns = {name: data[:, header.index(name)] for name in names}
    columns["time"] = data[:, 0]
    return columns


def to_lsb(volts):
    return volts / LSB
