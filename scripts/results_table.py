#!/usr/bin/env python3
# =============================================================================
# results_table.py   README results table from signoff's values.csv
# =============================================================================
import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot_lorc", "ss_hot_hirc", "ss_cold_hirc", "ff_cold_lorc")

# row, testbench figure, limit, digits, corners where the row holds (all when empty)
ROWS = (
    ("conformity", "sweep.err_db", "at most 1.0 dB", 2),
    ("function_tt", "sweep.err_db", "at most 1.0 dB", 2, ("tt",)),
    ("gain", "ac.gain_db", "at least 80 dB", 1),
    ("band_low", "ac.f_low_mhz", "at most 5 MHz", 2),
    ("band_high", "ac.f_high_mhz", "at least 15 MHz", 1),
    ("stage_lp", "ac.stage_lp_mhz", "at least 53 MHz", 1),
    ("stage_hp", "ac.stage_hp_mhz", "at most 1.4 MHz", 2),
    ("noise", "noise.vn_nv", "at most 9 nV/rtHz", 2),
    ("limiter", "sweep.lim_var_db", "at most 1.0 dB", 3),
    ("offset", "offset.dev_db", "at most 1.0 dB, 30 samples", 2, ("tt",)),
    ("supply", "idd.idd_ua", "at most 800 uA", 0, ("tt",)),
    ("stability", "ringdown.ring_mv", "at most 10 mV", None),
    ("bias_loop", "loop.pm_deg", "at least 60 deg", 1),
    ("startup", "startup.settle_us", "at most 20 us", 1),
    ("vb_tie", "idd.vb_err_mv", "within 10 mV", 1),
    ("conformity_wide", "sweep.err_wide_db", "at most 1.0 dB (stretch)", 2, ("tt",)),
    ("noise_low", "noise.vn_nv", "at most 7 nV/rtHz (stretch)", 2),
)


def read_values(path):
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            # files written one after another repeat their header
            if record.get("row") == "row":
                continue
            try:
                row, where, value = record["row"], record["where"], float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"{path}: unreadable record {record}") from error
            # mismatch samples keep the worst |value| of their corner
            corner, sample, _ = where.partition(" sample ")
            if not sample or abs(value) >= abs(values.get((row, corner), 0.0)):
                values[(row, corner)] = value
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def table(schematic, extracted):
    lines = ["| Row | Figure | Limit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for row, figure, limit, digits, *held in ROWS:
        cells = []
        for corner in CORNERS:
            if held and corner not in held[0]:
                cells.append("")
                continue
            pair = [values.get((row, corner)) for values in (schematic, extracted)]
            if pair == [None, None]:
                cells.append("")
            else:
                cells.append(" / ".join("-" if value is None else
                                        f"{value:.1e}" if digits is None else f"{value:.{digits}f}"
                                        for value in pair))
        lines.append(f"| {row} | {figure} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="results table, schematic / extracted")
    parser.add_argument("schematic", help="values.csv of the schematic runs")
    parser.add_argument("extracted", help="values.csv of the extracted runs")
    args = parser.parse_args(argv)
    try:
        print(table(read_values(args.schematic), read_values(args.extracted)))
    except (OSError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
