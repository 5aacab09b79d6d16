import bisect
from dataclasses import dataclass
from pathlib import Path

from wrachop import BenchError

LOW = 0.3
HIGH = 0.7


class ThermError(BenchError, ValueError):
    pass


@dataclass
class Words:
    times: list
    words: list
    ones: list


def read_columns(path, columns):
    """Time and named columns of a wrdata file written with wr_singlescale.

    A header line (wr_vecnames) is accepted when it names time and then exactly
    the given columns.
    """
    path = Path(path)
    if not path.is_file():
        raise ThermError(f"missing wrdata file {path}")
    columns = list(columns)
    if len(set(columns)) != len(columns):
        raise ThermError("column names repeat")
    width = len(columns) + 1
    times = []
    values = [[] for _ in columns]
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and not _numeric(fields[0]):
                if [field.lower() for field in fields[1:]] != [name.lower() for name in columns]:
                    raise ThermError(f"{path}: header {fields} does not name the columns {columns}")
                continue
            if len(fields) != width:
                raise ThermError(f"{path}:{number}: {len(fields)} columns, expected {width}"
                                 " (time and one a signal, wr_singlescale)")
            try:
                row = [float(field) for field in fields]
            except ValueError as error:
                raise ThermError(f"{path}:{number}: non-numeric line {line.strip()!r}") from error
            if times and row[0] < times[-1]:
                raise ThermError(f"{path}:{number}: time goes back")
            times.append(row[0])
            for column, value in zip(values, row[1:]):
                column.append(value)
    if len(times) < 2:
        raise ThermError(f"{path}: {len(times)} samples")
    return times, dict(zip(columns, values))


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _value_at(times, values, instant):
    if instant < times[0] or instant > times[-1]:
        raise ThermError(f"no data at {instant:.6e} s")
    index = bisect.bisect_left(times, instant)
    if times[index] == instant:
        return values[index]
    fraction = (instant - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def read_therm(path, columns, period, first_edge, before, supply, bits=None, count=None):
    """One THERM word a rising edge, sampled `before` seconds ahead of the edge.

    Edges are first_edge + k period. bits names the columns of THERM0 to THERM6
    (all the columns by default). Every edge covered by the file gives a word,
    and count, when given, is the number of words that must be there.
    """
    bits = list(columns if bits is None else bits)
    if len(bits) != 7:
        raise ThermError(f"{len(bits)} THERM columns, 7 needed")
    if period <= 0 or before < 0 or before >= period or supply <= 0:
        raise ThermError("period, sampling offset or supply out of range")
    times, data = read_columns(path, columns)
    for name in bits:
        if name not in data:
            raise ThermError(f"{path}: no column {name}")

    edges = []
    k = 0
    while first_edge + k * period - before <= times[-1]:
        edge = first_edge + k * period
        if edge - before >= times[0]:
            edges.append(edge)
        k += 1
    if count is not None and len(edges) < count:
        raise ThermError(f"{path}: {len(edges)} clocks covered, {count} needed")
    if not edges:
        raise ThermError(f"{path}: no rising edge inside the data")
    if count is not None:
        edges = edges[:count]

    words = []
    for edge in edges:
        instant = edge - before
        word = 0
        for bit, name in enumerate(bits):
            value = _value_at(times, data[name], instant) / supply
            if LOW <= value <= HIGH:
                raise ThermError(f"{name} at {value:.0%} of the supply at {instant:.6e} s")
            if value > HIGH:
                word |= 1 << bit
        words.append(word)
    return Words(edges, words, [bin(word).count("1") for word in words])


def full_code_margin(times, positive, negative, edges, before, threshold):
    """Room left between the full-code threshold and the quantizer input V(QP) - V(QN),
    sampled `before` seconds ahead of each rising edge, on whichever side comes closer.
    A negative margin means the input passed the threshold of code 7 or of code 0."""
    if not threshold > 0 or before < 0:
        raise ThermError(f"threshold {threshold} must be positive and the sampling offset {before} not negative")
    if not edges:
        raise ThermError("no sampling edge")
    if len(times) != len(positive) or len(times) != len(negative):
        raise ThermError("times and quantizer inputs differ in length")
    samples = [_value_at(times, positive, edge - before) - _value_at(times, negative, edge - before) for edge in edges]
    return threshold - max(max(samples), -min(samples))
