"""One lot sample of the core against the mismatch-free run of the same corner."""

import argparse
import os
import re
import subprocess
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def write_deck(path, template, header, netlist):
    with open(template) as handle:
        title, *body = handle.read().splitlines(keepends=True)
    with open(path, "w") as handle:
        handle.write(title)
        handle.write(f".include {header}\n.include {netlist}\n")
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
    parser.add_argument("--figure", default="f_mhz")
    args = parser.parse_args(argv)
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    with open(header) as handle:
        plain = nominal_header(handle.read())
    plain_header = os.path.join(folder, "nominal_header.spice")
    with open(plain_header, "w") as handle:
        handle.write(plain)

    values = {}
    for name, models in (("sample", header), ("nominal", plain_header)):
        deck = os.path.join(folder, f"{name}.sp")
        write_deck(deck, args.template, models, netlist)
        values[name] = figure(simulate(deck, os.path.join(folder, f"{name}.log")), args.figure)

    print(f"f_mhz = {values['sample']:.5f}")
    print(f"f0_mhz = {values['nominal']:.5f}")
    print(f"f_dev_pct = {deviation_pct(values['sample'], values['nominal']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
