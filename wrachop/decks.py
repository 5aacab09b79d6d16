"""Bench circuitry shared by the channel, overload and front-end benches."""

CLOCK = 97.65625e-9
STEP = 256
SPIN = 1024
# clocks from reset to the first spin, as the phase divider resets
LEAD = 32
RESET_CLOCKS = 4
# fields of the codes recorded for the front-end benches
CASES = {"zero": 0.0, "plus": 15e-3, "minus": -15e-3}
THERM = " ".join(f"therm{index}" for index in range(7))

# ngspice cuts trtol to 1 where XSPICE devices are present, which triples the
# time points of a clocked run; the bridges need no such accuracy. KLU solves
# the matrix of the DAC chains about 10% faster. No noise analysis runs here.
OPTIONS = ".options xtrtol=7 klu"

# the clock rises at (k + 1/2) T, so falling edges (switch and DAC edges) lie at k T
RELEASE = (RESET_CLOCKS + 0.25) * CLOCK


def rising(clock):
    return (clock + 0.5) * CLOCK


def falling(clock):
    return clock * CLOCK


def supplies():
    """VDDA, VDDD and the references as the chip's supply gives them; vddd comes from the corner."""
    return """
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vddd vddd 0 {vddd}
vrp vrefp_src 0 0.5
rrp vrefp_src vrefp 10
crp vrefp 0 100p
vrn vrefn_src 0 0
rrn vrefn_src vrefn 10
crn vrefn 0 100p
ihb 0 hsrc 200u
rhb hsrc 0 1meg
vhb hsrc hbias 0
"""


def plate(field, sign):
    return f"xplate h0 h1 h2 h3 0 hall_plate vhall={field:g} osign={sign:d}\n"


def clock_and_reset():
    """CLK through 50 ohm with 0.3 ns edges; reset released a quarter period after a falling edge."""
    return f"""
vclk clk_src 0 pulse(0 {{vddd}} {CLOCK / 2 - 0.15e-9:.8g} 0.3n 0.3n {CLOCK / 2 - 0.3e-9:.8g} {CLOCK:.10g})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {RELEASE:.8g} 0 {RELEASE + 0.3e-9:.8g} {{vddd}})
rrst rst_src rst_n 50
"""


def modulator(cosim, field, sign, stop, probes=""):
    """The whole modulator with the logic in co-simulation, from reset to stop."""
    return "\n".join([
        cosim,
        supplies(),
        plate(field, sign),
        clock_and_reset(),
        f"xlogic vddd clk rst_n {THERM} ph0 ph1 ph2 ph3 chop logic_cosim",
        f"xmod vdda 0 vrefp vrefn hbias h0 h1 h2 h3 clk ph0 ph1 ph2 ph3 chop {THERM} modulator",
        "* integrators balanced at their common mode, so the run does not begin in overload,",
        "* and the plate as in phase 3, since the logic's outputs take their reset values",
        "* only after the operating point",
        ".ic v(xmod.v1p)={vdd/2} v(xmod.v1n)={vdd/2} v(xmod.v2p)={vdd/2} v(xmod.v2n)={vdd/2}",
        ".ic v(xmod.xcore.vgp)=0.2 v(xmod.xcore.vgn)=0.2 v(xmod.xint2.gp)={vdd/2} v(xmod.xint2.gn)={vdd/2}",
        ".ic v(hbias)=0.45 v(h0)=0.2 v(h1)=0.2 v(h2)=0.2 v(h3)=0.2",
        OPTIONS,
        f".tran 0.1n {stop:.10g} 0 5n",
        probes,
    ])


def launch(record):
    """The falling edge that launches the word of a logic record, counted from reset release."""
    return falling(RESET_CLOCKS + record)


def spin_start():
    """The switch edge where phase 0 of the first spin begins, one lead-in after reset."""
    return launch(LEAD)
