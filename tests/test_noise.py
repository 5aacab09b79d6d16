import math
import re
from pathlib import Path

import pytest

from wrachop import ngspice, noise, scale
from wrachop.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]

# stand-ins for the kit and the cells: the plate's bridge reads 2 kOhm between opposite contacts,
# each on switch is 50 Ohm and each chopper switch 60 Ohm. The switches are behavioural sources,
# since ngspice's sw element reads its off resistance in AC.
STAND_INS = """
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r0 r0 r1 87.5k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c0 c0 c1 1.9p
.ends
.subckt switchbox vssa hbias h0 h1 h2 h3 sp sn bi0 bi1 bi2 bi3 bo0 bo1 bo2 bo3 sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3
{switches}
.ends
.subckt chopper vssa sp sn cp cn chd chx
{chopper}
.ends
"""


def switch(name, first, second, gate, resistance):
    return f"b{name} {first} {second} i = v({first}, {second}) * (v({gate}) > 0.9 ? {1 / resistance:g} : 1e-9)"


def cells():
    box = []
    for contact in range(4):
        box += [switch(f"bi{contact}", "hbias", f"h{contact}", f"bi{contact}", 50),
                switch(f"bo{contact}", f"h{contact}", "vssa", f"bo{contact}", 50),
                switch(f"sp{contact}", f"h{contact}", "sp", f"sp{contact}", 50),
                switch(f"sn{contact}", f"h{contact}", "sn", f"sn{contact}", 50)]
    chopper = [switch("d0", "sp", "cp", "chd", 60), switch("d1", "sn", "cn", "chd", 60),
               switch("x0", "sp", "cn", "chx", 60), switch("x1", "sn", "cp", "chx", 60)]
    return STAND_INS.replace("{switches}", "\n".join(box)).replace("{chopper}", "\n".join(chopper))


@pytest.fixture
def where(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells())
    return ngspice.Corner("tt", 1.8, 27.0, header, netlist, tmp_path, "", {})


# source resistance ahead of the core

def test_switchbox_source_leaves_the_chopper_out(where):
    found = scale.switchbox_source(where, where.folder)
    assert found["sources"] == pytest.approx([2000 + 2 * 50] * 4, rel=2e-3)
    assert found["source"] == pytest.approx(2100, rel=2e-3)
    assert found["r_in"] == pytest.approx(87.5e3 / 9, rel=1e-6)


def test_unit_scale_still_counts_the_schematic_chopper(where):
    found = scale.unit_scale(where, where.folder)
    assert found["source"] == pytest.approx(2000 + 2 * 50 + 2 * 60, rel=2e-3)
    assert found["v_u"] == pytest.approx(scale.v_u(87.5e3, found["source"]), rel=1e-12)


def test_switchbox_source_needs_the_switchbox(where):
    where.netlist.write_text(re.sub(r"\.subckt switchbox.*?\.ends\n", "", where.netlist.read_text(), flags=re.S))
    with pytest.raises(SimulationError):
        scale.switchbox_source(where, where.folder)


def test_ratio_deck_reads_the_source_where_the_core_begins():
    default, bare = scale.ratio_deck(), scale.ratio_deck(chopper=False)
    assert len(re.findall(r"^xch", default, re.M)) == 4
    assert "chopper" not in bare
    assert "v(cpp0)-v(cnp0)" in default
    assert "v(spp0)-v(snp0)" in bare
    assert re.findall(r"^it\S+ snp\d spp\d", bare, re.M) and not re.findall(r"^it\S+ cnp\d", bare, re.M)


# noise deck

def test_body_splits_a_noiseless_source_and_holds_no_schematic_chopper():
    text = noise.body(2100.0, True)
    assert re.search(r"^rsp spsrc sp 1050 noisy=0$", text, re.M)
    assert re.search(r"^rsn cmin sn 1050 noisy=0$", text, re.M)
    assert re.findall(r"^(x\S+)", text, re.M) == ["xbias", "xcore"]


def test_body_sets_the_chopper_state():
    straight, crossed = noise.body(2100.0, True), noise.body(2100.0, False)
    assert "vchd chd 0 {vdd}" in straight and "vchx chx 0 0" in straight
    assert "vchd chd 0 0" in crossed and "vchx chx 0 {vdd}" in crossed


def test_body_adds_no_dac_current():
    # three elements high, three low and one open
    text = noise.body(2100.0, True)
    bits = [re.search(rf"^vt{index} t{index} 0 (\S+)$", text, re.M).group(1) for index in range(7)]
    complements = [re.search(rf"^vtb{index} tb{index} 0 (\S+)$", text, re.M).group(1) for index in range(7)]
    assert bits == ["{vdd}"] * 3 + ["0"] * 4
    assert complements == ["0"] * 3 + ["{vdd}"] * 3 + ["0"]


class Probe:
    def __init__(self, readings):
        self.readings = readings

    def value(self, expression):
        if expression not in self.readings:
            raise SimulationError(f"'{expression}' gave no number")
        return self.readings[expression]


def operating_point(d1p=0.9, d1n=0.91, vcm=0.9):
    return {"v(xcore.xota_d1p)": d1p, "v(xcore.xota_d1n)": d1n, "v(vcm)": vcm}


def test_operating_point_passes_a_balanced_stage():
    noise.check_operating_point(Probe(operating_point()), 1.8)


@pytest.mark.parametrize("readings", [operating_point(d1n=0.96), operating_point(d1p=0.1, d1n=0.1),
                                      operating_point(d1p=1.7, d1n=1.7), operating_point(vcm=1.0)])
def test_operating_point_refuses_an_unbalanced_or_railed_stage(readings):
    with pytest.raises(SimulationError):
        noise.check_operating_point(Probe(readings), 1.8)


def test_operating_point_needs_every_reading():
    readings = operating_point()
    del readings["v(vcm)"]
    with pytest.raises(SimulationError):
        noise.check_operating_point(Probe(readings), 1.8)


def test_thermal_density():
    # 1 kOhm at 27 C gives 4.07 nV/rtHz; the plate's 2.1 kOhm at 125 C gives 6.8
    assert noise.thermal_density(1e3, 27) == pytest.approx(4.070e-9, rel=1e-3)
    assert noise.thermal_density(2.1e3, 125) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 398.15 * 2.1e3), rel=1e-12)
    for resistance, temperature in [(-1e3, 27), (0.0, 27), (math.nan, 27), (1e3, -300)]:
        with pytest.raises(SimulationError):
            noise.thermal_density(resistance, temperature)


def test_the_library_imports_no_bench():
    for path in (ROOT / "wrachop").glob("*.py"):
        assert not re.search(r"^\s*(from|import)\s+bench\b", path.read_text(), re.M), path.name
