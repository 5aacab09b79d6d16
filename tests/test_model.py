import math

import numpy as np
import pytest

from wrachop import logic, model
from wrachop.decks import CLOCK
from wrachop.model import ModelError

SINE = np.array(logic.SINE)


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model_build"))


def record(executable, folder, parameters, codes=1, seed=1, **stimulus):
    parameter_file = model.write_parameters(parameters, folder / "parameters.txt", seed=seed, **stimulus)
    records = model.simulate(executable, folder, parameter_file, codes, trace=folder / "trace.txt")
    return records, model.read_trace(folder / "trace.txt")


def dac_level(word, parameters):
    return sum(parameters[f"dac_{k}"] * (1 if word >> k & 1 else -1) for k in range(7))


def pieces(parameters, trace, index):
    """(duration, DAC word) of the parts of the half clock that ends at edge index."""
    start, end = trace["start_word"][index], trace["end_word"][index]
    if start == end:
        return [(CLOCK / 2, start)]
    split = parameters["loop_delay"] - CLOCK / 2
    return [(split, start), (CLOCK / 2 - split, end)]


def loop_input(parameters, trace, index, emf, word):
    chopper, switchbox = trace["chop"][index], trace["phase"][index]
    return chopper * (emf + switchbox * parameters["plate_offset"]) + trace["noise"][index] \
        - dac_level(word, parameters)


# integration

def test_ideal_loop_is_integrated_exactly(icarus, tmp_path):
    parameters = model.ideal_parameters()
    _, trace = record(icarus, tmp_path, parameters, emf_dc=5e-3)
    rate1 = 2 / (parameters["r_total"] * parameters["c1"])
    rate2 = parameters["integ2_rate"]
    v1 = v2 = 0.0
    errors = []
    for index in range(len(trace["edge"])):
        if index:
            v1, v2 = trace["v1"][index - 1], trace["v2"][index - 1]
        for duration, word in pieces(parameters, trace, index):
            drive = loop_input(parameters, trace, index, 5e-3, word)
            v2 += rate2 * (v1 * duration + rate1 * drive * duration ** 2 / 2)
            v1 += rate1 * drive * duration
        errors.append(max(abs(v1 - trace["v1"][index]), abs(v2 - trace["v2"][index])))
    assert len(errors) > 6000
    assert max(abs(trace["v1"])) > 0.05
    assert max(errors) < 1e-11


def test_finite_gain_and_loading_match_the_matrix_exponential(icarus, tmp_path):
    parameters = model.ideal_parameters()
    parameters.update(ota1_gain=2e3, ota1_gbw=15e6, integ2_gain=60, r_e=60e3)
    _, trace = record(icarus, tmp_path, parameters, emf_dc=-7e-3)
    rate1 = 2 / (parameters["r_total"] * parameters["c1"])
    load = 2 * (1 / parameters["r_total"] + 3.5 / parameters["r_e"]) / parameters["c1"]
    pole = 2 * math.pi * parameters["ota1_gbw"] / parameters["ota1_gain"]
    rate2 = parameters["integ2_rate"]
    generator = np.array([
        [0, -load, 0, rate1],
        [pole, -(load + pole * (parameters["ota1_gain"] + 1)), 0, rate1],
        [rate2, -rate2, -rate2 / parameters["integ2_gain"], 0],
        [0, 0, 0, 0],
    ])
    values, vectors = np.linalg.eig(generator)
    inverse = np.linalg.inv(vectors)

    def transition(duration):
        return (vectors @ np.diag(np.exp(values * duration)) @ inverse).real

    state = np.zeros(3)
    errors = []
    for index in range(len(trace["edge"])):
        if index:
            ground = trace["v_ground"][index - 1]
            state = np.array([trace["v1"][index - 1] + ground, ground, trace["v2"][index - 1]])
        for duration, word in pieces(parameters, trace, index):
            drive = loop_input(parameters, trace, index, -7e-3, word)
            state = (transition(duration) @ np.append(state, drive))[:3]
        errors.append(abs(state[0] - state[1] - trace["v1"][index]) + abs(state[2] - trace["v2"][index]))
    # the virtual ground must move visibly, or the test would not see the loading
    assert max(abs(trace["v_ground"])) > 1e-5
    assert max(errors) < 1e-12


def test_comparators_retiming_and_loop_delay(icarus, tmp_path):
    parameters = model.ideal_parameters()
    parameters["threshold_5"] = 9e-3
    parameters["loop_delay"] = 0.7 * CLOCK
    _, trace = record(icarus, tmp_path, parameters, emf_dc=12e-3)
    # the model reads its parameters as the file writes them, to ten significant digits
    parameters = {name: float(f"{value:.10e}") for name, value in parameters.items()}
    rising = np.flatnonzero(trace["rising"] == 1)
    assert trace["rising"][0] == 1 and np.all(np.diff(rising) == 2)
    therm = 0b0001111
    for index in rising[:-2]:
        expected = parameters["sum_v1"] * trace["v1"][index] + parameters["sum_v2"] * trace["v2"][index] \
            + parameters["direct_zero"] + parameters["direct_step"] * bin(therm).count("1")
        assert trace["quantizer"][index] == pytest.approx(expected, abs=1e-15)
        decision = sum(1 << (j - 1) for j in range(1, 8) if expected > parameters[f"threshold_{j}"])
        assert trace["word"][index] == decision
        # THERM at the next falling edge, the DAC inside the half clock after it
        therm = trace["word"][index + 1]
        assert therm == decision
        assert trace["end_word"][index + 2] == decision
        assert trace["start_word"][index + 2] == trace["end_word"][index + 1]
    assert len({int(word) for word in trace["word"][rising]}) >= 3


# noise

def test_noise_has_its_density_and_follows_the_seed(icarus, tmp_path):
    parameters = model.ideal_parameters()
    parameters["noise_density"] = 30e-9
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    (tmp_path / "c").mkdir()
    _, first = record(icarus, tmp_path / "a", parameters, seed=7)
    _, again = record(icarus, tmp_path / "b", parameters, seed=7)
    _, other = record(icarus, tmp_path / "c", parameters, seed=8)
    noise = first["noise"]
    # one-sided density over a step of T/2: variance density^2 / T
    expected = 30e-9 / math.sqrt(CLOCK)
    assert len(noise) > 6000
    assert np.std(noise) == pytest.approx(expected, rel=0.05)
    assert abs(np.mean(noise)) < 4 * expected / math.sqrt(len(noise))
    assert abs(np.corrcoef(noise[:-1], noise[1:])[0, 1]) < 0.05
    assert np.array_equal(noise, again["noise"])
    assert not np.array_equal(noise, other["noise"])


def test_seeds():
    assert model.model_seed("") == model.model_seed(None) == model.DEFAULT_SEED
    assert model.model_seed("17") == model.model_seed(17) == 17
    assert model.model_seed("tt-3") == model.model_seed("tt-3") != model.model_seed("tt-4")
    with pytest.raises(ModelError):
        model.model_seed(-1)
    with pytest.raises(ModelError):
        model.model_seed(2.5)


# read-back of the RTL scale

def test_ideal_loop_reads_back_a_dc_input(tmp_path):
    parameters = model.ideal_parameters()
    for emf in (5e-3, -5e-3):
        codes = model.run(parameters, tmp_path, emf, 0.0, 0.0, 2, seed="")
        expected = emf / (logic.V_U_UV * 1e-6) * 16384 * (logic.V_U_UV * 1e-6) / 15e-3
        for code, ovr in codes:
            assert ovr == 0
            assert code == pytest.approx(expected, rel=5e-3)


def test_gain_code_is_the_mean_code(tmp_path):
    parameters = model.ideal_parameters()
    assert model.gain_code(parameters, tmp_path, 15e-3, seed=3) == pytest.approx(16384, rel=5e-3)


def test_input_step_through_set_input(icarus, tmp_path):
    parameters = model.ideal_parameters()
    parameter_file = model.write_parameters(parameters, tmp_path / "parameters.txt", emf_dc=-4e-3)
    codes = model.simulate(icarus, tmp_path, parameter_file, 5, step=(1, 6e-3))
    assert codes[0][0] == pytest.approx(-4e-3 / 15e-3 * 16384, rel=5e-3)
    # the sinc3 holds the old input for three codes
    assert codes[4][0] == pytest.approx(6e-3 / 15e-3 * 16384, rel=5e-3)


def weighted_duty(trace, element):
    """Sine-weighted and demodulated mean of element's sign, (sum w s) / (sum |w|).

    The word decided at a rising edge drives the DAC mostly in the clock after
    the next falling edge, and takes the chop state and step position of that clock.
    """
    rising = np.flatnonzero(trace["rising"] == 1)
    chopper = trace["chop"][rising]
    edges = np.flatnonzero(np.diff(chopper) != 0) + 1
    total = weights = 0.0
    for first, last in zip(edges[:-1], edges[1:]):
        for position, index in enumerate(range(first, last)):
            if index - 1 < 0 or last - first != logic.STEP:
                continue
            sign = 1 if trace["word"][rising[index - 1]] >> element & 1 else -1
            total += chopper[index] * SINE[position] * sign
            weights += SINE[position]
    assert weights > 0
    return total / weights


def test_dac_element_error_moves_the_code_by_its_duty(icarus, tmp_path):
    # with 10 mV of offset and 5 mV of emf, element 4 is high for about a third of the
    # positive chop state and never in the negative one, unlike a plain gain error (0.56)
    parameters = model.ideal_parameters()
    (tmp_path / "nominal").mkdir()
    (tmp_path / "high").mkdir()
    nominal, trace = record(icarus, tmp_path / "nominal", parameters, codes=3, emf_dc=5e-3)
    duty = weighted_duty(trace, 4)
    assert 0.25 < duty < 0.45
    parameters["dac_4"] *= 1.01
    high, _ = record(icarus, tmp_path / "high", parameters, codes=3, emf_dc=5e-3)
    change = np.mean([code for code, _ in high]) - np.mean([code for code, _ in nominal])
    expected = -0.01 * logic.K_CODE * duty
    assert change == pytest.approx(expected, rel=0.05)


# parameter files

def test_writer_refuses_missing_extra_and_non_finite_values(tmp_path):
    parameters = model.ideal_parameters()
    path = tmp_path / "parameters.txt"
    model.write_parameters(parameters, path)
    lines = path.read_text().splitlines()
    assert [line.split()[0] for line in lines] == list(model.NAMES) + list(model.RUN_NAMES)
    for name, value in [("r_total", None), ("extra", 1.0), ("c1", math.nan), ("dac_3", math.inf),
                        ("sum_v1", "x"), ("seed", 1)]:
        broken = dict(parameters)
        if value is None:
            del broken[name]
        else:
            broken[name] = value
        with pytest.raises(ModelError):
            model.write_parameters(broken, path)
    for run in [{"seed": -1}, {"seed": 1.5}, {"emf_dc": math.nan}, {"frequency": 1.0}]:
        with pytest.raises(ModelError):
            model.write_parameters(parameters, path, **run)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("c1 ")], "c1 missing"),
    (lambda lines: lines + ["dac_2 9e-3"], "dac_2 given twice"),
    (lambda lines: lines + ["dac_7 9e-3"], "unknown parameter dac_7"),
    (lambda lines: [line.replace("r_e ", "r_e 5.7e5x ") if line.startswith("r_e ") else line
                    for line in lines], "unreadable line"),
    (lambda lines: [("sum_v2 nan" if line.startswith("sum_v2 ") else line) for line in lines], "unreadable line"),
    (lambda lines: [("loop_delay 1e-9" if line.startswith("loop_delay ") else line) for line in lines],
     "loop_delay"),
])
def test_model_refuses_a_bad_parameter_file(icarus, tmp_path, change, message):
    path = model.write_parameters(model.ideal_parameters(), tmp_path / "parameters.txt")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(ModelError, match=message):
        model.simulate(icarus, tmp_path, path, 1)


def test_record_must_be_whole(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("12 0\n-13 1\n")
    assert model.read_codes(path, 2) == [(12, 0), (-13, 1)]
    with pytest.raises(ModelError):
        model.read_codes(path, 3)
    for text in ["12 0\n-13\n", "12 0\n1.5 0\n", "12 0\n40000 0\n", "12 0\n13 2\n"]:
        path.write_text(text)
        with pytest.raises(ModelError):
            model.read_codes(path, 2)
    with pytest.raises(ModelError):
        model.read_codes(tmp_path / "none.txt", 2)


# SNDR

def test_sndr_of_a_sine_with_known_spurs_and_noise():
    count, tone = 4096, 409
    time = np.arange(count)
    sine = 10000 * np.sin(2 * np.pi * tone * time / count + 0.3)
    # two spurs at -60 and -66 dBc give exactly 10 log10(1 / (1e-6 + 10^-6.6))
    spurs = 10 * np.sin(2 * np.pi * 3 * tone * time / count) + 10 * 10 ** (-0.3) * np.cos(2 * np.pi * 77 * time / count)
    assert model.sndr_of(sine + spurs + 500, tone) == pytest.approx(-10 * math.log10(1e-6 + 10 ** -6.6), abs=1e-6)
    noise = np.random.default_rng(5).normal(0, 3.0, count)
    expected = 10 * math.log10(10000 ** 2 / 2 / 9.0)
    assert model.sndr_of(list(sine + noise), tone) == pytest.approx(expected, abs=0.3)


def test_sndr_of_needs_the_tone_above_every_other_bin():
    time = np.arange(4096)
    sine = 100 * np.sin(2 * np.pi * 409 * time / 4096)
    for spur in (100, 1000):
        weaker = sine + 99 * np.sin(2 * np.pi * spur * time / 4096)
        assert model.sndr_of(weaker, 409) == pytest.approx(-20 * math.log10(0.99), abs=1e-6)
        with pytest.raises(ModelError):
            model.sndr_of(sine + 101 * np.sin(2 * np.pi * spur * time / 4096), 409)


@pytest.mark.parametrize("codes, tone", [
    ([], 409), (None, 409), (["a"] * 4096, 409), ([1.0] * 4095 + [math.nan], 409),
    ([1.0] * 4096, 0), ([1.0] * 4096, 2048), (np.ones((64, 64)), 9),
])
def test_sndr_of_refuses_a_missing_or_garbled_record(codes, tone):
    with pytest.raises(ModelError):
        model.sndr_of(codes, tone)
