"""Loop gain and phase margin by Middlebrook's double injection at a break in the loop."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from wasvco.lot import NUMBER, write_deck
from wasvco.measure import read_table

ERROR = r"^\s*(?:Error|error:)|interrupted due to error|no such command|Unable to open|Timestep too small"


def open_subckt(netlist, cell, device, net, port):
    """The subcircuit cell as cell_open, with device's gate moved from net to a new port.

    The copy also brings net out as a port, so that a bench can put a series voltage
    source between net and port, and a current source on net.
    """
    pattern = rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends\b.*?$"
    found = re.findall(pattern, netlist, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of subcircuit {cell}")
    ports, body = found[0]
    if net.lower() in ports.lower().split() or port.lower() in ports.lower().split():
        raise ValueError(f"{net} or {port} is already a port of {cell}")

    lines = body.splitlines()
    hits = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == device.lower()]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} instances named {device} in {cell}")
    words = lines[hits[0]].split()
    if len(words) < 5 or words[2].lower() != net.lower():
        raise ValueError(f"{device} has no gate on {net}: {lines[hits[0]]}")
    if any(line.lstrip().startswith("+") for line in lines[hits[0] + 1:hits[0] + 2]):
        raise ValueError(f"{device} is continued on the next line")
    words[2] = port
    lines[hits[0]] = " ".join(words)
    return "\n".join([f".subckt {cell}_open {ports.strip()} {net} {port}", *lines, f".ends {cell}_open", ""])


def read_complex(path, names):
    """Complex columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    header, data = read_table(path)
    if header[0].lower() != "frequency":
        raise ValueError(f"{path}: the first column is not frequency")
    columns = {}
    for index in range(1, len(header) - 1, 2):
        name = header[index].lower()
        if header[index + 1].lower() != name:
            raise ValueError(f"{path}: {header[index]} has no imaginary column")
        columns[name] = data[:, index] + 1j * data[:, index + 1]
    missing = [name for name in names if name.lower() not in columns]
    if missing or len(header) % 2 != 1:
        raise ValueError(f"{path}: no complex column {', '.join(missing) or 'pairs'}")
    return data[:, 0], [columns[name.lower()] for name in names]


def double_injection(load_v, driver_v, load_i, injected_i):
    """Loop gain T from a voltage injection and a current injection at the same break.

    load_v and driver_v are the voltages either side of the series source, which
    sets load_v - driver_v. load_i is the current into the load side while the
    current injected_i enters the junction, so injected_i - load_i enters the driver.
    """
    voltage_ratio = -np.asarray(driver_v) / np.asarray(load_v)
    current_ratio = (np.asarray(injected_i) - np.asarray(load_i)) / np.asarray(load_i)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Worst phase margin over the unity-gain crossings of T, and its frequency.

    T is positive at the lowest frequency for negative feedback, and its phase is
    unwrapped from there.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise ValueError("need matching frequency and gain vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("gain or frequency is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency does not rise")
    if abs(gain[0]) <= 1:
        raise ValueError(f"|T| is {abs(gain[0]):.3g} at the lowest frequency")
    if gain[0].real <= 0:
        raise ValueError("T is not positive at the lowest frequency, so the feedback is not negative")

    level = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)
    index = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if index.size == 0:
        raise ValueError("|T| does not cross 1")
    fraction = level[index] / (level[index] - level[index + 1])
    margins = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
    crossings = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
    worst = np.argmin(margins)
    return float(margins[worst]), float(crossings[worst])


def points(output):
    """The VCT points that the deck reports as written, in order."""
    found = re.findall(rf"^loop point ({NUMBER})\s*$", output, flags=re.MULTILINE)
    if not found:
        raise ValueError("the deck reported no point")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("template", help="deck whose body follows the model and cell includes")
    parser.add_argument("--cell", default="vtoi")
    parser.add_argument("--device", default="XMIB", help="the device whose gate closes the loop")
    parser.add_argument("--net", default="VR", help="the net that drives that gate")
    args = parser.parse_args(argv)
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    with open(netlist) as handle:
        opened = open_subckt(handle.read(), args.cell, args.device, args.net, f"{args.net}_break")
    opened_path = os.path.join(folder, f"{args.cell}_open.spice")
    with open(opened_path, "w") as handle:
        handle.write(opened)

    deck = os.path.join(folder, "loop.sp")
    write_deck(deck, args.template, [f".include {name}" for name in (header, netlist, opened_path)])
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "loop.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(ERROR, result.stdout + result.stderr, flags=re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck}, see loop.log")

    margins = []
    for point in points(result.stdout):
        frequency, (load_v, driver_v) = read_complex(os.path.join(folder, f"loop_v_{point}"), ["v(load)", "v(driver)"])
        current_frequency, (load_i,) = read_complex(os.path.join(folder, f"loop_i_{point}"), ["i(vinj)"])
        if not np.array_equal(frequency, current_frequency):
            raise ValueError(f"the two injections at {point} V have different frequencies")
        # i(vinj) flows from the load side into the driver side, against load_i
        margin, unity = phase_margin(frequency, double_injection(load_v, driver_v, -load_i, 1.0))
        label = f"{round(float(point) * 10):02d}"
        print(f"pm{label}_deg = {margin:.3f}")
        print(f"fu{label}_mhz = {unity / 1e6:.4f}")
        margins.append((margin, float(point)))

    worst, vct = min(margins)
    print(f"pm_deg = {worst:.3f}")
    print(f"pm_vct_v = {vct:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
