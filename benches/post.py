#!/usr/bin/env python3
# =============================================================================
# post.py   prints the figures of one chain testbench
# =============================================================================
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasureError, RawError  # noqa: E402
from meas.benches import BENCHES  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a chain testbench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the raw files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("post: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](args.dir)
    except (RawError, MeasureError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name == "contributors":
            for device, share in value[:8]:
                print(f"contributor {device}: {share * 1e9:.3f} nV/rtHz")
            continue
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
