import math

import pytest

from wrachop import frontend, opsearch

SINE = [round(127 * math.sin(math.pi * (m + 0.5) / 256)) for m in range(256)]


def spin_weights():
    return [(1 if step % 2 == 0 else -1) * SINE[m] for step in range(4) for m in range(256)]


def test_sine_step_sum():
    assert sum(SINE) == 20706


def test_reading_of_a_chopped_level():
    weights = spin_weights()
    chop = [1 if (index // 256) % 2 == 0 else -1 for index in range(1024)]
    levels = [3 * sign for sign in chop]
    assert frontend.reading(levels, weights, [0.0] * 1024, 2.5, 9e-3) == pytest.approx(27e-3, rel=1e-9)


def test_reading_keeps_sign_and_scale_of_charge():
    weights = spin_weights()
    chop = [1 if (index // 256) % 2 == 0 else -1 for index in range(1024)]
    # a charge step of K1 * 1 mV per clock, chopped, reads as 1 mV, and the opposite sign as -1 mV
    k1 = 2.5
    up = frontend.reading([0] * 1024, weights, [k1 * 1e-3 * sign for sign in chop], k1, 9e-3)
    down = frontend.reading([0] * 1024, weights, [-k1 * 1e-3 * sign for sign in chop], k1, 9e-3)
    assert up == pytest.approx(1e-3, rel=1e-9)
    assert down == pytest.approx(-1e-3, rel=1e-9)


def test_reading_rejects_dc():
    weights = spin_weights()
    assert abs(frontend.reading([5] * 1024, weights, [0.01] * 1024, 2.5, 9e-3)) < 1e-15


def test_reading_rejects_bad_input():
    with pytest.raises(ValueError):
        frontend.reading([1, 1], [1], [0, 0], 2.5, 9e-3)
    with pytest.raises(ValueError):
        frontend.reading([1], [1], [0], 0, 9e-3)
    with pytest.raises(ValueError):
        frontend.reading([], [], [], 2.5, 9e-3)


def test_steps():
    assert frontend.steps([0.0, 1.0, 3.0]) == [1.0, 2.0]
    with pytest.raises(ValueError):
        frontend.steps([1.0])


@pytest.mark.parametrize("shift", [0.3, -0.3, 0.07, -0.61])
def test_corrector_adds_its_mean(shift):
    code = [3, 4] * 2048
    out = frontend.corrected(code, shift)
    added = [after - before for after, before in zip(out, code)]
    assert set(added) <= {-1, 0, 1}
    assert sum(added) / len(added) == pytest.approx(shift, abs=2 / len(added))


def test_corrector_stays_in_range():
    out = frontend.corrected([7, 0] * 500, 0.4)
    assert min(out) >= 0 and max(out) <= 7


def test_corrector_rejects_bad_code():
    with pytest.raises(ValueError):
        frontend.corrected([8], 0.1)
    with pytest.raises(ValueError):
        frontend.corrected([3], 1.5)


def test_level():
    assert frontend.level(0) == -7 and frontend.level(4) == 1 and frontend.level(7) == 7


def test_k1_of_the_design():
    assert frontend.k1(9.16e3, 2.3e3, 3.78e-12, 97.65625e-9) == pytest.approx(2.5, rel=0.01)


@pytest.mark.parametrize("gain", [3.0, -3.0])
def test_bisection_either_slope(gain):
    x, value = opsearch.bisect(lambda x: gain * (x - 0.123), -1, 1, tolerance=1e-6)
    assert x == pytest.approx(0.123, abs=1e-6)
    assert abs(value) <= 1e-6


def test_bisection_needs_a_crossing():
    with pytest.raises(opsearch.SearchError):
        opsearch.bisect(lambda x: x + 5, -1, 1)


def test_bisection_is_bounded():
    with pytest.raises(opsearch.SearchError):
        opsearch.bisect(lambda x: 1e6 * (x - 0.1), -1, 1, tolerance=1e-12, steps=5)


def test_step_rises_of_a_ramp():
    ramp = [0.001 * index for index in range(1280)]
    assert frontend.step_rises(ramp, 256, 256, 4, 32) == pytest.approx([0.256] * 4)


def test_step_rises_keep_the_chopped_sign():
    # a sawtooth that rises in steps 0 and 2 and falls in steps 1 and 3
    signs = [-1, 1, -1, 1, -1]
    wave, value = [], 0.0
    for step in range(5):
        for _ in range(256):
            value += 0.002 * signs[step]
            wave.append(value)
    rises = frontend.step_rises(wave, 256, 256, 4, 32)
    # each window mean sits 15.5 samples of slope behind its step's end, so a reversal of
    # slope takes 2 x 15.5 x 0.002 from each rise of 0.512
    assert rises == pytest.approx([0.450, -0.450, 0.450, -0.450])


def test_step_rises_ignore_a_pattern_that_repeats_every_spin():
    pattern = [((index % 1024) // 256) * 0.03 + 0.002 * ((index % 1024) % 3) for index in range(2048)]
    assert sum(frontend.step_rises(pattern[768:768 + 1280], 256, 256, 4, 32)) == pytest.approx(0.0, abs=1e-12)


def test_step_rises_reject_short_input():
    with pytest.raises(ValueError):
        frontend.step_rises([0.0] * 1000, 256, 256, 4, 32)
    with pytest.raises(ValueError):
        frontend.step_rises([0.0] * 1280, 256, 256, 4, 300)


def test_corrector_follows_a_chopped_shift():
    code = [3, 4] * 2048
    chop = [1 if (index // 256) % 2 == 0 else -1 for index in range(len(code))]
    out = frontend.corrected(code, [0.1 + 0.4 * sign for sign in chop])
    added = [after - before for after, before in zip(out, code)]
    assert sum(added) / len(added) == pytest.approx(0.1, abs=4 / len(added))
    assert sum(sign * step for sign, step in zip(chop, added)) / len(added) == pytest.approx(0.4, abs=4 / len(added))


def test_corrector_needs_a_shift_a_word():
    with pytest.raises(ValueError):
        frontend.corrected([3, 3, 3], [0.1, 0.1])


def test_window_drift_of_one_word():
    # a word of the spin moves the end window whole; a word before both windows moves neither
    delta = [0] * 1280
    delta[300] = 1
    assert frontend.window_drift(delta, 256, 256, 4, 32) == pytest.approx(1.0)
    delta = [0] * 1280
    delta[100] = -2
    assert frontend.window_drift(delta, 256, 256, 4, 32) == pytest.approx(0.0)
    # a word in the lead-in window moves the end window whole and the lead-in mean by the
    # fraction of its window that follows it
    delta = [0] * 1280
    delta[256 - 9] = 1
    assert frontend.window_drift(delta, 256, 256, 4, 32) == pytest.approx(1 - 8 / 32)


def test_window_drift_rejects_short_input():
    with pytest.raises(ValueError):
        frontend.window_drift([0] * 1000, 256, 256, 4, 32)
    with pytest.raises(ValueError):
        frontend.window_drift([0] * 1280, 256, 256, 4, 0)


@pytest.mark.parametrize("drift,gain", [(12e-3, -53e-3), (-12e-3, -53e-3), (30e-3, 53e-3), (-20e-3, 53e-3)])
def test_remainder_cancels_a_fraction_of_an_element(drift, gain):
    code = [3] * 1280
    out, left = frontend.place_remainder(code, drift, gain, 256, 256, 4, 32)
    assert abs(left) <= abs(gain) / 32 / 2 + 1e-12
    changed = [index for index in range(1280) if out[index] != code[index]]
    assert len(changed) == 1 and 1280 - 33 <= changed[0] < 1280
    # the model of the windows agrees with the drift it claims to leave
    delta = [after - before for after, before in zip(out, code)]
    assert drift + gain * frontend.window_drift(delta, 256, 256, 4, 32) == pytest.approx(left)
    # more elements where the gain and the drift have the same sign
    assert (out[changed[0]] - 3) * drift * gain < 0


def test_remainder_leaves_a_still_code_alone():
    code = [3] * 1280
    out, left = frontend.place_remainder(code, 0.2e-3, -53e-3, 256, 256, 4, 32)
    assert out == code and left == 0.2e-3


def test_remainder_keeps_the_code_in_range():
    out, _ = frontend.place_remainder([7] * 1280, 20e-3, -53e-3, 256, 256, 4, 32)
    assert max(out) == 7
    out, _ = frontend.place_remainder([0] * 1280, -20e-3, -53e-3, 256, 256, 4, 32)
    assert min(out) == 0


def test_remainder_rejects_bad_input():
    with pytest.raises(ValueError):
        frontend.place_remainder([3] * 1000, 1e-3, -53e-3, 256, 256, 4, 32)
    with pytest.raises(ValueError):
        frontend.place_remainder([3] * 1280, 1e-3, 0.0, 256, 256, 4, 32)
    with pytest.raises(ValueError):
        frontend.place_remainder([3] * 1280, float("nan"), -53e-3, 256, 256, 4, 32)


@pytest.mark.parametrize("shift", [0.0005, -0.0005])
def test_first_order_adds_a_small_shift_as_lone_elements(shift):
    code = [3, 4] * 640
    out = frontend.corrected(code, shift, order=1)
    added = [after - before for after, before in zip(out, code)]
    # 0.64 element-words wanted: one element of the right sign and nothing else
    assert sorted(added)[0 if shift < 0 else -1] == (1 if shift > 0 else -1)
    assert sum(map(abs, added)) == 1


def test_second_order_idles_in_pairs_on_a_small_shift():
    # the behaviour that first order avoids in the later passes
    code = [3, 4] * 640
    added = [after - before for after, before in zip(frontend.corrected(code, 0.0005), code)]
    assert added.count(1) > 10 and added.count(-1) > 10


@pytest.mark.parametrize("shift", [0.3, -0.07])
def test_first_order_adds_its_mean(shift):
    code = [3, 4] * 2048
    added = [after - before for after, before in zip(frontend.corrected(code, shift, order=1), code)]
    assert sum(added) / len(added) == pytest.approx(shift, abs=1 / len(added))


def test_corrector_order_is_one_or_two():
    with pytest.raises(ValueError):
        frontend.corrected([3, 3], 0.1, order=3)


def lone(words, sign):
    change = [0] * 1280
    for word in words:
        change[word] = sign
    return change


def test_element_gain_from_two_passes():
    # two elements fewer in the spin moved the drift from -100 mV to -20 mV: 40 mV an element
    change = lone([400, 900], -1)
    gain = frontend.element_gain(-53e-3, -100e-3, -20e-3, change, 256, 256, 4, 32)
    assert gain == pytest.approx(-40e-3)
    # the same with the signs the other way round
    gain = frontend.element_gain(-53e-3, 100e-3, 20e-3, lone([400, 900], 1), 256, 256, 4, 32)
    assert gain == pytest.approx(-40e-3)


def test_element_gain_falls_back_to_the_model():
    # too small a change to tell
    assert frontend.element_gain(-53e-3, -10e-3, -5e-3, [0] * 1280, 256, 256, 4, 32) == -53e-3
    # a step the wrong way, or far too large, is not believed
    change = lone([400, 900], -1)
    assert frontend.element_gain(-53e-3, -100e-3, -150e-3, change, 256, 256, 4, 32) == -53e-3
    assert frontend.element_gain(-53e-3, -100e-3, 200e-3, change, 256, 256, 4, 32) == -53e-3


def test_element_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        frontend.element_gain(0.0, -1e-3, 1e-3, [0] * 1280, 256, 256, 4, 32)
    with pytest.raises(ValueError):
        frontend.element_gain(-53e-3, float("nan"), 1e-3, [0] * 1280, 256, 256, 4, 32)
    with pytest.raises(ValueError):
        frontend.element_gain(-53e-3, -1e-3, 1e-3, [0] * 100, 256, 256, 4, 32)
