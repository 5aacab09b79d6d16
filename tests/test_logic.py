import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wrachop import logic
from wrachop.logic import LogicError, LEAD, RESET_COUNT, SPIN, STEP, K_CODE, chop, weight, word_for_level
from wrachop.therm import read_columns, read_therm

FIRST_VALID = LEAD + 3 * SPIN - 1 + logic.LATENCY
DIVISOR = 15000 * 82824 * 64


# reference sinc3 and output scale

def sinc3_response(length=SPIN):
    triangle = [min(k + 1, 2 * length - 1 - k) for k in range(2 * length - 1)]
    prefix = [0]
    for value in triangle:
        prefix.append(prefix[-1] + value)
    return [prefix[min(j, len(triangle) - 1) + 1] - prefix[max(j - length + 1, 0)]
            for j in range(3 * length - 2)]


RESPONSE = sinc3_response()


def scale(v_u=logic.V_U_UV, loop_gain_ppm=logic.LOOP_GAIN_PPM):
    return logic.scale_constant(v_u, loop_gain_ppm)


def reference_code(words, end, offset=0, square=False):
    """CODE of the output whose newest word is words[end], with the weight of count + offset."""
    multiplier, shift = scale()
    total = 0
    for j, tap in enumerate(RESPONSE):
        index = end - j
        if index < 0:
            break
        count = (RESET_COUNT + index + offset) % SPIN
        total += tap * weight(count, square) * logic.level(words[index])
    code = (total * multiplier + (1 << (shift - 1))) >> shift
    return max(-32767, min(32767, code)), int(abs(code) > 32767)


def chopped(value, cycles, start=0):
    return [word_for_level(value * chop(RESET_COUNT + start + i)) for i in range(cycles)]


@pytest.fixture(scope="module")
def replay_vvp(tmp_path_factory):
    return logic.build_replay(tmp_path_factory.mktemp("replay_build"))


def run_words(words, folder, vvp, square=None):
    return logic.simulate(words, folder, square=square, vvp=vvp)


# conversion scale

@pytest.mark.parametrize("value", [1, -1, 3, -3])
def test_constant_chopped_level(value, tmp_path, replay_vvp):
    run = run_words(chopped(value, LEAD + 5 * SPIN), tmp_path, replay_vvp)
    assert [cycle for cycle, _, _ in run.valid] == [FIRST_VALID + k * SPIN for k in range(3)]
    for _, code, ovr in run.valid:
        assert abs(code - value * K_CODE) <= 1
        assert ovr == 0


@pytest.mark.parametrize("v_u, loop_gain_ppm", [(8200, 1000000), (9150, 1003000), (8897, 997500)])
def test_scale_follows_the_parameters(v_u, loop_gain_ppm, tmp_path):
    vvp = logic.build_replay(tmp_path, v_u_uv=v_u, loop_gain_ppm=loop_gain_ppm)
    run = run_words(chopped(3, LEAD + 3 * SPIN), tmp_path, vvp)
    assert abs(run.valid[0][1] - 3 * 16384 * v_u / 15000 * 1e6 / loop_gain_ppm) <= 1


def test_scale_constant_resolution():
    multiplier, shift = scale()
    assert 2 ** 16 <= multiplier < 2 ** 17
    assert abs(multiplier / 2 ** shift * 82824 * 2 ** 20 / K_CODE - 1) < 1e-4


def test_scale_constant_at_unity_loop_gain_is_the_plain_ratio():
    # the first scale, V_U_UV / (15000 uV x 4 x 20706 x 2^6), rounded as the RTL did before
    for v_u in (8200, 8897, 9150):
        shift = next(s for s in range(63) if v_u << s >= DIVISOR << 16)
        assert scale(v_u, 10 ** 6) == (((v_u << shift) + DIVISOR // 2) // DIVISOR, shift)
    assert scale(8897, 10 ** 6) == (123031, 40)
    # a loop reading 0.2% high takes 0.2% off the multiplier
    assert abs(scale(8897, 1002000)[0] - 123031 / 1.002) < 1


@pytest.mark.parametrize("v_u, loop_gain_ppm", [(0, 10 ** 6), (8897, 0), (8897.0, 10 ** 6), (8897, 2 ** 40)])
def test_scale_constant_rejects(v_u, loop_gain_ppm):
    with pytest.raises(ValueError):
        logic.scale_constant(v_u, loop_gain_ppm)


def test_scale_defaults_agree():
    for name in ("rtl/decimator.sv", "bench/replay_tb.sv"):
        text = (logic.ROOT / name).read_text()
        assert re.search(rf"parameter int V_U_UV\s*= {logic.V_U_UV}\b", text), name
        assert re.search(rf"parameter int LOOP_GAIN_PPM\s*= {logic.LOOP_GAIN_PPM}\b", text), name


def test_random_words_match_reference(tmp_path, replay_vvp):
    generator = random.Random(20)
    words = [generator.randrange(128) for _ in range(LEAD + 4 * SPIN)]
    run = run_words(words, tmp_path, replay_vvp)
    ends = [LEAD + k * SPIN - 1 for k in (3, 4)]
    expected = [reference_code(words, end) for end in ends]
    assert [(code, ovr) for _, code, ovr in run.valid] == expected


def test_ramp_fixes_the_decimation_instant(tmp_path, replay_vvp):
    # a chopped staircase from -7 to +7 moves the output by tens of codes a word
    words = chopped(1, LEAD)
    words += [word_for_level((2 * (i * 8 // (3 * SPIN)) - 7) * chop(RESET_COUNT + LEAD + i))
              for i in range(3 * SPIN)]
    end = len(words) - 1
    expected = reference_code(words, end)
    assert abs(reference_code(words, end - 1)[0] - expected[0]) > 20
    run = run_words(words, tmp_path, replay_vvp)
    assert run.valid[0] == (FIRST_VALID, *expected)


# weight alignment

def test_trace_weight_is_that_of_the_count_before_the_edge(tmp_path, replay_vvp):
    words = chopped(1, LEAD + SPIN)
    run = run_words(words, tmp_path, replay_vvp)
    for index, record in enumerate(run.trace[:len(words)]):
        assert record.count == (RESET_COUNT + index) % SPIN
        assert record.therm == words[index]
        assert record.weight == weight(record.count)
    # the lead-in starts at step position 224 of phase 3, where the weight is -48
    assert run.trace[0].weight == -48 and run.trace[LEAD].weight == 1
    assert run.trace[LEAD + 128].weight == 127 and run.trace[LEAD + 256].weight == -1


def test_alignment_of_weights_to_words(tmp_path, replay_vvp):
    # +7 in the first half of every step, -7 in the second, cancels only when aligned
    words = [word_for_level(7 * chop(RESET_COUNT + i) * (1 if (RESET_COUNT + i) % STEP < 128 else -1))
             for i in range(LEAD + 3 * SPIN)]
    end = len(words) - 1
    aligned = reference_code(words, end)
    count_after_edge = reference_code(words, end, offset=1)
    count_two_edges_back = reference_code(words, end, offset=-1)
    assert aligned == (0, 0)
    assert count_after_edge[0] > 300 and count_two_edges_back[0] < -300
    run = run_words(words, tmp_path, replay_vvp)
    cycle, code, ovr = run.valid[0]
    assert cycle == FIRST_VALID
    assert (code, ovr) == aligned


# square mode

def test_square_mode_gain(tmp_path, replay_vvp):
    words = chopped(3, LEAD + 5 * SPIN)
    sine = run_words(words, tmp_path / "sine", replay_vvp).valid
    square = run_words(words, tmp_path / "square", replay_vvp, square=[1] * len(words)).valid
    # the mode reaches the logic during reset and takes effect after the lead-in step
    assert [cycle for cycle, _, _ in square] == [FIRST_VALID + SPIN * k for k in (1, 2)]
    ratio = square[0][1] / sine[0][1]
    assert abs(ratio - 1) < 0.002
    assert abs(square[0][1] - 3 * K_CODE * 81 * SPIN / 82824) <= 1


def test_mode_change_holds_valid_low(tmp_path, replay_vvp):
    cycles = LEAD + 9 * SPIN
    words = chopped(3, cycles)
    change = LEAD + 3 * SPIN + 500
    square = [0] * change + [1] * (cycles - change)
    run = run_words(words, tmp_path, replay_vvp, square=square)
    valid = {cycle: code for cycle, code, _ in run.valid}
    # spin 4 ends in sine mode, spins 5 to 7 refill, spin 8 is the first square code
    assert sorted(valid) == [FIRST_VALID, FIRST_VALID + SPIN, FIRST_VALID + 5 * SPIN,
                             FIRST_VALID + 6 * SPIN]
    assert valid[FIRST_VALID + SPIN] == round(3 * K_CODE)
    assert abs(valid[FIRST_VALID + 5 * SPIN] - 3 * K_CODE * 81 * SPIN / 82824) <= 1


@pytest.mark.parametrize("lead, first_sine_spin", [(3, 5), (2, 6)])
def test_mode_change_back_to_sine(lead, first_sine_spin, tmp_path, replay_vvp):
    cycles = LEAD + 9 * SPIN
    words = chopped(-1, cycles)
    change = LEAD + 4 * SPIN - lead
    square = [1] * change + [0] * (cycles - change)
    run = run_words(words, tmp_path, replay_vvp, square=square)
    # two synchroniser stages: a change three words before a spin boundary makes it, two do not
    square_code = -K_CODE * 81 * SPIN / 82824
    expected = [(FIRST_VALID + SPIN * (spin - 3), square_code) for spin in range(4, first_sine_spin)]
    expected += [(FIRST_VALID + SPIN * (spin - 3), -K_CODE) for spin in range(first_sine_spin + 3, 10)]
    got = [(cycle, code) for cycle, code, _ in run.valid]
    assert [cycle for cycle, _ in got] == [cycle for cycle, _ in expected]
    assert all(abs(code - value) <= 1 for (_, code), (_, value) in zip(got, expected))


# reset and over-range

def test_first_code_covers_exactly_three_spins(tmp_path, replay_vvp):
    words = chopped(7, LEAD) + chopped(1, 3 * SPIN, LEAD) + chopped(-7, SPIN, LEAD)
    run = run_words(words, tmp_path, replay_vvp)
    cycle, code, ovr = run.valid[0]
    assert cycle == FIRST_VALID
    assert code == round(K_CODE) and ovr == 0


def test_valid_low_for_three_periods_after_reset(tmp_path, replay_vvp):
    run = run_words(chopped(1, LEAD + 4 * SPIN), tmp_path, replay_vvp)
    assert run.valid[0][0] == FIRST_VALID
    assert all(cycle >= FIRST_VALID for cycle, _, _ in run.valid)


@pytest.mark.parametrize("first, second", [(7, 1), (1, 7), (-5, -1), (-1, -5)])
def test_over_range_saturates(first, second, tmp_path, replay_vvp):
    words = chopped(first, LEAD + 3 * SPIN) + chopped(second, 3 * SPIN, LEAD + 3 * SPIN)
    run = run_words(words, tmp_path, replay_vvp)
    codes = {cycle: (code, ovr) for cycle, code, ovr in run.valid}
    for cycle, value in ((FIRST_VALID, first), (FIRST_VALID + 3 * SPIN, second)):
        if abs(value) >= 5:
            assert codes[cycle] == (32767 if value > 0 else -32767, 1)
        else:
            assert codes[cycle] == (round(value * K_CODE), 0)


def test_unknown_output_is_caught(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in logic.RTL:
        shutil.copy(logic.ROOT / name, rtl)
    source = rtl / "decimator.sv"
    text = source.read_text()
    assert "      CODE  <= '0;\n" in text
    source.write_text(text.replace("      CODE  <= '0;\n", "", 1))
    vvp = logic.build_replay(tmp_path, rtl=[rtl / Path(name).name for name in logic.RTL])
    with pytest.raises(LogicError, match="unknown output"):
        logic.simulate(chopped(1, 600), tmp_path, vvp=vvp)


# word log and replay

def write_log(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_read_log_good(tmp_path):
    records = logic.read_log(write_log(tmp_path / "log.txt",
                                       ["0 1023 0001111 -1", "1 0 1010101 1", "2 1 0000000 2"]))
    assert [(r.cycle, r.count, r.therm, r.weight) for r in records] == [
        (0, 1023, 0b0001111, -1), (1, 0, 0b1010101, 1), (2, 1, 0, 2)]
    assert [r.level for r in records] == [1, 1, -7]


@pytest.mark.parametrize("lines", [
    [],
    ["0 768 00x1111 -1"],
    ["0 768 0001111"],
    ["0 768 0001111 -1", "2 769 0001111 -2"],
    ["0 768 0001111 -1", "1 770 0001111 -2"],
    ["0 768 0001111 -1", "1 769 0001111 -200"],
    ["0 768 0001111 -1 5"],
])
def test_read_log_rejects(lines, tmp_path):
    with pytest.raises(LogicError):
        logic.read_log(write_log(tmp_path / "log.txt", lines))


def test_read_log_missing(tmp_path):
    with pytest.raises(LogicError):
        logic.read_log(tmp_path / "none.txt")


@pytest.fixture(scope="module")
def logged(tmp_path_factory, replay_vvp):
    folder = tmp_path_factory.mktemp("live")
    words = chopped(7, LEAD) + chopped(3, SPIN, LEAD) + chopped(-7, SPIN, LEAD + SPIN)
    return logic.simulate(words, folder, vvp=replay_vvp).trace


def test_replay_of_a_log(logged, tmp_path):
    result = logic.replay(logged, tmp_path)
    assert result["weights_match"] is True
    assert result["valid_cycle"] == FIRST_VALID
    assert result["code"] == round(3 * K_CODE) and result["ovr"] == 0


def test_replay_rejects_other_weights(logged, tmp_path):
    records = list(logged)
    records[LEAD + 40] = logic.Record(records[LEAD + 40].cycle, records[LEAD + 40].count,
                                      records[LEAD + 40].therm, -records[LEAD + 40].weight)
    with pytest.raises(LogicError, match="weight"):
        logic.replay(records, tmp_path)


def test_replay_needs_a_valid(logged, tmp_path):
    with pytest.raises(LogicError, match="no VALID"):
        logic.replay(logged, tmp_path, copies=2)


def test_replay_rejects_short_log(logged, tmp_path):
    with pytest.raises(LogicError):
        logic.replay(logged[:LEAD + 100], tmp_path)


# ngspice co-simulation hook

def crossings(times, values, level, rising):
    found = []
    for i in range(1, len(times)):
        if rising and values[i - 1] < level <= values[i] or not rising and values[i - 1] > level >= values[i]:
            fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
            found.append(times[i - 1] + fraction * (times[i] - times[i - 1]))
    return found


def test_cosim_hook(tmp_path):
    # capitals in the path exercise the link that survives ngspice's lower-casing
    folder = tmp_path / "Cosim"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    vvp = logic.build_cosim(folder)
    netlist = logic.cosim_netlist(vvp)
    assert "logic_cosim_link.vvp" in netlist
    pattern = 0b0100111
    period = 97.65625e-9
    sources = "".join(f"vtherm{i} therm{i} 0 {1.8 if pattern >> i & 1 else 0}\n" for i in range(7))
    deck = f"""logic_cosim hook test
.param vddd=1.8
{netlist}
vclk clk 0 pulse(0 {{vddd}} 48.828125n 0.3n 0.3n 48.528125n 97.65625n)
vrst rst_n 0 pwl(0 0 0.3u 0 0.3003u {{vddd}})
vdd vddd 0 {{vddd}}
{sources}
xlogic vddd clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6 ph0 ph1 ph2 ph3 chop logic_cosim
.control
set wr_singlescale
save clk ph0 ph1 ph2 ph3 chop therm0 therm1 therm2 therm3 therm4 therm5 therm6
tran 0.5n 26.5u
wrdata switches.txt v(clk) v(ph0) v(ph1) v(ph2) v(ph3) v(chop)
wrdata therm.txt v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6)
.endc
.end
"""
    (folder / "hook.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "hook.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    # one log line a rising edge after reset release, weights of the count before the edge
    records = logic.read_log(folder / "logic_log.txt")
    first_edge = 48.828125e-9 + 0.15e-9 + 3 * period
    edges = int((26.5e-6 - first_edge) / period) + 1
    assert len(records) == edges
    assert records[0].count == RESET_COUNT
    assert all(record.therm == pattern for record in records)
    assert all(record.weight == weight(record.count) for record in records)

    # PH and CHOP move within 1 ns after a falling clock edge, here phase 3 to phase 0
    columns = ["clk", "ph0", "ph1", "ph2", "ph3", "chop"]
    times, data = read_columns(folder / "switches.txt", columns)
    falling = crossings(times, data["clk"], 0.9, rising=False)
    release = 0.3e-6
    moves = []
    for name in columns[1:]:
        for rising in (True, False):
            moves += [(name, rising, t) for t in crossings(times, data[name], 0.9, rising)]
    # reset holds phase 3 from the start
    assert [(name, rising) for name, rising, moment in moves if moment < release] == [("ph3", True)]
    assert all(moment < 1e-9 for _, _, moment in moves if moment < release)
    moves = [move for move in moves if move[2] > release]
    assert sorted((name, rising) for name, rising, _ in moves) == [
        ("chop", True), ("ph0", True), ("ph3", False)]
    entry = first_edge + (LEAD - 1) * period
    for _, _, moment in moves:
        lag = min(moment - edge for edge in falling if edge <= moment)
        assert 0 < lag < 1e-9
        assert entry < moment < entry + period

    words = read_therm(folder / "therm.txt", [f"therm{i}" for i in range(7)], period,
                       first_edge, 2e-9, 1.8, count=edges)
    assert set(words.words) == {pattern} and set(words.ones) == {4}
