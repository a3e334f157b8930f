#!/usr/bin/env python3
"""Post-processing of the asleep bench: how far each saved node still moves late in power-down."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flocdc import settle, waveform  # noqa: E402

# nodes that hold a level into the wake: split gates, refresh levels, cascode gates and held caps
CARRIED = ["v(xdut.xint1.xota.vgate)", "v(xdut.xint1.xota.gpa)", "v(xdut.xint1.xota.gpb)",
           "v(xdut.xint1.xota.vcasp)", "v(xdut.xint2.xota.vgate)", "v(xdut.xint2.xota.gpa)",
           "v(xdut.xint2.xota.gpb)", "v(xdut.xint2.xota.vcasp)", "v(xdut.xint1.inn)", "v(xdut.sum1)",
           "v(xdut.sum2p)", "v(xdut.sum2n)", "v(xdut.vcm)", "v(xdut.vtop)", "v(cx)"]
LATE = (100e-6, 200e-6)


def main():
    table = waveform.read_table(Path(os.environ["SIGNOFF_DIR"]) / "asleep.txt")
    name, size = settle.largest_change(table, CARRIED, *LATE)
    print(f"asleep_carried_change_mv = {size * 1e3:.4f}")
    others = [column for column in table.names[1:] if column.startswith("v(") and column not in CARRIED]
    name, size = settle.largest_change(table, others, *LATE)
    print(f"asleep_other_change_mv = {size * 1e3:.4f}")
    print(f"asleep: the other node that moves most is {name}", file=sys.stderr)
    current = -waveform.average(table, "i(vdda)", *LATE)
    print(f"asleep_idd_na = {current * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"asleep: {error}", file=sys.stderr)
        sys.exit(1)
