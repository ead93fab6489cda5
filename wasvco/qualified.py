"""Qualified ring cycles: high and low times each at least a quarter of the steady period."""

import argparse
import os
import sys

import numpy as np

from wasvco.measure import read_wrdata, rising_crossings


def falling_crossings(time, signal, level):
    """Times at which signal falls through level, linearly interpolated."""
    return rising_crossings(time, -signal, -level)


def first_rise(time, signal, level, after=0.0):
    edges = rising_crossings(time, signal, level)
    edges = edges[edges > after]
    if edges.size == 0:
        raise ValueError("signal never rises through its level")
    return edges[0]


def clock_cycles(time, clock, level):
    """Each cycle from one rising edge to the next, with its high and low times."""
    rises = rising_crossings(time, clock, level)
    falls = falling_crossings(time, clock, level)
    starts, ends, highs = [], [], []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size == 0:
            raise ValueError(f"no falling edge between {start:.4e} and {end:.4e} s")
        starts.append(start)
        ends.append(end)
        # a second fall inside one cycle means a runt; the first one bounds the high time
        highs.append(inside[0] - start)
    starts, ends, highs = np.array(starts), np.array(ends), np.array(highs)
    return starts, ends, highs, ends - starts - highs


def qualified(highs, lows, period):
    return (highs >= 0.25 * period) & (lows >= 0.25 * period)


def local_period(periods, span=9):
    """Median of the periods around each cycle, for a clock whose frequency moves."""
    half = span // 2
    return np.array([np.median(periods[max(0, k - half):k + half + 1]) for k in range(len(periods))])


def count_before(time, clock, level, release, phase, steady_from):
    """Qualified and unqualified cycles that end after release and by phase."""
    starts, ends, highs, lows = clock_cycles(time, clock, level)
    steady = ends - starts
    steady = steady[starts >= steady_from]
    if steady.size < 3:
        raise ValueError("fewer than three cycles to set the steady period")
    period = np.median(steady)
    window = (ends > release) & (ends <= phase)
    good = qualified(highs, lows, period)
    return int(np.sum(good & window)), int(np.sum(~good & window)), period


def runts_after(time, clock, level, start):
    """Unqualified cycles that start after start, each against its local period."""
    starts, ends, highs, lows = clock_cycles(time, clock, level)
    keep = starts >= start
    if keep.sum() < 3:
        raise ValueError("fewer than three cycles after the start")
    starts, ends, highs, lows = starts[keep], ends[keep], highs[keep], lows[keep]
    period = local_period(ends - starts)
    bad = ~qualified(highs, lows, period)
    return int(bad.sum()), starts[bad]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file, relative to $SIGNOFF_DIR where that is set")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--release", required=True, help="the sequencer's reset release, active high")
    parser.add_argument("--phase", required=True, help="the first doubler phase")
    parser.add_argument("--supply", type=float, help="logic high level, V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.supply is None:
        args.supply = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.data)

    time, clock, release, phase = read_wrdata(path, ["time", args.clock, args.release, args.phase])
    level = 0.5 * args.supply
    t_release = first_rise(time, release, level)
    t_phase = first_rise(time, phase, level)
    if t_phase <= t_release:
        print(f"phase_before_release_us = {(t_release - t_phase) * 1e6:.4f}")
        t_release = 0.0
    good, bad, period = count_before(time, clock, level, t_release, t_phase, t_phase)

    print(f"cycles = {good}")
    print(f"runts = {bad}")
    print(f"period_us = {period * 1e6:.4f}")
    print(f"release_us = {t_release * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
