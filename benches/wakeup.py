#!/usr/bin/env python3
"""Post-processing of the wakeup bench: wake-up time, settling of every bias line, the held gate
levels of both OTAs against a long wake and between histories, and Vcm and the top-plate reference
through the bottom-plate returns."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flocdc import settle, waveform  # noqa: E402

VCM = "v(xdut.vcm)"
VTOP = "v(xdut.vtop)"
TOP_PLATES = "v(cx)"
OTA1 = "v(xdut.xint1.xota.{})"
OTA2 = "v(xdut.xint2.xota.{})"
LINES = ["v(xdut.vbp1)", "v(xdut.vbn1)", "v(xdut.vbp2)", "v(xdut.vbn2)", "v(xdut.vcp)", "v(xdut.vcn)", VCM, VTOP]
PMOS_LINES = ["v(xdut.vbp1)", "v(xdut.vbp2)"]
# The PMOS cascode gates are printed but not judged: each OTA's turn-on kicks its own cascode gate
# every cycle, so while converting it rests above its level in the wake.
CASCODES = [OTA1.format("vcasp"), OTA2.format("vcasp")]

# each coupled gate against the input it hangs on, and the refresh levels against ground
HELD = {
    "gpa1": (OTA1.format("gpa"), "v(xdut.sum1)"),
    "gpb1": (OTA1.format("gpb"), "v(xdut.xint1.inn)"),
    "gpa2": (OTA2.format("gpa"), "v(xdut.sum2p)"),
    "gpb2": (OTA2.format("gpb"), "v(xdut.sum2n)"),
    "vgate1": (OTA1.format("vgate"), None),
    "vgate2": (OTA2.format("vgate"), None),
}
ASLEEP = [OTA1.format(name) for name in ("vgate", "gpa", "gpb", "vcasp")] + \
         [OTA2.format(name) for name in ("vgate", "gpa", "gpb", "vcasp")] + \
         ["v(xdut.sum1)", "v(xdut.xint1.inn)", "v(xdut.sum2p)", "v(xdut.sum2n)", VCM]

WAKES = 5
LONG = 4
# wakes right after a supply ramp and after a long power-down, paired by START alignment
HISTORIES = {"before": (0, 2), "after": (3, 1)}
AFTER_LONG_SLEEP = (1, 2)
HELD_TOLERANCE = 1e-3
HISTORY_TOLERANCE = 0.1e-3


def label(name):
    return name[len("v(xdut."):-1].replace("xint1.xota.", "").replace("xint2.xota.", "") + \
        ("1" if "xint1.xota" in name else "2" if "xint2.xota" in name else "")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    table = waveform.read_table(folder / "wakeup.txt")
    wakes = settle.wakes(table, vdd, vddd, LINES, PMOS_LINES)
    if len(wakes) != WAKES:
        raise ValueError(f"{len(wakes)} wakes in the run, the bench makes {WAKES}")
    cascodes = settle.wakes(table, vdd, vddd, CASCODES, CASCODES)

    failures = []
    for number, wake in enumerate(wakes, start=1):
        print(f"wake{number}_start_us = {wake.start * 1e6:.3f}")
        print(f"wake{number}_us = {wake.time * 1e6:.3f}")
        for name in LINES:
            print(f"wake{number}_{label(name)}_at_run_pct = {wake.at_run[name] * 100:.3f}")
            print(f"wake{number}_{label(name)}_ripple_pct = {wake.ripple[name] * 100:.3f}")
        for name in CASCODES:
            print(f"wake{number}_{label(name)}_at_run_pct = {cascodes[number - 1].at_run[name] * 100:.3f}")
        print(f"wake{number}_vcm_phase1_pct = {wake.excursion[VCM] * 100:.3f}")
        print(f"wake{number}_vcm_phase2_pct = {wake.excursion_phase_two[VCM] * 100:.3f}")
        # Chold samples Vcm as the top plates leave VTOP, so what the top plates are off Vcm
        # at the ends of phase 1, beyond a constant, becomes charge.
        residue = settle.spread(table, TOP_PLATES, VCM, wake.phase_one_ends)
        print(f"wake{number}_top_residue_mv = {residue * 1e3:.4f}")
        failures += [f"wake {number}: {failure}" for failure in wake.failures()]

    # the levels that the refresh leaves on the coupled gates
    held = [settle.held_levels(table, wake.judged_at, HELD) for wake in wakes]
    for name in HELD:
        print(f"long_{name}_mv = {held[LONG][name] * 1e3:.3f}")
    for number in range(1, LONG + 1):
        name, size = settle.largest_difference(held[number - 1], held[LONG])
        print(f"wake{number}_held_off_mv = {size * 1e3:.4f}")
        if size > HELD_TOLERANCE:
            failures.append(f"wake {number}: {name} is {size * 1e3:.3f} mV off its level after a long wake")
    for alignment, (ramp, asleep) in HISTORIES.items():
        name, size = settle.largest_difference(held[ramp], held[asleep])
        print(f"history_{alignment}_mv = {size * 1e3:.4f}")
        if size > HISTORY_TOLERANCE:
            failures.append(f"START {alignment} the edge: {name} differs by {size * 1e3:.3f} mV between the wake "
                            f"after the supply ramp and the one after a long power-down")

    # the last 50 us of each long power-down, to show that its levels have stopped moving
    for index in AFTER_LONG_SLEEP:
        start = wakes[index].start
        name, size = settle.largest_change(table, ASLEEP, start - 51e-6, start - 1e-6)
        print(f"wake{index + 1}_asleep_change_mv = {size * 1e3:.4f}")

    # Vcm at every time point of phase 1 while converting, bottom-plate returns included
    print(f"vcm_return_pct = {max(wake.excursion[VCM] for wake in wakes) * 100:.3f}")

    # Only a wake whose lines and held levels have all settled gives a figure.
    if failures:
        for failure in failures:
            print(f"wakeup: {failure}", file=sys.stderr)
        sys.exit(1)
    print(f"wake_us = {max(wake.time for wake in wakes[:LONG]) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
