#!/usr/bin/env python3
"""Three conversions of the whole macro (1.0, 1.3 and 1.6 pF), decoded in Python."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flocdc import decode, linearity, waveform  # noqa: E402

TOP_CELL = ROOT / "cells" / "flocdc.sp"
BODY = ROOT / "benches" / "conversion.sp"
POINTS = [("1p0", "1.0p", 1.0), ("1p3", "1.3p", 1.3), ("1p6", "1.6p", 1.6)]

CX_LINE = re.compile(r"(?im)^[ \t]*\.param[ \t]+cx[ \t]*=[ \t]*\S+[ \t]*$")
SUPPLIED = re.compile(r"(?i)^[ \t]*\.(lib|include|inc|temp)\b")
SUPPLY_PARAM = re.compile(r"(?i)(?<![\w.])(vdd|vddd)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{']+)")
ERROR_LINE = re.compile(
    r"(?im)^[ \t]*(?:error|fatal)\b.*$"
    r"|^.*(?:timestep too small|simulation\(s\) aborted|no such vector|unable to open).*$")


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def readable(name):
    path = Path(setting(name)).resolve()
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"${name} ({path}) can't be read: {error.strerror}") from None
    if not text.strip():
        raise BenchError(f"${name} ({path}) is empty")
    return path


def body_lines():
    """Return the body of the conversion deck without its title, and what was dropped."""
    if not BODY.is_file():
        raise BenchError(f"no conversion deck at {BODY}")
    lines = BODY.read_text().splitlines()[1:]
    text = "\n".join(lines)
    if len(CX_LINE.findall(text)) != 1:
        raise BenchError(f"{BODY} must hold exactly one line '.param cx=...', it has {len(CX_LINE.findall(text))}")

    # The header and the netlist bring the corner's models, temperature and
    # supplies, so a hand-run copy of them in the body would override the corner.
    kept, dropped = [], []
    for line in lines:
        if SUPPLIED.match(line):
            dropped.append(line.strip())
            continue
        if re.match(r"(?i)^[ \t]*\.param\b", line) and SUPPLY_PARAM.search(line):
            rest = SUPPLY_PARAM.sub("", line)
            dropped.append(line.strip())
            if re.fullmatch(r"(?i)[ \t]*\.param[ \t]*", rest):
                continue
            line = re.sub(r"[ \t]+", " ", rest).rstrip()
        kept.append(line)
    text = "\n".join(kept)
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text), dropped


def deck_text(cx, corner, header, netlist, body):
    lines = [
        f"* flocdc conversion at Cx = {cx}F, corner {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{TOP_CELL}"',
        CX_LINE.sub(f".param cx={cx}", body),
    ]
    return "\n".join(lines) + "\n"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, deck):
    """Run ngspice on one deck and return its CPU time in seconds."""
    log = folder / "run.log"
    table = folder / "conversion.txt"
    # Remove the last run's table first, since a stale one would pass for this run's.
    table.unlink(missing_ok=True)

    before = children_cpu()
    with open(log, "w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                  stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
    cpu = children_cpu() - before

    text = log.read_text(errors="replace")
    errors = ERROR_LINE.findall(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {log}" + "".join(f"\n  {line.strip()}" for line in errors[:3]))
    if errors:
        raise BenchError(f"ngspice reported an error, see {log}" + "".join(f"\n  {line.strip()}" for line in errors[:3]))
    if not table.is_file():
        raise BenchError(f"ngspice wrote no {table.name} in {folder}, see {log}")
    return cpu


def convert(cx, deck, folder, vddd):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    cpu = simulate(folder, path)

    try:
        conversion = waveform.read_conversion(folder / "conversion.txt", vddd)
        code = decode.code_from_bits(conversion.bits)
    except (OSError, ValueError) as error:
        raise BenchError(f"Cx = {cx}F: {error}") from None
    if code != conversion.code:
        bits = "".join(map(str, conversion.bits))
        raise BenchError(f"Cx = {cx}F: the decoder gives {code} but the controller's CODE is {conversion.code}, bits {bits}")
    return code, cpu


def main():
    header = readable("SIGNOFF_HEADER")
    netlist = readable("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "hand")
    try:
        vddd = float(setting("SIGNOFF_VDDD"))
    except ValueError:
        raise BenchError(f"$SIGNOFF_VDDD is not a number: {os.environ['SIGNOFF_VDDD']}") from None
    if not TOP_CELL.is_file():
        raise BenchError(f"no top cell at {TOP_CELL}")

    body, dropped = body_lines()
    for line in dropped:
        print(f"convert3: left out of the body (the header and netlist supply it): {line}", file=sys.stderr)

    # One point at a time, each in its own folder
    codes, cpus = {}, {}
    for label, cx, _ in POINTS:
        deck = deck_text(cx, corner, header, netlist, body)
        codes[label], cpus[label] = convert(cx, deck, folder / f"cx_{label}", vddd)

    caps = [cap for _, _, cap in POINTS]
    values = [codes[label] for label, _, _ in POINTS]
    for label, _, _ in POINTS:
        print(f"code_{label} = {codes[label]}")
    print(f"midpoint_error_lsb = {linearity.midpoint_error_lsb(caps, values):.3f}")
    print(f"span_error_pct = {linearity.span_error_pct(codes['1p0'], codes['1p6']):.3f}")
    for label, _, _ in POINTS:
        print(f"cpu_s_{label} = {cpus[label]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"convert3: {error}", file=sys.stderr)
        sys.exit(1)
