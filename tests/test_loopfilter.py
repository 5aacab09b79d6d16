import numpy as np
import pytest

from wrachop import loopfilter


def test_design_coefficients_at_six_tenths():
    a, b, direct = loopfilter.scaled(0.6)
    assert a == pytest.approx(0.542, abs=5e-4)
    assert b == pytest.approx(0.0976, abs=5e-5)
    assert direct == pytest.approx(0.379, abs=5e-4)


@pytest.mark.parametrize("delay", [0.55, 0.7, 0.85])
def test_exact_match_gives_target_loop(delay):
    # 1 / NTF - 1 = (0.6625 z^-1 - 0.51 z^-2) / (1 - z^-1)^2 as a series
    a, b, direct = loopfilter.exact(delay)
    response = loopfilter.pulse_response(a, b, direct, delay, samples=6)
    target = [(2 - loopfilter.P1) * k + (loopfilter.P2 - 1) * (k - 1) for k in range(1, 7)]
    assert np.allclose(-response, target, atol=1e-9)


def test_delay_moves_direct_path_up():
    assert loopfilter.exact(0.8)[2] > loopfilter.exact(0.6)[2] + 0.1


def test_delay_outside_clock_fails():
    with pytest.raises(loopfilter.LoopError):
        loopfilter.exact(1.2)
    with pytest.raises(loopfilter.LoopError):
        loopfilter.overload(0.5, 0.1, 0.4, 0.0, 1.0, 1.0)


def test_quantizer_codes():
    assert loopfilter.quantize(0.1) == 4
    assert loopfilter.quantize(-0.1) == 3
    assert loopfilter.quantize(6.5) == 7
    assert loopfilter.quantize(-6.5) == 0


def test_overload_tracks_input_sign():
    a, b, direct = loopfilter.scaled(0.6)
    high, low, codes = loopfilter.overload(a, b, direct, 0.6, 1.3, 1.7)
    assert codes <= set(range(1, 7))
    # positive offset and field give mostly high codes
    assert max(codes) >= 6 and high > -low
    high, low, codes = loopfilter.overload(a, b, direct, 0.6, -1.3, 1.7)
    assert min(codes) <= 1 and -low > high


def test_worst_grows_with_gain_spread():
    a, b, direct = loopfilter.scaled(0.6)
    narrow, _ = loopfilter.worst(a, b, direct, (0.6,), 1.3, 1.7, gains=(1.0,), directs=(1.0,))
    wide, where = loopfilter.worst(a, b, direct, (0.5, 0.6, 0.7), 1.3, 1.7)
    assert wide > narrow
    assert where[0] in (0.75, 1.0, 1.3)


def test_full_code_margin_takes_nearer_side_in_both_orders():
    assert loopfilter.full_code_margin([0.0, 20e-3, -10e-3], 24e-3, -24e-3) == pytest.approx(4e-3)
    assert loopfilter.full_code_margin([0.0, 10e-3, -20e-3], 24e-3, -24e-3) == pytest.approx(4e-3)
    assert loopfilter.full_code_margin([0.0, 30e-3], 24e-3, -24e-3) == pytest.approx(-6e-3)


def test_full_code_margin_refuses_bad_input():
    with pytest.raises(loopfilter.LoopError):
        loopfilter.full_code_margin([], 24e-3, -24e-3)
    with pytest.raises(loopfilter.LoopError):
        loopfilter.full_code_margin([0.0, float("nan")], 24e-3, -24e-3)
    with pytest.raises(loopfilter.LoopError):
        loopfilter.full_code_margin([0.0], -24e-3, 24e-3)
