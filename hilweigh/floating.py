# =============================================================================
# floating.py -- comparator decisions on floating top plates
# =============================================================================

from dataclasses import dataclass

import numpy as np

from hilweigh.comparator_timing import TimingError, crossings, read_wrdata, value_at

COLUMNS = ("time", "v(clk)", "v(topp)", "v(topn)", "v(outp)", "v(outn)", "v(vdda)")


@dataclass
class Decision:
    clock:    float                              # s, comparator clock edge
    expected: int                                # 1 when the bench set a positive residue
    residue:  float                              # V, topp - topn at the edge
    decided:  int                                # 1 when outp won
    kick:     float                              # V, largest move of topp - topn from the edge until resolved

    @property
    def wrong(self):
        return self.decided != self.expected


def read(path):
    return read_wrdata(path, COLUMNS)


def decisions(wave, signs, residue=0.5e-3, tolerance=0.25e-3):
    """Each decision with the residue it was given, checked against the sign and size that the bench set.

    A residue further than tolerance from the one set means that the bench,
    not the comparator, has failed."""
    time = wave["time"]
    vdd = float(np.median(wave["v(vdda)"]))
    if not vdd > 0:
        raise TimingError(f"supply {vdd} V is not positive")
    level = vdd / 2
    difference = wave["v(topp)"] - wave["v(topn)"]

    rises = crossings(time, wave["v(clk)"], level, rising=True)
    falls = crossings(time, wave["v(clk)"], level, rising=False)
    if len(rises) != len(signs):
        raise TimingError(f"{len(rises)} comparator clock edges, {len(signs)} decisions expected")

    result = []
    for k, (clock, sign) in enumerate(zip(rises, signs)):
        later = falls[falls > clock]
        if len(later) == 0:
            raise TimingError(f"decision {k}: no falling clock edge before the data ends")
        reset = later[0]

        given = value_at(time, difference, clock)
        if abs(given - sign * residue) > tolerance:
            raise TimingError(f"decision {k}: residue {given * 1e3:+.4f} mV, the bench set {sign * residue * 1e3:+.2f} mV")

        window = (time >= clock) & (time <= reset)
        split = np.abs(wave["v(outp)"][window] - wave["v(outn)"][window])
        if not np.any(split > level):
            raise TimingError(f"decision {k}: output pair unresolved at reset")
        resolved = time[window][np.argmax(split > level)]
        before = (time >= clock) & (time <= resolved)
        moved = np.abs(difference[before] - given)
        kick = float(np.max(moved)) if moved.size else 0.0

        outp = value_at(time, wave["v(outp)"], reset)
        outn = value_at(time, wave["v(outn)"], reset)
        result.append(Decision(clock, 1 if sign > 0 else 0, given, 1 if outp > outn else 0, kick))
    return result


def summary(result, residue=0.5e-3):
    if not result:
        raise TimingError("no decisions")
    return {
        "wrong_decisions": sum(d.wrong for d in result),
        "kick_mv": max(d.kick for d in result) * 1e3,
        "residue_error_mv": max(abs(abs(d.residue) - residue) for d in result) * 1e3,
    }
