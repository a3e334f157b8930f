"""A project copy and a fake ngspice for the command-bench tests."""

import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from flocdc import loop

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
HERE = Path(__file__).parent


def ideal_code(bits):
    first = second = 0
    for bit in bits:
        first += bit
        second += first
    return (128 * second + 129) // 258


def conversions():
    """Bits, code and supply current in uA for each Cx and DYN_PD the benches run."""
    table = {}
    for cx in ("1.0p", "1.3p", "1.6p"):
        bits = loop.modulate((float(cx[:-1]) - 0.9 + 0.15) / 1.2)
        table[f"{cx}/1"] = [bits, ideal_code(bits), 12.5]
    # With DYN_PD low the code is two LSB higher and the current 17.5 uA.
    bits = loop.modulate((1.3 - 0.9 + 0.15) / 1.2 + 2 / 4096)
    table["1.3p/0"] = [bits, ideal_code(bits), 17.5]
    return table


class CommandBench(unittest.TestCase):

    script = None
    together = 1

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        base = Path(self.folder.name)

        # project copy with the test body
        self.project = base / "project"
        (self.project / "benches").mkdir(parents=True)
        (self.project / "cells").mkdir()
        shutil.copy(ROOT / "benches" / self.script, self.project / "benches")
        shutil.copytree(ROOT / "flocdc", self.project / "flocdc", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copy(CASES / "conversion_body.sp", self.project / "benches" / "conversion.sp")
        (self.project / "cells" / "flocdc.sp").write_text(".subckt flocdc VDDA VSSA\n.ends\n")
        (self.project / "build" / "rtl").mkdir(parents=True)
        (self.project / "build" / "rtl" / "flocdc_ctrl.vvp").write_text("# stands in for the controller\n")

        # signoff's files and the fake simulator
        self.header = base / "header.spice"
        self.header.write_text("* typ\n.temp 27\n.param vdd=1.2\n.param vddd=1.2\n")
        self.netlist = base / "cells.spice"
        self.netlist.write_text(".subckt phases VDDA VSSA\n.ends\n")
        self.work = base / "run"
        self.work.mkdir()
        self.calls_folder = base / "calls"
        self.calls_folder.mkdir()
        self.record = self.calls_folder / "calls.jsonl"
        tools = base / "bin"
        tools.mkdir()
        fake = tools / "ngspice"
        fake.write_text(f"#!{sys.executable}\n" + (HERE / "fake_ngspice.py").read_text())
        fake.chmod(0o755)

        self.environment = {
            "PATH": f"{tools}{os.pathsep}{os.environ.get('PATH', '/usr/bin:/bin')}",
            "HOME": str(base),
            "SIGNOFF_HEADER": str(self.header),
            "SIGNOFF_NETLIST": str(self.netlist),
            "SIGNOFF_DIR": str(self.work),
            "SIGNOFF_CORNER": "typ",
            "SIGNOFF_VDD": "1.2",
            "SIGNOFF_VDDD": "1.2",
            "OPENBLAS_NUM_THREADS": "1",
            "FAKE_RECORD": str(self.record),
            "FAKE_TOGETHER": str(self.together),
            "FAKE_CONVERSIONS": json.dumps(conversions()),
        }

    def tearDown(self):
        self.folder.cleanup()

    def run_bench(self, mode="ok", **changes):
        for marker in self.calls_folder.glob("started.*"):
            marker.unlink()
        environment = dict(self.environment, FAKE_MODE=mode, **changes)
        environment = {name: value for name, value in environment.items() if value is not None}
        return subprocess.run([sys.executable, f"benches/{self.script}"], cwd=self.project, env=environment,
                              capture_output=True, text=True, timeout=120)

    def calls(self):
        if not self.record.exists():
            return []
        return [json.loads(line) for line in self.record.read_text().splitlines()]
