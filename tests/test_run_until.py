"""Paused transient runs"""

import numpy as np
import pytest

from quietsample import transistor_loop as tl

RC_DECK = """* paused run of an RC step
vin in 0 pulse(0 1 10n 1n 1n 1 2)
r1 in out 10k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale=false
.endc
.end
"""


def settled_above(level):
    def settled(time, waves):
        return waves["out"][-1] > level
    return settled


def test_stops_at_the_first_settled_check(tmp_path):
    # 10 ns time constant from 10 ns, so out passes 0.9 V near 34 ns and the 40 ns check stops it
    time, waves = tl.run_until(RC_DECK, tmp_path, "rc", ["out"], 200e-9, 0.1e-9, 20e-9, 10e-9,
                               settled_above(0.9))
    assert 40e-9 <= time[-1] < 41e-9
    assert waves["out"][-1] == pytest.approx(1 - np.exp(-3), abs=0.02)
    assert tl.CPU_SECONDS["rc"] > 0


def test_runs_to_its_stop_when_never_settled(tmp_path):
    time, waves = tl.run_until(RC_DECK, tmp_path, "rc", ["out"], 60e-9, 0.1e-9, 20e-9, 10e-9,
                               settled_above(2.0))
    assert time[-1] == pytest.approx(60e-9, rel=1e-6)
    assert waves["out"][-1] == pytest.approx(1 - np.exp(-5), abs=0.01)


def test_matches_an_uninterrupted_run(tmp_path):
    paused, waves = tl.run_until(RC_DECK, tmp_path, "paused", ["out"], 60e-9, 0.1e-9, 20e-9, 10e-9,
                                 settled_above(2.0))
    whole, whole_waves = tl.run_until(RC_DECK, tmp_path, "whole", ["out"], 60e-9, 0.1e-9, 60e-9,
                                      10e-9, settled_above(2.0))
    level = np.interp(np.linspace(0, 60e-9, 61), whole, whole_waves["out"])
    assert np.allclose(np.interp(np.linspace(0, 60e-9, 61), paused, waves["out"]), level, atol=1e-6)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(tl.SimulationError):
        tl.run_until(RC_DECK.replace("c1 out 0 1p", "x1 out 0 nosuchcell"), tmp_path, "garbled", ["out"], 60e-9,
                     0.1e-9, 20e-9, 10e-9, settled_above(0.5))
