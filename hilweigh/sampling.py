# =============================================================================
# sampling.py -- held top-plate voltage against input, from the analog core
# =============================================================================

import numpy as np

from . import converter, ngspice

LEVELS = np.linspace(-1.05, 1.05, 9)         # V differential
SLOT   = 110e-9                              # s, one level, read 103 ns in
TRACK  = 2 * converter.CLOCK_PERIOD          # s
READ   = 30e-9                               # s, after the sampling instant
EDGE   = 200e-12                             # s
ORDER  = 3


def _staircase(levels, sign):
    points = ["0", f"{converter.VCM + sign * levels[0] / 2:.9f}"]
    for number, level in enumerate(levels[1:], 1):
        start = number * SLOT
        points += [f"{start:.4e}", f"{converter.VCM + sign * levels[number - 1] / 2:.9f}",
                   f"{start + EDGE:.4e}", f"{converter.VCM + sign * level / 2:.9f}"]
    return "pwl(" + " ".join(points) + ")"


def deck_body(vddd):
    track, readings = ["0", "0"], ["let dif = v(xcore.topp)-v(xcore.topn)"]
    for number in range(LEVELS.size):
        start = number * SLOT
        track += [f"{start + 2e-9:.4e}", "0", f"{start + 2e-9 + EDGE:.4e}", f"{vddd}",
                  f"{start + 2e-9 + TRACK:.4e}", f"{vddd}", f"{start + 2e-9 + TRACK + EDGE:.4e}", "0"]
        readings.append(f"meas tran held{number} find dif at={start + 2e-9 + TRACK + READ:.4e}")
    idle = "\n".join(f"V{side}{j} {side}{j}_seq 0 dc 0" for side in ("dp", "dn") for j in converter.BITS)
    inputs = (_staircase(LEVELS, 1), _staircase(LEVELS, -1))
    return (converter.sources(inputs) + f"""
Vtrack  track_seq 0 pwl({" ".join(track)})
Venable enable_seq 0 dc 0
{idle}
""" + converter.core() + converter.analysis(LEVELS.size * SLOT, ["v(xcore.topp)", "v(xcore.topn)"]) + f"""
.control
run
{chr(10).join(readings)}
.endc
""")


def measure(condition, folder, vdd=None, temp=None):
    """Polynomial coefficients (numpy order, highest first) of the held differential voltage against input."""
    text = ngspice.run(folder, "sampler transfer of the analog core", deck_body(vdd or condition.vddd), condition, vdd, temp)
    held = np.array([ngspice.measures(text, [f"held{number}"])[f"held{number}"] for number in range(LEVELS.size)])
    coefficients = np.polyfit(LEVELS, held, ORDER)
    if not 0.9 < coefficients[-2] < 1.1:
        raise ngspice.SimulationError(f"the sampler's gain is {coefficients[-2]:.4f}, so the held voltages are not a sampled input")
    return coefficients
