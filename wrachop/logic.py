import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from wrachop import BenchError

ROOT = Path(__file__).resolve().parent.parent

RTL = ["rtl/phase_divider.sv", "rtl/demodulator.sv", "rtl/decimator.sv", "rtl/wrachop_logic.sv"]

STEP = 256
SPIN = 1024
RESET_COUNT = 992
# clocks from reset to the first spin
LEAD = SPIN - RESET_COUNT

def _scale_parameter(name):
    # the scale lives once, as the defaults of the top-level RTL parameters
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", (ROOT / "rtl" / "wrachop_logic.sv").read_text())
    if not found:
        raise RuntimeError(f"rtl/wrachop_logic.sv has no {name} default")
    return int(found.group(1))


V_U_UV = _scale_parameter("V_U_UV")
LOOP_GAIN_PPM = _scale_parameter("LOOP_GAIN_PPM")
FULL_SCALE_UV = 15000
# sum of the sine weights over a spin, and the sinc3's gain over the 2^6 of the scale
WEIGHT_SUM = 82824
SINC3_GAIN = 2 ** 30
# CODE of an input of one v_u at tt, as the channel should read it
K_IDEAL = 16384 * V_U_UV / FULL_SCALE_UV
# CODE of a demodulated level of one, which the decimator divides by the ideal loop's gain
K_CODE = K_IDEAL * 1e6 / LOOP_GAIN_PPM


def scale_constant(v_u_uv, loop_gain_ppm):
    """MULTIPLIER and SHIFT of the decimator's output scale, exactly as the RTL computes them."""
    if not (isinstance(v_u_uv, int) and isinstance(loop_gain_ppm, int)) or v_u_uv <= 0 or loop_gain_ppm <= 0:
        raise ValueError(f"V_U_UV {v_u_uv!r} and LOOP_GAIN_PPM {loop_gain_ppm!r} must be positive whole numbers")
    numerator = v_u_uv * 10 ** 6
    divisor = FULL_SCALE_UV * WEIGHT_SUM * 64 * loop_gain_ppm
    if divisor >= 2 ** 62:
        raise ValueError(f"LOOP_GAIN_PPM {loop_gain_ppm} overflows the RTL's 64-bit divisor")
    shift = next(s for s in range(63) if (numerator << s) // divisor >= 2 ** 16)
    return ((numerator << (shift + 1)) // divisor + 1) // 2, shift


# VALID rises three rising edges after the demodulator registers the last word of a spin
LATENCY = 3

SINE = [round(127 * math.sin(math.pi * (m + 0.5) / STEP)) for m in range(STEP)]
SQUARE = 81


class LogicError(BenchError):
    pass


@dataclass(frozen=True)
class Record:
    cycle: int
    count: int
    therm: int
    weight: int

    @property
    def ones(self):
        return bin(self.therm).count("1")

    @property
    def level(self):
        return 2 * self.ones - 7


def chop(count):
    return -1 if (count >> 8) & 1 else 1


def weight(count, square=False):
    magnitude = SQUARE if square else SINE[count % STEP]
    return chop(count) * magnitude


def level(therm):
    return 2 * bin(therm & 0x7F).count("1") - 7


def word_for_level(value):
    """THERM word with level 2n - 7 equal to value, as a thermometer code."""
    if value not in (-7, -5, -3, -1, 1, 3, 5, 7):
        raise ValueError(f"no THERM word has level {value}")
    return (1 << ((value + 7) // 2)) - 1


def _run(command, cwd, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LogicError(f"{what}: {error}") from error
    if result.returncode != 0:
        raise LogicError(f"{what} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result


def _compile(top_file, top, output, rtl=None, parameters=None):
    rtl = [ROOT / name for name in RTL] if rtl is None else rtl
    sources = [str(ROOT / top_file)] + [str(name) for name in rtl]
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing source {source}")
    output = Path(output).resolve()
    output.parent.mkdir(parents=True, exist_ok=True)
    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    result = _run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(output)]
                  + overrides + sources, output.parent, "iverilog")
    if not output.is_file():
        raise LogicError(f"iverilog wrote no {output}:\n{result.stderr}")
    return output


def build_cosim(folder):
    """Compile the d_cosim wrapper and the RTL into folder, return the .vvp path."""
    return _compile("bench/logic_cosim.sv", "logic_cosim", Path(folder) / "logic_cosim.vvp")


def build_replay(folder, rtl=None, v_u_uv=None, loop_gain_ppm=None):
    """Compile the replay testbench, with the RTL files of rtl and the scale parameters when given."""
    parameters = {name: int(value) for name, value in (("V_U_UV", v_u_uv), ("LOOP_GAIN_PPM", loop_gain_ppm))
                  if value is not None}
    return _compile("bench/replay_tb.sv", "replay_tb", Path(folder) / "replay_tb.vvp", rtl, parameters)


def _spice_path(vvp, run_folder):
    # ngspice lowers the case of the netlist, so a path with capitals goes through a link
    vvp = Path(vvp).resolve()
    if not vvp.is_file():
        raise LogicError(f"missing {vvp}")
    if str(vvp) == str(vvp).lower():
        return str(vvp)
    run_folder = Path(run_folder if run_folder is not None else vvp.parent)
    link = run_folder / "logic_cosim_link.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    return link.name


def cosim_netlist(vvp, vddd_param="vddd", run_folder=None):
    """ngspice lines that define the logic_cosim subcircuit around a compiled wrapper.

    A path with capitals is reached through a link in run_folder (by default the
    folder of vvp), which must then be the folder that ngspice runs in. ngspice
    hangs rather than fails when vvp cannot open its file, so the path is checked here.
    """
    path = _spice_path(vvp, run_folder)
    vddd = "{" + vddd_param + "}"
    half = "{" + vddd_param + "/2}"
    therm = " ".join(f"THERM{i}" for i in range(7))
    # Icarus ports map most significant bit first
    inputs = "clk_d rst_d " + " ".join(f"therm{i}_d" for i in reversed(range(7)))
    outputs = " ".join(f"ph{i}_d" for i in reversed(range(4))) + " chop_d"
    lines = [
        f".subckt logic_cosim VDDD CLK RST_N {therm} PH0 PH1 PH2 PH3 CHOP",
        f".model logic_cosim_in adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p",
        f".model logic_cosim_out dac_bridge out_low=0 out_high={vddd} out_undef={half}"
        " input_load=1e-15 t_rise=0.2n t_fall=0.2n",
        f'.model logic_cosim_vvp d_cosim simulation="ivlng" sim_args=["{path}"] delay=10p',
        "alogic_cosim_in [CLK RST_N " + " ".join(f"THERM{i}" for i in reversed(range(7)))
        + "] [" + inputs + "] logic_cosim_in",
        f"alogic_cosim [{inputs}] [{outputs}] logic_cosim_vvp",
    ]
    for name in ["PH3", "PH2", "PH1", "PH0", "CHOP"]:
        lines.append(f"alogic_cosim_{name.lower()} [{name.lower()}_d] [{name}] logic_cosim_out")
    lines.append(".ends logic_cosim")
    return "\n".join(lines) + "\n"


_LINE = re.compile(r"^(\d+) (\d+) ([01]{7}) (-?\d+)$")


def read_log(path):
    """Records of a word log (cycle, count, THERM, weight), checked for gaps and range."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"missing log {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = _LINE.match(line.strip())
        if not match:
            raise LogicError(f"{path}:{number}: unreadable line {line!r}")
        cycle, count, therm, value = match.groups()
        record = Record(int(cycle), int(count), int(therm, 2), int(value))
        if record.cycle != len(records):
            raise LogicError(f"{path}:{number}: cycle {record.cycle}, expected {len(records)}")
        if record.count >= SPIN or abs(record.weight) > 127:
            raise LogicError(f"{path}:{number}: count or weight out of range")
        if records and record.count != (records[-1].count + 1) % SPIN:
            raise LogicError(f"{path}:{number}: count {record.count} does not follow {records[-1].count}")
        records.append(record)
    if not records:
        raise LogicError(f"empty log {path}")
    return records


@dataclass
class Run:
    trace: list
    valid: list
    cycles: int


def simulate(words, folder, square=None, vvp=None):
    """Feed THERM words through wrachop_logic in Icarus, one a rising edge after reset.

    Returns the trace (records as logged by the live hook) and every VALID as
    (cycle, code, ovr).
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if vvp is None:
        vvp = build_replay(folder)
    if square is None:
        square = [0] * len(words)
    if len(square) != len(words):
        raise ValueError("one DEMOD_SQUARE value is needed for each word")
    stimulus = folder / "stimulus.txt"
    trace = folder / "trace.txt"
    stimulus.write_text("".join(f"{word & 0x7F:07b} {int(bool(mode))}\n"
                                for word, mode in zip(words, square)))
    if trace.exists():
        trace.unlink()
    result = _run(["vvp", "-n", str(Path(vvp).resolve()), f"+stimulus={stimulus.name}",
                   f"+trace={trace.name}"], folder, "vvp")
    output = result.stdout
    errors = [line for line in output.splitlines() if line.startswith("error:")]
    if errors:
        raise LogicError("replay testbench: " + "; ".join(errors[:5]))
    fed = re.search(r"^cycles = (\d+)$", output, re.M)
    if not fed or not re.search(r"^errors = 0$", output, re.M):
        raise LogicError(f"replay testbench did not finish:\n{output}")
    if int(fed.group(1)) < len(words):
        raise LogicError(f"replay testbench ran {fed.group(1)} cycles for {len(words)} words")
    valid = [tuple(int(field) for field in line.split()[1:])
             for line in output.splitlines() if line.startswith("valid ")]
    return Run(read_log(trace), valid, int(fed.group(1)))


def replay(records, folder, lead=LEAD, spin=SPIN, copies=3):
    """First VALID CODE of the logged lead-in followed by the logged spin, repeated."""
    if lead != SPIN - RESET_COUNT or spin != SPIN:
        raise LogicError(f"the logic runs a lead-in of {SPIN - RESET_COUNT} and spins of {SPIN} clocks")
    records = list(records)
    if len(records) < lead + spin:
        raise LogicError(f"{len(records)} records, {lead + spin} needed")
    if records[0].count != RESET_COUNT or records[lead].count != 0:
        raise LogicError("log does not start with the lead-in before a spin")
    body = records[lead:lead + spin]
    sequence = records[:lead] + body * copies
    run = simulate([record.therm for record in sequence], folder)
    if len(run.trace) < len(sequence):
        raise LogicError(f"replay traced {len(run.trace)} of {len(sequence)} words")
    for index, expected in enumerate(sequence):
        got = run.trace[index]
        if (got.count, got.therm, got.weight) != (expected.count, expected.therm, expected.weight):
            raise LogicError(f"replay word {index}: count, THERM, weight {got.count}, {got.therm:07b},"
                             f" {got.weight} against logged {expected.count}, {expected.therm:07b},"
                             f" {expected.weight}")
    if not run.valid:
        raise LogicError("no VALID in the replay")
    cycle, code, ovr = run.valid[0]
    if cycle != len(sequence) - 1 + LATENCY:
        raise LogicError(f"first VALID at cycle {cycle}, expected {len(sequence) - 1 + LATENCY}")
    return {"code": code, "ovr": ovr, "valid_cycle": cycle, "weights_match": True,
            "words": len(sequence)}
