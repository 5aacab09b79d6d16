"""The decimator's output scale: the DAC unit at tt and the ideal loop's gain for the chopped input.

The ideal loop of wrachop.model reads a chopped input a little high under the
sine weight, because the feed-forward loop's excursion after every chop
reversal is counted more than its lag before it. Its gain at full scale is
measured here by running the model, with the loop filter of ideal_parameters()
and an RTL whose loop gain is 1, so the measurement does not depend on the
constant it writes. python3 -m wrachop.output_scale [--v-u-uv N] writes both
parameters into the RTL.
"""

import argparse
import re
import sys
from pathlib import Path

from wrachop import BenchError, logic, model

ROOT = logic.ROOT
# files that carry the parameters as defaults; the top level is the one read by wrachop.logic
TARGETS = ["rtl/wrachop_logic.sv", "rtl/decimator.sv", "bench/replay_tb.sv"]
NAMES = ("V_U_UV", "LOOP_GAIN_PPM")
UNITY_PPM = 10 ** 6
# codes averaged at each sign of full scale, after the sinc3 has filled
CODES = 16
FIELD = logic.FULL_SCALE_UV * 1e-6


class ScaleError(BenchError):
    pass


def ideal_loop(v_u_uv):
    """The design's ideal loop with v_u at v_u_uv, as the RTL's V_U_UV sets it."""
    return model.ideal_parameters(v_u_uv * 1e-6)


def unity_rtl(folder, v_u_uv):
    """The RTL with V_U_UV set and the loop gain at 1, compiled with the model's record testbench."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / "wrachop_logic.sv"
    top.write_text(set_defaults((ROOT / "rtl" / "wrachop_logic.sv").read_text(),
                                {"V_U_UV": v_u_uv, "LOOP_GAIN_PPM": UNITY_PPM}, "rtl/wrachop_logic.sv"))
    sources = [ROOT / name for name in model.SOURCES if name != "rtl/wrachop_logic.sv"] + [top]
    target = folder / f"{model.TOP}.vvp"
    if target.exists():
        target.unlink()
    model._execute(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", model.TOP, "-o", str(target)]
                   + [str(source) for source in sources], folder, "iverilog")
    if not target.is_file():
        raise ScaleError(f"iverilog wrote no {target}")
    return target


def loop_gain(folder, v_u_uv, parameters=None, field=FIELD, codes=CODES):
    """The ideal loop's reading of a chopped input of +-field over the input, from the mean of codes
    codes at each sign. parameters default to ideal_loop(v_u_uv)."""
    if not field > 0 or codes < 1:
        raise ScaleError(f"field {field} and {codes} codes")
    parameters = ideal_loop(v_u_uv) if parameters is None else parameters
    folder = Path(folder).resolve()
    executable = unity_rtl(folder / "build", v_u_uv)
    multiplier, shift = logic.scale_constant(v_u_uv, UNITY_PPM)
    readings = []
    for sign in (1, -1):
        run = folder / ("plus" if sign > 0 else "minus")
        run.mkdir(parents=True, exist_ok=True)
        parameter_file = model.write_parameters(parameters, run / "model_parameters.txt",
                                                seed=model.DEFAULT_SEED, emf_dc=sign * field)
        records = model.simulate(executable, run, parameter_file, codes)
        if any(ovr for _, ovr in records):
            raise ScaleError(f"OVR at {sign * field:g} V")
        mean = sum(code for code, _ in records) / codes
        # the code the RTL gives an exact chopped input of field, in units of v_u_uv
        exact = field / (v_u_uv * 1e-6) * logic.WEIGHT_SUM * 2 ** 20 * multiplier / 2 ** shift
        readings.append(sign * mean / exact)
    return sum(readings) / 2


def loop_gain_ppm(folder, v_u_uv):
    return round(loop_gain(folder, v_u_uv) * UNITY_PPM)


def set_defaults(text, values, name="RTL"):
    """text with the default of each parameter in values replaced; each must occur once."""
    for parameter, value in values.items():
        if not isinstance(value, int) or value <= 0:
            raise ScaleError(f"{parameter} = {value!r} is not a positive whole number")
        pattern = re.compile(rf"(parameter\s+int\s+{parameter}\s*=\s*)\d+")
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise ScaleError(f"{name} sets {parameter} {count} times, once expected")
    return text


def defaults(path):
    """The defaults of V_U_UV and LOOP_GAIN_PPM in one file."""
    text = Path(path).read_text()
    found = {}
    for parameter in NAMES:
        matches = re.findall(rf"parameter\s+int\s+{parameter}\s*=\s*(\d+)", text)
        if len(matches) != 1:
            raise ScaleError(f"{path} sets {parameter} {len(matches)} times, once expected")
        found[parameter] = int(matches[0])
    return found


def write(values, root=ROOT):
    for name in TARGETS:
        path = Path(root) / name
        path.write_text(set_defaults(path.read_text(), values, name))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wrachop.output_scale",
                                     description="Write the decimator's output scale into the RTL.")
    parser.add_argument("--v-u-uv", type=int, default=None,
                        help="DAC unit at tt in uV, as the channel bench prints v_u_mv at tt (default: the RTL's)")
    parser.add_argument("--folder", default="build/output_scale")
    options = parser.parse_args(arguments)
    v_u_uv = logic.V_U_UV if options.v_u_uv is None else options.v_u_uv
    if not 5000 <= v_u_uv <= 15000:
        print(f"error: V_U_UV {v_u_uv} lies outside 5000 to 15000 uV", file=sys.stderr)
        return 1
    try:
        gain = loop_gain(options.folder, v_u_uv)
        values = {"V_U_UV": v_u_uv, "LOOP_GAIN_PPM": round(gain * UNITY_PPM)}
        logic.scale_constant(v_u_uv, values["LOOP_GAIN_PPM"])
        write(values)
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"loop_gain = {gain:.7f}")
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
