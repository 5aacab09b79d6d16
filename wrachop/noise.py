"""Input noise of the extracted core at the chop frequency, from .noise about its balanced operating point."""

import math

from wrachop import ngspice, strips

CHOP_FREQUENCY = 20e3
CENTRE_LIMIT = 20e-3
STAGE_LIMIT = 50e-3
HEADROOM = 0.2
PLATE_COMMON_MODE = 0.21
BOLTZMANN = 1.380649e-23


def body(source, straight):
    # C1 is open at DC, so each chopper state needs the input that centres V1; one DAC
    # element is opened and three of the rest are high, so the DAC adds no current, and the
    # plate and switchbox are a noiseless source of their own resistance ahead of the core,
    # whose extracted chopper makes its own noise
    high, low = "{vdd}", "0"
    bits = [high] * 3 + [low] * 4
    complements = [low] * 3 + [high] * 3 + [low]
    gates = [f"vt{index} t{index} 0 {level}" for index, level in enumerate(bits)]
    gates += [f"vtb{index} tb{index} 0 {level}" for index, level in enumerate(complements)]
    return "\n".join([
        "vdda vdda 0 {vdd}",
        "vrp vrefp_src 0 0.5",
        "rrp vrefp_src vrefp 10",
        "vrn vrefn_src 0 0",
        "rrn vrefn_src vrefn 10",
        "xbias vdda 0 ibota1 ibota2 iblad vcm bias",
        "rib2 ibota2 0 50k",
        "ribl iblad 0 50k",
        f"vcmin cmin 0 {PLATE_COMMON_MODE}",
        "vd spsrc cmin dc 0 ac 1",
        f"rsp spsrc sp {source / 2:.6g} noisy=0",
        f"rsn cmin sn {source / 2:.6g} noisy=0",
        f"vchd chd 0 {high if straight else low}",
        f"vchx chx 0 {low if straight else high}",
        *gates,
        "xcore vdda 0 vrefp vrefn sp sn chd chx " + " ".join(f"t{i}" for i in range(7)) + " "
        + " ".join(f"tb{i}" for i in range(7)) + " v1p v1n vcm ibota1 core",
        "* next stage: r2 into the virtual ground of ota2 and the sum resistor, both near mid-supply",
        "vmid mid 0 {vdd/2}",
        "rlp v1p mid 63k",
        "rln v1n mid 63k",
    ])


def density(where, source, straight, live):
    """Input noise density of the core behind a noiseless source in one chopper state; every
    strip named in live must add noise."""
    name = "noise_straight" if straight else "noise_crossed"
    text = ngspice.deck(where, f"core noise, chopper {'straight' if straight else 'crossed'}", body(source, straight))
    spice = ngspice.Pipe(text, name, where.folder)
    try:
        offset, centred = spice.centre("vd", "v(v1p)-v(v1n)", -20e-3, 20e-3, 2e-3)
        if abs(centred) > CENTRE_LIMIT:
            raise ngspice.SimulationError(f"V1 at {centred * 1e3:.1f} mV after the search")
        check_operating_point(spice, where.vdd)
        # with a summary, ngspice keeps each device's share of the output noise
        spice.command(f"noise v(v1p,v1n) vd lin 1 {CHOP_FREQUENCY:g} {CHOP_FREQUENCY:g} 1")
        value = spice.value("inoise_spectrum")
        shares = {name: spice.value(f"onoise_r.xcore.{name}.x0.rbody_thermal") for name in live}
    finally:
        spice.close()
    label = "straight" if straight else "crossed"
    print(f"v1_dc_mv_{label} = {centred * 1e3:.3f}")
    print(f"input_offset_uv_{label} = {offset * 1e6:.2f}")
    print(f"density_nv_{label} = {value * 1e9:.3f}")
    quiet = strips.silent(shares, live)
    if quiet:
        raise ngspice.SimulationError(f"strips {', '.join(quiet)} of the extracted core make no noise")
    print(f"noisy_strips_{label} = {len(live)}")
    return value


def check_operating_point(spice, vdd):
    """ota1's first stage balanced and off the rails, and VCM at half the supply."""
    first = [spice.value(f"v(xcore.xota_{node})") for node in ("d1p", "d1n")]
    if abs(first[0] - first[1]) > STAGE_LIMIT or not all(HEADROOM < value < vdd - HEADROOM for value in first):
        raise ngspice.SimulationError(f"ota1 first stage at {first[0]:.3f} V and {first[1]:.3f} V, not at its operating point")
    vcm = spice.value("v(vcm)")
    if abs(vcm / vdd - 0.5) > 0.05:
        raise ngspice.SimulationError(f"VCM at {vcm:.3f} V")


def thermal_density(resistance, temperature):
    if not resistance > 0 or not temperature > -273.15:
        raise ngspice.SimulationError(f"{resistance} Ohm at {temperature} C")
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)
