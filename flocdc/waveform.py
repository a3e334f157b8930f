"""Conversions read back from a whole-circuit transient."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

CYCLES = 128
CODE_BITS = 12
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


@dataclass
class Table:
    """The columns of a wrdata file, the single time scale first."""

    path: str
    names: list
    values: np.ndarray

    @property
    def time(self):
        return self.values[:, 0]

    def column(self, name):
        wanted = name.lower()
        for index, present in enumerate(self.names):
            if present.lower() == wanted:
                return self.values[:, index]
        raise ValueError(f"{self.path} has no column {name} (it has {' '.join(self.names)})")


@dataclass
class Conversion:
    bits: list
    code: int
    first_edge: float
    done_edge: float


def _number(field):
    try:
        value = float(field)
    except ValueError:
        return None
    return value if np.isfinite(value) else None


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no transient table at {path}")

    lines = path.read_text(errors="replace").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path} is empty")

    _, names = numbered[0]
    if all(_number(name) is not None for name in names):
        raise ValueError(f"{path} starts with numbers, not vector names (wr_vecnames unset)")
    if len(names) < 2:
        raise ValueError(f"{path} needs a time column and at least one vector, its header is {' '.join(names)}")
    lowered = [name.lower() for name in names]
    repeated = sorted({name for name in lowered if lowered.count(name) > 1})
    if repeated:
        raise ValueError(f"{path} repeats the column {', '.join(repeated)} (wr_singlescale unset?)")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields under {len(names)} names")
        row = [_number(field) for field in fields]
        if None in row:
            field = fields[row.index(None)]
            raise ValueError(f"{path}, line {number}: {field!r} is not a finite number")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} has a header but no data rows")

    values = np.array(rows, dtype=float)
    steps = np.diff(values[:, 0])
    if np.any(steps < 0):
        number = numbered[1 + int(np.argmax(steps < 0)) + 1][0]
        raise ValueError(f"{path}, line {number}: time goes backwards")
    return Table(str(path), names, values)


def falling_edges(time, clock, vddd):
    """Return the times at which the clock falls through VDDD / 2.

    An edge counts only once the clock has been above 0.8 VDDD and then gets
    below 0.2 VDDD, so ringing around the threshold gives no extra edges.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    half = vddd / 2

    state = np.full(clock.size, -1)
    state[clock > HIGH_FRACTION * vddd] = 1
    state[clock < LOW_FRACTION * vddd] = 0
    known = np.flatnonzero(state >= 0)
    drops = (state[known[:-1]] == 1) & (state[known[1:]] == 0)

    edges = []
    for last_high, first_low in zip(known[:-1][drops], known[1:][drops]):
        below = last_high + 1 + int(np.argmax(clock[last_high + 1:first_low + 1] < half))
        before, after = below - 1, below
        fraction = (clock[before] - half) / (clock[before] - clock[after])
        edges.append(time[before] + fraction * (time[after] - time[before]))
    return np.array(edges)


def rising_edges(time, clock, vddd):
    """Return the times at which the clock rises through VDDD / 2, with the same hysteresis."""
    return falling_edges(time, vddd - np.asarray(clock, dtype=float), vddd)


def average(table, name, start, stop):
    """Return the time average of one column from start to stop (trapezoidal)."""
    time = table.time
    if not stop > start:
        raise ValueError(f"the window {start} to {stop} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"{table.path} covers {time[0]} to {time[-1]} s, not the window {start} to {stop} s")
    values = table.column(name)
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def logic_level(time, values, instant, vddd, name):
    """Return 0 or 1 for a logic net at one instant, or fail on a mid level."""
    volts = float(np.interp(instant, time, values))
    if volts > HIGH_FRACTION * vddd:
        return 1
    if volts < LOW_FRACTION * vddd:
        return 0
    raise ValueError(
        f"{name} is at {volts:.3f} V at {instant * 1e6:.4f} us, between "
        f"{LOW_FRACTION} and {HIGH_FRACTION} of VDDD = {vddd} V (unsettled or unknown)")


def extract_conversion(table, vddd, clock="v(clk)", done="v(done)", bitstream="v(bs)", bus=None):
    """Return the first conversion of a transient: its 128 bits and the controller's code.

    BS, DONE and CODE change just after a CLK rising edge, so they are read at
    the falling edges. The conversion ends with the first falling edge at which
    DONE is high, and CODE is read at that same edge.
    """
    if not (np.isfinite(vddd) and vddd > 0):
        raise ValueError(f"VDDD must be a positive voltage, not {vddd}")
    bus = bus or [f"v(code{index})" for index in range(CODE_BITS)]
    if len(bus) != CODE_BITS:
        raise ValueError(f"the code bus has {CODE_BITS} bits, {len(bus)} names were given")

    time = table.time
    clock_values = table.column(clock)
    done_values = table.column(done)
    bitstream_values = table.column(bitstream)
    bus_values = [table.column(name) for name in bus]

    edges = falling_edges(time, clock_values, vddd)
    if edges.size == 0:
        raise ValueError(f"{clock} never falls from above {HIGH_FRACTION} to below {LOW_FRACTION} of VDDD")

    # End of the conversion
    last = None
    for index, instant in enumerate(edges):
        if logic_level(time, done_values, instant, vddd, done):
            last = index
            break
    if last is None:
        raise ValueError(f"{done} is never high at a falling edge of {clock} ({edges.size} edges)")
    if last + 1 < CYCLES:
        raise ValueError(
            f"{done} is high at falling edge {last + 1} of {clock}, "
            f"but a conversion needs {CYCLES} falling edges")

    # Bits and code
    window = edges[last + 1 - CYCLES:last + 1]
    bits = [logic_level(time, bitstream_values, instant, vddd, bitstream) for instant in window]
    code = 0
    for weight, values in enumerate(bus_values):
        code |= logic_level(time, values, edges[last], vddd, bus[weight]) << weight

    return Conversion(bits, code, float(window[0]), float(edges[last]))


def read_conversion(path, vddd, **names):
    """Read a wrdata file and return its first conversion."""
    return extract_conversion(read_table(path), vddd, **names)
