import math

import pytest

from wrachop import frontend, opsearch

SINE = [round(127 * math.sin(math.pi * (m + 0.5) / 256)) for m in range(256)]


def spin_weights():
    return [(1 if step % 2 == 0 else -1) * SINE[m] for step in range(4) for m in range(256)]


def test_sine_step_sum():
    assert sum(SINE) == 20706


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


CHOP = [1 if (index // 256) % 2 == 0 else -1 for index in range(1024)]
CLOCK = 97.65625e-9
R_TOTAL = 20.7e3


def test_weighted_sum_of_a_chopped_value():
    assert frontend.weighted(spin_weights(), [3e-3 * sign for sign in CHOP]) == pytest.approx(3e-3, rel=1e-12)
    assert frontend.weighted(spin_weights(), [-3e-3 * sign for sign in CHOP]) == pytest.approx(-3e-3, rel=1e-12)
    assert abs(frontend.weighted(spin_weights(), [5.0] * 1024)) < 1e-12


def test_weighted_rejects_bad_input():
    with pytest.raises(ValueError):
        frontend.weighted([1, 2], [1.0])
    with pytest.raises(ValueError):
        frontend.weighted([], [])
    with pytest.raises(ValueError):
        frontend.weighted([0, 0], [1.0, 2.0])


def test_input_reading_of_a_known_input():
    # 20 uV chopped through R_total gives 2T * 20 uV / R_total of differential charge a clock
    charges = [2 * CLOCK * 20e-6 * sign / R_TOTAL for sign in CHOP]
    reading = frontend.input_reading(spin_weights(), charges, [0.0] * 1024, R_TOTAL, CLOCK)
    assert reading == pytest.approx(20e-6, rel=1e-9)
    flipped = frontend.input_reading(spin_weights(), [-charge for charge in charges], [0.0] * 1024, R_TOTAL, CLOCK)
    assert flipped == pytest.approx(-20e-6, rel=1e-9)


def test_input_reading_adds_back_the_virtual_ground():
    # a virtual ground 5 uV up in the straight steps takes 5 uV from the current there
    grounds = [5e-6 * sign for sign in CHOP]
    charges = [2 * CLOCK * (20e-6 - 5e-6) * sign / R_TOTAL for sign in CHOP]
    assert frontend.input_reading(spin_weights(), charges, grounds, R_TOTAL, CLOCK) == pytest.approx(20e-6, rel=1e-9)


def test_input_reading_rejects_bad_input():
    with pytest.raises(ValueError):
        frontend.input_reading(spin_weights(), [0.0] * 1024, [0.0] * 1023, R_TOTAL, CLOCK)
    with pytest.raises(ValueError):
        frontend.input_reading(spin_weights(), [0.0] * 1024, [0.0] * 1024, 0.0, CLOCK)


def test_loop_reading_of_a_balanced_code():
    # levels of +3 and -3 with the chop, and a DAC that cancels them exactly, read 3 v_u
    v_u, r_e = 9e-3, 63 * 9.2e3
    levels = [3 * sign for sign in CHOP]
    inputs = [2 * CLOCK * 3 * v_u * sign / R_TOTAL for sign in CHOP]
    dacs = [-charge for charge in inputs]
    reading = frontend.loop_reading(levels, spin_weights(), inputs, dacs, [0.0] * 1024, R_TOTAL, r_e, v_u, CLOCK)
    assert reading == pytest.approx(27e-3, rel=1e-9)


def test_loop_reading_takes_the_charge_left_on_c1():
    # a DAC 1% short of its levels leaves 1% of the input on C1, which the reading keeps
    v_u, r_e = 9e-3, 63 * 9.2e3
    levels = [3 * sign for sign in CHOP]
    inputs = [2 * CLOCK * 3 * v_u * sign / R_TOTAL for sign in CHOP]
    dacs = [-0.99 * charge for charge in inputs]
    reading = frontend.loop_reading(levels, spin_weights(), inputs, dacs, [0.0] * 1024, R_TOTAL, r_e, v_u, CLOCK)
    assert reading == pytest.approx(27e-3 * 1.01, rel=1e-9)


def test_loop_reading_adds_back_the_share_of_seven_elements():
    # a virtual-ground difference Vd takes Vd from the input and (7/2) R_total / R_e Vd from the DAC
    v_u, r_e = 9e-3, 63 * 9.2e3
    ground = 2e-3
    share = 3.5 * R_TOTAL / r_e
    levels = [1] * 1024
    inputs = [2 * CLOCK * (v_u - ground) / R_TOTAL] * 1024
    dacs = [-2 * CLOCK * (v_u + share * ground) / R_TOTAL] * 1024
    weights = [1] * 1024
    reading = frontend.loop_reading(levels, weights, inputs, dacs, [ground] * 1024, R_TOTAL, r_e, v_u, CLOCK)
    assert reading == pytest.approx(v_u, rel=1e-9)


def test_loop_reading_rejects_bad_input():
    with pytest.raises(ValueError):
        frontend.loop_reading([1] * 3, [1] * 3, [0.0] * 3, [0.0] * 2, [0.0] * 3, R_TOTAL, 5e5, 9e-3, CLOCK)
    with pytest.raises(ValueError):
        frontend.loop_reading([1] * 3, [1] * 3, [0.0] * 3, [0.0] * 3, [0.0] * 3, R_TOTAL, -5e5, 9e-3, CLOCK)


def test_clock_integrals_of_known_waveforms():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    # a ramp of slope 2 integrates to 1, 3, 5, 7 over the unit intervals
    assert frontend.clock_integrals(times, [0.0, 2.0, 4.0, 6.0, 8.0], [0.0, 1.0, 2.0, 3.0, 4.0]) == pytest.approx([1, 3, 5, 7])
    # instants between points take the interpolated running integral
    assert frontend.clock_integrals(times, [1.0] * 5, [0.5, 2.5, 3.0]) == pytest.approx([2.0, 0.5])
    # a negative pulse keeps its sign
    assert frontend.clock_integrals(times, [0.0, -1.0, -1.0, 0.0, 0.0], [0.0, 2.0, 4.0]) == pytest.approx([-1.5, -0.5])


def test_clock_integrals_reject_bad_input():
    with pytest.raises(ValueError):
        frontend.clock_integrals([0.0, 1.0], [0.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        frontend.clock_integrals([0.0, 1.0, 1.0], [0.0] * 3, [0.0, 1.0])
    with pytest.raises(ValueError):
        frontend.clock_integrals([0.0, 1.0], [0.0, 0.0], [0.0, 2.0])


def test_held_shift_of_a_drift():
    # V1 rising 90 mV over 1024 words at K1 = 2.5 and v_u = 9 mV wants 0.00195 elements more a word
    assert frontend.held_shift(90e-3, 2.5, 9e-3, 1024) == pytest.approx(90e-3 / (2 * 2.5 * 9e-3 * 1024), rel=1e-12)
    assert frontend.held_shift(-90e-3, 2.5, 9e-3, 1024) == pytest.approx(-0.001953, rel=1e-3)
    code = [3, 4] * 512
    out = frontend.corrected(code, frontend.held_shift(0.8, 2.5, 9e-3, 1024), order=1)
    assert sum(out) - sum(code) == pytest.approx(0.8 / (2 * 2.5 * 9e-3), abs=1)


def test_held_shift_rejects_bad_input():
    with pytest.raises(ValueError):
        frontend.held_shift(float("nan"), 2.5, 9e-3, 1024)
    with pytest.raises(ValueError):
        frontend.held_shift(0.01, 0.0, 9e-3, 1024)
    with pytest.raises(ValueError):
        frontend.held_shift(0.01, 2.5, 9e-3, 0)

