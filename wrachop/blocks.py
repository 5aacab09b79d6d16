"""Parameters of the modulator model, each from a short simulation of its blocks at the run's corner and sample."""

import cmath
import math
import time

from wrachop import decks, ngspice, noise, strips, therm
from wrachop.model import NAMES

ELEMENTS = 7
COMPARATORS = 7
VREF = 0.5

SERVO_GAIN = 1000
LADDER_STEP = 8e-3
# AC readings: ota1's DC gain, the integrators, the delay ahead of the comparators
LOW = 1.0
MIDDLE = 10e3
HIGH = 1e6
# a DAC or direct-path step of all seven bits counts as settled within this share
SETTLED = 0.002
SAMPLE_BEFORE = 1e-9
FIRST_FALL = 10e-9
V1_LIMIT = 2e-3

# physical ranges; a value outside its range is a failed measurement
RANGES = {
    "clock_period": (97e-9, 98e-9),
    "r_total": (12e3, 40e3),
    "c1": (2e-12, 8e-12),
    "r_e": (300e3, 1.2e6),
    "ota1_gain": (1e3, 1e6),
    "ota1_gbw": (5e6, 200e6),
    "noise_density": (5e-9, 100e-9),
    "plate_offset": (4e-3, 25e-3),
    "integ2_rate": (0.5e6, 8e6),
    "integ2_gain": (10, 1e6),
    "sum_v1": (0.03, 0.3),
    "sum_v2": (0.03, 0.3),
    "direct_zero": (-50e-3, 50e-3),
    "direct_step": (-8e-3, -1e-3),
    "loop_delay": (0.4 * decks.CLOCK, 0.95 * decks.CLOCK),
}
RANGES |= {f"dac_{element}": (3e-3, 20e-3) for element in range(ELEMENTS)}
RANGES |= {f"threshold_{index}": ((index - 4) * LADDER_STEP - 12e-3, (index - 4) * LADDER_STEP + 12e-3)
           for index in range(1, COMPARATORS + 1)}

GATES = [f"{kind}{contact}" for kind in ("bi", "bo", "sp", "sn") for contact in range(4)]
BITS = " ".join(f"t{element}" for element in range(ELEMENTS))
COMPLEMENTS = " ".join(f"tb{element}" for element in range(ELEMENTS))


def parameters(where, folder):
    """Every parameter of the model interface, in its order, in SI units."""
    times = []

    def timed(name, function, *arguments):
        start = time.monotonic()
        result = function(*arguments)
        times.append((name, time.monotonic() - start))
        return result

    source = timed("source", plate_source, where, folder)
    front = timed("front_end", front_end, where, folder)
    summed = timed("sum", sum_node, where, folder)
    levels = timed("thresholds", thresholds, where, folder)
    retimed = timed("retime", retime, where, folder, summed["sum_v1"], summed["sum_v2"])
    core = timed("noise", core_noise, where, source["resistance"])

    found = {"clock_period": decks.CLOCK} | front | summed | levels | retimed
    found["plate_offset"] = source["plate_offset"]
    found["noise_density"] = root_sum_square(core, noise.thermal_density(source["resistance"], where.temp))
    found["loop_delay"] = decks.CLOCK / 2 + retimed["dac_delay"] + summed["sample_delay"]

    result = {name: check(name, found[name]) for name in NAMES}
    (folder / "blocks_times.txt").write_text("".join(f"{name} {seconds:.2f}\n" for name, seconds in times))
    return result


def check(name, value):
    """The value itself, or SimulationError when it is not a finite number within its physical range."""
    low, high = RANGES[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ngspice.SimulationError(f"{name} is {value!r}, not a finite number")
    if not low <= value <= high:
        raise ngspice.SimulationError(f"{name} = {value:.6g} lies outside {low:.6g} to {high:.6g}")
    return float(value)


# numbers from the readings

def loop_resistance(emf, virtual, current):
    """R_total from an AC reading of the loop EMF, the virtual-ground voltage and the loop current."""
    value = (emf - virtual) / nonzero("loop current", current)
    if not value.real > 0 or abs(value.imag) > 0.01 * value.real:
        raise ngspice.SimulationError(f"loop impedance {value:.6g} Ohm is not a resistance")
    return value.real


def element_resistance(span, r_total, reference):
    """The mean DAC resistor from the balance span between no element and every element high, each
    element moving its two resistors by the reference span."""
    current = span / r_total
    if not current > 0 or not reference > 0:
        raise ngspice.SimulationError(f"loop current step {current:.6g} A for a reference of {reference:.6g} V")
    return ELEMENTS * reference / current


def element_values(none, alone, scale=1.0):
    """dac_k from the balance EMF of the word with no element high and of each word with element k alone high."""
    if len(alone) != ELEMENTS:
        raise ngspice.SimulationError(f"{len(alone)} element balances, not {ELEMENTS}")
    return [(value - none) / 2 * scale for value in alone]


def integrator_capacitance(frequency, current, virtual, output, conductance):
    """C1 of one side from the loop current, the virtual-ground and output voltages (differential, complex)
    and the conductance that the DAC hangs on each virtual ground."""
    across = nonzero("voltage across C1", virtual + output)
    value = (2 * current - virtual * conductance) / (2j * math.pi * frequency * across)
    if abs(value.imag) > 0.02 * abs(value.real):
        raise ngspice.SimulationError(f"C1 reads {value.real:.4g} F with a loss part of {value.imag:.4g} F")
    return value.real


def open_loop(low, frequency, high):
    """DC gain and gain-bandwidth product of a one-pole fit, from the gain at a low frequency and at a
    frequency above the pole."""
    dc = 1 / nonzero("inverse gain", (1 / nonzero("gain", low)).real)
    slope = (1 / nonzero("gain", high)).imag
    if not dc > 0 or not slope > 0:
        raise ngspice.SimulationError(f"gains {low:.4g} and {high:.4g} are not those of an amplifier with a pole")
    return dc, frequency / slope


def integrator(low, frequency, ratio):
    """Rate and DC gain of dV2/dt = rate V1 - (rate / gain) V2, from V1 / V2 at a low frequency and
    at a frequency above the integrator's leak."""
    if not ratio.imag > 0 or not low.real > 0:
        raise ngspice.SimulationError(f"V1 / V2 = {low:.4g} and {ratio:.4g} are not those of an integrator")
    return 2 * math.pi * frequency / ratio.imag, 1 / low.real


def sum_weights(q, v1, v2):
    """The real weights a and b of Q = a V1 + b V2, from one complex reading in which V2 / V1 has a quadrature part."""
    ratio, through = q / nonzero("V1", v1), v2 / v1
    if not abs(through.imag) > 1e-3 * abs(through):
        raise ngspice.SimulationError("V2 is in phase with V1, so the weights cannot be told apart")
    weight_v2 = ratio.imag / through.imag
    return ratio.real - weight_v2 * through.real, weight_v2


def phase_delay(frequency, ratio):
    """The delay of a transfer whose gain is positive and real at low frequency, from its phase."""
    angle = cmath.phase(nonzero("transfer", ratio))
    if not -math.pi / 3 < angle <= 0:
        raise ngspice.SimulationError(f"phase {math.degrees(angle):.1f} degrees is not that of a delay")
    return -angle / (2 * math.pi * frequency)


def charge_delay(times, values, start, stop, before, after):
    """The delay after start of an ideal step from before to after that carries the waveform's charge
    up to stop. The model's DAC is such a step, so this is the delay it needs, and it counts the
    injection and the slow tail of the resistor chain that a midpoint passes over."""
    if len(times) < 2 or len(times) != len(values):
        raise ngspice.SimulationError("no waveform")
    if before == after:
        raise ngspice.SimulationError("the waveform has no step")
    if not times[0] <= start < stop <= times[-1]:
        raise ngspice.SimulationError(f"{start:.4g} s to {stop:.4g} s lies outside the waveform")
    points = [start] + [t for t in times if start < t < stop] + [stop]
    shortfall = [(after - interpolate(times, values, t)) / (after - before) for t in points]
    if abs(shortfall[-1]) > SETTLED:
        raise ngspice.SimulationError(f"the step is {(1 - shortfall[-1]) * 100:.2f}% done at {stop:.4g} s")
    return sum((b - a) * (x + y) / 2 for a, b, x, y in zip(points, points[1:], shortfall, shortfall[1:]))


def plate_offset(readings):
    """The plate offset after the chopper: the open-circuit sense voltage of each phase, crossed in the odd phases."""
    if len(readings) != 4:
        raise ngspice.SimulationError(f"{len(readings)} phases, not 4")
    return sum(value if phase % 2 == 0 else -value for phase, value in enumerate(readings)) / 4


def root_sum_square(*densities):
    if not densities or any(not math.isfinite(value) or value < 0 for value in densities):
        raise ngspice.SimulationError(f"noise densities {densities}")
    return math.sqrt(sum(value * value for value in densities))


def nonzero(name, value):
    if value == 0 or not cmath.isfinite(value):
        raise ngspice.SimulationError(f"{name} is {value}")
    return value


def settled(name, late, later, size):
    if abs(later - late) > SETTLED * abs(size):
        raise ngspice.SimulationError(f"{name} still moves by {abs(later - late):.3g} of a {abs(size):.3g} step")


# circuits

def supplies():
    return "\n".join([
        # every operating point here ends in gmin stepping, so the plain Newton attempt is skipped
        ".options noopiter",
        "vdda vdda 0 {vdd}",
        f"vrp vrefp_src 0 {VREF}",
        "rrp vrefp_src vrefp 10",
        "crp vrefp 0 100p",
        "vrn vrefn_src 0 0",
        "rrn vrefn_src vrefn 10",
        "crn vrefn 0 100p",
        "xbias vdda 0 ibota1 ibota2 iblad vcm bias",
    ])


def phase_gates(phase):
    """The switchbox gates that are on in a phase: bias in at p, out at p + 2, sense p + 1 against p + 3."""
    return {f"bi{phase}", f"bo{(phase + 2) % 4}", f"sp{(phase + 1) % 4}", f"sn{(phase + 3) % 4}"}


def plate_source(where, folder):
    """Open-circuit offset and source resistance of the plate and switchbox in each phase."""
    lines = [".options noopiter", "von on 0 {vdd}"]
    for phase in range(4):
        gates = " ".join("on" if gate in phase_gates(phase) else "0" for gate in GATES)
        lines += [
            f"ihb{phase} 0 hb{phase} 200u",
            f"rhb{phase} hb{phase} 0 1meg",
            f"xplate{phase} h0_{phase} h1_{phase} h2_{phase} h3_{phase} 0 hall_plate vhall=0 osign=1",
            f"xsb{phase} 0 hb{phase} h0_{phase} h1_{phase} h2_{phase} h3_{phase} sp{phase} sn{phase} {gates} switchbox",
            f"it{phase} sn{phase} sp{phase} dc 0 ac 1",
        ]
    lines += [".control", "op"]
    lines += [f"let offset{phase} = v(sp{phase}) - v(sn{phase})" for phase in range(4)]
    lines += [f"print offset{phase}" for phase in range(4)]
    lines += [f"ac lin 1 {MIDDLE:g} {MIDDLE:g}"]
    lines += [f"let resistance{phase} = real(v(sp{phase}) - v(sn{phase}))" for phase in range(4)]
    lines += [f"print resistance{phase}" for phase in range(4)]
    lines += ["quit", ".endc"]
    text = ngspice.deck(where, "plate and switchbox in each phase", "\n".join(lines), ["hall_plate"])
    found = ngspice.values(ngspice.run(text, "blocks_source", folder))
    offsets = ngspice.need(found, *[f"offset{phase}" for phase in range(4)])
    resistances = ngspice.need(found, *[f"resistance{phase}" for phase in range(4)])
    if not all(100 < value < 10e3 for value in resistances):
        raise ngspice.SimulationError(f"plate and switchbox resistances {resistances}")
    return {"plate_offset": plate_offset(offsets), "resistance": sum(resistances) / 4}


def front_end_body():
    """The plate, the switchbox in phase 0, the extracted core with no element high and a balance EMF in
    series with the sense outputs. C1 is open at DC, so a servo sets the EMF that centres V1; its pole
    lies far below every AC reading."""
    return "\n".join([
        supplies(),
        "rib2 ibota2 0 50k",
        "ribl iblad 0 50k",
        "ihb 0 hbias 200u",
        "rhb hbias 0 1meg",
        "xplate h0 h1 h2 h3 0 hall_plate vhall=0 osign=1",
        "xsb 0 hbias h0 h1 h2 h3 spsb snsb " + " ".join(GATES) + " switchbox",
        *[f"v{gate} {gate} 0 dc {{vdd}}" if gate in phase_gates(0) else f"v{gate} {gate} 0 dc 0" for gate in GATES],
        "evxp spx spsb emf 0 0.5",
        "evxn snx snsb emf 0 -0.5",
        "vsp spx sp dc 0",
        "vsn snx sn dc 0",
        "vac emf srv dc 0 ac 1",
        f"bsv sv 0 v = v(servo_sign) * {SERVO_GAIN} * (v(v1n) - v(v1p))",
        "vsign servo_sign 0 dc 1",
        "rsv sv srv 1e9",
        "csv srv 0 1",
        "vchd chd 0 dc {vdd}",
        "vchx chx 0 dc 0",
        *[f"vt{element} t{element} 0 dc 0" for element in range(ELEMENTS)],
        *[f"vtb{element} tb{element} 0 dc {{vdd}}" for element in range(ELEMENTS)],
        f"xcore vdda 0 vrefp vrefn sp sn chd chx {BITS} {COMPLEMENTS} v1p v1n vcm ibota1 core",
        "vmid mid 0 {vdd/2}",
        "rlp v1p mid 63k",
        "rln v1n mid 63k",
    ])


class FrontEnd:
    """The balance deck in one ngspice, set to a phase and a word by its DC sources. A source can be
    altered only once a first analysis has set the circuit up."""

    def __init__(self, where, folder):
        self.where = where
        text = ngspice.deck(where, "front end at balance", front_end_body(), ["hall_plate"])
        self.spice = ngspice.Pipe(text, "blocks_front_end", folder)

    def phase(self, phase):
        high = str(self.where.vdd)
        for gate in GATES:
            self.spice.command(f"alter v{gate} dc={high if gate in phase_gates(phase) else 0}")
        straight = phase % 2 == 0
        self.spice.command(f"alter vchd dc={high if straight else 0}")
        self.spice.command(f"alter vchx dc={0 if straight else high}")
        self.spice.command(f"alter vsign dc={1 if straight else -1}")

    def word(self, high):
        for element in range(ELEMENTS):
            on = element in high
            self.spice.command(f"alter vt{element} dc={self.where.vdd if on else 0}")
            self.spice.command(f"alter vtb{element} dc={0 if on else self.where.vdd}")

    def balance(self):
        """The EMF that centres V1, after a check that the servo did and ota1 is at its operating point."""
        self.spice.command("op")
        v1 = self.spice.value("v(v1p) - v(v1n)")
        if abs(v1) > V1_LIMIT:
            raise ngspice.SimulationError(f"V1 at {v1 * 1e3:.2f} mV after the balance")
        noise.check_operating_point(self.spice, self.where.vdd)
        return self.spice.value("v(emf)")

    def sweep(self):
        """AC at the low and middle frequencies about the balanced operating point: the loop's own EMF,
        V1, the virtual grounds and the loop current, each a complex reading at both frequencies."""
        self.spice.command(f"ac dec 1 {LOW:g} {MIDDLE:g}")
        last = round(math.log10(MIDDLE / LOW))
        found = {}
        for name, expression in (("emf", "v(emf)"), ("output", "v(v1p) - v(v1n)"),
                                 ("virtual", "v(xcore.vgp) - v(xcore.vgn)"), ("current", "(i(vsp) - i(vsn)) / 2")):
            self.spice.command(f"let probe = {expression}")
            found[name] = [complex(self.spice.value(f"real(probe[{index}])"), self.spice.value(f"imag(probe[{index}])"))
                           for index in (0, last)]
        return found

    def close(self):
        self.spice.close()


def front_end(where, folder):
    """R_total, C1, the DAC resistor and elements, and ota1 in place, from balances and AC of the front end."""
    circuit = FrontEnd(where, folder)
    try:
        none = circuit.balance()
        ac = circuit.sweep()
        alone = []
        for element in range(ELEMENTS):
            circuit.word({element})
            alone.append(circuit.balance())
        circuit.word(set(range(ELEMENTS)))
        span = circuit.balance() - none
        reference = circuit.spice.value("v(vrefp) - v(vrefn)")
        resistances = [loop_resistance(ac["emf"][0], ac["virtual"][0], ac["current"][0])]
        circuit.word(set())
        for phase in range(1, 4):
            circuit.phase(phase)
            other = circuit.sweep()
            # the chopper crosses in the odd phases, so the loop current meets the virtual grounds reversed
            sign = 1 if phase % 2 == 0 else -1
            resistances.append(loop_resistance(other["emf"][0], sign * other["virtual"][0], other["current"][0]))
    finally:
        circuit.close()

    r_total = sum(resistances) / 4
    r_e = element_resistance(span, resistances[0], reference)
    found = {"r_total": r_total, "r_e": r_e}
    found |= {f"dac_{element}": value for element, value in enumerate(element_values(none, alone, r_total / resistances[0]))}
    found["c1"] = integrator_capacitance(MIDDLE, ac["current"][1], ac["virtual"][1], ac["output"][1], ELEMENTS / r_e)
    found["ota1_gain"], found["ota1_gbw"] = open_loop(ac["output"][0] / ac["virtual"][0], MIDDLE, ac["output"][1] / ac["virtual"][1])
    return found


def second_stage(clock, rest):
    """integ2 driven by a V1 source at VCM, whose servo centres V2 at DC, and the retime block on the
    quantizer sum."""
    drivers = " ".join(f"d{index}" for index in range(COMPARATORS))
    return "\n".join([
        supplies(),
        clock,
        "ecm cmb 0 vcm 0 1",
        "e1p v1p cmb s1 0 0.5",
        "e1n v1n cmb s1 0 -0.5",
        "vac1 s1 srv dc 0 ac 1",
        "esv sv 0 v2n v2p 10",
        "rsv sv srv 1e9",
        "csv srv 0 1",
        "cwv1p v1p 0 30f",
        "cwv1n v1n 0 30f",
        "xint2 vdda 0 v1p v1n v2p v2n qp qn vcm ibota2 integ2",
        f"xretime vdda 0 clk {drivers} qp qn {BITS} {COMPLEMENTS} retime",
        "cwqp qp 0 20f",
        "cwqn qn 0 20f",
        rest,
    ])


def sum_node(where, folder):
    """integ2 and the quantizer sum in AC, with the flash in reset and the retime block holding its word."""
    flash = "xflash vdda 0 clk qp qn vrefp vcm iblad " + " ".join(f"dq{index}" for index in range(COMPARATORS)) + " flash"
    drivers = "\n".join(f"vd{index} d{index} 0 dc 0" for index in range(COMPARATORS))
    body = second_stage("vclk clk 0 dc 0", flash + "\n" + drivers)
    probes = {"v1": "v(v1p) - v(v1n)", "v2": "v(v2p) - v(v2n)", "q": "v(qp) - v(qn)"}
    probes |= {f"pre{index}": f"v(xflash.xcmp{index}.pa) - v(xflash.xcmp{index}.pb)" for index in range(1, COMPARATORS + 1)}
    points = [0, round(math.log10(MIDDLE / LOW)), round(math.log10(HIGH / LOW))]
    lines = [".control", f"ac dec 1 {LOW:g} {HIGH:g}"]
    for name, expression in probes.items():
        lines.append(f"let {name} = {expression}")
        for number, index in enumerate(points):
            lines += [f"let {name}_re{number} = real({name}[{index}])", f"let {name}_im{number} = imag({name}[{index}])",
                      f"print {name}_re{number} {name}_im{number}"]
    lines += ["quit", ".endc"]
    text = ngspice.deck(where, "second integrator and quantizer sum", body + "\n" + "\n".join(lines), ["integ2", "flash"])
    found = ngspice.values(ngspice.run(text, "blocks_sum", folder))

    def reading(name, number):
        real, imaginary = ngspice.need(found, f"{name}_re{number}", f"{name}_im{number}")
        return complex(real, imaginary)

    rate, gain = integrator(reading("v1", 0) / reading("v2", 0), MIDDLE, reading("v1", 1) / reading("v2", 1))
    weight_v1, weight_v2 = sum_weights(reading("q", 1), reading("v1", 1), reading("v2", 1))
    # the sum node's own pole and each preamplifier delay the comparators' view of V1 and V2
    ideal = weight_v1 * reading("v1", 2) + weight_v2 * reading("v2", 2)
    delays = [phase_delay(HIGH, -reading(f"pre{index}", 2) / ideal) for index in range(1, COMPARATORS + 1)]
    return {"integ2_rate": rate, "integ2_gain": gain, "sum_v1": weight_v1, "sum_v2": weight_v2,
            "sample_delay": sum(delays) / COMPARATORS}


def thresholds(where, folder):
    """The quantizer input at which each comparator's preamplifier balances, with the latch in reset.
    Each threshold is found by secant steps from its design value, one operating point a step."""
    outputs = " ".join(f"dq{index}" for index in range(COMPARATORS))
    body = "\n".join([
        supplies(),
        "vclk clk 0 dc 0",
        "ecm cmb 0 vcm 0 1",
        "vq q 0 dc 0",
        "eqp qp cmb q 0 0.5",
        "eqn qn cmb q 0 -0.5",
        f"xflash vdda 0 clk qp qn vrefp vcm iblad {outputs} flash",
    ])
    text = ngspice.deck(where, "flash thresholds", body, ["flash"])
    spice = ngspice.Pipe(text, "blocks_thresholds", folder)
    try:
        def read():
            return [spice.value(f"v(xflash.xcmp{index}.pa) - v(xflash.xcmp{index}.pb)") for index in range(1, COMPARATORS + 1)]

        def preamplifiers(level):
            spice.command(f"alter vq dc={level:.9g}")
            spice.command("op")
            return read()

        # the deck's own 0 V is comparator 4's design threshold, and a first analysis must set the
        # circuit up before alter takes effect
        spice.command("op")
        centre = read()
        nominal = [(index - 4) * LADDER_STEP for index in range(1, COMPARATORS + 1)]
        first = [centre if level == 0 else preamplifiers(level) for level in nominal]
        found = {}
        for index in range(COMPARATORS):
            low, high = max(index - 1, 0), min(index + 1, COMPARATORS - 1)
            slope = (first[high][index] - first[low][index]) / (nominal[high] - nominal[low])
            found[f"threshold_{index + 1}"] = secant(lambda level, index=index: preamplifiers(level)[index],
                                                     nominal[index], first[index][index], slope)
    finally:
        spice.close()
    return found


def secant(measure, start, value, slope, tolerance=20e-6, steps=6):
    """The input near start where a falling measure crosses zero, by secant steps from a first slope.
    The search is bounded by a count of steps and fails rather than return a point that misses the tolerance."""
    if not slope < 0:
        raise ngspice.SimulationError(f"slope {slope:.4g} where a falling transfer is expected")
    level = start
    for _ in range(steps):
        if abs(value) <= tolerance:
            return level
        following = level - value / slope
        reading = measure(following)
        if following != level and reading != value:
            slope = (reading - value) / (following - level)
            if not slope < 0:
                raise ngspice.SimulationError(f"slope {slope:.4g} where a falling transfer is expected")
        level, value = following, reading
    if abs(value) <= tolerance:
        return level
    raise ngspice.SimulationError(f"no balance within {tolerance:g} after {steps} steps; last {value:.4g} at {level:.6g}")


def retime(where, folder, weight_v1, weight_v2):
    """The retime block into the quantizer sum and the extracted core's DAC, with the virtual grounds
    held. The clock starts high, so the first falling edge clears the word, and all seven bits go high
    at the second."""
    period = decks.CLOCK
    falls = [FIRST_FALL + 0.15e-9 + index * period for index in range(3)]
    clock = "\n".join([
        f"vclk clk_src 0 pulse({{vdd}} 0 {FIRST_FALL:.6g} 0.3n 0.3n {period / 2 - 0.3e-9:.8g} {period:.10g})",
        "rclk clk_src clk 50",
        "cwclk clk 0 60f",
    ])
    edge = falls[1] - period / 2 + 2e-9
    core = "\n".join([
        *[f"vd{index} d{index} 0 pwl(0 0 {edge:.8g} 0 {edge + 0.2e-9:.8g} {{vdd}})" for index in range(COMPARATORS)],
        *[f"cwt{index} t{index} 0 20f" for index in range(ELEMENTS)],
        *[f"cwb{index} tb{index} 0 20f" for index in range(ELEMENTS)],
        "vsin sin 0 0.2",
        f"xcore vdda 0 vrefp vrefn sin sin vdda 0 {BITS} {COMPLEMENTS} c1p c1n vcm ibota1 core",
        "vgp xcore.vgp 0 0.2",
        "vgn xcore.vgn 0 0.2",
    ])
    columns = ["q", "dac", "v1", "v2"] + [f"t{index}" for index in range(ELEMENTS)]
    body = "\n".join([
        second_stage(clock, core),
        # trapezoidal integration rings on the held virtual grounds
        ".options method=gear",
        ".control",
        "save v(qp) v(qn) i(vgp) i(vgn) v(v1p) v(v1n) v(v2p) v(v2n) " + " ".join(f"v(t{index})" for index in range(ELEMENTS)),
        f"tran 0.05n {falls[2]:.8g} 0 1n",
        "let q = v(qp) - v(qn)",
        "let dac = (i(vgp) - i(vgn)) / 2",
        "let v1 = v(v1p) - v(v1n)",
        "let v2 = v(v2p) - v(v2n)",
        *[f"let t{index} = v(t{index})" for index in range(ELEMENTS)],
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata blocks_retime.txt " + " ".join(columns),
        "quit",
        ".endc",
    ])
    text = ngspice.deck(where, "retime into the quantizer sum and the DAC", body, ["integ2"])
    ngspice.run(text, "blocks_retime", folder)
    times, values = therm.read_columns(folder / "blocks_retime.txt", columns)
    return retime_figures(times, values, falls, where.vdd, weight_v1, weight_v2)


def retime_figures(times, values, falls, vdd, weight_v1, weight_v2):
    """direct_zero, direct_step and the DAC delay after the falling edge, from the retime transient
    in which all seven bits go high at the second of three falling edges."""
    if times[-1] < falls[2] - SAMPLE_BEFORE:
        raise ngspice.SimulationError(f"the transient ends at {times[-1]:.4g} s")

    def at(name, instant):
        return interpolate(times, values[name], instant)

    words = [[at(f"t{index}", fall - SAMPLE_BEFORE) > vdd / 2 for index in range(ELEMENTS)] for fall in falls[1:]]
    if words != [[False] * ELEMENTS, [True] * ELEMENTS]:
        raise ngspice.SimulationError(f"the retimed words before the falling edges are {words}")

    q = [at("q", fall - SAMPLE_BEFORE) for fall in falls[1:]]
    dac = [at("dac", fall - SAMPLE_BEFORE) for fall in falls[1:]]
    # each level within a share of its step 10 ns before it is read
    for name, levels in (("q", q), ("dac", dac)):
        for fall in falls[1:]:
            settled(name, at(name, fall - 10e-9), at(name, fall - SAMPLE_BEFORE), levels[1] - levels[0])

    zero = q[0] - weight_v1 * at("v1", falls[1] - SAMPLE_BEFORE) - weight_v2 * at("v2", falls[1] - SAMPLE_BEFORE)
    delay = charge_delay(times, values["dac"], falls[1], falls[2] - SAMPLE_BEFORE, dac[0], dac[1])
    return {"direct_zero": zero, "direct_step": (q[1] - q[0]) / ELEMENTS, "dac_delay": delay}


def interpolate(times, values, instant):
    if not times[0] <= instant <= times[-1]:
        raise ngspice.SimulationError(f"{instant:.4g} s lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (instant - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def live_strips(netlist):
    """The strips of both R_in and of DAC elements 0 to 5, which the noise deck connects. Chains are
    walked as drawn, so a resistor with a wrong count of strips still reaches the model."""
    found = strips.core_strips(netlist)
    live = [name for name, nets in found.items() if set(nets) in ({"cp", "vgp"}, {"cn", "vgn"})]
    for element in range(ELEMENTS - 1):
        for side in "pn":
            live += strips.chain(found, f"xdac_xe{element}_a{side}", f"vg{side}")
    return live


def core_noise(where, resistance):
    """Input noise density of the extracted core, its own chopper included, behind the plate and
    switchbox as a noiseless source, with the chopper straight. The crossed state reads within 0.05%
    of it at tt and ss_cold, so it is not run."""
    return noise.density(where, resistance, True, live_strips(where.netlist.read_text()))
