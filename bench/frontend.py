import sys

import numpy

from wrachop import decks, frontend, logic, ngspice, scale, strips, therm

DRIFT_LIMIT = 10e-3
DRIFT_WINDOW = 32
# ota1 keeps most of its gain out to 1.25 V differential at ss_cold
SWING_LIMIT = 0.8
# a third pass runs only where the second still drifts
PASSES = 3
SAMPLE_BEFORE = 1e-9
PROBED = ["v(v1p)", "v(v1n)", "v(xcore.vgp)", "v(xcore.vgn)"]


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


def transient(field, elements, counts, stop):
    return "\n".join([
        circuit(field, drive(elements, counts)),
        ".ic v(v1p)={vdd/2} v(v1n)={vdd/2} v(xcore.vgp)=0.2 v(xcore.vgn)=0.2",
        decks.OPTIONS,
        ".save i(vhb) " + " ".join(PROBED),
        f".tran 0.1n {stop:.10g} 0 5n",
        f".meas tran ibias avg i(vhb) from={decks.spin_start():.10g} to={stop:.10g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata charge.txt " + " ".join(PROBED),
        "* in batch mode ngspice runs the analysis again after the control block unless it quits",
        "quit",
        ".endc",
    ])


def run_pass(where, name, field, elements, counts):
    folder = where.folder / name
    folder.mkdir(exist_ok=True)
    stop = decks.launch(len(elements)) + 1e-9
    text = ngspice.deck(where, f"front end, {name}", transient(field, elements, counts, stop), ["hall_plate"])
    found = ngspice.values(ngspice.run(text, "frontend", folder))
    (ibias,) = ngspice.need(found, "ibias")

    times, columns = therm.read_columns(folder / "charge.txt", PROBED)
    instants = [decks.launch(record) - SAMPLE_BEFORE for record in range(len(elements) + 1)]
    if instants[-1] > times[-1]:
        raise ngspice.SimulationError(f"{name}: the run ends before the last sample")
    sample = {key: numpy.interp(instants, times, values) for key, values in columns.items()}
    # V' = V1 + V(VGP) - V(VGN) is the differential charge on C1 over C1
    total = sample["v(v1p)"] - sample["v(v1n)"] + sample["v(xcore.vgp)"] - sample["v(xcore.vgn)"]
    v1 = sample["v(v1p)"] - sample["v(v1n)"]
    return list(total), list(v1), abs(ibias)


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


def difference(after, before):
    return [late - early for late, early in zip(after, before)]


def measure(where, case, unit, dc):
    field = decks.CASES[case]
    rows = read_case(case)
    counts = [count for count, _, _ in rows]
    weights = [weight for _, _, weight in rows]
    elements = [bin(word).count("1") for _, word, _ in rows]
    chop = [1 if (count >> 8) % 2 == 0 else -1 for count in counts]
    k1 = frontend.k1(unit["r_in"], unit["source"], unit["c1"], decks.CLOCK)
    spin = slice(decks.LEAD, decks.LEAD + decks.SPIN)

    # the recorded code balances the DC and the chopped field of its own corner; move both
    # to this corner's before the first pass
    levels = [frontend.level(count) for count in elements[spin]]
    held = sum(levels) / decks.SPIN
    chopped = sum(sign * value for sign, value in zip(chop[spin], levels)) / decks.SPIN
    shifts = [(dc / unit["v_u"] - held + sign * (field / unit["v_u"] - chopped)) / 2 for sign in chop]
    elements = frontend.corrected(elements, shifts)

    # then what each pass shows, held and chopped, until V1 holds still
    # one element more on one word lowers V1 on every later sample by this much, in the
    # charge balance; from the third pass on, the two passes before measure it
    model = -2 * k1 * unit["v_u"]
    per_element = model
    signs = [1, -1, 1, -1]
    previous = None
    for number in range(1, PASSES + 1):
        charge, v1, ibias = run_pass(where, f"{case}_pass{number}", field, elements, counts)
        signed = sum(frontend.step_rises(v1, decks.LEAD, decks.STEP, 4, DRIFT_WINDOW))
        drift = abs(signed)
        print(f"{case}_pass{number}_drift_mv = {signed * 1e3:.3f}")
        if number == PASSES or number > 1 and drift <= DRIFT_LIMIT:
            break
        if previous:
            since = difference(elements, previous[1])
            per_element = frontend.element_gain(model, previous[0], signed, since, decks.LEAD, decks.STEP, 4, DRIFT_WINDOW)
            print(f"{case}_pass{number + 1}_element_gain = {per_element / model:.3f}")
        previous = (signed, elements)
        rises = frontend.step_rises(charge, decks.LEAD, decks.STEP, 4, DRIFT_WINDOW)
        held = sum(rises) / decks.SPIN
        chopped = sum(sign * rise for sign, rise in zip(signs, rises)) / decks.SPIN
        # what is left is a fraction of an element a step: first order adds it as lone
        # elements, with no idle pairs whose transitions would add charge of their own
        elements = frontend.corrected(elements, [-(held + sign * chopped) / per_element for sign in chop], order=1)
        # the corrector resolves whole element-words, each worth several times the drift
        # allowed; the remainder goes on one word of the last window
        change = difference(elements, previous[1])
        expected = signed + per_element * frontend.window_drift(change, decks.LEAD, decks.STEP, 4, DRIFT_WINDOW)
        elements, expected = frontend.place_remainder(elements, expected, per_element, decks.LEAD, decks.STEP, 4, DRIFT_WINDOW)
        print(f"{case}_pass{number + 1}_expected_drift_mv = {expected * 1e3:.3f}")

    peak = max(map(abs, v1[spin]))
    print(f"{case}_passes = {number}")
    print(f"{case}_v1_drift_mv = {drift * 1e3:.3f}")
    print(f"{case}_v1_peak_mv = {peak * 1e3:.1f}")
    if peak > SWING_LIMIT:
        raise ngspice.SimulationError(f"{case}: V1 reaches {peak * 1e3:.0f} mV, out of its linear range")
    if drift > DRIFT_LIMIT:
        raise ngspice.SimulationError(f"{case}: V1 drifts {drift * 1e3:.1f} mV over the spin after {number} passes, more than {DRIFT_LIMIT * 1e3:g} mV")

    # the input from the charge on C1, weighted by the demodulator's own weights over the spin
    levels = [frontend.level(count) for count in elements[spin]]
    value = frontend.reading(levels, weights[spin], frontend.steps(charge[decks.LEAD:]), k1, unit["v_u"])
    emf = field * ibias / 200e-6
    return value, emf


def main():
    where = ngspice.corner()
    if sys.argv[1:] not in (["offset"], ["gain"]):
        raise ngspice.SimulationError("give offset or gain")
    # kind models does not say which netlist a command bench ran, so the bench checks its core
    print(f"core_strips = {strips.extracted(where.netlist.read_text())}")
    unit = scale.unit_scale(where, where.folder)
    dc = dc_input(where, "dc")
    print(f"dc_input_mv = {dc * 1e3:.4f}")
    if sys.argv[1] == "offset":
        value, _ = measure(where, "zero", unit, dc)
        print(f"offset_uv = {abs(value) * 1e6:.3f}")
        print(f"offset_signed_uv = {value * 1e6:.3f}")
    else:
        (plus, emf_plus), (minus, emf_minus) = [measure(where, case, unit, dc) for case in ("plus", "minus")]
        gain = (plus - minus) / (emf_plus - emf_minus)
        print(f"gain = {gain:.6f}")
        print(f"gain_error_pct = {abs(gain - 1) * 100:.4f}")


if __name__ == "__main__":
    ngspice.bench(main)
