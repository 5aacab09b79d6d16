"""Charge balance of the first integrator over one spin, and the code that drives the DAC open loop.

Over clock n the input delivers the differential charge q_in into the virtual
grounds and the DAC q_dac. With R_total = 2 R_in + R_source, the input seen
through R_total is Vin = R_total q_in / 2T + Vd, where Vd is the clock's mean
of V(VGP) - V(VGN): ota1 holds its virtual grounds only to within its velocity
error, several millivolts while C1 charges, and that voltage takes its share
of every clock's current. The DAC's output is taken likewise, less its own
share of Vd. The front end reads the input as the sine-weighted sum of those
terms over a spin.
"""

import math

import numpy

LEVELS = 7


def weighted(weights, values):
    """Sum of weights times values over the sum of the weights' magnitudes."""
    if len(weights) != len(values) or not weights:
        raise ValueError(f"{len(weights)} weights and {len(values)} values")
    total = sum(abs(weight) for weight in weights)
    if total == 0:
        raise ValueError("every weight is zero")
    return sum(weight * value for weight, value in zip(weights, values)) / total


def input_reading(weights, charges, grounds, r_total, clock):
    """Input-referred reading in volts: the input charge q_in of each clock seen through R_total,
    plus the clock's mean virtual-ground difference, sine-weighted over the spin."""
    if len(charges) != len(grounds):
        raise ValueError(f"{len(charges)} charges and {len(grounds)} virtual-ground means")
    if not r_total > 0 or not clock > 0:
        raise ValueError(f"R_total {r_total} and clock {clock} must be positive")
    return weighted(weights, [r_total * charge / (2 * clock) + ground for charge, ground in zip(charges, grounds)])


def loop_reading(levels, weights, inputs, dacs, grounds, r_total, r_e, v_u, clock):
    """What the loop would read of the same clocks: the demodulated levels plus the charge left on C1
    (q_in + q_dac), with the virtual-ground difference added back to the input and to each DAC
    element, whose seven resistors R_e take (7/2) R_total / R_e of the input's share."""
    if not len(levels) == len(inputs) == len(dacs) == len(grounds):
        raise ValueError(f"{len(levels)} levels, {len(inputs)} input and {len(dacs)} DAC charges, {len(grounds)} grounds")
    if not all(value > 0 for value in (r_total, r_e, v_u, clock)):
        raise ValueError("R_total, R_e, v_u and the clock must be positive")
    share = 1 + LEVELS / 2 * r_total / r_e
    return weighted(weights, [level * v_u + r_total * (into + back) / (2 * clock) + share * ground
                              for level, into, back, ground in zip(levels, inputs, dacs, grounds)])


def clock_integrals(times, values, instants):
    """Integral of a sampled waveform over each interval between instants, by the trapezoid rule."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError(f"{len(times)} times and {len(values)} values")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times must rise")
    if len(instants) < 2 or instants[0] < times[0] or instants[-1] > times[-1]:
        raise ValueError("the instants must lie within the waveform")
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    running = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(times) * (values[1:] + values[:-1]) / 2)])
    return list(numpy.diff(numpy.interp(instants, times, running)))


def corrected(elements, shifts, order=2):
    """Add shifts[n] elements to word n of a code of 0 to 7 elements a word.

    An error-feedback loop adds -1, 0 or +1 element a word, so the added
    sequence follows the wanted shifts on average. Second order shapes its
    error away from the chop frequency, but with three output levels it idles
    in +1, -1 pairs when the shifts are small, and each pair adds the charge of
    two more DAC transitions. First order adds a small shift as lone elements.
    A word that would leave 0 to 7 keeps its error for later. A single number
    shifts every word alike.
    """
    if order not in (1, 2):
        raise ValueError(f"order {order}: the corrector is of first or second order")
    if isinstance(shifts, (int, float)):
        shifts = [shifts] * len(elements)
    if len(shifts) != len(elements):
        raise ValueError(f"{len(shifts)} shifts for {len(elements)} words")
    if any(abs(shift) > 1 for shift in shifts):
        raise ValueError(f"a shift of {max(map(abs, shifts)):.3f} elements is more than this corrector may add")
    if any(not 0 <= count <= LEVELS or count != int(count) for count in elements):
        raise ValueError("elements are whole numbers from 0 to 7")
    out, error_1, error_2 = [], 0.0, 0.0
    for count, shift in zip(elements, shifts):
        wanted = shift - 2 * error_1 + error_2 if order == 2 else shift - error_1
        step = max(-1, min(1, round(wanted)))
        step = max(-count, min(LEVELS - count, step))
        error_2, error_1 = error_1, step - wanted
        error_1 = max(-4.0, min(4.0, error_1))
        out.append(count + step)
    return out


def step_rises(samples, lead, step, steps, window):
    """Rise of a sampled waveform over each step of a spin, from the mean of the last window
    of one step to that of the next, the first from the end of the lead-in step."""
    if not 0 < window <= min(lead, step) or len(samples) < lead + step * steps:
        raise ValueError(f"{len(samples)} samples for a lead-in of {lead}, {steps} steps of {step} and a window of {window}")
    ends = [sum(samples[end - window:end]) / window for end in range(lead, lead + step * steps + 1, step)]
    return [later - earlier for earlier, later in zip(ends, ends[1:])]


def level(elements):
    return 2 * elements - LEVELS


def k1(r_in, source, c1, clock):
    """2T / (R_total C1) with R_total = 2 R_in + R_source."""
    total = 2 * r_in + source
    if not all(math.isfinite(value) and value > 0 for value in (total, c1, clock)):
        raise ValueError("resistance, capacitance and clock must be positive")
    return 2 * clock / (total * c1)


def held_shift(drift, k1, v_u, words):
    """Elements to add to every word so that V1 no longer drifts over that many words: one element
    more on a word lowers V1 by 2 K1 v_u."""
    if not all(math.isfinite(value) for value in (drift, k1, v_u)) or k1 <= 0 or v_u <= 0 or words <= 0:
        raise ValueError(f"drift {drift}, K1 {k1}, v_u {v_u} and {words} words")
    return drift / (2 * k1 * v_u * words)

