"""Record the codes that drive the front-end benches: the whole channel at zero and +-15 mV."""

from concurrent.futures import ThreadPoolExecutor

from wrachop import decks, logic, ngspice

HEADER = """# THERM words and demodulator weights of the lead-in and one spin, written by
# bench/record.py (make record-codes) from the whole channel on transistors, the core
# extracted, at {corner},
# field {field:g} V, plate offset sign +1. One line a word: count, THERM, weight.
"""


def record(where, case, field):
    folder = where.folder / case
    folder.mkdir(exist_ok=True)
    vvp = logic.build_cosim(folder)
    stop = decks.launch(decks.LEAD + decks.SPIN) + 1e-9
    probes = f".save i(vhb)\n.meas tran ibias avg i(vhb) from={decks.spin_start():.10g} to={stop:.10g}"
    body = decks.modulator(logic.cosim_netlist(vvp, run_folder=folder), field, 1, stop, probes)
    text = ngspice.deck(where, f"whole channel, {case} field", body, ["integ2", "flash", "modulator", "hall_plate"])
    ngspice.run(text, "record", folder)
    records = logic.read_log(folder / "logic_log.txt")[:decks.LEAD + decks.SPIN]
    if len(records) != decks.LEAD + decks.SPIN or records[decks.LEAD].count != 0:
        raise ngspice.SimulationError(f"{case}: the log does not hold the lead-in and a spin")
    lines = [HEADER.format(corner=where.name, field=field)]
    lines += [f"{record.count} {record.therm:07b} {record.weight}\n" for record in records]
    (ngspice.ROOT / "tests" / "cases" / f"frontend_{case}.txt").write_text("".join(lines))
    print(f"{case}_words = {len(records)}")


def main():
    where = ngspice.corner()
    # one ngspice a field, each in its own folder
    with ThreadPoolExecutor(len(decks.CASES)) as pool:
        for done in [pool.submit(record, where, case, field) for case, field in decks.CASES.items()]:
            done.result()


if __name__ == "__main__":
    ngspice.bench(main)
