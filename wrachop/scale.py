"""The DAC unit v_u and C1 at a corner, with R_in / R_e held at its design value of 1/63.

Only the resistor strip and the source resistance of the plate, switchbox and
chopper come from the corner. The ratio of R_in to the DAC element resistor
is the one the layout must give, so a reading error in it shows as gain error.
"""

import math

from wrachop import ngspice

VREF = 0.5
# R_in is nine strips in parallel and R_e seven in series, so R_in / R_e = 1/63
R_IN_STRIPS = 9
R_E_STRIPS = 7
STRIP = "sky130_fd_pr__res_high_po w=0.35 l=81.9"


def ratio_deck(chopper=True):
    """The strip, C1 and the source of each phase, read at the chopper outputs, or at the
    switchbox outputs when chopper is False."""
    lines = ["* one strip and one c1", "vu strip 0 1", f"xstrip strip 0 0 {STRIP}", "vgate gate 0 {vdd}",
             "vc1 c1top 0 dc 0 ac 1",
             "xc1a c1top 0 sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6",
             "xc1b c1top 0 sky130_fd_pr__cap_mim_m3_1 w=30.6 l=30.6"]
    for phase in range(4):
        gates = {f"{kind}{contact}": "0" for kind in ("BI", "BO", "SP", "SN") for contact in range(4)}
        gates[f"BI{phase}"] = gates[f"BO{(phase + 2) % 4}"] = "gate"
        gates[f"SP{(phase + 1) % 4}"] = gates[f"SN{(phase + 3) % 4}"] = "gate"
        order = [f"{kind}{contact}" for kind in ("BI", "BO", "SP", "SN") for contact in range(4)]
        straight, crossed = ("gate", "0") if phase % 2 == 0 else ("0", "gate")
        p = f"p{phase}"
        lines += [
            f"* phase {phase}",
            f"ihb{p} 0 hb{p} 200u",
            f"rhb{p} hb{p} 0 1meg",
            f"xplate{p} h0{p} h1{p} h2{p} h3{p} 0 hall_plate vhall=0 osign=1",
            f"xsb{p} 0 hb{p} h0{p} h1{p} h2{p} h3{p} sp{p} sn{p} " + " ".join(gates[name] for name in order) + " switchbox",
        ]
        if chopper:
            lines += [f"xch{p} 0 sp{p} sn{p} cp{p} cn{p} {straight} {crossed} chopper", f"it{p} cn{p} cp{p} dc 0 ac 1"]
        else:
            lines.append(f"it{p} sn{p} sp{p} dc 0 ac 1")
    lines += [
        ".control",
        "op",
        "let rstrip = 1/(-i(vu))",
        "print rstrip",
        "ac lin 1 1 1",
        "let c1 = abs(imag(i(vc1)))/(2*pi)",
        "print c1",
    ]
    plus, minus = ("cp", "cn") if chopper else ("sp", "sn")
    lines += [f"let rsrc{phase} = real(v({plus}p{phase})-v({minus}p{phase}))" for phase in range(4)]
    lines += [f"print rsrc{phase}" for phase in range(4)]
    lines += [".endc"]
    return "\n".join(lines)


def unit_scale(where, folder):
    """v_u, the strip, R_in, C1 and the mean source resistance of the four phases at this corner."""
    text = ngspice.deck(where, "resistor strip and source resistance", ratio_deck(), ["hall_plate"])
    found = ngspice.values(ngspice.run(text, "scale", folder))
    strip, c1, *sources = ngspice.need(found, "rstrip", "c1", "rsrc0", "rsrc1", "rsrc2", "rsrc3")
    if not all(math.isfinite(value) and value > 0 for value in (strip, c1, *sources)):
        raise ngspice.SimulationError(f"out of range: strip {strip}, c1 {c1}, sources {sources}")
    source = sum(sources) / 4
    return {"v_u": v_u(strip, source), "strip": strip, "r_in": strip / R_IN_STRIPS, "source": source, "sources": sources, "c1": c1}


def switchbox_source(where, folder):
    """The strip, R_in and the mean source resistance of the plate and switchbox alone in the four
    phases, for a core that holds its own chopper. unit_scale() counts the schematic chopper too."""
    text = ngspice.deck(where, "resistor strip and plate and switchbox resistance", ratio_deck(chopper=False), ["hall_plate"])
    found = ngspice.values(ngspice.run(text, "switchbox_source", folder))
    strip, *sources = ngspice.need(found, "rstrip", "rsrc0", "rsrc1", "rsrc2", "rsrc3")
    if not all(math.isfinite(value) and value > 0 for value in (strip, *sources)):
        raise ngspice.SimulationError(f"out of range: strip {strip}, sources {sources}")
    return {"strip": strip, "r_in": strip / R_IN_STRIPS, "source": sum(sources) / 4, "sources": sources}


def v_u(strip, source):
    """(VREFP - VREFN) / 2 * R_total / R_e, with R_in nine strips in parallel and R_e seven in series."""
    return VREF / 2 * (2 * strip / R_IN_STRIPS + source) / (R_E_STRIPS * strip)
