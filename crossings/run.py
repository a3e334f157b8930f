#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings and write doc/crossings.md."""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/flocdc.toml"
REPORT = ROOT / "doc" / "crossings.md"
BUILD = ROOT / "build" / "crossings"

CORNERS = [
    ("slow", "ss, 1.08 V, -40 C, res and cap wcs"),
    ("fast_low", "ff, 1.08 V, 85 C, res and cap bcs"),
    ("ss_bcs", "ss, 1.08 V, -40 C, res and cap bcs"),
    ("ff_wcs", "ff, 1.32 V, 85 C, res and cap wcs"),
]
BLOCKS = [
    ("comparator", "comparator"),
    ("phases", "phase generator"),
    ("gain", "OTA1 and OTA2 in their integrators"),
    ("startup", "bias start-up"),
    ("powerdown", "whole macro in power-down"),
]
SHOWN = {
    "comparator": ["decision_ns", "decision_u2_ns", "decision_u1_ns", "wrong_bits"],
    "phases": ["nonoverlap_ns", "stb_to_trk_ns", "step_rise_ns", "step_fall_ns", "refdn_skew_ns",
               "ota1_hold_ns", "ota2_hold_ns", "enable_errors"],
    "startup": ["ramp_ua", "release_ua", "ramp_ratio"],
    "powerdown": ["idd_na"],
}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TIME_LIMIT_S = 3600
WORKERS = 2


def benches():
    names = set()
    for path in ("signoff/flocdc.toml", CONFIG):
        names |= {bench["name"] for bench in tomllib.loads((ROOT / path).read_text()).get("bench", [])}
    return names


def row_names():
    names = {}
    for path in ("signoff/flocdc.limits.toml", "signoff/flocdc.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            names[row.get("about", row["name"])] = row["name"]
    return names


def rows(bench, corner):
    """Signoff's own table of the run: every row it judged, with its status."""
    table = BUILD / f"{bench}-{corner}" / "spec" / "table.md"
    if not table.is_file():
        return []
    names = row_names()
    found = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            unit = f" {cells[3]}" if cells[3] else ""
            found.append(f"{names.get(cells[0], cells[0])}: {cells[2]}{unit} against {cells[1]}, {cells[7]}")
    return found


def run(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(BUILD / f"{bench}-{corner}")]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        return {"status": f"stopped after {TIME_LIMIT_S} s", "figures": [], "rows": []}
    printed = {}
    for log in sorted((BUILD / f"{bench}-{corner}" / "spec" / bench / corner).glob("*.log")):
        for match in map(FIGURE.match, log.read_text(errors="replace").splitlines()):
            if match:
                printed[match[1]] = match[2]
    wanted = SHOWN.get(bench, list(printed))
    figures = [f"{name} = {float(printed[name]):.4g}" if name in printed else f"{name} missing" for name in wanted]
    # signoff sim exits 1 when a row is missed or not measured; its table says which.
    if done.returncode == 0:
        status = "ran, rows met"
    elif done.returncode == 1 and (BUILD / f"{bench}-{corner}" / "spec" / "table.md").is_file():
        status = "ran, a row missed or not measured"
    else:
        last = (done.stderr.strip() or done.stdout.strip()).splitlines()[-1:] or ["no message"]
        status = f"failed (exit {done.returncode}): {last[0]}"
    print(f"crossings: {bench} at {corner}: {status}", file=sys.stderr)
    return {"status": status, "figures": figures, "rows": rows(bench, corner)}


def report(results, missing):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    made = subprocess.run(["date", "-u", "+%Y-%m-%d"], capture_output=True, text=True)
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench is run once at the crossings of the specification's ranges, beside",
        "the three corners that CI runs. The corners are named in `crossings/flocdc.toml`, and",
        "`make crossings` runs them and writes this table. `signoff sim` judges every row of a bench at",
        "the corner it is given, so a row that CI holds at one corner (power-down current at fast) is",
        "judged at each crossing too. The statuses are signoff's own.",
        "",
        f"This table was made on {made.stdout.strip()} from commit {commit.stdout.strip() or 'unknown'}"
        " (with the files changed since, if any).",
        "",
        "| corner | devices, supply, temperature, passives |",
        "| --- | --- |",
    ]
    lines += [f"| {corner} | {words} |" for corner, words in CORNERS]
    lines += ["", "| block | bench | corner | run | figures | rows |", "| --- | --- | --- | --- | --- | --- |"]
    for bench, block in BLOCKS:
        if bench in missing:
            continue
        for corner, _ in CORNERS:
            result = results[bench][corner]
            figures = "<br>".join(result["figures"]) or "none"
            judged = "<br>".join(result["rows"]) or "no row at this corner"
            lines.append(f"| {block} | {bench} | {corner} | {result['status']} | {figures} | {judged} |")
    if missing:
        lines += ["", "Not run, because the bench does not exist yet: "
                  + ", ".join(f"{bench} ({block})" for bench, block in BLOCKS if bench in missing) + "."]
    REPORT.write_text("\n".join(lines) + "\n")


def main():
    present = benches()
    missing = {bench for bench, _ in BLOCKS if bench not in present}
    wanted = [bench for bench, _ in BLOCKS if bench not in missing]
    pairs = [(bench, corner) for bench in wanted for corner, _ in CORNERS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = dict(zip(pairs, pool.map(lambda pair: run(*pair), pairs)))
    results = {bench: {corner: done[bench, corner] for corner, _ in CORNERS} for bench in wanted}
    report(results, missing)
    failed = [f"{bench} at {corner}" for bench in wanted for corner, _ in CORNERS
              if results[bench][corner]["status"] != "ran, rows met"]
    print(f"crossings: wrote {REPORT.relative_to(ROOT)}", file=sys.stderr)
    if failed:
        print("crossings: runs with a miss or a failure: " + ", ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
