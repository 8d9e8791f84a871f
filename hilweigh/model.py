# =============================================================================
# model.py -- parameters of the real-number model of the analog core
# =============================================================================

import dataclasses
import subprocess
from pathlib import Path

import numpy as np

from . import converter, ngspice, plan, sar, trim

CLOCK_TO_VALID = 3.0e-9          # s, design value of the comparator's clock to valid
BINARY         = ngspice.ROOT / "build" / "model" / "model_converter"
DC_POINTS      = -0.8752 + 0.25 * np.arange(8)   # V differential, the eight points of the DC-error test


@dataclasses.dataclass(frozen=True)
class Parameters:
    """What rtl/hilweigh_model.sv reads, in volts and seconds.

    gain holds the held-voltage polynomial from the constant term up, steps and
    residues index 1 ... 11 by decision (index 0 unused).
    """

    gain:              tuple
    sampled_noise:     float
    comparator_offset: float
    comparator_noise:  float
    clock_to_valid:    float
    steps:             tuple
    residues:          tuple

    def __post_init__(self):
        if len(self.gain) != 4:
            raise ValueError(f"gain needs 4 coefficients, not {len(self.gain)}")
        for name in ("steps", "residues"):
            if len(getattr(self, name)) != sar.DECISIONS:
                raise ValueError(f"{name} needs {sar.DECISIONS} entries (index 0 unused)")
        values = [*self.gain, self.sampled_noise, self.comparator_offset, self.comparator_noise, self.clock_to_valid,
                  *self.steps, *self.residues]
        if not np.all(np.isfinite(values)):
            raise ValueError("a model parameter is not finite")
        if self.sampled_noise < 0 or self.comparator_noise < 0 or self.clock_to_valid <= 0:
            raise ValueError("noise must be non-negative and clock_to_valid positive")

    def lines(self):
        """The parameter file, one name and value a line, in the order the model reads them."""
        lines = [f"gain_{k} {value:.12e}" for k, value in enumerate(self.gain)]
        lines += [f"sampled_noise {self.sampled_noise:.12e}",
                  f"comparator_offset {self.comparator_offset:.12e}",
                  f"comparator_noise {self.comparator_noise:.12e}",
                  f"clock_to_valid {self.clock_to_valid * 1e9:.12e}"]
        lines += [f"step_{j} {self.steps[j]:.12e}" for j in range(1, sar.DECISIONS)]
        lines += [f"residue_{j} {self.residues[j]:.12e}" for j in range(1, sar.DECISIONS)]
        return lines

    def write(self, path):
        Path(path).write_text("\n".join(self.lines()) + "\n")

    @classmethod
    def read(cls, path):
        """A parameter file as the model reads it: every name in order, one value each."""
        names = [line.split()[0] for line in design().lines()]
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        if len(lines) != len(names):
            raise ValueError(f"{path}: {len(lines)} parameters, the model reads {len(names)}")
        values = []
        for expected, fields in zip(names, lines):
            if len(fields) != 2 or fields[0] != expected:
                raise ValueError(f"{path}: {expected} expected, {' '.join(fields)} read")
            try:
                values.append(float(fields[1]))
            except ValueError:
                raise ValueError(f"{path}: {expected} is not a number ({fields[1]})") from None
        moves = sar.DECISIONS - 1
        gain, (sampled_noise, offset, noise, clock_to_valid) = values[:4], values[4:8]
        steps = (0.0, *values[8:8 + moves])
        residues = (0.0, *values[8 + moves:])
        return cls(tuple(gain), sampled_noise, offset, noise, clock_to_valid * 1e-9, steps, residues)


def design():
    """The capacitor plan's steps with a linear, noiseless sampler and comparator, for the logic benches."""
    return Parameters(gain=(0.0, 1.0, 0.0, 0.0), sampled_noise=0.0, comparator_offset=0.0, comparator_noise=0.0,
                      clock_to_valid=CLOCK_TO_VALID, steps=tuple(plan.Plan().steps()), residues=(0.0,) * sar.DECISIONS)


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def run(folder, parameters, trimmed, inputs, seed):
    """Convert inputs (V differential) with the model and the sequencer RTL, with noise drawn from seed.

    Returns the conversions as converter.read_conversions reads them, dout checked
    against the Python accumulator.
    """
    if not BINARY.is_file():
        raise ngspice.SimulationError(f"{BINARY} is missing: run 'make model' first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    parameters.write(folder / "model_parameters.txt")
    (folder / "trim_words.txt").write_text("".join(f"{word:04x}\n" for word in trimmed.words()))
    np.savetxt(folder / "inputs.txt", inputs, fmt="%.12e")
    (folder / "conversions.txt").unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run([str(BINARY), f"+seed={seed}"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or "%Error" in text or "%Fatal" in text:
        failure = next((line.strip() for line in text.splitlines() if "%Fatal" in line or "%Error" in line), f"exit {status}")
        raise ngspice.SimulationError(f"model run in {folder} failed: {failure}")
    return converter.read_conversions(folder, inputs.size, trimmed)


def design_trim(parameters):
    """Weights and offset that the steps alone imply, rounded to the pin format."""
    steps = np.asarray(parameters.steps)
    return trim.rounded(trim.Trim(tuple(sar.design_weights(steps)), sar.design_offset(steps)))


def fit(parameters, folder, seed=1):
    """Trim words fitted to the model's decisions on the tester ramp, as the tester fits a part."""
    ramp = trim.Ramp()
    found = run(folder, parameters, design_trim(parameters), ramp.inputs(), seed)
    return trim.fit(found.decisions, ramp)
