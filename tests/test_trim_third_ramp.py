"""The trim's third ramp against the edits of doc/trim_third_ramp.py that take it out or keep it to one DAC."""

import importlib.util
import math
from pathlib import Path

import pytest

from hakea.logic import trim

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "trim_third_ramp.py"

# ring gains in TDC codes a cycle: per integral code and per proportional code
INTEGRAL_GAIN = 0.3
PROPORTIONAL_GAIN = INTEGRAL_GAIN / 16


@pytest.fixture(scope="module")
def attempt():
    spec = importlib.util.spec_from_file_location("trim_third_ramp", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trimmed(trim_class, drift=0.0, drift_rate=0.0, word0=500, fraction0=0x8000, most=3000):
    """Outputs of a trim run open loop on an ideal ring whose phase, in TDC codes, moves by the
    drift plus drift_rate times the cycle each cycle, with the lock word at word0 plus fraction0."""
    gain_trim = trim_class()
    lock = word0 + fraction0 / 65536
    phase = 0.0
    for cycle in range(most):
        error = max(-16, min(15, math.floor(phase + 0.5)))
        outputs = gain_trim.clock(start=int(cycle == 0), error=error, word0=word0, fraction0=fraction0)
        code = outputs["hold_p"] & 63
        proportional = code if outputs["hold_p"] & 64 else -code
        phase += drift + drift_rate * cycle - INTEGRAL_GAIN * (outputs["hold_word"] - lock) \
            - PROPORTIONAL_GAIN * proportional
        if outputs["done"]:
            assert not outputs["fail"], f"the trim failed with cause {outputs['fail_cause']}"
            return outputs
    raise AssertionError(f"the trim did not finish in {most} cycles")


def gains(outputs):
    """g_i and g_p over the ring's own gains."""
    return outputs["g_i"] / 65536 / INTEGRAL_GAIN, outputs["g_p"] / 65536 / PROPORTIONAL_GAIN


def test_steady_ring_trims_alike(attempt):
    built = gains(trimmed(trim.GainTrim, drift=0.05))
    pair = gains(trimmed(attempt.edited_trim("pair"), drift=0.05))
    for found in built + pair:
        assert found == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("drift_rate", [7e-4, -7e-4])
def test_linear_drift_drops_out(attempt, drift_rate):
    # With the pair alone the drift's change between the two ramps enters both gains by 6 to 8%,
    # with the drift's sign. With the second slope moved by half the change, and not the whole or
    # the opposite sign, both come within 2%.
    built = gains(trimmed(trim.GainTrim, drift_rate=drift_rate))
    pair = gains(trimmed(attempt.edited_trim("pair"), drift_rate=drift_rate))
    for found in pair:
        assert (found - 1) * math.copysign(1, drift_rate) > 0.04
    for found in built:
        assert found == pytest.approx(1, abs=0.02)


def test_proportional_only_leaves_integral_gain(attempt):
    pair = gains(trimmed(attempt.edited_trim("pair"), drift_rate=7e-4))
    proportional = gains(trimmed(attempt.edited_trim("proportional"), drift_rate=7e-4))
    assert proportional[0] == pair[0]
    assert proportional[1] == pytest.approx(1, abs=0.02)


def test_changed_reference_fails(attempt, tmp_path, monkeypatch):
    logic = tmp_path / "hakea" / "logic"
    logic.mkdir(parents=True)
    source = (ROOT / "hakea" / "logic" / "trim.py").read_text()
    (logic / "trim.py").write_text(source.replace("            self._begin_third(r, side)\n", ""))
    monkeypatch.setattr(attempt, "ROOT", tmp_path)
    with pytest.raises(attempt.AttemptError, match="0 copies"):
        attempt.edited_trim("pair")


def test_missing_reference_fails(attempt, tmp_path, monkeypatch):
    monkeypatch.setattr(attempt, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        attempt.edited_trim("pair")
