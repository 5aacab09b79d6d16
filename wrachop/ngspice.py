"""Decks of the command benches: the corner's header, the cells, the parent blocks and a body."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path
from wrachop import BenchError, opsearch

ROOT = Path(__file__).resolve().parents[1]

# parents hold only their own subcircuit, so a deck lists them after the leaf cells; the
# core is a leaf, since it is drawn and signoff gives its extracted netlist with the cells
PARENTS = {
    "integ2": "ip/integ2.spice",
    "flash": "ip/flash.spice",
    "modulator": "ip/modulator.spice",
    "hall_plate": "bench/hall_plate.spice",
}

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
    r"could not find a valid modelname|is not a valid .* line|singular matrix|gmin stepping failed|"
    r"source stepping failed",
    re.I | re.M,
)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+)\s*=\s*failed", re.I | re.M)
# a printed value, or a measure's with its window after it (name = value from= ... to= ...)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|to)=.*)?\s*$", re.M)


class SimulationError(BenchError):
    pass


def bench(main):
    """Run a command bench; whatever it cannot use ends it with exit code 1 and the reason."""
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str
    params: dict


def corner():
    """The corner that signoff set for this command bench. Every part must be there."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    known = {"SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED",
             "SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT"}
    params = {name[8:].lower(): value for name, value in os.environ.items() if name.startswith("SIGNOFF_") and name not in known}
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                  Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                  os.environ.get("SIGNOFF_SEED", ""), params)


def deck(where, title, body, parents=()):
    """A whole deck: header and cells first, since ngspice keeps the first definition of a subcircuit."""
    lines = [f"* {title}", f".include {where.header}", f".include {where.netlist}"]
    lines += [f".include {ROOT / PARENTS[name]}" for name in parents]
    return "\n".join(lines + [body.strip(), ".end", ""])


def run(text, name, folder):
    """Run a deck in batch mode in its folder and return the log. Any error or failed measure raises."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {name}; see {folder / name}.log")
    if failed := [next(filter(None, match)) for match in FAILED_MEASURE.findall(log)]:
        raise SimulationError(f"measure {', '.join(dict.fromkeys(failed))} failed in {name}; see {folder / name}.log")
    if found := ERROR.search(log):
        raise SimulationError(f"ngspice on {name}: {found.group(0).strip()}; see {folder / name}.log")
    return log


def values(log):
    """The last value printed under each name as 'name = number'."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return [found[name] for name in names]


class Pipe:
    """One ngspice in pipe mode, for searches that run many operating points on one loaded deck."""

    MARK = "@@done@@"

    def __init__(self, text, name, folder):
        folder = Path(folder)
        (folder / f"{name}.sp").write_text(text)
        self.log = open(folder / f"{name}.log", "w")
        self.name = f"{folder / name}.log"
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("echo loaded")

    def command(self, line):
        """Run one command and return what it printed. An error in the output raises."""
        self.process.stdin.write(f"{line}\necho {self.MARK}\n")
        self.process.stdin.flush()
        out = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise SimulationError(f"ngspice ended during '{line}'; see {self.name}")
            self.log.write(text)
            if text.strip() == self.MARK:
                break
            out.append(text)
        printed = "".join(out)
        if found := ERROR.search(printed):
            raise SimulationError(f"ngspice on '{line}': {found.group(0).strip()}; see {self.name}")
        return printed

    def value(self, expression):
        self.command(f"let probe_value = {expression}")
        found = values(self.command("print probe_value"))
        if "probe_value" not in found:
            raise SimulationError(f"'{expression}' gave no number; see {self.name}")
        return found["probe_value"]

    def centre(self, source, expression, low, high, tolerance):
        """The DC of a source between low and high that brings an expression to zero, by bisection."""
        # alter has no effect before the circuit has been set up by a first analysis
        self.command("op")

        def measure(value):
            self.command(f"alter {source} dc={value:.9g}")
            self.command("op")
            return self.value(expression)

        return opsearch.bisect(measure, low, high, tolerance=tolerance, steps=60)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait()
        self.log.close()
