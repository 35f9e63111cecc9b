import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_model  # noqa: E402
import synthetic  # noqa: E402


def settled_error(params, cycles=400):
    loop = loop_model.Loop(params, 16, 0, 0)
    loop.preset = None
    loop.rephase()
    loop.closed = True
    for _ in range(cycles):
        loop.advance()
    return np.mean(loop.errors[-10:])


def test_divider_period_follows_ring():
    vctrl = np.array([0.0, 1.8])
    params = synthetic.params()
    params.ring = loop_model.Ring(vctrl, {0: [812.5e6, 812.5e6]})
    loop = loop_model.Loop(params, 16, 0, 0)
    assert [edge for _ in range(3) for edge in loop.advance()] == []

    # cp_en high with the filter preset: the divider counts and the pfd stays cleared
    loop.closed = True
    edges = [edge for _ in range(12) for edge in loop.advance()]
    assert len(edges) >= 11
    assert np.diff(edges) == pytest.approx(16 / 812.5e6, rel=1e-9)
    assert loop.errors == []
    assert loop.vctrl == params.vmid


def test_leakage_sets_static_error():
    assert settled_error(synthetic.params(offset=40e-12)) == pytest.approx(40e-12, abs=0.3e-12)
    assert settled_error(synthetic.params(offset=-25e-12)) == pytest.approx(-25e-12, abs=0.3e-12)


def test_mismatch_over_reset_sets_static_error():
    params = synthetic.params()
    params.up_ratio, params.down_ratio = 1.02, 0.98
    # up and down balance when the down pulse outlasts the reset by 300 ps x 0.04 / 0.98
    assert settled_error(params) == pytest.approx(-300e-12 * 0.04 / 0.98, abs=0.3e-12)
    params.up_ratio, params.down_ratio = 0.98, 1.02
    assert settled_error(params) == pytest.approx(300e-12 * 0.04 / 0.98, abs=0.3e-12)


@pytest.mark.parametrize("step", [300e-12, -300e-12])
def test_reference_step_sign(step):
    errors = loop_model.step_response(synthetic.params(), 16, 0, 0, 0.85, 0.85, step, 40)
    assert errors[0] == pytest.approx(-step, rel=0.02)
    assert abs(errors[-1]) < 0.5 * abs(step)
    assert np.all(np.sign(errors[:5]) == -np.sign(step))


def test_pump_compliance():
    params = synthetic.params()
    params.pump_low, params.pump_high = 0.4, 1.4
    loop = loop_model.Loop(params, 16, 0, 0)
    loop.preset = None
    loop.closed = True
    loop._up = True
    loop.vctrl = 1.7
    assert loop._current() == pytest.approx(params.icp(0) * 0.25)
    loop._up, loop._down = False, True
    loop.vctrl = 0.1
    assert loop._current() == pytest.approx(-params.icp(0) * 0.25)
    loop.vctrl = 0.85
    assert loop._current() == pytest.approx(-params.icp(0))


def test_filter_shares_charge():
    params = synthetic.params()
    loop = loop_model.Loop(params, 16, 0, 0)
    loop.preset = None
    loop.vctrl, loop.vc1 = 1.0, 0.8
    loop.advance()
    mean = (params.c1 * 0.8 + params.c2 * 1.0) / (params.c1 + params.c2)
    tau = params.r * params.c1 * params.c2 / (params.c1 + params.c2)
    assert loop.vctrl - loop.vc1 == pytest.approx(0.2 * np.exp(-20e-9 / tau), rel=1e-9)
    assert (params.c1 * loop.vc1 + params.c2 * loop.vctrl) / (params.c1 + params.c2) == pytest.approx(mean)


def test_jitter_repeats_with_seed():
    def errors(seed):
        loop = loop_model.Loop(synthetic.params(), 16, 0, 0)
        loop.preset = None
        loop.jitter, loop.seed = 20e-12, seed
        loop.rephase()
        loop.closed = True
        for _ in range(30):
            loop.advance()
        return loop.errors

    assert errors(3) == errors(3)
    assert errors(3) != errors(4)
    assert 5e-12 < np.std(errors(3)) < 60e-12


def test_bad_ring_table():
    with pytest.raises(ValueError):
        loop_model.Ring([0.9, 0.5], {0: [1e9, 2e9]})
    with pytest.raises(ValueError):
        loop_model.Ring([0.5, 0.9], {0: [1e9]})
    with pytest.raises(ValueError):
        loop_model.Ring([0.5, 0.9], {0: [1e9, -2e9]})
    with pytest.raises(KeyError):
        loop_model.Ring([0.5, 0.9], {0: [1e9, 2e9]}).frequency(3, 0.7)
