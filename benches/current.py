#!/usr/bin/env python3
"""Analog supply current of two mid-scale conversions, in-cycle power-down on and off, run at once."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flocdc import simulate  # noqa: E402

CX = "1.3p"
MODES = [("on", 1), ("off", 0)]


def main():
    points = [(f"dynpd_{label}", f"flocdc conversion at Cx = {CX}F, DYN_PD {level}", {"cx": CX, "dynpd": level})
              for label, level in MODES]
    settings, results = simulate.conversions("current", ROOT, points)

    on, off = results["dynpd_on"], results["dynpd_off"]
    idd_on = simulate.supply_current(on, settings.vddd)
    idd_off = simulate.supply_current(off, settings.vddd)
    if not (idd_on > 0 and idd_off > 0):
        raise simulate.RunError(f"supply currents of {idd_on:.4g} and {idd_off:.4g} A are not both drawn from VDDA")
    print(f"idd_ua = {idd_on * 1e6:.3f}")
    print(f"idd_off_ua = {idd_off * 1e6:.3f}")
    print(f"pd_ratio = {idd_on / idd_off:.4f}")
    print(f"code_on = {on.code}")
    print(f"code_off = {off.code}")
    print(f"dynpd_code_delta_lsb = {abs(on.code - off.code)}")
    print(f"cpu_s_on = {on.cpu_s:.1f}")
    print(f"cpu_s_off = {off.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except simulate.RunError as error:
        print(f"current: {error}", file=sys.stderr)
        sys.exit(1)
