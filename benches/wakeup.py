#!/usr/bin/env python3
"""Post-processing of the wakeup bench: wake-up time, settling of every bias line, and Vcm and
the top-plate reference through the bottom-plate returns."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flocdc import settle, waveform  # noqa: E402

VCM = "v(xdut.vcm)"
VTOP = "v(xdut.vtop)"
TOP_PLATES = "v(cx)"
LINES = ["v(xdut.vbp1)", "v(xdut.vbn1)", "v(xdut.vbp2)", "v(xdut.vbn2)", "v(xdut.vcp)", "v(xdut.vcn)", VCM, VTOP]
PMOS_LINES = ["v(xdut.vbp1)", "v(xdut.vbp2)"]
WAKES = 2


def label(name):
    return name[len("v(xdut."):-1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    table = waveform.read_table(folder / "wakeup.txt")
    wakes = settle.wakes(table, vdd, vddd, LINES, PMOS_LINES)
    if len(wakes) != WAKES:
        raise ValueError(f"{len(wakes)} wakes in the run, the bench makes {WAKES}")

    failures = []
    for number, wake in enumerate(wakes, start=1):
        print(f"wake{number}_start_us = {wake.start * 1e6:.3f}")
        print(f"wake{number}_us = {wake.time * 1e6:.3f}")
        for name in LINES:
            print(f"wake{number}_{label(name)}_at_run_pct = {wake.at_run[name] * 100:.3f}")
            print(f"wake{number}_{label(name)}_ripple_pct = {wake.ripple[name] * 100:.3f}")
        print(f"wake{number}_vcm_phase1_pct = {wake.excursion[VCM] * 100:.3f}")
        print(f"wake{number}_vcm_phase2_pct = {wake.excursion_phase_two[VCM] * 100:.3f}")
        # Chold samples Vcm as the top plates leave VTOP, so what the top plates are off Vcm
        # at the ends of phase 1, beyond a constant, becomes charge.
        residue = settle.spread(table, TOP_PLATES, VCM, wake.phase_one_ends)
        print(f"wake{number}_top_residue_mv = {residue * 1e3:.4f}")
        failures += [f"wake {number}: {failure}" for failure in wake.failures()]

    # Vcm at every time point of phase 1 while converting, bottom-plate returns included
    print(f"vcm_return_pct = {max(wake.excursion[VCM] for wake in wakes) * 100:.3f}")

    # Only a wake whose lines have all settled gives a figure.
    if failures:
        for failure in failures:
            print(f"wakeup: {failure}", file=sys.stderr)
        sys.exit(1)
    print(f"wake_us = {max(wake.time for wake in wakes) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
