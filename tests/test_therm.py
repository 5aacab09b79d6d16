import pytest

from wrachop.therm import ThermError, full_code_margin, read_columns, read_therm

PERIOD = 100e-9
FIRST_EDGE = 50e-9
BEFORE = 2e-9
SUPPLY = 1.8
BITS = [f"t{i}" for i in range(7)]


def write_wrdata(path, words, columns=BITS, extra=None, header=False, high=SUPPLY, low=0.0):
    """Bits change 1 ns after each rising edge, like flip-flops on that edge."""
    extra = extra or {}
    lines = []
    if header:
        lines.append(" time " + " ".join(columns))

    def row(moment, word):
        values = []
        for name in columns:
            if name in extra:
                values.append(extra[name])
            else:
                values.append(high if word >> BITS.index(name) & 1 else low)
        lines.append(" ".join(f"{value:.8e}" for value in [moment] + values))

    row(0.0, words[0])
    for k in range(1, len(words)):
        edge = FIRST_EDGE + (k - 1) * PERIOD
        row(edge + 1.0e-9, words[k - 1])
        row(edge + 1.2e-9, words[k])
    row(FIRST_EDGE + (len(words) - 1) * PERIOD + 10e-9, words[-1])
    path.write_text("\n".join(lines) + "\n")
    return path


WORDS = [0b0000000, 0b0001111, 0b1111111, 0b0000001, 0b1010101, 0b0111111, 0b0000111]


def test_words_at_each_edge(tmp_path):
    path = write_wrdata(tmp_path / "therm.txt", WORDS)
    result = read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY)
    assert result.words == WORDS
    assert result.ones == [0, 4, 7, 1, 4, 6, 3]
    assert result.times == pytest.approx([FIRST_EDGE + k * PERIOD for k in range(len(WORDS))])


def test_sampling_after_the_edge_reads_the_next_word(tmp_path):
    path = write_wrdata(tmp_path / "therm.txt", WORDS)
    # sampled a third of a period ahead, each word is still the one launched at the edge before
    assert read_therm(path, BITS, PERIOD, FIRST_EDGE, PERIOD / 3, SUPPLY).words == WORDS
    # an edge placed 5 ns late samples after the change and reads the next word
    late = read_therm(path, BITS, PERIOD, FIRST_EDGE + 5e-9, BEFORE, SUPPLY)
    assert late.words[:-1] == WORDS[1:]


def test_bit_order_and_extra_columns(tmp_path):
    columns = ["clk"] + list(reversed(BITS)) + ["v1"]
    path = write_wrdata(tmp_path / "therm.txt", WORDS, columns=columns,
                        extra={"clk": 0.0, "v1": 0.9}, header=True)
    result = read_therm(path, columns, PERIOD, FIRST_EDGE, BEFORE, SUPPLY, bits=BITS)
    assert result.words == WORDS
    swapped = read_therm(path, columns, PERIOD, FIRST_EDGE, BEFORE, SUPPLY, bits=list(reversed(BITS)))
    assert swapped.words[1] == 0b1111000


def test_count_limits_and_requires(tmp_path):
    path = write_wrdata(tmp_path / "therm.txt", WORDS)
    assert read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY, count=3).words == WORDS[:3]
    with pytest.raises(ThermError, match="needed"):
        read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY, count=len(WORDS) + 1)


@pytest.mark.parametrize("fraction, word", [(0.29, 0), (0.71, 1 << 3)])
def test_levels_just_outside_the_band(fraction, word, tmp_path):
    path = write_wrdata(tmp_path / "therm.txt", [0, 0], extra={"t3": fraction * SUPPLY})
    assert read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY).words == [word, word]


@pytest.mark.parametrize("fraction", [0.31, 0.5, 0.69])
def test_level_inside_the_band_fails(fraction, tmp_path):
    path = write_wrdata(tmp_path / "therm.txt", [0, 0], extra={"t3": fraction * SUPPLY})
    with pytest.raises(ThermError, match="t3"):
        read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY)


def test_supply_scale(tmp_path):
    # 1.35 V is a one at 1.8 V and sits inside the band for a supply twice as high
    path = write_wrdata(tmp_path / "therm.txt", [0b1, 0b1], high=1.35)
    assert read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY).words == [1, 1]
    with pytest.raises(ThermError):
        read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, 2 * SUPPLY)


def test_missing_file(tmp_path):
    with pytest.raises(ThermError, match="missing"):
        read_therm(tmp_path / "none.txt", BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY)


def test_missing_column(tmp_path):
    path = write_wrdata(tmp_path / "therm.txt", WORDS)
    with pytest.raises(ThermError):
        read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY, bits=BITS[:6] + ["t9"])
    with pytest.raises(ThermError, match="columns"):
        read_therm(path, BITS + ["t7"], PERIOD, FIRST_EDGE, BEFORE, SUPPLY, bits=BITS)


def test_header_must_name_the_columns(tmp_path):
    path = write_wrdata(tmp_path / "therm.txt", WORDS, header=True)
    with pytest.raises(ThermError, match="header"):
        read_therm(path, list(reversed(BITS)), PERIOD, FIRST_EDGE, BEFORE, SUPPLY)


def test_non_numeric_line(tmp_path):
    path = write_wrdata(tmp_path / "therm.txt", WORDS)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split()[2], "nan?")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ThermError, match="non-numeric"):
        read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY)


def test_time_going_back(tmp_path):
    path = write_wrdata(tmp_path / "therm.txt", WORDS)
    lines = path.read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ThermError, match="back"):
        read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY)


def test_too_few_samples(tmp_path):
    path = tmp_path / "therm.txt"
    path.write_text(" 0.0 " + " ".join(["0.0"] * 7) + "\n")
    with pytest.raises(ThermError, match="samples"):
        read_therm(path, BITS, PERIOD, FIRST_EDGE, BEFORE, SUPPLY)
    path.write_text("")
    with pytest.raises(ThermError, match="samples"):
        read_columns(path, BITS)


def test_no_edge_inside_the_data(tmp_path):
    path = write_wrdata(tmp_path / "therm.txt", WORDS)
    with pytest.raises(ThermError, match="no rising edge"):
        read_therm(path, BITS, PERIOD, 1e-3, BEFORE, SUPPLY)


# full-code margin of the quantizer input

def margin_case(high, low):
    times = [0.0, 1.0, 2.0, 3.0]
    positive = [0.9, 0.9 + high, 0.9 + low, 0.9]
    return times, positive, [0.9] * 4


@pytest.mark.parametrize("high, low, expected", [(0.020, -0.010, 0.004), (0.010, -0.020, 0.004), (0.030, 0.0, -0.006)])
def test_full_code_margin_takes_the_closer_side(high, low, expected):
    times, positive, negative = margin_case(high, low)
    assert full_code_margin(times, positive, negative, [1.0, 2.0], 0.0, 0.024) == pytest.approx(expected, abs=1e-12)


def test_full_code_margin_samples_ahead_of_the_edge():
    # a kick right at the edge is not what the comparators sampled
    times, positive, negative = [0.0, 0.9, 1.0, 2.0], [0.9, 0.91, 0.95, 0.9], [0.9] * 4
    assert full_code_margin(times, positive, negative, [1.0], 0.1, 0.024) == pytest.approx(0.014, abs=1e-12)


def test_full_code_margin_keeps_the_sign_of_the_input():
    # QN above QP is a negative input, judged against the threshold of code 0
    times, positive, negative = [0.0, 1.0], [0.9, 0.9], [0.9, 0.93]
    assert full_code_margin(times, positive, negative, [1.0], 0.0, 0.024) == pytest.approx(-0.006, abs=1e-12)


@pytest.mark.parametrize("edges, threshold", [([], 0.024), ([1.0], 0.0), ([5.0], 0.024)])
def test_full_code_margin_rejects_bad_input(edges, threshold):
    times, positive, negative = margin_case(0.01, -0.01)
    with pytest.raises(ThermError):
        full_code_margin(times, positive, negative, edges, 0.0, threshold)
