"""Behavioural loop tests"""

import shutil

import pytest

from quietsample import behavioural

TRANSCONDUCTOR = "bgm 0 vctrl"


def nominal_parameters():
    return behavioural.deck_parameters(behavioural.DECK.read_text())


@pytest.fixture(scope="module", autouse=True)
def tools():
    # Fail rather than skip when a tool is missing, because CI must run these
    for tool in ("ngspice", "openvaf"):
        assert shutil.which(tool), f"{tool} not found on PATH"


# linear model

def test_linear_model_nominal():
    figures = behavioural.linear_model(nominal_parameters())
    print(f"crossover {figures['crossover_mhz']:.3f} MHz, margin {figures['phase_margin_deg']:.1f} deg, "
          f"bandwidth {figures['bandwidth_mhz']:.3f} MHz")
    assert 1.45 < figures["crossover_mhz"] < 2.0
    assert 60 < figures["phase_margin_deg"] < 68
    assert 2.0 < figures["bandwidth_mhz"] < 3.3


@pytest.mark.parametrize("scale", [0.5, 2.0, -1.0])
def test_linear_model_catches_gain_errors(scale):
    parameters = dict(nominal_parameters(), gmscale=scale)
    figures = behavioural.linear_model(parameters)
    print(f"gm x {scale}: crossover {figures['crossover_mhz']:.3f} MHz, "
          f"margin {figures['phase_margin_deg']:.1f} deg")
    inside = 1.45 < figures["crossover_mhz"] < 2.0 and 60 < figures["phase_margin_deg"] < 68
    assert not inside


# closed behavioural runs

def test_locks_from_30ps(tmp_path):
    figures = behavioural.run(tmp_path)
    print(f"locked {figures['locked']}, initial {figures['initial_error_ps']:.1f} ps, "
          f"settled to 2 ps in {figures['settle_2ps_us']:.2f} us")
    assert figures["locked"] == 1
    assert abs(abs(figures["initial_error_ps"]) - 30) < 1.5
    assert figures["settle_10ps_us"] < figures["settle_2ps_us"] < 2.0
    assert abs(figures["period_error_ppm"]) < 20


def test_reversed_transconductor_does_not_lock(tmp_path):
    text = behavioural.DECK.read_text()
    assert text.count(TRANSCONDUCTOR) == 1
    deck = tmp_path / "reversed.sp"
    deck.write_text(text.replace(TRANSCONDUCTOR, "bgm vctrl 0"))

    figures = behavioural.run(tmp_path, deck=deck)
    print(f"reversed: locked {figures['locked']}, lock point {figures['lock_point_ps']:.1f} ps")
    assert figures["locked"] == 0
