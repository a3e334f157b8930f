#!/usr/bin/env python3
"""The same 1.3 pF conversion after four power-down histories, run at once and decoded in Python."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flocdc import linearity, simulate  # noqa: E402

CX = "1.3p"
CONVERSION = 270e-6

# START 2, 20 and 200 us after the supply ramp, and a reset 130 us into a conversion with a new
# START 10 us later
HISTORIES = [
    ("ramp2", {"tstart": 2.3e-6}),
    ("asleep20", {"tstart": 20.3e-6}),
    ("asleep200", {"tstart": 200.3e-6}),
    ("reset", {"tstart": 40.3e-6, "tabort": 170.3e-6, "trestart": 180.3e-6}),
]


def seconds(value):
    return f"{value * 1e6:.3f}u"


def main():
    points = []
    for name, times in HISTORIES:
        last = max(times.values())
        values = {"cx": CX, "dynpd": 1, "tstop": seconds(last + CONVERSION)}
        values.update({key: seconds(value) for key, value in times.items()})
        points.append((name, f"flocdc conversion at Cx = {CX}F, history {name}", values))
    _, results = simulate.conversions("repeat", ROOT, points)

    codes = {name: results[name].code for name, _ in HISTORIES}
    for name, _ in HISTORIES:
        print(f"code_{name} = {codes[name]}")
    print(f"repeat_spread_lsb = {linearity.spread(list(codes.values()))}")
    for name, _ in HISTORIES:
        print(f"cpu_s_{name} = {results[name].cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except simulate.RunError as error:
        print(f"repeat: {error}", file=sys.stderr)
        sys.exit(1)
