"""Charge balance of the first integrator over one spin, and the code that drives the DAC open loop.

Over clock n the differential charge on C1 grows by (T / R_total) (Vin - L v_u),
where L is the DAC level. With V' = V1 + (V(VGP) - V(VGN)), the charge is C1 V' / 2,
so the input of clock n is L v_u + dV'_n / K1 with K1 = 2T / (R_total C1). The
front end reads the input as the sine-weighted sum of those terms over a spin.
"""

import itertools
import math

LEVELS = 7


def reading(levels, weights, dv, k1, v_u):
    """Input-referred reading in volts. levels: 2n - 7 per word; dv: rise of V' over each word's clock."""
    if not (len(levels) == len(weights) == len(dv)) or not levels:
        raise ValueError(f"{len(levels)} levels, {len(weights)} weights and {len(dv)} charge steps")
    if k1 <= 0 or v_u <= 0:
        raise ValueError(f"K1 {k1} and v_u {v_u} must be positive")
    total = sum(abs(weight) for weight in weights)
    if total == 0:
        raise ValueError("every weight is zero")
    inputs = [level * v_u + step / k1 for level, step in zip(levels, dv)]
    return sum(weight * value for weight, value in zip(weights, inputs)) / total


def steps(samples):
    """Rise of a sampled waveform over each interval between samples."""
    if len(samples) < 2:
        raise ValueError("two samples at least")
    return [later - earlier for earlier, later in zip(samples, samples[1:])]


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


def window_drift(delta, lead, step, steps, window):
    """Change in the summed step rises of a spin that a change of delta[n] elements on word n gives,
    in element-words: the mean of the cumulated change over the last window of the spin less that
    over the last window of the lead-in. Sample m is taken before word m, so it holds words 0 to m - 1."""
    end = lead + step * steps
    if len(delta) < end:
        raise ValueError(f"{len(delta)} words for a lead-in of {lead} and {steps} steps of {step}")
    cumulated = [0.0, *itertools.accumulate(delta[:end])]
    return sum(step_rises(cumulated, lead, step, steps, window))


def place_remainder(elements, drift, gain, lead, step, steps, window):
    """One element more or less on one word of the spin's last window, or none, whichever leaves
    the least drift: drift + gain * window_drift. A whole element-word moves V1 by |gain|, far more
    than the drift allowed; on word n of the last window it moves the window's mean by the
    fraction of the window that follows it. Returns the code and the drift it should leave."""
    end = lead + step * steps
    if len(elements) < end or not 0 < window <= step:
        raise ValueError(f"{len(elements)} words for a spin ending at word {end} and a window of {window}")
    if not (math.isfinite(drift) and math.isfinite(gain)) or gain == 0:
        raise ValueError(f"drift {drift} and gain {gain} must be finite, the gain not zero")
    best, left = list(elements), drift
    for word in range(end - window - 1, end - 1):
        fraction = (end - 1 - word) / window
        for change in (-1, 1):
            if not 0 <= elements[word] + change <= LEVELS:
                continue
            after = drift + gain * change * fraction
            if abs(after) < abs(left):
                best, left = list(elements), after
                best[word] += change
    return best, left


def element_gain(model, before, after, change, lead, step, steps, window):
    """V1 drift per element-word, from two passes: the change in drift over the change in
    window_drift that the code change between them gives. A lone element's transitions take
    part of its charge, so a pass that adds lone elements moves V1 less than the model.
    Falls back to the model where the change is too small to tell (under half an
    element-word) or the estimate lies outside half to one and a half times the model."""
    if not all(math.isfinite(value) for value in (model, before, after)) or model == 0:
        raise ValueError(f"model {model}, drifts {before} and {after} must be finite, the model not zero")
    moved = window_drift(change, lead, step, steps, window)
    if abs(moved) < 0.5:
        return model
    estimate = (after - before) / moved
    return estimate if 0.5 <= estimate / model <= 1.5 else model
