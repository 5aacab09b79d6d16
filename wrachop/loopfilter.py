"""Loop filter coefficients for a loop delay, and the behavioural loop that checks their range.

Units are those of doc/design.rst, Loop filter: the error e in units of v_u, the
quantizer input y in units of 4 mV (thresholds at even y), time in clock periods.
The loop filter is y = A int(e) + B int(int(e)) - D v, and the NRZ DAC level v of
a decision at sample n holds from n + delay to n + 1 + delay.
"""

import numpy as np

# ntf = (1 - z^-1)^2 / (1 - P1 z^-1 + P2 z^-2), poles at 0.7 and +-0.3 rad
P1 = 1.3375
P2 = 0.49
# share of the exact match taken by each integrator, so A scales by it and B by its square
SCALE = 0.8
LEVELS = 8
# the loop delay the coefficients are matched at, in clock periods: 0.77 to 0.87 T measured
# over the corners and at ss, 1.62 V, 125 C
DESIGN_DELAY = 0.82
# the quantizer input's unit, half a threshold step
QUANTIZER_UNIT = 4e-3


class LoopError(ValueError):
    pass


def exact(delay):
    """A, B and D whose loop filter gives the target NTF for a loop delay within 0 to 1 clock.

    The sampled response of the three paths to one DAC pulse, times (1 - z^-1)^2, is
    A [(1 - d), 2d - 1, -d] + B [(1 - d)^2 / 2, 1.5 - d - (1 - d)^2, d^2 / 2] + D [1, -2, 1]
    at z^-1 to z^-3, which must equal the loop's [2 - P1, P2 - 1, 0].
    """
    if not 0.0 < delay < 1.0:
        raise LoopError(f"loop delay {delay!r} T lies outside 0 to 1 T")
    d = delay
    matrix = np.array([
        [1 - d, (1 - d) ** 2 / 2, 1.0],
        [2 * d - 1, 1.5 - d - (1 - d) ** 2, -2.0],
        [-d, d ** 2 / 2, 1.0],
    ])
    target = np.array([2 - P1, P2 - 1, 0.0])
    a, b, direct = np.linalg.solve(matrix, target)
    return float(a), float(b), float(direct)


def scaled(delay):
    """The design coefficients: the exact match with A at SCALE and B at SCALE squared; D stays."""
    a, b, direct = exact(delay)
    return a * SCALE, b * SCALE ** 2, direct


def pulse_response(a, b, direct, delay, samples=8):
    """Quantizer input at samples 1..samples for one DAC unit held from delay to 1 + delay, no input."""
    response = []
    for n in range(1, samples + 1):
        # the pulse as seen by each path at sample n
        start, stop = delay, 1 + delay
        first = max(0.0, min(n, stop) - start)
        second = 0.0
        if n > start:
            upto = min(n, stop)
            second = (upto - start) ** 2 / 2 + (upto - start) * max(0.0, n - stop)
        held = 1.0 if start <= n < stop else 0.0
        response.append(-(a * first + b * second + direct * held))
    return np.array(response)


def quantize(y):
    """Code 0 to 7 for a quantizer input y: the count of thresholds 2 (j - 4), j = 1..7, below y."""
    return int(np.sum(y > 2.0 * (np.arange(1, LEVELS) - 4)))


def overload(a, b, direct, delay, offset, hall, steps=6, step=256):
    """Extremes of the quantizer input over whole switchbox steps of a chopped input.

    The input is offset + c_k hall in units of v_u, c_k = (-1)^k, and each step is
    entered from the opposite chop state. The chop changes at n + 1/2, as the
    switchbox and chopper do at the falling edge. Returns (highest, lowest, codes seen)
    over every step after the first.
    """
    if not 0.0 < delay < 1.0:
        raise LoopError(f"loop delay {delay!r} T lies outside 0 to 1 T")
    s1 = s2 = 0.0
    level = 0.0
    highest, lowest, codes = -np.inf, np.inf, set()
    # pieces of constant input and level between two samples
    pieces = sorted({(0.0, "start"), (delay, "dac"), (0.5, "chop")})
    times = [t for t, _ in pieces] + [1.0]
    for n in range(steps * step):
        chop = 1.0 if (n // step) % 2 == 0 else -1.0
        y = a * s1 + b * s2 - direct * level
        code = quantize(y)
        if n >= step:
            highest, lowest = max(highest, y), min(lowest, y)
            codes.add(code)
        new_level = 2.0 * code - (LEVELS - 1)
        last = n + 1 == steps * step
        next_chop = chop if last or ((n + 1) // step) == (n // step) else -chop
        for (t, kind), t_next in zip(pieces, times[1:]):
            if kind == "dac":
                level = new_level
            if kind == "chop":
                chop = next_chop
            e = offset + chop * hall - level
            dt = t_next - t
            s2 += s1 * dt + e * dt * dt / 2
            s1 += e * dt
    return highest, lowest, codes


def worst(a, b, direct, delays, offset, hall, gains=(0.75, 1.0, 1.3), directs=(0.75, 1.0, 1.25)):
    """Largest quantizer input magnitude over a spread of the coefficients and delays.

    Each integrator gain factor g scales A by g and B by g squared, each factor of
    directs scales D, and both signs of the offset against the Hall voltage are run.
    Returns (largest |y|, the (gain, direct, delay, offset sign) that gave it).
    """
    largest, where = -np.inf, None
    for gain in gains:
        for factor in directs:
            for delay in delays:
                for sign in (1.0, -1.0):
                    high, low, _ = overload(a * gain, b * gain ** 2, direct * factor, delay, sign * offset, hall)
                    peak = max(abs(high), abs(low))
                    if peak > largest:
                        largest, where = peak, (gain, factor, delay, sign)
    return largest, where


def full_code_margin(quantizer, high, low):
    """Distance of a quantizer input record from the thresholds of full code, the smaller of the
    two sides: high - max(quantizer) and min(quantizer) - low, in the units of the record."""
    values = np.asarray(quantizer, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise LoopError("the quantizer record is empty or holds a value that is not finite")
    if not high > low:
        raise LoopError(f"threshold of code 7 ({high!r}) is not above that of code 1 ({low!r})")
    return float(min(high - values.max(), values.min() - low))
