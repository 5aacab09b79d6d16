from wrachop import decks, logic, ngspice, strips, therm

FIELD = 15e-3
NODES = ("v1p", "v1n", "v2p", "v2n")
BITS = [f"v(therm{index})" for index in range(7)]
QUANTIZER = ["v(xmod.qp)", "v(xmod.qn)"]
# the comparators sample on the rising edge; the kickback right at it is not the input they saw
SAMPLE_BEFORE = 0.2e-9


def window():
    start = decks.spin_start()
    return start, start + decks.STEP * decks.CLOCK


def probes(start, stop):
    lines = [".save " + " ".join(BITS + QUANTIZER) + " " + " ".join(f"v(xmod.{node})" for node in NODES)
             + " v(xmod.xflash.l0) v(xmod.xflash.l6)"]
    # comparator 7 trips at L6 - L0, comparator 1 at L0 - L6; par() in a measure would need
    # its own saved vector, so the taps are averaged apart
    for tap in ("l0", "l6"):
        lines.append(f".meas tran {tap}_mean avg v(xmod.xflash.{tap}) from={start:.10g} to={stop:.10g}")
    for node in NODES:
        lines.append(f".meas tran {node}_max max v(xmod.{node}) from={start:.10g} to={stop:.10g}")
        lines.append(f".meas tran {node}_min min v(xmod.{node}) from={start:.10g} to={stop:.10g}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata therm.txt " + " ".join(BITS + QUANTIZER), "quit", ".endc"]
    return "\n".join(lines)


def run(where, sign):
    folder = where.folder / ("positive" if sign > 0 else "negative")
    folder.mkdir(exist_ok=True)
    vvp = logic.build_cosim(folder)
    start, stop = window()
    # field and plate offset of one sign put the extreme in phase 0, entered from the
    # opposite chop state of the lead-in, so both signs run equally long
    body = decks.modulator(logic.cosim_netlist(vvp, run_folder=folder), sign * FIELD, sign, stop, probes(start, stop))
    text = ngspice.deck(where, "overload at full-scale field", body, ["integ2", "flash", "modulator", "hall_plate"])
    found = ngspice.values(ngspice.run(text, "overload", folder))
    lows = ngspice.need(found, *(f"{node}_min" for node in NODES))
    highs = ngspice.need(found, *(f"{node}_max" for node in NODES))
    low_tap, high_tap = ngspice.need(found, "l0_mean", "l6_mean")
    full_code = high_tap - low_tap
    headroom = min(min(lows), where.vdd - max(highs))

    clocks = round((stop - start) / decks.CLOCK)
    first = decks.rising(round(start / decks.CLOCK))
    words = therm.read_therm(folder / "therm.txt", BITS + QUANTIZER, decks.CLOCK, first, 2e-9, where.vdd, bits=BITS, count=clocks)
    times, columns = therm.read_columns(folder / "therm.txt", BITS + QUANTIZER)
    margin = therm.full_code_margin(times, columns[QUANTIZER[0]], columns[QUANTIZER[1]], words.times, SAMPLE_BEFORE, full_code)
    return headroom, max(words.ones), min(words.ones), margin


def main():
    where = ngspice.corner()
    # kind models does not say which netlist a command bench ran, so the bench checks its core
    print(f"core_strips = {strips.extracted(where.netlist.read_text())}")
    for headroom, high, low, margin in [run(where, sign) for sign in (1, -1)]:
        print(f"headroom_mv = {headroom * 1e3:.2f}")
        print(f"code_high = {high}")
        print(f"code_low = {low}")
        print(f"full_code_margin_mv = {margin * 1e3:.2f}")


if __name__ == "__main__":
    ngspice.bench(main)
