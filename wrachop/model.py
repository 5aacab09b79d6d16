import math
import re
import subprocess
import zlib
from pathlib import Path

import numpy as np

from wrachop import BenchError, logic, loopfilter
from wrachop.decks import CLOCK

ROOT = Path(__file__).resolve().parent.parent

NAMES = ("clock_period", "r_total", "c1", "r_e", "ota1_gain", "ota1_gbw",
         *(f"dac_{k}" for k in range(7)),
         "noise_density", "plate_offset", "integ2_rate", "integ2_gain",
         "sum_v1", "sum_v2", "direct_zero", "direct_step",
         *(f"threshold_{j}" for j in range(1, 8)),
         "loop_delay")
RUN_NAMES = ("seed", "emf_dc", "emf_amplitude", "emf_frequency")

# used where a corner draws no mismatch and signoff gives no seed
DEFAULT_SEED = 1

FULL_SCALE = 15e-3
SNDR_CODES = 4096
SNDR_BIN = 409
SNDR_LEVEL_DB = -1.0
GAIN_CODES = 4

SOURCES = ["model/record_tb.sv", "model/modulator_model.sv"] + logic.RTL
TOP = "record_tb"


class ModelError(BenchError):
    pass


def ideal_parameters(v_u=None):
    """The design's ideal loop from the loop filter of doc/design.rst, not a measured one.

    K1 = 2.5 and K2 = 0.2, and the sum weights and the direct path of
    -2 D x 4 mV a bit give wrachop.loopfilter's design coefficients A, B and D for
    its design delay, with thresholds at (j - 4) 8 mV. Every DAC element is v_u as
    the RTL scales the code, so the loop reads full scale as the decimator expects.
    ota1 and the second integrator have gains and a bandwidth far beyond the
    clock, and there is no noise. v_u is the RTL's V_U_UV when not given.
    """
    v_u = logic.V_U_UV * 1e-6 if v_u is None else v_u
    r_total = 20.5e3
    rate_1, rate_2 = 2.5, 0.2
    a, b, direct = loopfilter.scaled(loopfilter.DESIGN_DELAY)
    unit = loopfilter.QUANTIZER_UNIT / v_u
    step = -2 * direct * loopfilter.QUANTIZER_UNIT
    parameters = {
        "clock_period": CLOCK,
        "r_total": r_total,
        "c1": 2 * CLOCK / (rate_1 * r_total),
        "r_e": 0.25 * r_total / v_u,
        "ota1_gain": 1e12,
        "ota1_gbw": 1e18,
        "noise_density": 0.0,
        "plate_offset": 10e-3,
        "integ2_rate": rate_2 / CLOCK,
        "integ2_gain": 1e12,
        "sum_v1": a * unit / rate_1,
        "sum_v2": b * unit / (rate_1 * rate_2),
        "direct_zero": -3.5 * step,
        "direct_step": step,
        "loop_delay": loopfilter.DESIGN_DELAY * CLOCK,
    }
    parameters.update({f"dac_{k}": v_u for k in range(7)})
    parameters.update({f"threshold_{j}": (j - 4) * 8e-3 for j in range(1, 8)})
    return {name: parameters[name] for name in NAMES}


def model_seed(seed):
    """The generator seed for a signoff seed: the default when empty, else the number or a hash of the text."""
    if seed is None or seed == "":
        return DEFAULT_SEED
    if isinstance(seed, bool):
        raise ModelError(f"seed {seed!r} is no number")
    if isinstance(seed, int):
        value = seed
    elif isinstance(seed, str) and seed.strip().isdigit():
        value = int(seed.strip())
    elif isinstance(seed, str):
        value = zlib.crc32(seed.encode())
    else:
        raise ModelError(f"seed {seed!r} is neither a number nor text")
    if not 0 <= value < 2 ** 53:
        raise ModelError(f"seed {value} lies outside 0 to 2^53")
    return value


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} = {value!r} is no number") from error
    if isinstance(value, bool) or not math.isfinite(number):
        raise ModelError(f"{name} = {value!r} is not a finite number")
    return number


def write_parameters(parameters, path, **run):
    """Write the model's parameter file: every name of NAMES, then seed and stimulus.

    run may give seed (an integer, DEFAULT_SEED when left out), emf_dc,
    emf_amplitude and emf_frequency (0 when left out).
    """
    missing = [name for name in NAMES if name not in parameters]
    extra = sorted(set(parameters) - set(NAMES))
    unknown = sorted(set(run) - set(RUN_NAMES))
    if missing or extra or unknown:
        raise ModelError(f"model parameters: missing {missing}, not model parameters {extra + unknown}")
    values = {name: _finite(name, parameters[name]) for name in NAMES}
    seed = run.get("seed", DEFAULT_SEED)
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < 2 ** 53:
        raise ModelError(f"seed {seed!r} is not an integer from 0 to 2^53")
    lines = [f"{name} {value:.10e}" for name, value in values.items()]
    lines.append(f"seed {seed}")
    lines += [f"{name} {_finite(name, run.get(name, 0.0)):.10e}" for name in RUN_NAMES[1:]]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _execute(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"{what}: {error}") from error
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise ModelError(f"{what} failed ({done.returncode}):\n{output[-4000:]}")
    return output


def build(folder, simulator="icarus"):
    """Compile the record testbench, the model and the RTL into folder; return the executable."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise ModelError(f"missing source {source}")
    if simulator == "icarus":
        target = folder / f"{TOP}.vvp"
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(target)]
    elif simulator == "verilator":
        target = folder / "verilator" / f"V{TOP}"
        # the decimator widens its operands on purpose; the model's loops are left rolled,
        # which halves the C++ that is compiled
        command = ["verilator", "--binary", "--build-jobs", "1", "--unroll-count", "1", "-Wno-WIDTHEXPAND",
                   "--top-module", TOP, "--Mdir", str(target.parent)]
    else:
        raise ModelError(f"unknown simulator {simulator!r}")
    if target.exists():
        target.unlink()
    _execute(command + [str(source) for source in sources], folder, simulator)
    if not target.is_file():
        raise ModelError(f"{simulator} wrote no {target}")
    return target


_CODE_LINE = re.compile(r"^(-?\d+) ([01])$")


def read_codes(path, count):
    """(code, ovr) of every line of a record, which must hold exactly count codes."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing record {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = _CODE_LINE.match(line.strip())
        if not match or abs(int(match.group(1))) > 32767:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}")
        records.append((int(match.group(1)), int(match.group(2))))
    if len(records) != count:
        raise ModelError(f"{path}: {len(records)} codes, {count} expected")
    return records


def simulate(executable, folder, parameter_file, codes, trace=None, step=None):
    """Run a built record testbench for count codes; return (code, ovr) of each.

    trace names a file for the model's state at every clock edge, and step =
    (n, emf) sets the emf to emf when code n is written.
    """
    executable = Path(executable).resolve()
    folder = Path(folder).resolve()
    output = folder / "model_codes.txt"
    if output.exists():
        output.unlink()
    command = ["vvp", "-n", str(executable)] if executable.suffix == ".vvp" else [str(executable)]
    command += [f"+model_parameters={Path(parameter_file).resolve()}", f"+codes={codes}", f"+output={output}"]
    if trace is not None:
        command.append(f"+model_trace={Path(trace).resolve()}")
    if step is not None:
        command += [f"+step_code={int(step[0])}", f"+step_emf={_finite('step emf', step[1]):.10e}"]
    log = _execute(command, folder, executable.name)
    if not re.search(rf"^codes = {codes}$", log, re.M):
        raise ModelError(f"{executable.name} did not finish its {codes} codes:\n{log[-4000:]}")
    return read_codes(output, codes)


def run(parameters, folder, emf_dc, amplitude, frequency, codes, seed, simulator="icarus", trace=None, step=None):
    """(code, ovr) of the model and the RTL for codes codes after the sinc3 has filled.

    The emf at the plate is emf_dc + amplitude sin(2 pi frequency t), on top of
    plate_offset. Build products and the record go in folder.
    """
    folder = Path(folder).resolve()
    parameter_file = write_parameters(parameters, folder / "model_parameters.txt", seed=model_seed(seed),
                                      emf_dc=emf_dc, emf_amplitude=amplitude, emf_frequency=frequency)
    executable = build(folder, simulator)
    return simulate(executable, folder, parameter_file, codes, trace, step)


TRACE_FIELDS = ("edge", "rising", "chop", "phase", "start_word", "end_word", "noise", "v1", "v2", "v_ground",
                "quantizer", "word")


def read_trace(path):
    """The model's trace as arrays by field, one entry a clock edge.

    chop, phase, the DAC words and the noise are those of the half clock that
    ends at the edge; the states and the quantizer input are taken at the edge;
    word is the decision at a rising edge and THERM at a falling one.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing trace {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != len(TRACE_FIELDS) for row in rows):
        raise ModelError(f"{path}: unreadable trace")
    columns = list(zip(*rows))
    trace = {}
    for name, column in zip(TRACE_FIELDS, columns):
        if name.endswith("word"):
            trace[name] = np.array([int(value, 2) for value in column])
        elif name in ("noise", "v1", "v2", "v_ground", "quantizer"):
            trace[name] = np.array([float(value) for value in column])
        else:
            trace[name] = np.array([int(value) for value in column])
    return trace


def sndr_of(codes, bin):
    """SNDR in dB of a coherent tone in FFT bin bin, against every other bin of 0 to fs/2 but DC."""
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"codes are not numbers: {error}") from error
    if values.ndim != 1 or len(values) < 16:
        raise ModelError(f"{values.shape} codes, a list of at least 16 is needed")
    if not np.all(np.isfinite(values)):
        raise ModelError("codes hold a value that is not finite")
    if isinstance(bin, bool) or not isinstance(bin, (int, np.integer)) or not 0 < bin < len(values) // 2:
        raise ModelError(f"bin {bin!r} is not inside 0 to {len(values) // 2}")
    spectrum = np.abs(np.fft.rfft(values)) ** 2
    # one-sided, so the Nyquist bin of an even record counts once
    spectrum[1:len(values) // 2 + len(values) % 2] *= 2
    signal = spectrum[bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or signal < spectrum[1:].max():
        raise ModelError(f"bin {bin} holds no tone above the rest")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def sndr(parameters, folder, seed):
    """SNDR of 4096 codes in Verilator with a -1 dBFS tone on bin 409, near 1 kHz, and the plate offset."""
    rate = 1 / (logic.SPIN * _finite("clock_period", parameters["clock_period"]))
    frequency = SNDR_BIN * rate / SNDR_CODES
    amplitude = FULL_SCALE * 10 ** (SNDR_LEVEL_DB / 20)
    records = run(parameters, folder, 0.0, amplitude, frequency, SNDR_CODES, seed, simulator="verilator")
    codes = [code for code, _ in records]
    return {
        "sndr_db": sndr_of(codes, SNDR_BIN),
        "frequency": frequency,
        "amplitude": amplitude,
        "overloads": sum(ovr for _, ovr in records),
    }


def gain_code(parameters, folder, emf, seed):
    """Mean of GAIN_CODES settled codes for a DC emf at the plate, in Icarus."""
    records = run(parameters, folder, emf, 0.0, 0.0, GAIN_CODES, seed)
    if any(ovr for _, ovr in records):
        raise ModelError(f"OVR at an emf of {emf:g} V")
    return sum(code for code, _ in records) / len(records)
