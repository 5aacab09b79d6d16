import pytest

from wrachop import logic, output_scale
from wrachop.output_scale import ScaleError


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return output_scale.loop_gain(tmp_path_factory.mktemp("loop_gain"), logic.V_U_UV)


def test_rtl_carries_the_generators_constant(measured):
    assert logic.LOOP_GAIN_PPM == round(measured * 10 ** 6)
    for name in output_scale.TARGETS:
        assert output_scale.defaults(logic.ROOT / name) == {"V_U_UV": logic.V_U_UV,
                                                             "LOOP_GAIN_PPM": logic.LOOP_GAIN_PPM}, name


def test_ideal_loop_reads_a_little_high(measured):
    # the tracking term after the chop reversals, about 0.19% with the loop of doc/design.rst
    assert 1.001 < measured < 1.004


def test_larger_dac_reads_lower(tmp_path, measured):
    parameters = output_scale.ideal_loop(logic.V_U_UV)
    for k in range(7):
        parameters[f"dac_{k}"] *= 1.01
    gain = output_scale.loop_gain(tmp_path, logic.V_U_UV, parameters, codes=4)
    assert gain * 1.01 == pytest.approx(measured, abs=3e-4)


def test_measurement_runs_an_rtl_of_unit_loop_gain(tmp_path):
    # so the measurement does not depend on the constant it writes
    output_scale.unity_rtl(tmp_path, 9000)
    assert output_scale.defaults(tmp_path / "wrachop_logic.sv") == {"V_U_UV": 9000, "LOOP_GAIN_PPM": 10 ** 6}
    assert (tmp_path / "record_tb.vvp").is_file()


def test_ideal_loop_follows_the_dac_unit():
    parameters = output_scale.ideal_loop(9000)
    assert all(parameters[f"dac_{k}"] == pytest.approx(9e-3) for k in range(7))
    assert parameters["r_e"] == pytest.approx(0.25 * parameters["r_total"] / 9e-3)
    ideal = output_scale.ideal_loop(logic.V_U_UV)
    for name in ("c1", "direct_step", "loop_delay", "integ2_rate"):
        assert parameters[name] == ideal[name]
    # the loop filter's coefficients are in units of v_u, so the sum weights follow it
    for name in ("sum_v1", "sum_v2"):
        assert parameters[name] * 9000 == pytest.approx(ideal[name] * logic.V_U_UV, rel=1e-12)


def test_set_defaults_replaces_each_once():
    text = "module m #(\n  parameter int V_U_UV        = 8897,\n  parameter int LOOP_GAIN_PPM = 1000000\n);"
    out = output_scale.set_defaults(text, {"V_U_UV": 8800, "LOOP_GAIN_PPM": 1001890})
    assert "V_U_UV        = 8800," in out and "LOOP_GAIN_PPM = 1001890\n" in out


@pytest.mark.parametrize("text, values", [
    ("parameter int V_U_UV = 1", {"LOOP_GAIN_PPM": 1000000}),
    ("parameter int V_U_UV = 1, parameter int V_U_UV = 2", {"V_U_UV": 3}),
    ("parameter int V_U_UV = 1", {"V_U_UV": 0}),
    ("parameter int V_U_UV = 1", {"V_U_UV": 8897.5}),
])
def test_set_defaults_rejects(text, values):
    with pytest.raises(ScaleError):
        output_scale.set_defaults(text, values)


def test_defaults_of_a_file_without_the_parameters(tmp_path):
    path = tmp_path / "other.sv"
    path.write_text("module other; endmodule\n")
    with pytest.raises(ScaleError):
        output_scale.defaults(path)


def test_main_refuses_a_dac_unit_out_of_range(capsys):
    assert output_scale.main(["--v-u-uv", "88970"]) == 1
    assert "outside" in capsys.readouterr().err
