"""One lot sample of the core against the mismatch-free run of the same corner."""

import argparse
import math
import os
import re
import subprocess
import sys

from wasvco.measure import ratio_deviation_pct

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINTS = ("03", "05", "10")


def nominal_header(text):
    """The same corner with every mismatch section replaced by its plain one."""
    return re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text, flags=re.IGNORECASE | re.MULTILINE)


def figure(output, name):
    """The value printed as 'name = number'; anything else is an error."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, flags=re.MULTILINE)
    if not found:
        raise ValueError(f"{name} not printed")
    if not re.fullmatch(NUMBER, found[-1]):
        raise ValueError(f"{name} = {found[-1]} is not a number")
    return float(found[-1])


def deviation_pct(sample, reference):
    return 100.0 * abs(sample - reference) / reference


def linearity_pct(frequencies, volts):
    """Largest deviation of f/Vct over the points from their mean, in percent."""
    if len(frequencies) != len(volts) or len(frequencies) < 2:
        raise ValueError("need the same number of frequencies and voltages, at least two")
    for value in (*frequencies, *volts):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{value} is not a positive frequency or voltage")
    return ratio_deviation_pct(frequencies, volts)


def write_deck(path, template, lines):
    """The template with lines (model and cell includes, parameters) after its title."""
    with open(template) as handle:
        title, *body = handle.read().splitlines(keepends=True)
    with open(path, "w") as handle:
        handle.write(title)
        handle.writelines(f"{line}\n" for line in lines)
        handle.writelines(body)


def simulate(deck, log):
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, timeout=900)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("template", help="deck whose body follows the model and cell includes")
    args = parser.parse_args(argv)
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    with open(header) as handle:
        plain = nominal_header(handle.read())
    plain_header = os.path.join(folder, "nominal_header.spice")
    with open(plain_header, "w") as handle:
        handle.write(plain)

    # The sample runs all three VCT steps, the mismatch-free run only the first (0.5 V).
    outputs = {}
    for name, models, points in (("sample", header, 3), ("nominal", plain_header, 1)):
        deck = os.path.join(folder, f"{name}.sp")
        write_deck(deck, args.template, [f".include {models}", f".include {netlist}", f".param points={points}"])
        outputs[name] = simulate(deck, os.path.join(folder, f"{name}.log"))

    frequencies = [figure(outputs["sample"], f"f{point}_mhz") for point in POINTS]
    volts = [figure(outputs["sample"], f"vct{point}_v") for point in POINTS]
    sample = figure(outputs["sample"], "f05_mhz")
    nominal = figure(outputs["nominal"], "f05_mhz")

    print(f"f_mhz = {sample:.5f}")
    print(f"f0_mhz = {nominal:.5f}")
    print(f"f_dev_pct = {deviation_pct(sample, nominal):.4f}")
    for point, frequency, vct in zip(POINTS, frequencies, volts):
        print(f"f{point}_mhz = {frequency:.5f}")
        print(f"vct{point}_v = {vct:.5f}")
    print(f"lin_dev_pct = {linearity_pct(frequencies, volts):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
