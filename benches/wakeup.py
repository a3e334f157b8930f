#!/usr/bin/env python3
"""Post-processing of the wakeup bench: wake-up time from START to the first valid cycle."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flocdc import settle, waveform  # noqa: E402

LINES = ["v(xdut.vbp1)", "v(xdut.vbn1)", "v(xdut.vbp2)", "v(xdut.vbn2)", "v(xdut.vcp)", "v(xdut.vcn)", "v(xdut.vcm)"]
PMOS_LINES = ["v(xdut.vbp1)", "v(xdut.vbp2)"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    table = waveform.read_table(folder / "wakeup.txt")
    wake, settled = settle.wake_time(table, vdd, vddd, LINES, PMOS_LINES)
    for name in LINES:
        label = name[len("v(xdut."):-1]
        print(f"settled_{label}_us = {settled[name] * 1e6:.3f}")
    print(f"wake_us = {wake * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
