#!/usr/bin/env python3
"""Drift figures of the drift bench, from the samples it wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flocdc import drift  # noqa: E402


def main():
    ground, u1, error = drift.read_samples((Path(os.environ["SIGNOFF_DIR"]) / "drift.txt").read_text())
    gain_error, tracking = drift.u1_tracking(u1, error)
    print(f"summing_node_mv = {np.mean(ground) * 1e3:.4f}")
    print(f"sum_drift_mv = {drift.drift_mv(ground):.5f}")
    print(f"u1_gain_error_pct = {gain_error:.4f}")
    print(f"u1_error_mv = {tracking:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, drift.DriftError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
