"""f/VCT of the ring clock, per cycle along a ramp or per window of a stepped sweep."""

import argparse
import os
import sys

import numpy as np

from wasvco.measure import cycle_average, cycles, ratio_deviation_pct, read_wrdata, rising_crossings
from wasvco.qualified import first_rise, runts_after


def parse_windows(text):
    """'12:25,30:40' in microseconds, as a list of (start, end) in seconds."""
    windows = []
    for item in text.split(","):
        start, end = (float(value) * 1e-6 for value in item.split(":"))
        if end <= start:
            raise ValueError(f"window {item} is empty")
        windows.append((start, end))
    return windows


def per_window(time, clock, control, level, windows):
    """Mean frequency over whole cycles inside each window, and the control averaged over them."""
    edges = rising_crossings(time, clock, level)
    frequency, volts = [], []
    for start, end in windows:
        inside = edges[(edges >= start) & (edges <= end)]
        if len(inside) < 3:
            raise ValueError(f"fewer than three edges in {start * 1e6:g} to {end * 1e6:g} us")
        frequency.append((len(inside) - 1) / (inside[-1] - inside[0]))
        volts.append(cycle_average(time, control, inside[:1], inside[-1:])[0])
    return np.array(frequency), np.array(volts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file, relative to $SIGNOFF_DIR where that is set")
    parser.add_argument("--clock", default="v(clk)")
    parser.add_argument("--pin", default="v(vct)")
    parser.add_argument("--vmin", type=float, default=0.3)
    parser.add_argument("--vmax", type=float, default=1.0)
    parser.add_argument("--from-us", type=float, default=0.0, help="per cycle: ignore cycles that start earlier")
    parser.add_argument("--windows", help="per window instead of per cycle, e.g. 12:25,30:40 in us")
    parser.add_argument("--phase", help="also count runt cycles after this signal first rises")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.data)

    columns = ["time", args.clock, args.pin] + ([args.phase] if args.phase else [])
    time, clock, pin, *phase = read_wrdata(path, columns)
    level = 0.5 * (clock.max() + clock.min())
    if args.phase:
        (phase,) = phase
        t_phase = first_rise(time, phase, 0.5 * (phase.max() + phase.min()))
        count, where = runts_after(time, clock, level, t_phase)
        print(f"runts = {count}")
        print(f"phase_us = {t_phase * 1e6:.4f}")
        if count:
            print(f"runt_first_us = {where[0] * 1e6:.4f}")
    if args.windows:
        frequency, volts = per_window(time, clock, pin, level, parse_windows(args.windows))
    else:
        starts, frequency, volts = cycles(time, clock, pin, level)
        keep = (volts >= args.vmin) & (volts <= args.vmax) & (starts >= args.from_us * 1e-6)
        if keep.sum() < 10:
            raise SystemExit(f"only {keep.sum()} cycles between {args.vmin} and {args.vmax} V")
        frequency, volts = frequency[keep], volts[keep]

    print(f"dev_pct = {ratio_deviation_pct(frequency, volts):.4f}")
    print(f"points = {len(frequency)}")
    print(f"vct_low_v = {volts.min():.4f}")
    print(f"vct_high_v = {volts.max():.4f}")
    print(f"mhz_per_v = {np.mean(frequency / volts) / 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
