"""Plot the ring frequency against the VCT pin voltage from an accept run."""

import argparse
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from wasvco.measure import cycles, read_wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one accept run (holds accept.txt)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--from-us", type=float, default=5.0)
    parser.add_argument("--netlist", default="drawn core", help="what the core was simulated from, for the title")
    args = parser.parse_args(argv)

    time, clock, pin = read_wrdata(os.path.join(args.run, "accept.txt"), ["time", "v(clk)", "v(vct)"])
    starts, frequency, volts = cycles(time, clock, pin, 0.5 * (clock.max() + clock.min()))
    keep = starts >= args.from_us * 1e-6
    frequency, volts = frequency[keep] / 1e6, volts[keep]

    # every cycle is drawn; those far off the curve (a runt or a double edge) in red
    ceiling = 2.0 * np.median(frequency) if len(frequency) else 1.0
    odd = frequency > ceiling
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for axis, values in ((top, frequency), (bottom, frequency / volts)):
        axis.plot(volts[~odd], values[~odd], ".", markersize=3)
        axis.plot(volts[odd], values[odd], "x", color="tab:red", markersize=5)
        if odd.any():
            axis.set_yscale("log")
    top.set_ylabel("f (MHz)")
    bottom.set_ylabel("f / VCT (MHz/V)")
    label = "VCT at the pin (V)"
    if odd.any():
        label += f"; {odd.sum()} cycles above {ceiling:.1f} MHz (x)"
    bottom.set_xlabel(label)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title(f"signoff sim accept --corner {os.path.basename(os.path.normpath(args.run))}, {args.netlist}")
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
