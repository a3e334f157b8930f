#!/usr/bin/env python3
"""Three conversions of the whole macro (1.0, 1.3 and 1.6 pF), run at once and decoded in Python."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flocdc import linearity, simulate  # noqa: E402

POINTS = [("1p0", "1.0p", 1.0), ("1p3", "1.3p", 1.3), ("1p6", "1.6p", 1.6)]


def main():
    points = [(f"cx_{label}", f"flocdc conversion at Cx = {cx}F", {"cx": cx, "dynpd": 1}) for label, cx, _ in POINTS]
    _, results = simulate.conversions("convert3", ROOT, points)

    codes = {label: results[f"cx_{label}"].code for label, _, _ in POINTS}
    caps = [cap for _, _, cap in POINTS]
    for label, _, _ in POINTS:
        print(f"code_{label} = {codes[label]}")
    print(f"midpoint_error_lsb = {linearity.midpoint_error_lsb(caps, list(codes.values())):.3f}")
    print(f"span_error_pct = {linearity.span_error_pct(codes['1p0'], codes['1p6']):.3f}")
    for label, _, _ in POINTS:
        print(f"cpu_s_{label} = {results[f'cx_{label}'].cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except simulate.RunError as error:
        print(f"convert3: {error}", file=sys.stderr)
        sys.exit(1)
