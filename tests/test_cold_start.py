"""Cold-start deck and lock time tests"""

import copy
import math
import re

import numpy as np
import pytest

from quietsample import cold_start

VDD = 1.8
FREF = 50e6
FIRST = 10e-9
LIBRARY = "/nonexistent/pll_logic_cosim.so"


def synthetic_run(ratio=18, ring_ratio=None, error_ps=None, lock_rise=None, lock_fall=None,
                  stop=10e-6):
    """Waveforms of a ring whose phase error at each reference edge is error_ps(t)."""
    ring_ratio = ring_ratio or ratio
    frequency = ring_ratio * FREF
    stamps = np.arange(0, stop, 0.5e-9)
    error = np.zeros_like(stamps) if error_ps is None else error_ps(stamps) * 1e-12
    phase = frequency * (stamps - FIRST) + frequency * error + 1000
    lock = np.zeros_like(stamps)
    if lock_rise is not None:
        lock[stamps >= lock_rise] = VDD
    if lock_fall is not None:
        lock[stamps >= lock_fall] = 0
    waves = {"ph": phase, "tune": np.full_like(stamps, frequency / 1e9), "lock": lock}
    return stamps, waves


def details_of(run, ratio=18):
    stamps, waves = run
    return cold_start.lock_details(stamps, waves, ratio, FREF, FIRST, VDD)


def decaying(start_ps, tau):
    return lambda t: start_ps * np.exp(-t / tau)


# lock time from known waveforms

def test_flag_after_settling():
    # 100 ps decaying with 1 us reaches 10 ps at 2.303 us
    details = details_of(synthetic_run(error_ps=decaying(100, 1e-6), lock_rise=5.0e-6))
    print(f"lock {details['lock_time_us']:.3f} us, settled {details['settle_10ps_us']:.3f} us")
    assert details["locked"] == 1
    assert details["settle_10ps_us"] == pytest.approx(2.31, abs=0.021)
    assert details["lock_time_us"] == pytest.approx(5.0, abs=0.001)


def test_settling_after_flag():
    details = details_of(synthetic_run(error_ps=decaying(100, 2e-6), lock_rise=1.0e-6))
    print(f"lock {details['lock_time_us']:.3f} us, settled {details['settle_10ps_us']:.3f} us")
    assert details["lock_flag_us"] == pytest.approx(1.0, abs=0.001)
    assert details["lock_time_us"] == pytest.approx(4.61, abs=0.021)


def test_error_sign_and_scale():
    details = details_of(synthetic_run(error_ps=lambda t: np.full_like(t, 4.0), lock_rise=1e-6))
    print(f"final error {details['final_error_ps']:.3f} ps")
    assert details["final_error_ps"] == pytest.approx(4.0, abs=0.01)
    details = details_of(synthetic_run(error_ps=lambda t: np.full_like(t, -4.0), lock_rise=1e-6))
    assert details["final_error_ps"] == pytest.approx(-4.0, abs=0.01)


@pytest.mark.parametrize("offset_ps", [20.0, -20.0, 555.0])
def test_error_outside_band_never_settles(offset_ps):
    details = details_of(synthetic_run(error_ps=lambda t: np.full_like(t, offset_ps), lock_rise=1e-6))
    assert details["locked"] == 0
    assert math.isinf(details["lock_time_us"])


def test_lost_flag_is_not_lock():
    details = details_of(synthetic_run(lock_rise=1e-6, lock_fall=8e-6))
    assert details["locked"] == 0
    assert math.isinf(details["lock_flag_us"])


def test_flag_never_raised():
    details = details_of(synthetic_run())
    assert details["locked"] == 0
    assert math.isinf(details["lock_time_us"])


def test_wrong_ratio_is_not_lock():
    details = details_of(synthetic_run(ring_ratio=19, lock_rise=1e-6), ratio=18)
    print(f"period error {details['period_error_ppm']:.0f} ppm")
    assert details["period_error_ppm"] == pytest.approx(1e6 / 18, rel=1e-3)
    assert details["locked"] == 0


@pytest.mark.parametrize("damage", ["missing", "short", "unequal", "backwards"])
def test_garbled_waveforms_fail(damage):
    stamps, waves = synthetic_run(lock_rise=1e-6)
    if damage == "missing":
        del waves["lock"]
    elif damage == "short":
        stamps, waves = stamps[:400], {name: wave[:400] for name, wave in waves.items()}
    elif damage == "unequal":
        waves["ph"] = waves["ph"][:-5]
    else:
        stamps = stamps[::-1]
    with pytest.raises(ValueError):
        cold_start.lock_details(stamps, waves, 18, FREF, FIRST, VDD)


# deck text

def band_frequency(deck_text, band, vctrl):
    """Evaluate the deck's band law in GHz at one band code and vctrl."""
    found = re.search(r"^btune tune 0 v = max\(0.01,\n(.*?)\)\n", deck_text, re.M | re.S)
    assert found, "no band law in the deck"
    expression = found.group(1).replace("\n+", " ")
    for bit in range(3):
        expression = expression.replace(f"v(band{bit})", str(VDD if band >> bit & 1 else 0.0))
    return eval(expression.replace("v(vctrl)", str(vctrl)))


def deck_for(tmp_path, ratio=18, parameters=None):
    parameters = parameters or copy.deepcopy(cold_start.TT_PARAMETERS)
    return cold_start.write_deck(tmp_path, parameters, ratio, LIBRARY).read_text()


@pytest.mark.parametrize("band", [1, 4, 6])
def test_band_law(tmp_path, band):
    parameters = copy.deepcopy(cold_start.TT_PARAMETERS)
    ring = parameters["ring"]
    ring["band_frequency"] = [0.5e9 + 0.05e9 * b for b in range(8)]
    ring["band_kvco"] = [(300 + 20 * b) * 1e6 for b in range(8)]
    text = deck_for(tmp_path, parameters=parameters)
    expected = (0.5 + 0.05 * band) + (0.3 + 0.02 * band) * 0.1
    value = band_frequency(text, band, ring["vmid"] + 0.1)
    print(f"band {band}: {value:.5f} GHz, expected {expected:.5f}")
    assert value == pytest.approx(expected, rel=1e-9)


def logic_ports(text):
    found = re.search(r"^alogic \[(.*?)\]\n\+ \[(.*?)\] logic", text, re.M)
    assert found, "no logic instance in the deck"
    return found.group(1).split(), found.group(2).split()


@pytest.mark.parametrize("ratio", [16, 17, 20])
def test_register_write_sets_ratio(tmp_path, ratio):
    inputs, outputs = logic_ports(deck_for(tmp_path, ratio))
    assert len(inputs) == 32 and len(outputs) == 30
    data = {bit: inputs[31 - bit] == "done" for bit in range(7)}
    print(f"N = {ratio}: write data {data}")
    assert data[0] and not data[1]
    assert sum(data[bit] << (bit - 2) for bit in (2, 3, 4)) == ratio - 16
    assert inputs[31 - 31] == "dref" and inputs[31 - 30] == "ddiv" and inputs[31 - 24] == "dcount11"
    assert outputs[0] == "dband2" and outputs[21] == "dlock"


def test_divider_select(tmp_path):
    text = deck_for(tmp_path)
    selects = dict(re.findall(r"^aselect(\d+) \[(.*?) ddivide\d+\]", text, re.M))
    assert sorted(selects) == [str(m) for m in range(16, 21)]
    for nsel in range(5):
        active = []
        for modulus, terms in selects.items():
            bits = {f"dnsel{bit}": nsel >> bit & 1 for bit in range(3)}
            if all((not bits[term[1:]]) if term.startswith("~") else bits[term] for term in terms.split()):
                active.append(int(modulus))
        assert active == [16 + nsel]
    for modulus in range(16, 21):
        assert f"d_fdiv(div_factor={modulus} high_cycles={modulus // 2}" in text


def test_missing_ring_parameter_fails(tmp_path):
    parameters = copy.deepcopy(cold_start.TT_PARAMETERS)
    del parameters["ring"]["band_kvco"]
    with pytest.raises(ValueError):
        deck_for(tmp_path, parameters=parameters)


def test_short_band_table_fails(tmp_path):
    parameters = copy.deepcopy(cold_start.TT_PARAMETERS)
    parameters["ring"]["band_frequency"] = parameters["ring"]["band_frequency"][:7]
    with pytest.raises(ValueError):
        deck_for(tmp_path, parameters=parameters)


def test_ratio_out_of_range_fails(tmp_path):
    with pytest.raises(ValueError):
        deck_for(tmp_path, ratio=21)


# lock point of the detector's offset charge

def test_offset_inside_band_about_the_lock_point():
    run = synthetic_run(error_ps=lambda t: np.full_like(t, 20.0), lock_rise=1e-6)
    details = cold_start.lock_details(*run, 18, FREF, FIRST, VDD, lock_point=18e-12)
    assert details["locked"] == 1
    details = cold_start.lock_details(*run, 18, FREF, FIRST, VDD, lock_point=-18e-12)
    assert details["locked"] == 0


def test_predicted_lock_point_known_answer():
    parameters = copy.deepcopy(cold_start.TT_PARAMETERS)
    parameters["offset_charge"] = -0.5e-15
    parameters["gain_step"] = 1.0
    # -0.5 fC x 0.9 GHz over (0.88 uA/V x 2 cycles x 10 mV/ps) = -25.6 ps
    point = cold_start.predicted_lock_point(parameters, 18, 5)
    assert point == pytest.approx(-0.5e-15 * 0.9e9 / (0.88e-6 * 2 * 10e9), rel=1e-12)
    parameters["offset_charge"] = 0.5e-15
    assert cold_start.predicted_lock_point(parameters, 18, 5) == pytest.approx(-point, rel=1e-12)


def test_deck_carries_memory_and_offset_charge(tmp_path):
    parameters = copy.deepcopy(cold_start.TT_PARAMETERS)
    parameters.update({"alpha": 0.25, "offset_charge": -0.4e-15, "preset_level": 0.92,
                       "follower_limit_nz": 0.7e-3})
    text = cold_start.write_deck(tmp_path, parameters, 18, LIBRARY).read_text()
    assert re.search(r"^bsample .*0\.75\*v\(target\)\+0\.25\*v\(previous\)", text, re.M)
    assert re.search(r"^bgm .*\+-4e-16\*1e9\*v\(tune\)", text, re.M)
    assert re.search(r"^bfollow_nz .*0\.0007\*tanh\(.*\(0\.92\+0\.2\*v\(calsel\)", text, re.M)


@pytest.mark.parametrize("alpha", [-0.1, 1.0])
def test_memory_outside_range_fails(tmp_path, alpha):
    parameters = copy.deepcopy(cold_start.TT_PARAMETERS)
    parameters["alpha"] = alpha
    with pytest.raises(ValueError):
        cold_start.write_deck(tmp_path, parameters, 18, LIBRARY)


def test_run_ends_after_the_lock_flag_has_held(tmp_path):
    text = deck_for(tmp_path)
    lines = text.splitlines()
    print("\n".join(line for line in lines if "lock_held" in line or "run_end" in line))
    assert "block_held 0 lock_held i = v(lock)/1.8" in lines
    assert "clock_held lock_held 0 1e-6" in lines
    assert f"stop when v(lock_held) > {cold_start.LOCK_HELD_US:g}" in lines
    assert lines.index(f"stop when v(lock_held) > {cold_start.LOCK_HELD_US:g}") < lines.index("run")
    assert any(line.startswith("print run_end > ") for line in lines)
    # the held time must outlast the check cycles of lock_details
    assert cold_start.LOCK_HELD_US * 1e-6 > 2 * cold_start.CHECK_CYCLES / FREF


def test_run_end_read_from_the_printed_line(tmp_path):
    path = tmp_path / "run_end.txt"
    path.write_text("run_end = 1.405002e-05\n")
    assert cold_start.read_run_end(path) == pytest.approx(14.05002e-6)
    path.write_text("\n")
    with pytest.raises(cold_start.ColdStartError):
        cold_start.read_run_end(path)
