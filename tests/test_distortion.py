# =============================================================================
# test_distortion.py -- static coefficients of known held records
# =============================================================================

import ast
import operator
import re

import numpy as np
import pytest

from hilweigh import converter, coupling, distortion, ngspice, noise, spectrum

PEAK  = 0.89096                                  # V differential, the deck's input
PHASE = 0.7                                      # rad, any phase of the sampling instants


def held(gain=0.985, quadratic=0.0, cubic=0.0, offset=1e-3, peak=PEAK, phase=PHASE):
    """A static cubic sampled at the deck's 99 cycles in 200 samples."""
    x = peak * np.sin(2 * np.pi * distortion.CYCLES * np.arange(distortion.SAMPLES) / distortion.SAMPLES + phase)
    return offset + gain * x + quadratic * x ** 2 + cubic * x ** 3


# -----------------------------------------------------------------------------
# Coefficients
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("quadratic, cubic", [(2e-4, -3e-3), (-2e-4, 3e-3), (5e-5, 1e-3), (-1e-3, -4e-4)])
def test_static_coefficients_recovered(quadratic, cubic):
    found = distortion.coefficients(held(quadratic=quadratic, cubic=cubic), PEAK)
    assert found == pytest.approx((quadratic, cubic), rel=1e-9)


def test_coefficients_hold_at_every_phase():
    for phase in (0.0, 1.9, -2.6):
        found = distortion.coefficients(held(quadratic=3e-4, cubic=-2e-3, phase=phase), PEAK)
        assert found == pytest.approx((3e-4, -2e-3), rel=1e-9)


def test_clean_record_has_no_distortion():
    assert distortion.coefficients(held(), PEAK) == pytest.approx((0, 0), abs=1e-12)


def test_quadrature_harmonics_are_left_out():
    record = held(quadratic=2e-4)
    t = 2 * np.pi * distortion.CYCLES * np.arange(distortion.SAMPLES) / distortion.SAMPLES + PHASE
    # x = A sin(t) gives -cos(2t) and -sin(3t), so these are the quadrature parts
    record += 1e-4 * np.sin(2 * t) + 1e-4 * np.cos(3 * t)
    assert distortion.coefficients(record, PEAK) == pytest.approx((2e-4, 0), abs=1e-12)


@pytest.mark.parametrize("size", [distortion.SAMPLES - 1, distortion.SAMPLES + 1, 2 * distortion.SAMPLES])
def test_record_of_wrong_length_fails(size):
    record = np.resize(held(quadratic=2e-4), size)
    with pytest.raises(ValueError, match="samples"):
        distortion.coefficients(record, PEAK)


def test_record_that_does_not_track_fails():
    with pytest.raises(ValueError, match="not near"):
        distortion.coefficients(held(gain=0.5), PEAK)


# -----------------------------------------------------------------------------
# Deck and record files
# -----------------------------------------------------------------------------

def test_deck_amplitude_is_the_differential_peak():
    assert distortion.deck_amplitude(distortion.DECK.read_text()) == pytest.approx(PEAK, rel=1e-9)


@pytest.mark.parametrize("text", [
    "Vin in 0 sin(0.9 0.4 1meg)\n",
    ".param amplitude = 0.4\n.param amplitude = 0.5\n",
    ".param amplitude = big\n",
    ".param amplitude = -0.4\n",
])
def test_deck_without_one_amplitude_fails(text):
    with pytest.raises(ValueError, match="amplitude"):
        distortion.deck_amplitude(text)


SPICE_NUMBER = re.compile(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?[a-z]*", re.I)
OPERATORS    = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
                ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_value(text, params):
    """A deck's number or braced arithmetic expression of its parameters, in SI units."""
    expression = text[1:-1] if text.startswith("{") and text.endswith("}") else text

    def number(match):
        return repr(coupling.spice_value(match.group(0)))

    def evaluate(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name):
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise ValueError(f"{text!r} is not arithmetic on numbers and parameters")

    return evaluate(ast.parse(SPICE_NUMBER.sub(number, expression), mode="eval").body)


def deck_params(text):
    """The deck's .param values, in the order that they are set."""
    params = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text):
        params[name.lower()] = spice_value(value, params)
    return params


def deck_sampling_instants(text, count):
    """Instants (s) at which the held samples that the deck writes are taken: the middles of track's falls."""
    params = deck_params(text)
    found = re.findall(r"(?im)^Vtrack\s+\S+\s+\S+\s+pulse\((.*)\)\s*$", text)
    assert len(found) == 1, "the deck sets its track pulse once"
    words = re.findall(r"\{[^}]*\}|\S+", found[0])
    delay, rise, fall, width, period = (spice_value(word, params) for word in words[2:7])
    # The deck writes conversion k + 1 as sample k; the first fall is conversion 0.
    first_fall = delay + rise + width + fall / 2
    return first_fall + (np.arange(count) + 1) * period


def test_deck_track_repeats_every_conversion():
    instants = deck_sampling_instants(distortion.DECK.read_text(), 2)
    assert instants[1] - instants[0] == pytest.approx(converter.Timing().conversion, rel=1e-12, abs=0)


def test_ideal_sine_at_the_deck_instants_is_coherent():
    # An ideal sine at the deck's input frequency, taken at the instants of the
    # deck's own track pulse, read as switch_thd reads the held samples.
    text = distortion.DECK.read_text()
    fin = deck_params(text)["fin"]
    instants = deck_sampling_instants(text, distortion.SAMPLES)
    ideal = PEAK * np.sin(2 * np.pi * fin * instants)
    assert spectrum.thd_dbc(ideal, distortion.CYCLES, distortion.HARMONICS) < -120


@pytest.mark.parametrize("text, value", [
    ("35.7143n", 35.7143e-9),
    ("{1/28meg}", 1 / 28e6),
    ("{12*period-100p}", 12 * 1e-6 - 100e-12),
    ("{-2*period}", -2e-6),
    ("0.99MEG", 0.99e6),
    ("1e-3", 1e-3),
])
def test_spice_values_read(text, value):
    assert spice_value(text, {"period": 1e-6}) == pytest.approx(value, rel=1e-12, abs=0)


def test_held_file_read(tmp_path):
    path = tmp_path / "held.txt"
    record = held()
    path.write_text("".join(f" {k:.6e}  {value:.9e}\n" for k, value in enumerate(record)))
    assert distortion.read_held(path) == pytest.approx(record, abs=1e-9)


@pytest.mark.parametrize("text, words", [
    ("0 0.1\n1 0.2\n", "holds 2 samples"),
    ("".join(f"{k} 0.1\n" for k in range(199)) + "199 nan\n", "beyond"),
    ("".join(f"{k} 0.1\n" for k in range(199)) + "199 0.1 0.2\n", "line 200"),
    ("".join(f"{k + 1} 0.1\n" for k in range(200)), "does not number"),
])
def test_garbled_held_file_fails(tmp_path, text, words):
    path = tmp_path / "held.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        distortion.read_held(path)


def test_missing_held_file_fails(tmp_path):
    with pytest.raises(OSError):
        distortion.read_held(tmp_path / "held.txt")


# -----------------------------------------------------------------------------
# Comparator noise with the latch's share
# -----------------------------------------------------------------------------

def fake_noise_run(bodies, latch_density):
    """An ngspice run that writes a white preamplifier density and latch steps of a known share."""
    def run(folder, title, body, condition, vdd=None, temp=None):
        bodies.append(body)
        folder.mkdir(parents=True, exist_ok=True)
        frequency = np.logspace(3, 9, 121)
        np.savetxt(folder / "noise_density.txt", np.column_stack([frequency, np.full(frequency.size, 10e-9)]))
        time = 1e-9 + 50e-12 * np.arange(20)
        steps = np.column_stack([time, np.full(20, 1e12), np.full(20, latch_density), np.full(20, latch_density)])
        np.savetxt(folder / "latch_steps.txt", steps)
        (folder / "decision_gain.txt").write_text("100\n")
        return ""
    return run


def test_latch_share_adds_in_quadrature(tmp_path, monkeypatch):
    bodies = []
    monkeypatch.setattr(ngspice, "run", fake_noise_run(bodies, 1.5e-9))
    preamp = noise.comparator_estimate(None, tmp_path / "preamp")
    both = noise.comparator_estimate(None, tmp_path / "both", latch=True)

    frequency = np.logspace(3, 9, 121)
    time = 1e-9 + 50e-12 * np.arange(20)
    latch = noise.latch_share(time, np.full(20, 1e12), np.full(20, 1.5e-9), np.full(20, 1.5e-9), 100,
                              (frequency[0], frequency[-1]))
    assert preamp == pytest.approx(10e-9 * np.sqrt(frequency[-1] - frequency[0]), rel=1e-6)
    assert latch > 0.3 * preamp
    assert both == pytest.approx(np.hypot(preamp, latch), rel=1e-9)
    assert "let latch_share = 0" in bodies[0] and "let latch_share = 1" not in bodies[0]
    assert "let latch_share = 1" in bodies[1]


def test_latch_share_without_its_steps_fails(tmp_path, monkeypatch):
    def run(folder, title, body, condition, vdd=None, temp=None):
        fake_noise_run([], 1.5e-9)(folder, title, body, condition)
        (folder / "latch_steps.txt").write_text("* time sensitivity white_density low_density\n")
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ValueError, match="latch_steps"):
        noise.comparator_estimate(None, tmp_path / "both", latch=True)
