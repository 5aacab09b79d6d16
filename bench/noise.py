from wrachop import ngspice, noise, scale, strips

# element 6 is the one held open
LIVE = ["r_in_p", "r_in_n"] + [f"dac{element}_{side}" for element in range(6) for side in "pn"]


def main():
    where = ngspice.corner()
    found = scale.switchbox_source(where, where.folder)
    print(f"source_ohm = {found['source']:.1f}")
    groups = strips.group(strips.core_strips(where.netlist.read_text()))
    live = [name for key in LIVE for name in groups[key]]
    worst = max(noise.density(where, found["source"], True, live), noise.density(where, found["source"], False, live))
    # the two R_in alone set a floor; a run below it has lost the noise of the poly resistors
    floor = noise.thermal_density(2 * found["r_in"], where.temp)
    if worst < floor:
        raise ngspice.SimulationError(f"{worst * 1e9:.2f} nV/rtHz is below the {floor * 1e9:.2f} nV/rtHz of R_in alone")
    print(f"density_nv = {worst * 1e9:.3f}")


if __name__ == "__main__":
    ngspice.bench(main)
