import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path


class MeasureError(Exception):
    """A measurement that cannot give a figure: missing, garbled or incomplete input."""


def read_table(path, wanted):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: [floats]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in wanted:
        if name.lower() not in header:
            raise MeasureError(f"{path} has no column {name}; it has {' '.join(header)}")
        columns[name] = header.index(name.lower())
    table = {name: [] for name in wanted}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, column in columns.items():
            table[name].append(values[column])
    return table


def crossings(times, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs matching time and value lists of two points or more")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, when):
    """The waveform's value at a time inside it, linearly interpolated."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (when - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def cpu_time():
    """CPU seconds of the finished child processes (simulators and tools)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


@dataclass(frozen=True)
class CommandRun:
    """What signoff gives a command bench for one corner or sample."""
    folder: Path
    corner: str
    vdd: float
    temperature: float
    header: str
    netlist: str


def command_run(bench):
    try:
        return CommandRun(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                          float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the {bench} bench runs under signoff, which sets {error}") from None


def post(measure):
    """Print the figures that measure() returns as 'name = value', or why there are none; the exit code."""
    try:
        figures = measure()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
