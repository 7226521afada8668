#!/usr/bin/env python3
# =============================================================================
# figures_csv.py   a testbench's printed figures as a CSV file
# =============================================================================
import argparse
import sys


def read_figures(path):
    figures = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            name, sep, value = line.strip().partition(" = ")
            if not sep:
                raise ValueError(f"{path}:{number}: not a figure: {line.strip()!r}")
            figures.append((name, float(value)))
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures printed by a post script, as CSV")
    parser.add_argument("log", help="post.log of the run")
    parser.add_argument("--run", required=True, help="the run that made the figures")
    args = parser.parse_args(argv)
    try:
        figures = read_figures(args.log)
    except (OSError, ValueError) as error:
        print(f"figures_csv: {error}", file=sys.stderr)
        return 1
    print(f"# written by scripts/figures_csv.py from {args.run}")
    print("figure,value")
    for name, value in figures:
        print(f"{name},{value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
