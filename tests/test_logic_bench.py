import importlib.util

import pytest

from wrachop.logic import ROOT, LogicError

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

OUTPUT = """pass full_scale_positive: spin 3 seen 1 code 16414 OVR 0, expected 16384.0 +- 82.0
FAIL mode_gain_match: square over sine 1.00410, within 0.0020 of 1
checks = 29
failures = 1
/work/bench/logic_tb.sv:264: $finish called at 4456582388 (1ps)
"""


def test_counts_of_a_run():
    assert logic_bench.read_count(OUTPUT, "checks") == 29
    assert logic_bench.read_count(OUTPUT, "failures") == 1


def test_count_inside_a_line_is_not_read():
    with pytest.raises(LogicError, match="0 times"):
        logic_bench.read_count("pass unknown_outputs = 0\n", "unknown_outputs")


@pytest.mark.parametrize("text", [
    "",
    "checks = 29\n",
    "failures =\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 3 4\n",
    "failures = 0\nfailures = 0\n",
    "failures: 0\n",
])
def test_missing_or_garbled_count(text):
    with pytest.raises(LogicError):
        logic_bench.read_count(text, "failures")
