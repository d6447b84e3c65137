#!/usr/bin/env python3
# Reference inverter from an extracted cell

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from device_stress import MOSFET, CheckError, logical_lines  # noqa: E402

VALUE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def reference(text, subckt, inp, out, supply, ground, name="reference"):
    """Subcircuit NAME (a y vdd vss): every MOSFET of SUBCKT that touches OUT
    and every capacitor on OUT, with IN as a, OUT as y and any other net on
    the rail of the device's kind (vss for the capacitors)."""
    inp, out, supply, ground = (n.lower() for n in (inp, out, supply, ground))
    rename = {inp: "a", out: "y", supply: "vdd", ground: "vss"}
    devices, capacitors, inside, seen = [], [], False, False
    drivers = set()
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = seen = True
            continue
        if head == ".ends" and inside:
            inside = False
        if not inside:
            continue
        nets = [w.lower() for w in words[1:]]
        if head.startswith("x") and len(words) > 5 and MOSFET.match(words[5]):
            if out not in nets[:4]:
                continue
            rail = "vdd" if "pfet" in words[5] else "vss"
            terminals = [rename.get(n, rail) for n in nets[:4]]
            if nets[1] == inp and out in (nets[0], nets[2]):
                drivers.add(rail)
            devices.append(" ".join([words[0]] + terminals + words[5:]))
        elif head.startswith("c") and out in nets[:2]:
            if len(words) < 4 or not VALUE.match(words[3]):
                raise CheckError(f"capacitor {words[0]} has no value in farads: {line}")
            other = nets[1] if nets[0] == out else nets[0]
            capacitors.append((words[0], "a" if other == inp else rename.get(other, "vss"), float(words[3])))
        elif head.startswith("r") and out in nets[:2]:
            raise CheckError(f"resistor {words[0]} lies on {out}; wire resistance is not copied")
    if not seen:
        raise CheckError(f"no subcircuit {subckt}")
    if drivers != {"vdd", "vss"}:
        raise CheckError(f"no inverter of an nfet and a pfet drives {out} from {inp} in {subckt}")
    lines = [f"* Reference inverter: the devices and wiring on {out} of {subckt}",
             f".subckt {name} a y vdd vss"]
    lines += devices
    lines += [f"{c} y {other} {value:.6g}" for c, other, value in capacitors]
    lines.append(".ends")
    return "\n".join(lines) + "\n", len(devices), sum(v for _, _, v in capacitors)


def main():
    parser = argparse.ArgumentParser(description="Write a reference inverter: the devices and wiring of one inverter output of an extracted cell, driven from its input.")
    parser.add_argument("--netlist", required=True, help="extracted netlist")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--input", required=True, help="the inverter's input net")
    parser.add_argument("--output", required=True, help="the inverter's output net")
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--write", required=True, help="file to write the subcircuit to")
    args = parser.parse_args()
    try:
        text = open(args.netlist).read()
        result, count, wiring = reference(text, args.subckt, args.input, args.output, args.supply, args.ground)
    except (OSError, CheckError) as error:
        print(f"reference_inverter: ERROR, {error}")
        return 2
    with open(args.write, "w") as stream:
        stream.write(result)
    print(f"reference_inverter: {count} MOSFETs and {wiring * 1e15:.2f} fF of wiring on {args.output}, written to {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
