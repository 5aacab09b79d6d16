import dataclasses
import sys

import numpy

from wrachop import decks, frontend, logic, ngspice, scale, strips, therm

# the reading takes ota1's virtual-ground error as it is, so V1 need only stay in its linear range
# over the spin; a second pass runs only where the first drifts further
DRIFT_LIMIT = 150e-3
DRIFT_WINDOW = 32
# ota1 keeps most of its gain out to 1.25 V differential at ss_cold
SWING_LIMIT = 0.8
PASSES = 2
SAMPLE_BEFORE = 1e-9
PROBED = ["v(v1p)", "v(v1n)", "v(xcore.vgp)", "v(xcore.vgn)"]
# a known input of the order of the offset row, and 0.3% of full scale on top of each gain field
KNOWN_OFFSET = 20e-6
KNOWN_GAIN = 0.003
# device bypass in the offset runs only, where it moves the reading by under 0.5 uV at every
# corner (offset-readback runs the same spin without it)
BYPASS = " bypass=1"


def read_case(name):
    """Counts, THERM words and weights of a recorded lead-in and spin."""
    path = ngspice.ROOT / "tests" / "cases" / f"frontend_{name}.txt"
    if not path.is_file():
        raise ngspice.SimulationError(f"no recorded code {path}; make record-codes writes it")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or len(fields[1]) != 7 or set(fields[1]) - {"0", "1"}:
            raise ngspice.SimulationError(f"{path}:{number}: expected count, seven bits and weight")
        rows.append((int(fields[0]), int(fields[1], 2), int(fields[2])))
    if len(rows) != decks.LEAD + decks.SPIN:
        raise ngspice.SimulationError(f"{path} holds {len(rows)} words, not {decks.LEAD + decks.SPIN}")
    if rows[0][0] != logic.RESET_COUNT or rows[decks.LEAD][0] != 0:
        raise ngspice.SimulationError(f"{path} does not begin with the lead-in before a spin")
    # the weights were logged by the demodulator itself; each must be the weight of its word's count
    for count, _, weight in rows:
        if weight != logic.weight(count):
            raise ngspice.SimulationError(f"{path}: weight {weight} at count {count}, the demodulator gives {logic.weight(count)}")
    return rows


def pwl(name, levels, delay):
    """A PWL source that holds each record's level from its launch edge, with 0.2 ns edges."""
    points = ["0 {vdd}" if levels[0] else "0 0"]
    for record in range(1, len(levels)):
        if levels[record] != levels[record - 1]:
            edge = decks.launch(record) + delay
            low, high = ("0", "{vdd}") if levels[record] else ("{vdd}", "0")
            points.append(f"{edge:.10g} {low} {edge + 0.2e-9:.10g} {high}")
    return f"v{name} {name}_src 0 pwl(" + " ".join(points) + ")"


def drive(elements, counts):
    """T and TB 0.3 ns after each launch edge as the retiming flip-flops drive them, and the
    switch phases 0.2 ns after it as the logic does."""
    lines = []
    for bit in range(7):
        high = [bit < count for count in elements]
        lines += [pwl(f"t{bit}", high, 0.3e-9), pwl(f"tb{bit}", [not level for level in high], 0.3e-9)]
    phases = [count >> 8 for count in counts]
    for phase in range(4):
        lines.append(pwl(f"ph{phase}", [value == phase for value in phases], 0.2e-9))
    lines.append(pwl("chop", [value % 2 == 0 for value in phases], 0.2e-9))
    return "\n".join(lines)


def hold():
    """Phase 0 with the chopper straight, and a DAC that adds no current: one element open
    (both switches off), three high and three low."""
    levels = {"ph0": 1, "ph1": 0, "ph2": 0, "ph3": 0, "chop": 1}
    levels |= {f"t{bit}": int(bit < 3) for bit in range(7)} | {f"tb{bit}": int(3 <= bit < 6) for bit in range(7)}
    return "\n".join(f"v{name} {name}_src 0 {'{vdd}' if high else '0'}" for name, high in levels.items())


def circuit(field, sources):
    """The front end, identical in every deck of one sample so that every deck draws the
    same mismatch; only the sources differ. vx in series with SP is 0 V but in the DC search."""
    bits = " ".join(f"t{index}" for index in range(7))
    complements = " ".join(f"tb{index}" for index in range(7))
    gates = [f"r{name} {name}_src {name} 100" for name in [f"t{bit}" for bit in range(7)] + [f"tb{bit}" for bit in range(7)]
             + [f"ph{phase}" for phase in range(4)] + ["chop"]]
    return "\n".join([
        decks.supplies(),
        decks.plate(field, 1),
        "xbias vdda 0 ibota1 ibota2 iblad vcm bias",
        "rib2 ibota2 0 50k",
        "ribl iblad 0 50k",
        "xdrv vdda 0 ph0 ph1 ph2 ph3 chop bi0 bi1 bi2 bi3 bo0 bo1 bo2 bo3 sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 chd chx drivers",
        "xsb 0 hbias h0 h1 h2 h3 spsb sn bi0 bi1 bi2 bi3 bo0 bo1 bo2 bo3 sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3 switchbox",
        "vx sp spsb dc 0",
        "cwsp sp 0 50f",
        "cwsn sn 0 50f",
        f"xcore vdda 0 vrefp vrefn sp sn chd chx {bits} {complements} v1p v1n vcm ibota1 core",
        "* next stage: r2 into the virtual ground of ota2 and the sum resistor, both near mid-supply",
        "vmid mid 0 {vdd/2}",
        "rlp v1p mid 63k",
        "rln v1n mid 63k",
        *gates,
        sources,
    ])


def transient(field, elements, counts, stop, currents, options):
    return "\n".join([
        circuit(field, drive(elements, counts)),
        ".ic v(v1p)={vdd/2} v(v1n)={vdd/2} v(xcore.vgp)=0.2 v(xcore.vgn)=0.2",
        options,
        ".save i(vhb) " + " ".join(PROBED + currents),
        f".tran 0.1n {stop:.10g} 0 5n",
        f".meas tran ibias avg i(vhb) from={decks.spin_start():.10g} to={stop:.10g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata charge.txt " + " ".join(PROBED + currents),
        "* in batch mode ngspice runs the analysis again after the control block unless it quits",
        "quit",
        ".endc",
    ])


@dataclasses.dataclass
class Pass:
    """One transient of the front end, sampled at every clock of the lead-in and the spin."""
    v1: list
    grounds: list
    inputs: list
    dacs: list
    ibias: float


def run_pass(where, name, field, elements, counts, options):
    folder = where.folder / name
    folder.mkdir(exist_ok=True)
    stop = decks.launch(len(elements)) + 1e-9
    probes = strips.ground_currents(where.netlist.read_text())
    currents = [vector for kind in ("input", "dac") for vector, _ in probes[kind]]
    text = ngspice.deck(where, f"front end, {name}", transient(field, elements, counts, stop, currents, options), ["hall_plate"])
    found = ngspice.values(ngspice.run(text, "frontend", folder))
    (ibias,) = ngspice.need(found, "ibias")

    times, columns = therm.read_columns(folder / "charge.txt", PROBED + currents)
    instants = [decks.launch(record) - SAMPLE_BEFORE for record in range(len(elements) + 1)]
    if instants[-1] > times[-1]:
        raise ngspice.SimulationError(f"{name}: the run ends before the last sample")
    v1 = list(numpy.interp(instants, times, columns["v(v1p)"]) - numpy.interp(instants, times, columns["v(v1n)"]))
    ground = [positive - negative for positive, negative in zip(columns["v(xcore.vgp)"], columns["v(xcore.vgn)"])]
    grounds = [value / decks.CLOCK for value in frontend.clock_integrals(times, ground, instants)]

    def charge(kind):
        total = numpy.zeros(len(times))
        for vector, sign in probes[kind]:
            total += sign * numpy.asarray(columns[vector])
        return frontend.clock_integrals(times, total, instants)

    return Pass(v1, grounds, charge("input"), charge("dac"), abs(ibias))


def dc_input(where, name):
    """The DC at the modulator input that the DAC must cancel: plate offset after the chopper
    and every offset of the core referred to the input, from the source that centres V1."""
    text = ngspice.deck(where, "front end at DC", circuit(0.0, hold()), ["hall_plate"])
    spice = ngspice.Pipe(text, name, where.folder)
    try:
        offset, _ = spice.centre("vx", "v(v1p)-v(v1n)", -40e-3, 40e-3, 2e-3)
    finally:
        spice.close()
    return -offset


def first_code(case, unit, dc, field):
    """The recorded code with its held mean moved to this corner's DC input and its chopped part
    to this corner's field, both in units of this corner's v_u."""
    rows = read_case(case)
    counts = [count for count, _, _ in rows]
    elements = [bin(word).count("1") for _, word, _ in rows]
    chop = [1 if (count >> 8) % 2 == 0 else -1 for count in counts]
    spin = slice(decks.LEAD, decks.LEAD + decks.SPIN)
    levels = [frontend.level(count) for count in elements[spin]]
    held = sum(levels) / decks.SPIN
    chopped = sum(sign * value for sign, value in zip(chop[spin], levels)) / decks.SPIN
    shifts = [(dc / unit["v_u"] - held + sign * (field / unit["v_u"] - chopped)) / 2 for sign in chop]
    return counts, [weight for _, _, weight in rows], frontend.corrected(elements, shifts)


def measure(where, case, unit, dc, field, options=decks.OPTIONS, name=None):
    """Input and loop readings of one spin, with the EMF the plate gave."""
    name = name or case
    counts, weights, elements = first_code(case, unit, dc, field)
    spin = slice(decks.LEAD, decks.LEAD + decks.SPIN)
    k1 = frontend.k1(unit["r_in"], unit["source"], unit["c1"], decks.CLOCK)
    for number in range(1, PASSES + 1):
        run = run_pass(where, f"{name}_pass{number}", field, elements, counts, options)
        drift = sum(frontend.step_rises(run.v1, decks.LEAD, decks.STEP, 4, DRIFT_WINDOW))
        print(f"{name}_pass{number}_drift_mv = {drift * 1e3:.3f}")
        if abs(drift) <= DRIFT_LIMIT or number == PASSES:
            break
        # only the held mean is corrected: the chopped part is the reading itself
        elements = frontend.corrected(elements, frontend.held_shift(drift, k1, unit["v_u"], decks.SPIN), order=1)

    peak = max(map(abs, run.v1[spin]))
    print(f"{name}_passes = {number}")
    print(f"{name}_v1_drift_mv = {abs(drift) * 1e3:.3f}")
    print(f"{name}_v1_peak_mv = {peak * 1e3:.1f}")
    if peak > SWING_LIMIT:
        raise ngspice.SimulationError(f"{name}: V1 reaches {peak * 1e3:.0f} mV, out of its linear range")
    if abs(drift) > DRIFT_LIMIT:
        raise ngspice.SimulationError(f"{name}: V1 drifts {abs(drift) * 1e3:.1f} mV over the spin after {number} passes, more than {DRIFT_LIMIT * 1e3:g} mV")

    r_total = 2 * unit["r_in"] + unit["source"]
    applied = frontend.input_reading(weights[spin], run.inputs[spin], run.grounds[spin], r_total, decks.CLOCK)
    levels = [frontend.level(count) for count in elements[spin]]
    loop = frontend.loop_reading(levels, weights[spin], run.inputs[spin], run.dacs[spin], run.grounds[spin],
                                 r_total, unit["strip"] * scale.R_E_STRIPS, unit["v_u"], decks.CLOCK)
    return Reading(applied, loop, field * run.ibias / 200e-6)


@dataclasses.dataclass
class Reading:
    applied: float
    loop: float
    emf: float


def gain(where, unit, dc, scale_by=1.0, suffix=""):
    plus, minus = [measure(where, case, unit, dc, scale_by * decks.CASES[case], name=case + suffix) for case in ("plus", "minus")]
    return (plus.loop - minus.loop) / (plus.emf - minus.emf), plus, minus


def main():
    where = ngspice.corner()
    modes = ("offset", "offset-readback", "gain", "gain-readback")
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        raise ngspice.SimulationError(f"give one of {', '.join(modes)}")
    mode = sys.argv[1]
    # kind models does not say which netlist a command bench ran, so the bench checks its core
    print(f"core_strips = {strips.extracted(where.netlist.read_text())}")
    unit = scale.unit_scale(where, where.folder)
    dc = dc_input(where, "dc")
    print(f"dc_input_mv = {dc * 1e3:.4f}")

    if mode.startswith("offset"):
        zero = measure(where, "zero", unit, dc, 0.0, decks.OPTIONS + BYPASS)
        print(f"offset_uv = {abs(zero.applied) * 1e6:.3f}")
        print(f"offset_signed_uv = {zero.applied * 1e6:.3f}")
        # the DAC's share in this one code, a term of its mismatch that the loop's own code
        # does not repeat from spin to spin; printed, not added
        print(f"dac_term_uv = {(zero.loop - zero.applied) * 1e6:.3f}")
        if mode == "offset-readback":
            known = measure(where, "zero", unit, dc, KNOWN_OFFSET, decks.OPTIONS + BYPASS, name="known")
            exact = measure(where, "zero", unit, dc, 0.0, name="exact")
            error = known.applied - zero.applied - known.emf
            print(f"known_emf_uv = {known.emf * 1e6:.4f}")
            print(f"readback_error_signed_uv = {error * 1e6:.4f}")
            print(f"readback_error_uv = {abs(error) * 1e6:.4f}")
            print(f"bypass_shift_uv = {abs(zero.applied - exact.applied) * 1e6:.4f}")
        return

    value, plus, minus = gain(where, unit, dc)
    print(f"gain = {value:.6f}")
    print(f"gain_error_pct = {abs(value - 1) * 100:.4f}")
    print(f"input_gain = {(plus.applied - minus.applied) / (plus.emf - minus.emf):.6f}")
    if mode == "gain-readback":
        # fields 0.3% larger must read as 0.3% more input, at the same gain
        scaled, _, _ = gain(where, unit, dc, 1 + KNOWN_GAIN, "_scaled")
        print(f"scaled_gain = {scaled:.6f}")
        print(f"gain_readback_error_pct = {abs(scaled - value) * 100:.4f}")


if __name__ == "__main__":
    ngspice.bench(main)
