"""The direct path's step follows VDDA, since the retime drivers swing the whole supply. The model
runs with the block simulations of this corner and the step and its zero scaled to each end of the
supply range: SNDR at -1 dBFS, and the quantizer input's distance from full code at full-scale
field on the plate offset of 125 C, of each sign."""

from wrachop import blocks, loopfilter, model, ngspice

SUPPLIES = (1.62, 1.98)
FIELD = 15e-3
# the plate offset at 125 C, the largest of the range
HOT_OFFSET = 12.1e-3
CODES = 3


def at_supply(parameters, vdd, corner_vdd):
    changed = dict(parameters)
    for name in ("direct_step", "direct_zero"):
        changed[name] = parameters[name] * vdd / corner_vdd
    return changed


def margin(parameters, folder, sign, seed):
    changed = dict(parameters, plate_offset=sign * HOT_OFFSET)
    trace_file = folder / "trace.txt"
    model.run(changed, folder, sign * FIELD, 0.0, 0.0, CODES, seed, trace=trace_file)
    trace = model.read_trace(trace_file)
    rising = trace["rising"] == 1
    return loopfilter.full_code_margin(trace["quantizer"][rising], parameters["threshold_7"], parameters["threshold_1"])


def main():
    where = ngspice.corner()
    parameters = blocks.parameters(where, where.folder)
    for vdd in SUPPLIES:
        name = f"{round(vdd * 100)}"
        changed = at_supply(parameters, vdd, where.vdd)
        folder = where.folder / f"vdda_{name}"
        folder.mkdir(exist_ok=True)
        print(f"direct_step_mv_{name} = {changed['direct_step'] * 1e3:.3f}")
        result = model.sndr(changed, folder / "sndr", seed=where.seed)
        print(f"sndr_db_{name} = {result['sndr_db']:.2f}")
        margins = []
        for sign in (1, -1):
            side = folder / ("positive" if sign > 0 else "negative")
            side.mkdir(exist_ok=True)
            margins.append(margin(changed, side, sign, where.seed))
        print(f"full_code_margin_mv_{name} = {min(margins) * 1e3:.2f}")


if __name__ == "__main__":
    ngspice.bench(main)
