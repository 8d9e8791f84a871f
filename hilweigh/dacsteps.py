# =============================================================================
# dacsteps.py -- DAC decision steps from a block run of the analog core
# =============================================================================

import numpy as np

from . import converter, ngspice, plan, sar

SETTLE = 25e-9                   # s, from a control edge to the reading
MOVE   = 30e-9                   # s, between moves
START  = 100e-9                  # s, first move, after the sample at 70 ns
EDGE   = 200e-12                 # s


def moves():
    """(decision, side) of each move, in the order that keeps the top plates near balance.

    The core samples zero input, and each capacitor then moves the residue of
    the plan's steps back toward zero, as a conversion of a small input does.
    """
    residue, found = 0.0, []
    for j, step in zip(converter.BITS, plan.Plan().steps()[11:0:-1]):
        side = "dn" if residue > 0 else "dp"
        residue += -step if side == "dn" else step
        found.append((j, side))
    return found


def deck_body(vddd):
    lines, readings = [], []
    sequence = moves()
    for number, (j, side) in enumerate(sequence):
        start = START + number * MOVE
        lines.append(f"V{side}{j} {side}{j}_seq 0 pwl(0 0 {start:.4e} 0 {start + EDGE:.4e} {vddd})")
        for plate in ("topp", "topn"):
            readings.append(f"meas tran before{number}_{plate} find v(xcore.{plate}) at={start - 1e-9:.4e}")
            readings.append(f"meas tran after{number}_{plate} find v(xcore.{plate}) at={start + SETTLE:.4e}")
    idle = [f"V{side}{j} {side}{j}_seq 0 dc 0" for j in converter.BITS for side in ("dp", "dn") if (j, side) not in sequence]
    stop = START + len(sequence) * MOVE
    return (converter.sources(converter.differential(0.0)) + f"""
Vtrack  track_seq 0 pwl(0 {vddd} 70e-9 {vddd} {70e-9 + EDGE:.4e} 0)
Venable enable_seq 0 dc 0
{chr(10).join(lines + idle)}
""" + converter.core() + converter.analysis(stop, ["v(xcore.topp)", "v(xcore.topn)"]) + f"""
.control
run
{chr(10).join(readings)}
.endc
""")


def measure(condition, folder, vdd=None, temp=None):
    """Differential step (V) of each move, index 0 unused, as sar.convert takes them."""
    text = ngspice.run(folder, "DAC steps of the analog core", deck_body(vdd or condition.vddd), condition, vdd, temp)
    sequence = moves()
    names = [f"{kind}{number}_{plate}" for number in range(len(sequence)) for kind in ("before", "after") for plate in ("topp", "topn")]
    values = ngspice.measures(text, names)
    steps = np.zeros(sar.DECISIONS)
    for number, (j, side) in enumerate(sequence):
        change = (values[f"after{number}_topp"] - values[f"after{number}_topn"]
                  - values[f"before{number}_topp"] + values[f"before{number}_topn"])
        steps[j] = change if side == "dp" else -change
    if np.any(steps[1:] <= 0):
        raise ngspice.SimulationError(f"a move stepped the wrong way or not at all: {np.round(steps / sar.LSB, 3)} LSB")
    return steps
