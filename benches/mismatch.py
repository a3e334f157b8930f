#!/usr/bin/env python3
"""Offset and output common mode of one mismatch sample, from the records the deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from flocdc import mismatch  # noqa: E402


def main():
    text = (Path(os.environ["SIGNOFF_DIR"]) / "mismatch.txt").read_text()
    sample, nominal = mismatch.read_records(text)
    print(f"ota1_offset_mv = {mismatch.worst_offset_mv(sample):.4f}")
    print(f"ota1_cm_mv = {mismatch.worst_common_mode_mv(sample, nominal):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, mismatch.MismatchError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
