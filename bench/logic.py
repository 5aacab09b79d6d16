import os
import re
import sys
from pathlib import Path

from wrachop import BenchError, logic, model
from wrachop.logic import LogicError

MODEL = "model/modulator_model.sv"


def read_count(text, name):
    """The whole number printed once as 'name = N' in a run's output."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"'{name} = ' printed {len(found)} times, once expected")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"{name} = {value!r} is not a count")
    return int(value)


def simulate(vvp, folder, arguments, log_name):
    result = logic._run(["vvp", "-n", str(vvp)] + arguments, folder, vvp.name)
    (folder / log_name).write_text(result.stdout + result.stderr)
    return result.stdout


def logic_bench(folder):
    """Failed checks of the self-checking bench around the model's ideal loop."""
    parameters = model.write_parameters(model.ideal_parameters(), folder / "model_parameters.txt",
                                        seed=model.DEFAULT_SEED)
    rtl = [logic.ROOT / MODEL] + [logic.ROOT / name for name in logic.RTL]
    vvp = logic._compile("bench/logic_tb.sv", "logic_tb", folder / "logic_tb.vvp", rtl)
    output = simulate(vvp, folder, [f"+model_parameters={parameters.name}"], "logic_tb.log")
    checks = read_count(output, "checks")
    failures = read_count(output, "failures")
    failed = len(re.findall(r"^FAIL ", output, re.M))
    if checks == 0 or failed != failures or failures > checks:
        raise LogicError(f"logic_tb made {checks} checks and printed {failed} failures, but counted {failures}")
    return failures


def reset_test(folder):
    """Unknown output bits at the clock edges from reset onwards."""
    vvp = logic._compile("bench/reset_tb.sv", "reset_tb", folder / "reset_tb.vvp")
    output = simulate(vvp, folder, [], "reset_tb.log")
    if read_count(output, "edges") == 0 or read_count(output, "valid_strobes") == 0:
        raise LogicError("reset_tb saw no clock edge or no VALID")
    return read_count(output, "unknown_outputs")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures = logic_bench(folder)
        unknown = reset_test(folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
