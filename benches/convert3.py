#!/usr/bin/env python3
"""Three conversions of the whole macro (1.0, 1.3 and 1.6 pF), run at once and decoded in Python."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flocdc import linearity, simulate  # noqa: E402

TOP_CELL = ROOT / "cells" / "flocdc.sp"
BODY = ROOT / "benches" / "conversion.sp"
POINTS = [("1p0", "1.0p", 1.0), ("1p3", "1.3p", 1.3), ("1p6", "1.6p", 1.6)]


def main():
    settings = simulate.settings()
    if not TOP_CELL.is_file():
        raise simulate.RunError(f"no top cell at {TOP_CELL}")
    body, dropped = simulate.body(BODY, ROOT)
    for line in dropped:
        print(f"convert3: left out of the body (the header and netlist supply it): {line}", file=sys.stderr)

    # one process and one folder a point
    includes = [settings.header, settings.netlist, TOP_CELL]
    jobs = []
    for label, cx, _ in POINTS:
        title = f"flocdc conversion at Cx = {cx}F, corner {settings.corner}"
        deck = simulate.deck(body, title, includes, {"cx": cx, "dynpd": 1})
        jobs.append(simulate.Job(f"cx_{label}", settings.folder / f"cx_{label}", deck))
    results = simulate.run(jobs, settings.vddd)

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
