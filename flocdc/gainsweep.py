"""Worst DC gain of an OTA over its output window, from the operating points of the gain bench.

Each point is one operating point of an OTA in its integrator network, with the split gates held
at one level and the outputs servoed to a level about their balance. The output deviations are
taken from the point at level 0 with the same held gates. Every point must be the integrating
one, both outputs must reach the window both ways, and the figure is the lowest gain of either
output over the points inside the window, worst over the held levels."""

import math
from dataclasses import dataclass

WINDOW = 0.08
WINDOW_SLACK = 0.001
REACH = 0.075
SERVO_MISS = 0.01
COMMON_DRIFT = 0.05
OUTPUT_FLOOR = 0.2


class GainError(ValueError):
    """The points do not give a gain figure."""


@dataclass(frozen=True)
class Point:
    ota: str
    shift: float
    level: float
    outn: float
    outp: float
    gain_n_db: float
    gain_p_db: float


def read_points(text):
    """Return the refresh levels and the points of a gain bench's output file.

    Blank lines and lines starting with '*' are skipped; any other line must be a complete
    gainrefresh or gainpoint record."""
    refresh = {}
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        try:
            if fields[0] == "gainrefresh" and len(fields) == 3:
                refresh[fields[1]] = finite(fields[2])
                continue
            if fields[0] == "gainpoint" and len(fields) == 8:
                values = [finite(field) for field in fields[2:]]
                points.append(Point(fields[1], *values))
                continue
        except ValueError as error:
            raise GainError(f"line {number}: {error}") from None
        raise GainError(f"line {number} is not a gain record: {line!r}")
    return refresh, points


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not a finite number")
    return value


def worst_gain(points, ota, shifts):
    """Return the lowest gain in dB of either output of one OTA inside the window, worst over
    the held levels, which must be exactly the given shifts."""
    mine = [point for point in points if point.ota == ota]
    found = sorted({point.shift for point in mine})
    if found != sorted(shifts):
        raise GainError(f"{ota}: held shifts {found}, the bench runs {sorted(shifts)}")
    return min(worst_at_shift([point for point in mine if point.shift == shift], ota, shift) for shift in shifts)


def worst_at_shift(points, ota, shift):
    where = f"{ota} held {shift * 1e3:+g} mV"
    rests = [point for point in points if point.level == 0]
    if len(rests) != 1:
        raise GainError(f"{where}: {len(rests)} points at level 0, one needed")
    rest = rests[0]

    inside = []
    deviations_n = []
    deviations_p = []
    for point in points:
        deviation_n = point.outn - rest.outn
        deviation_p = point.outp - rest.outp
        # The servo puts the output difference at twice the level. A point that misses it, whose
        # common mode left rest, or with an output near ground is not the integrating one.
        if abs((point.outn - point.outp) / 2 + point.level) > SERVO_MISS:
            raise GainError(f"{where}: the point at level {point.level:g} V misses the servo")
        if abs((deviation_n + deviation_p) / 2) > COMMON_DRIFT:
            raise GainError(f"{where}: the common mode at level {point.level:g} V left rest")
        if min(point.outn, point.outp) < OUTPUT_FLOOR:
            raise GainError(f"{where}: an output at level {point.level:g} V is under {OUTPUT_FLOOR} V")
        deviations_n.append(deviation_n)
        deviations_p.append(deviation_p)
        if max(abs(deviation_n), abs(deviation_p)) <= WINDOW + WINDOW_SLACK:
            inside.append(min(point.gain_n_db, point.gain_p_db))

    for label, deviations in (("OUTN", deviations_n), ("OUTP", deviations_p)):
        if min(deviations) > -REACH or max(deviations) < REACH:
            raise GainError(f"{where}: {label} reached only {min(deviations):+.4f} to {max(deviations):+.4f} V about rest")
    return min(inside)
