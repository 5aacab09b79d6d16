import cmath
import math

import pytest

from wrachop import blocks, decks
from wrachop.ngspice import SimulationError

TWO_PI = 2 * math.pi


# ranges

def test_check_passes_a_value_in_range():
    assert blocks.check("r_total", 20.5e3) == 20.5e3
    assert blocks.check("direct_step", -3.03e-3) == -3.03e-3


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "20.5e3", 41e3, 6e3, -20.5e3])
def test_check_refuses_what_is_not_a_resistance(value):
    with pytest.raises(SimulationError):
        blocks.check("r_total", value)


def test_check_catches_a_step_of_the_wrong_sign():
    with pytest.raises(SimulationError):
        blocks.check("direct_step", 3.03e-3)


def test_every_name_has_a_range():
    assert set(blocks.NAMES) == set(blocks.RANGES)
    assert len(blocks.NAMES) == len(set(blocks.NAMES)) == 29
    assert blocks.check("clock_period", decks.CLOCK) == decks.CLOCK


def test_threshold_ranges_follow_the_comparator():
    assert blocks.check("threshold_1", -24e-3) == -24e-3
    with pytest.raises(SimulationError):
        blocks.check("threshold_7", -24e-3)


# loop resistance and DAC elements

def test_loop_resistance():
    # 1 V of EMF, 0.89 V across the virtual grounds and 5.36 uA through 20.5 kOhm
    current = (1 - 0.89) / 20.5e3
    assert blocks.loop_resistance(1 + 0j, 0.89 + 1e-4j, current + 0j) == pytest.approx(20.5e3, rel=1e-3)


def test_loop_resistance_counts_the_virtual_ground_with_its_sign():
    current = (1 - 0.89) / 20.5e3
    # read with the virtual grounds reversed, the loop would seem 17 times larger
    with pytest.raises(SimulationError):
        blocks.loop_resistance(1 + 0j, -0.89 + 0j, current + 0.5 * current * 1j)
    assert blocks.loop_resistance(1 + 0j, -0.89 + 0j, current + 0j) == pytest.approx(20.5e3 * 1.89 / 0.11)


@pytest.mark.parametrize("current", [0j, -1e-6 + 0j, complex(math.nan, 0)])
def test_loop_resistance_refuses_a_missing_or_reversed_current(current):
    with pytest.raises(SimulationError):
        blocks.loop_resistance(1 + 0j, 0.5 + 0j, current)


def test_element_resistance():
    # seven elements of 577 kOhm each move the loop current by 7 x 0.5 V / 577 kOhm
    r_total, r_e = 20.5e3, 577e3
    span = r_total * 7 * 0.5 / r_e
    assert blocks.element_resistance(span, r_total, 0.5) == pytest.approx(r_e)
    assert blocks.element_resistance(span, r_total, 0.25) == pytest.approx(r_e / 2)


@pytest.mark.parametrize("span", [0.0, -0.12, math.nan])
def test_element_resistance_refuses_a_span_that_is_not_positive(span):
    with pytest.raises(SimulationError):
        blocks.element_resistance(span, 20.5e3, 0.5)


def test_element_values_are_half_the_balance_change():
    none = -72.26e-3
    values = [8.894e-3, 8.90e-3, 8.88e-3, 9.635e-3, 8.894e-3, 8.91e-3, 8.87e-3]
    alone = [none + 2 * value for value in values]
    assert blocks.element_values(none, alone) == pytest.approx(values)
    assert blocks.element_values(none, alone, 1.001) == pytest.approx([1.001 * value for value in values])
    # the order of the elements is kept
    assert blocks.element_values(none, alone[::-1]) == pytest.approx(values[::-1])


def test_element_values_need_seven_balances():
    with pytest.raises(SimulationError):
        blocks.element_values(0.0, [0.01] * 6)


# integrators

def first_integrator(c1, r_total, gain, frequency, conductance):
    """V1, the virtual grounds and the loop current of the differential integrator for 1 V of EMF."""
    s = 1j * TWO_PI * frequency
    virtual = 1 / (1 + r_total / 2 * (s * c1 * (1 + gain) + conductance))
    return virtual * gain, virtual, (1 - virtual) / r_total


def test_integrator_capacitance_of_a_known_loop():
    c1, r_total, conductance = 3.95e-12, 20.5e3, 7 / 577e3
    gain = 22000 / (1 + 1j * 10e3 / 1.3e3)
    output, virtual, current = first_integrator(c1, r_total, gain, 10e3, conductance)
    assert blocks.integrator_capacitance(10e3, current, virtual, output, conductance) == pytest.approx(c1, rel=1e-9)
    # the DAC loading of the virtual grounds is about 2% of the reading here
    assert blocks.integrator_capacitance(10e3, current, virtual, output, 0.0) > 1.01 * c1


def test_integrator_capacitance_refuses_a_lossy_reading():
    with pytest.raises(SimulationError):
        blocks.integrator_capacitance(10e3, 1e-6 + 1e-6j, 1e-4 + 0j, 1 + 0j, 0.0)
    with pytest.raises(SimulationError):
        blocks.integrator_capacitance(10e3, 1e-6 + 0j, -1 + 0j, 1 + 0j, 0.0)


def test_open_loop_of_one_pole():
    dc, bandwidth = 22000.0, 28.5e6
    pole = bandwidth / dc

    def gain(frequency):
        return dc / (1 + 1j * frequency / pole)

    found = blocks.open_loop(gain(1.0), 10e3, gain(10e3))
    assert found == pytest.approx((dc, bandwidth), rel=1e-9)
    assert blocks.open_loop(gain(1.0), 300e3, gain(300e3))[1] == pytest.approx(bandwidth, rel=1e-9)


@pytest.mark.parametrize("low, high", [(-22000 + 0j, 2800 - 2800j), (22000 + 0j, 2800 + 2800j), (0j, 2800 - 2800j)])
def test_open_loop_refuses_an_inverted_or_missing_gain(low, high):
    with pytest.raises(SimulationError):
        blocks.open_loop(low, 10e3, high)


def test_second_integrator():
    rate, gain = 2.05e6, 2100.0

    def ratio(frequency):
        return 1j * TWO_PI * frequency / rate + 1 / gain

    assert blocks.integrator(ratio(1.0), 10e3, ratio(10e3)) == pytest.approx((rate, gain), rel=1e-12)
    # a rate of 1/T would be five times K2
    assert blocks.integrator(ratio(1.0), 10e3, ratio(10e3))[0] * decks.CLOCK == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("low, high", [(1 / 2100 + 0j, -0.03j), (-1 / 2100 + 0j, 0.03j)])
def test_second_integrator_refuses_a_reversed_reading(low, high):
    with pytest.raises(SimulationError):
        blocks.integrator(low, 10e3, high)


# quantizer sum and delays

@pytest.mark.parametrize("weights", [(0.0964, 0.0868), (0.0868, 0.0964)])
def test_sum_weights_in_either_order(weights):
    v1 = 1 + 0j
    v2 = 2.05e6 / (1j * TWO_PI * 10e3 + 2.05e6 / 2100)
    q = weights[0] * v1 + weights[1] * v2
    assert blocks.sum_weights(q, v1, v2) == pytest.approx(weights, rel=1e-9)
    assert blocks.sum_weights(q / 3j, v1 / 3j, v2 / 3j) == pytest.approx(weights, rel=1e-9)


def test_sum_weights_need_quadrature():
    with pytest.raises(SimulationError):
        blocks.sum_weights(0.3 + 0j, 1 + 0j, 2 + 0j)
    with pytest.raises(SimulationError):
        blocks.sum_weights(0.3 + 0j, 0j, 2j)


def test_phase_delay():
    delay = 10.4e-9
    assert blocks.phase_delay(1e6, 3.88 * cmath.exp(-1j * TWO_PI * 1e6 * delay)) == pytest.approx(delay, rel=1e-12)


@pytest.mark.parametrize("ratio", [cmath.exp(0.1j), -1 + 0j, cmath.exp(-1.2j), 0j])
def test_phase_delay_refuses_a_lead_an_inversion_or_nothing(ratio):
    with pytest.raises(SimulationError):
        blocks.phase_delay(1e6, ratio)


def exponential_step(start, before, after, tau, stop, point=0.05e-9):
    times = [index * point for index in range(int(stop / point) + 1)]
    values = [before if t <= start else after + (before - after) * math.exp(-(t - start) / tau) for t in times]
    return times, values


@pytest.mark.parametrize("before, after", [(3.03e-6, 2.165e-6), (2.165e-6, 3.03e-6)])
def test_charge_delay_of_an_exponential_step(before, after):
    times, values = exponential_step(20e-9, before, after, 9e-9, 200e-9)
    assert blocks.charge_delay(times, values, 20e-9, 150e-9, before, after) == pytest.approx(9e-9, abs=0.02e-9)
    # a step that begins later is that much later
    times, values = exponential_step(24e-9, before, after, 9e-9, 200e-9)
    assert blocks.charge_delay(times, values, 20e-9, 150e-9, before, after) == pytest.approx(13e-9, abs=0.02e-9)


def test_charge_delay_counts_a_spike():
    times, values = exponential_step(20e-9, 3.0e-6, 2.0e-6, 9e-9, 200e-9)
    # 0.4 ns of an overshoot of 0.8 of the step moves the charge by 0.32 ns
    values = [value - 0.8e-6 if 20.2e-9 < t < 20.6e-9 else value for t, value in zip(times, values)]
    assert blocks.charge_delay(times, values, 20e-9, 150e-9, 3.0e-6, 2.0e-6) == pytest.approx(9e-9 - 0.32e-9, abs=0.05e-9)


def test_charge_delay_refuses_an_unsettled_or_missing_step():
    times, values = exponential_step(20e-9, 3.0e-6, 2.0e-6, 9e-9, 200e-9)
    with pytest.raises(SimulationError):
        blocks.charge_delay(times, values, 20e-9, 40e-9, 3.0e-6, 2.0e-6)
    with pytest.raises(SimulationError):
        blocks.charge_delay(times, values, 20e-9, 150e-9, 2.0e-6, 3.0e-6)
    with pytest.raises(SimulationError):
        blocks.charge_delay(times, values, 20e-9, 150e-9, 3.0e-6, 3.0e-6)
    with pytest.raises(SimulationError):
        blocks.charge_delay(times, values[:-1], 20e-9, 150e-9, 3.0e-6, 2.0e-6)
    with pytest.raises(SimulationError):
        blocks.charge_delay(times, values, 250e-9, 300e-9, 3.0e-6, 2.0e-6)


# plate and noise

def test_plate_offset_is_crossed_in_the_odd_phases():
    assert blocks.plate_offset([10e-3, -10e-3, 10e-3, -10e-3]) == pytest.approx(10e-3)
    assert blocks.plate_offset([10.2e-3, -9.8e-3, 10.1e-3, -9.9e-3]) == pytest.approx(10e-3)
    assert blocks.plate_offset([-10e-3, 10e-3, -10e-3, 10e-3]) == pytest.approx(-10e-3)
    assert blocks.plate_offset([10e-3, 10e-3, 10e-3, 10e-3]) == pytest.approx(0.0)


def test_plate_offset_needs_four_phases():
    with pytest.raises(SimulationError):
        blocks.plate_offset([10e-3, -10e-3, 10e-3])


def test_root_sum_square():
    assert blocks.root_sum_square(3e-9, 4e-9) == pytest.approx(5e-9)
    assert blocks.root_sum_square(24e-9) == pytest.approx(24e-9)
    for densities in [(), (3e-9, math.nan), (3e-9, -4e-9)]:
        with pytest.raises(SimulationError):
            blocks.root_sum_square(*densities)


# thresholds

@pytest.mark.parametrize("threshold", [-26.3e-3, 1.7e-3, 24.9e-3])
def test_secant_finds_a_preamplifier_balance(threshold):
    # a differential pair of gain 3.9 that saturates near 60 mV
    def preamplifier(level):
        return -0.06 * math.tanh(3.9 * (level - threshold) / 0.06)

    nominal = round(threshold / 8e-3) * 8e-3
    slope = (preamplifier(nominal + 8e-3) - preamplifier(nominal - 8e-3)) / 16e-3
    found = blocks.secant(preamplifier, nominal, preamplifier(nominal), slope)
    # 20 uV at the preamplifier output is 5 uV at its input
    assert found == pytest.approx(threshold, abs=6e-6)


def test_secant_refuses_a_rising_transfer_and_a_search_that_stalls():
    with pytest.raises(SimulationError):
        blocks.secant(lambda level: 3.9 * level, 1e-3, 3.9e-3, 3.9)
    with pytest.raises(SimulationError):
        blocks.secant(lambda level: -3.9 * level, 1e-3, -3.9e-3, 3.9)
    with pytest.raises(SimulationError):
        blocks.secant(lambda level: 0.01 + 1e-3 * math.exp(-level), 0.0, 0.011, -3.9, steps=3)


# retime transient

FALLS = [10.15e-9 + index * decks.CLOCK for index in range(3)]


def retime_waveforms(zero, step, tau, falls=FALLS, vdd=1.8):
    """Q, the DAC current and the retimed word of the transient, all seven bits high at the second
    falling edge, each settling with the time constant tau."""
    point = 0.05e-9
    times = [index * point for index in range(int(falls[2] / point) + 1)]

    def settle(t):
        return 1 - math.exp(-(t - falls[1]) / tau) if t > falls[1] else 0.0

    values = {
        "q": [zero + 7 * step * settle(t) for t in times],
        "dac": [21.2e-6 - 7 * 0.866e-6 * settle(t) for t in times],
        "v1": [20e-6] * len(times),
        "v2": [-1e-6] * len(times),
    }
    for index in range(7):
        values[f"t{index}"] = [vdd if t > falls[1] + 0.3e-9 else 0.0 for t in times]
    return times, values


def test_retime_figures():
    times, values = retime_waveforms(11.01e-3, -3.146e-3, 8.6e-9)
    found = blocks.retime_figures(times, values, FALLS, 1.8, 0.095, 0.087)
    assert found["direct_step"] == pytest.approx(-3.146e-3, rel=1e-4)
    assert found["direct_zero"] == pytest.approx(11.01e-3 - 0.095 * 20e-6 + 0.087 * 1e-6, rel=1e-9)
    # an exponential's charge arrives one time constant late
    assert found["dac_delay"] == pytest.approx(8.6e-9, abs=0.02e-9)


def test_retime_figures_refuse_a_wrong_word():
    times, values = retime_waveforms(11.01e-3, -3.146e-3, 8.6e-9)
    values["t3"] = [0.0] * len(times)
    with pytest.raises(SimulationError):
        blocks.retime_figures(times, values, FALLS, 1.8, 0.095, 0.087)
    times, values = retime_waveforms(11.01e-3, -3.146e-3, 8.6e-9)
    values["t5"] = [1.8] * len(times)
    with pytest.raises(SimulationError):
        blocks.retime_figures(times, values, FALLS, 1.8, 0.095, 0.087)


def test_retime_figures_refuse_a_step_that_has_not_settled():
    # a 20 ns time constant leaves more than 0.2% of the step 10 ns before the next edge
    times, values = retime_waveforms(11.01e-3, -3.146e-3, 20e-9)
    with pytest.raises(SimulationError):
        blocks.retime_figures(times, values, FALLS, 1.8, 0.095, 0.087)


def test_retime_figures_refuse_a_short_run():
    times, values = retime_waveforms(11.01e-3, -3.146e-3, 8.6e-9)
    cut = len(times) * 3 // 4
    with pytest.raises(SimulationError):
        blocks.retime_figures(times[:cut], {name: column[:cut] for name, column in values.items()}, FALLS, 1.8, 0.095, 0.087)


def test_interpolate():
    assert blocks.interpolate([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 2.0) == pytest.approx(4.0)
    with pytest.raises(SimulationError):
        blocks.interpolate([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 3.5)


# strips that the noise deck connects

def core_netlist(dac=7, short=None):
    model = "VSSA sky130_fd_pr__res_high_po_0p35 l=81.9"
    lines = [".subckt core VDDA VSSA SP SN"]
    count = 0
    for side in "pn":
        for _ in range(9):
            lines.append(f"X{count} c{side} vg{side} {model}")
            count += 1
        for element in range(7):
            strips = dac - 1 if (element, side) == short else dac
            nets = [f"xdac_xe{element}_a{side}"] + [f"net_{element}_{side}_{k}" for k in range(1, strips)] + [f"vg{side}"]
            for first, second in zip(nets, nets[1:]):
                lines.append(f"X{count} {first} {second} {model}")
                count += 1
    lines += [f"X{count} VSSA VSSA {model}", ".ends"]
    return "\n".join(lines)


def test_live_strips_leave_out_element_6_and_the_dummies():
    assert len(blocks.live_strips(core_netlist())) == 18 + 12 * 7


def test_live_strips_follow_a_resistor_drawn_short():
    assert len(blocks.live_strips(core_netlist(short=(3, "p")))) == 18 + 12 * 7 - 1
