"""The resistor strips of the extracted core, grouped by the resistor they build."""

import re

from wrachop import BenchError

ELEMENTS = 7
R_IN_STRIPS = 9
R_E_STRIPS = 7
SUBCKT = re.compile(r"^\.subckt\s+core\b.*?^\.ends\b", re.I | re.M | re.S)
STRIP = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po\S*", re.I | re.M)


class StripError(BenchError):
    pass


def core_strips(netlist):
    """Instance name and its two nets for each res_high_po of the core subcircuit, in lower case."""
    found = SUBCKT.search(netlist)
    if not found:
        raise StripError("the netlist has no .subckt core")
    return {name.lower(): (first.lower(), second.lower()) for name, first, second in STRIP.findall(found.group(0))}


def group(strips):
    """R_in strips of each side and the chain of strips of each DAC resistor, walked from the
    element's labelled node to the virtual ground. Dummies (both ends on VSSA) and the
    strips of other blocks are left out. Every resistor must have its own count of strips."""
    groups = {}
    for side, (source, ground) in {"p": ("cp", "vgp"), "n": ("cn", "vgn")}.items():
        groups[f"r_in_{side}"] = sorted(name for name, nets in strips.items() if set(nets) == {source, ground})
        for element in range(ELEMENTS):
            groups[f"dac{element}_{side}"] = chain(strips, f"xdac_xe{element}_a{side}", f"vg{side}")
    for name, members in groups.items():
        wanted = R_IN_STRIPS if name.startswith("r_in") else R_E_STRIPS
        if len(members) != wanted:
            raise StripError(f"{name} has {len(members)} strips, not {wanted}")
    return groups


def chain(strips, start, end):
    """The strips in series from net start to net end, through nets that join exactly two strips."""
    path, net, used = [], start, set()
    while net != end:
        nexts = [name for name, nets in strips.items() if net in nets and name not in used]
        if len(nexts) != 1 or len(path) > 2 * R_E_STRIPS:
            raise StripError(f"the chain from {start} to {end} branches or breaks at {net}")
        name = nexts[0]
        first, second = strips[name]
        net = second if first == net else first
        used.add(name)
        path.append(name)
    return path


def silent(contributions, names):
    """The strips whose noise at the output is not above zero; a strip with no figure fails."""
    missing = [name for name in names if name not in contributions]
    if missing:
        raise StripError(f"no noise figure for {', '.join(missing[:5])}")
    return [name for name in names if not contributions[name] > 0]


def extracted(netlist):
    """The count of resistor strips in the core, which must be the flat netlist extracted from
    its layout: the schematic's core holds the DAC as subcircuits, so its chains cannot be walked."""
    return sum(len(members) for members in group(core_strips(netlist)).values())


def ground_currents(netlist):
    """Current vectors of the strips that end on a virtual ground, each with the sign that counts
    it into the differential charge (positive into VGP, negative into VGN): the R_in strips, and
    the last strip of each DAC resistor. A body's current flows from its head end to its other end."""
    strips = core_strips(netlist)
    groups = group(strips)
    found = {"input": [], "dac": []}
    for side, polarity in (("p", 1), ("n", -1)):
        ground = f"vg{side}"
        ends = [("input", name) for name in groups[f"r_in_{side}"]]
        ends += [("dac", groups[f"dac{element}_{side}"][-1]) for element in range(ELEMENTS)]
        for kind, name in ends:
            first, second = strips[name]
            if ground not in (first, second):
                raise StripError(f"{name} does not end on {ground}")
            found[kind].append((f"@r.xcore.{name}.x0.rbody[i]", polarity if second == ground else -polarity))
    return found
