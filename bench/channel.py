from wrachop import blocks, decks, logic, model, ngspice, scale, strips

FIELD = 15e-3


def probes(start, stop):
    return f"""
.save i(vhb) i(vdda) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n)
.meas tran ibias avg i(vhb) from={start:.10g} to={stop:.10g}
.meas tran idda avg i(vdda) from={start:.10g} to={stop:.10g}
.meas tran v1_high max par('v(xmod.v1p)-v(xmod.v1n)') from={decks.RELEASE:.10g} to={stop:.10g}
.meas tran v1_low min par('v(xmod.v1p)-v(xmod.v1n)') from={decks.RELEASE:.10g} to={stop:.10g}
.meas tran v2_high max par('v(xmod.v2p)-v(xmod.v2n)') from={decks.RELEASE:.10g} to={stop:.10g}
.meas tran v2_low min par('v(xmod.v2p)-v(xmod.v2n)') from={decks.RELEASE:.10g} to={stop:.10g}
"""


def main():
    where = ngspice.corner()
    folder = where.folder
    # kind models does not say which netlist a command bench ran, so the bench checks its core
    print(f"core_strips = {strips.extracted(where.netlist.read_text())}")
    vvp = logic.build_cosim(folder)
    start = decks.spin_start()
    stop = start + decks.SPIN * decks.CLOCK
    body = decks.modulator(logic.cosim_netlist(vvp, run_folder=folder), FIELD, 1, stop,
                           probes(start, stop))
    text = ngspice.deck(where, "whole channel at full-scale field", body, ["integ2", "flash", "modulator", "hall_plate"])
    found = ngspice.values(ngspice.run(text, "channel", folder))
    ibias, idda, v1_high, v1_low, v2_high, v2_low = ngspice.need(found, "ibias", "idda", "v1_high", "v1_low", "v2_high", "v2_low")

    records = logic.read_log(folder / "logic_log.txt")
    # the weight of each live word must be the one of the count where its DAC pulse began
    slips = sum(record.weight != logic.weight(record.count) for record in records)
    result = logic.replay(records, folder / "replay", lead=decks.LEAD, spin=decks.SPIN, copies=3)
    if not result["weights_match"]:
        raise ngspice.SimulationError("the replayed weights differ from the live ones")

    unit = scale.unit_scale(where, folder)
    emf = FIELD * abs(ibias) / 200e-6
    expected = emf / unit["v_u"] * logic.K_IDEAL
    print(f"code = {result['code']}")
    print(f"code_expected = {expected:.2f}")
    print(f"v_u_mv = {unit['v_u'] * 1e3:.5f}")
    print(f"error_pct_fs = {abs(result['code'] - expected) / 16384 * 100:.4f}")
    print(f"idda_ma = {-idda * 1e3:.4f}")
    print(f"weight_slips = {slips}")
    print(f"v1_peak_mv = {max(abs(v1_high), abs(v1_low)) * 1e3:.2f}")
    print(f"v2_peak_mv = {max(abs(v2_high), abs(v2_low)) * 1e3:.2f}")

    # the model on the same input, with its parameters from block simulations at this corner
    parameters = blocks.parameters(where, folder)
    model_code = model.gain_code(parameters, folder, emf, seed=where.seed)
    print(f"model_code = {model_code:.2f}")
    print(f"model_gain_diff_pct = {abs(model_code - result['code']) / abs(result['code']) * 100:.4f}")


if __name__ == "__main__":
    ngspice.bench(main)
