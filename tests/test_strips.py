import pytest

from wrachop.strips import StripError, core_strips, extracted, ground_currents, group, silent

MODEL = "VSSA sky130_fd_pr__res_high_po_0p35 l=81.9"


def netlist(r_in=9, dac=7, broken=None):
    lines = [".subckt other A B", "X0 a b VSSA sky130_fd_pr__res_high_po_0p35 l=81.9", ".ends",
             ".subckt core VDDA VSSA SP SN"]
    count = 0

    def strip(first, second):
        nonlocal count
        lines.append(f"X{count} {first} {second} {MODEL}")
        count += 1

    for side in "pn":
        for _ in range(r_in):
            strip(f"c{side}", f"vg{side}")
        for element in range(7):
            nets = [f"xdac_xe{element}_a{side}"] + [f"net_{element}_{side}_{k}" for k in range(1, dac)] + [f"vg{side}"]
            for index, (first, second) in enumerate(zip(nets, nets[1:])):
                if broken == (element, side) and index == 3:
                    continue
                strip(first, second)
    strip("VSSA", "VSSA")
    strip("xota_zp", "xota_d1p")
    lines.append(".ends")
    return "\n".join(lines)


def test_groups_of_the_core():
    strips = core_strips(netlist())
    groups = group(strips)
    assert len(groups) == 16
    assert len(groups["r_in_p"]) == 9 and len(groups["r_in_n"]) == 9
    assert all(len(groups[f"dac{k}_{side}"]) == 7 for k in range(7) for side in "pn")
    # a dummy and another block's resistor belong to no group
    named = {name for members in groups.values() for name in members}
    assert len(named) == 116 and len(strips) == 118


def test_only_the_core_subcircuit_is_read():
    assert "x0" in core_strips(netlist()) and len(core_strips(netlist())) == 118


@pytest.mark.parametrize("text", [netlist(r_in=8), netlist(dac=6), netlist(broken=(3, "n")), ".subckt ota1 A\n.ends"])
def test_wrong_strips_fail(text):
    with pytest.raises(StripError):
        group(core_strips(text))


def test_silent_strips():
    noise = {"x1": 1e-9, "x2": 0.0, "x3": -1e-12, "x4": 2e-9}
    assert silent(noise, ["x4", "x2", "x1", "x3"]) == ["x2", "x3"]
    assert silent(noise, ["x1", "x4"]) == []


def test_silent_needs_every_figure():
    with pytest.raises(StripError):
        silent({"x1": 1e-9}, ["x1", "x5"])


def test_extracted_core_counts_its_strips():
    assert extracted(netlist()) == 116


def test_schematic_core_is_not_taken_for_extracted():
    schematic = "\n".join([".subckt core VDDA VSSA SP SN", "xrinp CP VGP VSSA core_rin",
                            "xdac VSSA VREFP VREFN VGP VGN dac", ".ends core",
                            ".subckt core_rin A B VSSA"] + [f"xs{k} A B VSSA sky130_fd_pr__res_high_po w=0.35 l=81.9" for k in range(9)]
                           + [".ends core_rin"])
    with pytest.raises(StripError):
        extracted(schematic)


def test_ground_currents_count_into_each_virtual_ground():
    found = ground_currents(netlist())
    assert len(found["input"]) == 18 and len(found["dac"]) == 14
    # every strip here runs towards its virtual ground, so P counts plus and N minus
    signs = {vector: sign for vector, sign in found["input"] + found["dac"]}
    assert signs["@r.xcore.x0.x0.rbody[i]"] == 1
    assert sum(sign for _, sign in found["input"]) == 0
    assert sorted({sign for _, sign in found["dac"]}) == [-1, 1]
    # the DAC's strip is the one on the virtual ground, the last of its chain
    assert "@r.xcore.x15.x0.rbody[i]" in signs and "@r.xcore.x9.x0.rbody[i]" not in signs


def test_ground_currents_follow_a_strip_drawn_the_other_way():
    text = netlist().replace("X0 cp vgp", "X0 vgp cp")
    signs = dict(ground_currents(text)["input"])
    assert signs["@r.xcore.x0.x0.rbody[i]"] == -1 and signs["@r.xcore.x1.x0.rbody[i]"] == 1


def test_ground_currents_need_the_core():
    with pytest.raises(StripError):
        ground_currents(netlist(r_in=8))

