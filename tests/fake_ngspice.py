"""Stands in for ngspice in the command-bench tests.

It logs its call, waits until FAKE_TOGETHER runs have started (so runs made
one after another fail), and writes one conversion for the deck's Cx and DYN_PD.
FAKE_CONVERSIONS gives the bits, the bus code and the supply current in uA for
each "cx/dynpd"; FAKE_MODE picks a failure, in the run named by FAKE_TARGET or
in every run.
"""

import json
import os
import re
import sys
import time
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
record = Path(os.environ["FAKE_RECORD"])
with open(record, "a") as output:
    output.write(json.dumps({"cwd": os.getcwd(), "argv": sys.argv[1:], "pid": os.getpid()}) + "\n")
target = os.environ.get("FAKE_TARGET", "")
mode = os.environ.get("FAKE_MODE", "ok") if target in ("", Path.cwd().name) else "ok"

# all runs at once
together = int(os.environ.get("FAKE_TOGETHER", "1"))
(record.parent / f"started.{os.getpid()}").touch()
deadline = time.monotonic() + 20
while len(list(record.parent.glob("started.*"))) < together:
    if time.monotonic() > deadline:
        print("Error: the runs did not start together")
        sys.exit(3)
    time.sleep(0.02)

cx = re.findall(r"(?m)^\.param cx=(\S+)$", deck)[0]
dynpd = re.findall(r"(?m)^\.param dynpd=(\S+)$", deck)[0]
bits, code, microamps = json.loads(os.environ["FAKE_CONVERSIONS"])[f"{cx}/{dynpd}"]
if mode == "wrong_code":
    code += 1
vddd = float(os.environ["SIGNOFF_VDDD"])
period, edge, delay, start = 2e-6, 2e-9, 20e-9, 4

cycles = start + len(bits) + 3
bitstream = [0] * cycles
bitstream[start:start + len(bits)] = bits
done = [0] * cycles
done[start + len(bits) - 1] = 1
loaded = [0] * start + [0] * (len(bits) - 1) + [code] * 4
if mode == "mid_level":
    bitstream[start + 7] = 0.5

# START rises in cycle 1 and is sampled at 4 us; DONE is read at 263 us and its cycle ends at 264 us.
# The supply draws the given current from 3 to 265 us and ten times as much outside, so a wrong window shows.
rows = []
for cycle in range(cycles):
    base = cycle * period
    before = (bitstream[cycle - 1], done[cycle - 1], loaded[cycle - 1]) if cycle else (0, 0, 0)
    after = (bitstream[cycle], done[cycle], loaded[cycle])
    for offset, clock, levels in ((0, 0, before), (edge, 1, before), (delay, 1, before), (delay + edge, 1, after),
                                  (period / 2, 1, after), (period / 2 + edge, 0, after)):
        instant = base + offset
        begun = 1 if instant >= 1.5 * period else 0
        bus = [(levels[2] >> weight) & 1 for weight in range(12)]
        amps = microamps * 1e-6 * (1 if 3e-6 <= instant <= 265e-6 else 10)
        rows.append([instant] + [value * vddd for value in [clock, begun, levels[1], levels[0]] + bus] + [-amps])

names = ["time", "v(clk)", "v(start)", "v(done)", "v(bs)"] + [f"v(code{index})" for index in range(12)] + ["i(vdda)"]
lines = [" " + " ".join(names)]
for row in rows:
    lines.append(" " + " ".join(f"{value:.8e}" for value in row))
if mode == "garbled":
    lines[len(lines) // 2] = lines[len(lines) // 2][:40]

print("Circuit: " + deck.splitlines()[0])
if mode == "error_line":
    print("Error: no such vector v(code3)")
if mode != "no_table":
    Path("conversion.txt").write_text("\n".join(lines) + "\n")
sys.exit(1 if mode == "exit" else 0)
