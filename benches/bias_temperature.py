#!/usr/bin/env python3
# bias_dc with the resistor's temperature coefficients

import os
import re
import subprocess
import sys

KIT = re.compile(r"\bsky130_fd_pr__res_xhigh_po_(0p35|0p69|1p41|2p85|5p73)\b", re.IGNORECASE)
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class BenchError(Exception):
    pass


def corrected(netlist):
    """The netlist with each kit res_xhigh_po replaced; fails if it has none."""
    text, count = KIT.subn(lambda match: "xhigh_po_tc_" + match.group(1).lower(), netlist)
    if count == 0:
        raise BenchError("the netlist holds no res_xhigh_po")
    return text, count


def deck(header, root):
    """The bias_dc deck after its title, with $ROOT made the project's path."""
    try:
        lines = open(os.path.join(root, "benches", "bias_dc.sp")).read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the deck: {error}")
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    return "\n".join([
        "* bias_dc with res_xhigh_po carrying tc1 and tc2",
        f".include {header}",
        ".include cells.spice",
        f".include {os.path.join(root, 'benches', 'xhigh_po_tc.spice')}",
        body,
    ]) + "\n"


def figures(output):
    """The name = number lines of an ngspice run; fails without any."""
    found = []
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                float(match.group(2))
            except ValueError:
                raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)}")
            found.append(line.strip())
    if not found:
        raise BenchError("ngspice printed no figure")
    return found


# Run bias_dc.sp in signoff's folder with every res_xhigh_po of the
# extracted netlist replaced by the copy that keeps tc1 and tc2
def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"bias_temperature: ERROR, {error.args[0]} is not set")
        return 2
    root = os.getcwd()
    try:
        try:
            netlist = open(netlist_path).read()
        except OSError as error:
            raise BenchError(f"cannot read the netlist: {error}")
        text, count = corrected(netlist)
        with open(os.path.join(folder, "cells.spice"), "w") as stream:
            stream.write(text)
        with open(os.path.join(folder, "bias_temperature.sp"), "w") as stream:
            stream.write(deck(header, root))
        print(f"bias_temperature: {count} res_xhigh_po replaced", flush=True)
        run = subprocess.run(["ngspice", "-b", "bias_temperature.sp"], cwd=folder,
                             capture_output=True, text=True)
        with open(os.path.join(folder, "bias_temperature.log"), "w") as stream:
            stream.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"ngspice exited with {run.returncode}")
        if re.search(r"^Error|fatal error", run.stdout + run.stderr, re.MULTILINE | re.IGNORECASE):
            raise BenchError("ngspice reported an error")
        print("\n".join(figures(run.stdout)))
    except BenchError as error:
        print(f"bias_temperature: ERROR, {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
