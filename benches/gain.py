#!/usr/bin/env python3
"""Gain figures of the gain bench, from the operating points it wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flocdc import gainsweep  # noqa: E402

OTAS = ("ota1", "ota2")
SHIFTS = (0.0, -0.001, 0.001)


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "gain.txt").read_text()
    refresh, points = gainsweep.read_points(text)
    failures = []
    for ota in OTAS:
        if ota not in refresh:
            failures.append(f"{ota}: no refresh level in the run")
            continue
        print(f"{ota}_refresh_v = {refresh[ota]:.6f}")
        try:
            print(f"{ota}_gain_db = {gainsweep.worst_gain(points, ota, SHIFTS):.3f}")
        except gainsweep.GainError as error:
            failures.append(str(error))
    for failure in failures:
        print(f"gain: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (OSError, gainsweep.GainError) as error:
        print(f"gain: {error}", file=sys.stderr)
        sys.exit(1)
