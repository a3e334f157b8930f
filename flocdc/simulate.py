"""Whole-circuit conversions, each an ngspice process of its own."""

import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from flocdc import decode, waveform

TABLE = "conversion.txt"
# ngspice lowercases the deck, so an absolute path to the controller breaks in a folder with capitals;
# each run gets its own copy under this name, which the deck names relatively.
CONTROLLER = "flocdc_ctrl.vvp"
SUPPLY = "i(vdda)"
PARAMETERS = ("cx", "dynpd")

SUPPLIED = re.compile(r"(?i)^[ \t]*\.(lib|include|inc|temp)\b")
SUPPLY_PARAM = re.compile(r"(?i)(?<![\w.])(vdd|vddd)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{']+)")
ERROR_LINE = re.compile(
    r"(?im)^[ \t]*(?:error|fatal)\b.*$"
    r"|^.*(?:timestep too small|simulation\(s\) aborted|no such vector|unable to open).*$")


class RunError(Exception):
    pass


def parameter_line(name):
    return re.compile(rf"(?im)^[ \t]*\.param[ \t]+{name}[ \t]*=[ \t]*\S+[ \t]*$")


@dataclass
class Settings:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vddd: float


def setting(environ, name):
    value = environ.get(name, "").strip()
    if not value:
        raise RunError(f"${name} is not set")
    return value


def readable(environ, name):
    path = Path(setting(environ, name)).resolve()
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RunError(f"${name} ({path}) can't be read: {error.strerror}") from None
    if not text.strip():
        raise RunError(f"${name} ({path}) is empty")
    return path


def settings(environ=None):
    """Read what signoff hands a command bench."""
    environ = os.environ if environ is None else environ
    header = readable(environ, "SIGNOFF_HEADER")
    netlist = readable(environ, "SIGNOFF_NETLIST")
    folder = Path(setting(environ, "SIGNOFF_DIR")).resolve()
    try:
        vddd = float(setting(environ, "SIGNOFF_VDDD"))
    except ValueError:
        raise RunError(f"$SIGNOFF_VDDD is not a number: {environ['SIGNOFF_VDDD']}") from None
    return Settings(header, netlist, folder, environ.get("SIGNOFF_CORNER", "hand"), vddd)


def body(path, root):
    """Return a conversion deck without its title, and the lines left out of it.

    The header and the netlist bring the corner's models, temperature and
    supplies, so a hand-run copy of them in the body would override the corner.
    """
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no conversion deck at {path}")
    lines = path.read_text().splitlines()[1:]
    text = "\n".join(lines)
    for name in PARAMETERS:
        found = len(parameter_line(name).findall(text))
        if found != 1:
            raise RunError(f"{path} must hold exactly one line '.param {name}=...', it has {found}")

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
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text), dropped


def deck(text, title, includes, values):
    """Return a whole deck: title, includes, then the body with its parameters set."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise RunError(f"no value for {', '.join(missing)}")
    for name, value in values.items():
        text = parameter_line(name).sub(f".param {name}={value}", text)
    lines = [f"* {title}"] + [f'.include "{path}"' for path in includes] + [text]
    return "\n".join(lines) + "\n"


@dataclass
class Job:
    name: str
    folder: Path
    deck: str


@dataclass
class Result:
    name: str
    code: int
    conversion: waveform.Conversion
    table: waveform.Table
    cpu_s: float


def start(job):
    job.folder.mkdir(parents=True, exist_ok=True)
    # Remove the last run's table first, since a stale one would pass for this run's.
    (job.folder / TABLE).unlink(missing_ok=True)
    (job.folder / "deck.sp").write_text(job.deck)
    log = open(job.folder / "run.log", "w")
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    try:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=job.folder, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT, env=environment)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    finally:
        log.close()
    return process


def stop(running):
    for process in running.values():
        try:
            os.kill(process.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
    for pid, process in running.items():
        os.waitpid(pid, 0)
        process.returncode = -signal.SIGTERM


def wait_all(jobs):
    """Run every job at once and return each one's exit status and CPU seconds.

    A job that exits with an error stops the others, since the bench fails anyway.
    """
    running = {}
    try:
        for job in jobs:
            process = start(job)
            running[process.pid] = process
    except RunError:
        stop(running)
        raise
    names = {pid: job.name for pid, job in zip(running, jobs)}

    finished = {}
    while running:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        running.pop(pid).returncode = os.waitstatus_to_exitcode(status)
        finished[names[pid]] = (os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime)
        if finished[names[pid]][0] != 0:
            stop(running)
            break
    return finished


def check(job, status, vddd):
    log = job.folder / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = "".join(f"\n  {line.strip()}" for line in ERROR_LINE.findall(text)[:3])
    if status != 0:
        raise RunError(f"{job.name}: ngspice exited with {status}, see {log}{errors}")
    if errors:
        raise RunError(f"{job.name}: ngspice reported an error, see {log}{errors}")
    table_path = job.folder / TABLE
    if not table_path.is_file():
        raise RunError(f"{job.name}: ngspice wrote no {TABLE} in {job.folder}, see {log}")

    try:
        table = waveform.read_table(table_path)
        conversion = waveform.extract_conversion(table, vddd)
        code = decode.code_from_bits(conversion.bits)
    except (OSError, ValueError) as error:
        raise RunError(f"{job.name}: {error}") from None
    if code != conversion.code:
        bits = "".join(map(str, conversion.bits))
        raise RunError(f"{job.name}: the decoder gives {code} but the controller's CODE is {conversion.code}, "
                       f"bits {bits}")
    return code, conversion, table


def run(jobs, vddd):
    """Run the conversions as separate processes and return their checked results by name."""
    finished = wait_all(jobs)
    failed = [job for job in jobs if job.name in finished and finished[job.name][0] != 0]
    for job in failed:
        check(job, finished[job.name][0], vddd)
    results = {}
    for job in jobs:
        if job.name not in finished:
            raise RunError(f"{job.name}: stopped because another conversion failed")
        status, cpu = finished[job.name]
        code, conversion, table = check(job, status, vddd)
        results[job.name] = Result(job.name, code, conversion, table, cpu)
    return results


def conversions(bench, root, points):
    """Run the conversion deck once for each point, all at once, and return the settings and results.

    Each point is (name, title, values), and each run gets a process and a folder of its own.
    """
    current = settings()
    top = Path(root) / "cells" / "flocdc.sp"
    if not top.is_file():
        raise RunError(f"no top cell at {top}")
    text, dropped = body(Path(root) / "benches" / "conversion.sp", root)
    for line in dropped:
        print(f"{bench}: left out of the body (the header and netlist supply it): {line}", file=sys.stderr)

    controller = Path(root) / "build" / "rtl" / CONTROLLER
    if not controller.is_file():
        raise RunError(f"no controller at {controller}: make rtl builds it")

    includes = [current.header, current.netlist, top]
    jobs = []
    for name, title, values in points:
        whole = deck(text, f"{title}, corner {current.corner}", includes, values)
        jobs.append(Job(name, current.folder / name, whole))
        jobs[-1].folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(controller, jobs[-1].folder / CONTROLLER)
    return current, run(jobs, current.vddd)


def supply_current(result, vddd, supply=SUPPLY):
    """Return the average current drawn from a supply while converting, in amperes.

    The window runs from the CLK rising edge that samples START to the one that
    ends the DONE cycle, so it holds the wake cycles, the conversion and DONE.
    """
    table = result.table
    time = table.time
    clock = table.column("v(clk)")
    edges = waveform.rising_edges(time, clock, vddd)
    started = waveform.rising_edges(time, table.column("v(start)"), vddd)
    if started.size == 0:
        raise RunError(f"{result.name}: START never rises")
    first = edges[edges > started[0]]
    last = edges[edges > result.conversion.done_edge]
    if first.size == 0 or last.size == 0:
        raise RunError(f"{result.name}: the table ends before the conversion window closes")
    try:
        return -waveform.average(table, supply, first[0], last[0])
    except ValueError as error:
        raise RunError(f"{result.name}: {error}") from None
