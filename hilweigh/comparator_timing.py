# =============================================================================
# comparator_timing.py -- comparator decision timing from waveforms
# =============================================================================

from dataclasses import dataclass
import math

import numpy as np

COLUMNS = ("time", "v(clk)", "v(inp,inn)", "v(outp)", "v(outn)", "v(valid)", "v(vdda)")


class TimingError(ValueError):
    pass


@dataclass
class Decision:
    clock: float
    expected: int
    winner: int
    stored: int
    valid: float
    settled: float

    @property
    def delay(self):
        return self.valid - self.clock

    @property
    def lead(self):
        return self.valid - self.settled

    @property
    def wrong(self):
        return self.stored != self.expected


# =============================================================================
# Reading
# =============================================================================

def read_wrdata(path, columns=COLUMNS, min_rows=100):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error}") from error

    missing = [name for name in columns if name not in header]
    if missing:
        raise TimingError(f"{path}: columns {missing} missing from header {header}")
    if len(rows) < min_rows:
        raise TimingError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise TimingError(f"{path}: unparsed row ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise TimingError(f"{path}: rows do not match the {len(header)} header columns")
    if not np.all(np.isfinite(table)):
        raise TimingError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise TimingError(f"{path}: time does not increase")

    return {name: table[:, header.index(name)] for name in columns}


# =============================================================================
# Crossings
# =============================================================================

def crossings(time, value, level, rising):
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instant):
    return float(np.interp(instant, time, value))


# =============================================================================
# Decisions
# =============================================================================

def decisions(wave, count):
    time = wave["time"]
    vdd = float(np.median(wave["v(vdda)"]))
    if not vdd > 0:
        raise TimingError(f"supply {vdd} V is not positive")
    level = vdd / 2

    clock_rises = crossings(time, wave["v(clk)"], level, rising=True)
    clock_falls = crossings(time, wave["v(clk)"], level, rising=False)
    if len(clock_rises) != count:
        raise TimingError(f"{len(clock_rises)} clock edges, {count} decisions expected")

    result = []
    for k, clock in enumerate(clock_rises):
        later_falls = clock_falls[clock_falls > clock]
        if len(later_falls) == 0:
            raise TimingError(f"decision {k}: no falling clock edge before the data ends")
        reset = later_falls[0]

        difference = value_at(time, wave["v(inp,inn)"], clock)
        if difference == 0:
            raise TimingError(f"decision {k}: zero input at the clock edge")
        expected = 1 if difference > 0 else 0

        rises = crossings(time, wave["v(valid)"], level, rising=True)
        rises = rises[(rises > clock) & (rises < reset)]
        if len(rises) == 0:
            raise TimingError(f"decision {k}: valid did not rise before reset")
        valid = rises[0]

        outp_end = value_at(time, wave["v(outp)"], reset)
        outn_end = value_at(time, wave["v(outn)"], reset)
        if max(outp_end, outn_end) < level or min(outp_end, outn_end) > level:
            raise TimingError(f"decision {k}: output pair unresolved at reset")
        winner = 1 if outp_end > outn_end else 0
        winning, losing = ("v(outp)", "v(outn)") if winner else ("v(outn)", "v(outp)")

        # The pair has settled once the winner has made its last rise and the
        # loser its last fall, so a loser's glitch counts against the lead.
        window = (time >= clock) & (time <= reset)
        edges = [clock]
        for name, rising in ((winning, True), (losing, False)):
            found = crossings(time[window], wave[name][window], level, rising)
            if len(found):
                edges.append(found[-1])
        settled = max(edges)

        stored = 1 if value_at(time, wave["v(outp)"], valid) > level else 0
        result.append(Decision(clock, expected, winner, stored, valid, settled))
    return result


def summary(result):
    if not result:
        raise TimingError("no decisions")
    return {
        "sequence_errors": sum(d.wrong for d in result),
        "data_lead_ps": min(d.lead for d in result) * 1e12,
        "clock_to_valid_ns": max(d.delay for d in result) * 1e9,
    }


def check_finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise TimingError(f"{name} is {value}")
    return figures
