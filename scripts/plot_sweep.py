#!/usr/bin/env python3
# =============================================================================
# plot_sweep.py   RSSI and conformity against input level
# =============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasureError, RawError, conformity  # noqa: E402
from meas.benches import SWEEP_LEVELS, floor_readings  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="table and plot of an RSSI sweep")
    parser.add_argument("run", help="run folder of the sweep testbench")
    parser.add_argument("--png", help="plot to write")
    parser.add_argument("--title", default="RSSI sweep")
    args = parser.parse_args(argv)

    try:
        readings, amplitudes, _, noisy_by_level, _, _, lifted = floor_readings(args.run)
        levels = np.array(SWEEP_LEVELS, dtype=float)
        _, slope, _ = conformity(levels, readings, -70, -20)
    except (RawError, MeasureError) as error:
        print(f"plot_sweep: {error}", file=sys.stderr)
        return 1
    chosen = (levels >= -70) & (levels <= -20)
    fit = np.polyfit(levels[chosen], readings[chosen], 1)
    error_db = (readings - np.polyval(fit, levels)) / fit[0]
    fit_noisy = np.polyfit(levels[chosen], lifted[chosen], 1)
    noisy_db = (lifted - np.polyval(fit_noisy, levels)) / fit_noisy[0]

    print(f"{'input dBm':>10} {'rssi V':>9} {'silent dB':>10} {'noise dB':>9} {'limiter mV':>11}")
    for level, reading, error, noisy, amplitude in zip(levels, readings, error_db, noisy_db,
                                                       amplitudes):
        print(f"{level:10.0f} {reading:9.4f} {error:10.3f} {noisy:9.3f} {amplitude * 1e3:11.1f}")
    print(f"slope {slope * 1e3:.2f} mV/dB, fit over -70 to -20 dBm")

    if args.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
        top.plot(levels, readings, "o-", label="RSSI")
        top.plot(levels, np.polyval(fit, levels), "--", label="best-fit line")
        top.set_ylabel("RSSI (V)")
        top.legend()
        top.set_title(args.title)
        bottom.axhspan(-1, 1, color="0.9")
        bottom.plot(levels, error_db, "o-", label="silent devices")
        low, high = min(noisy_by_level), max(noisy_by_level)
        bottom.plot(levels, noisy_db, "s--", label=f"{low} to {high} dBm with input noise")
        bottom.legend(fontsize=8)
        bottom.set_ylabel("error (dB)")
        bottom.set_xlabel("input (dBm, 50 ohm)")
        for axis in (top, bottom):
            axis.grid(True, alpha=0.4)
        figure.tight_layout()
        Path(args.png).parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(args.png, dpi=90)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
