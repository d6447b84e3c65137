#!/usr/bin/env python3
# Device voltage stress from a transient

import argparse
import re
import struct
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")


class CheckError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckt(paths, name):
    """Ports and MOSFET terminals (d, g, s) of one subcircuit, from the first of the files that holds it."""
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            raise CheckError(f"cannot read netlist: {error}")
        ports, devices, inside = None, [], False
        for line in logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports, inside = [w.lower() for w in words[2:]], True
            elif head == ".ends" and inside:
                inside = False
            elif inside and head.startswith("x"):
                model = next((i for i, w in enumerate(words) if MOSFET.match(w)), None)
                if model is not None:
                    if model != 5:
                        raise CheckError(f"MOSFET {words[0]} has {model - 1} terminals, expected 4")
                    devices.append((words[0], [w.lower() for w in words[1:4]]))
        if ports is None:
            continue
        if not devices:
            raise CheckError(f"subcircuit {name} holds no MOSFET")
        return ports, devices
    raise CheckError(f"no subcircuit {name} in {', '.join(paths)}")


def read_instance(path, instance):
    """Subcircuit name and connections of one instance in the deck."""
    try:
        text = open(path).read()
    except OSError as error:
        raise CheckError(f"cannot read deck: {error}")
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == instance.lower():
            return words[-1], [w.lower() for w in words[1:-1]]
    raise CheckError(f"no instance {instance} in {path}")


def read_raw(path):
    """Vectors of an ngspice raw file, ASCII or binary: {name: [values]}."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise CheckError(f"cannot read waveforms: {error}")
    for marker in (b"Values:\n", b"Binary:\n"):
        at = blob.find(marker)
        if at >= 0:
            break
    else:
        raise CheckError("waveform file is not an ngspice raw file")
    lines = blob[:at].decode(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        flags = next(l for l in lines if l.startswith("Flags:")).split(":")[1].split()
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1].lower() for i in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise CheckError("waveform file has no readable header")
    if "complex" in flags:
        raise CheckError("waveform file holds complex values, not a transient")
    if points == 0:
        raise CheckError("waveform file has no points")
    body = blob[at + len(marker):]
    if marker == b"Binary:\n":
        size = points * count * 8
        if len(body) < size:
            raise CheckError(f"waveform file holds {len(body)} bytes of values, expected {size}")
        values = struct.unpack(f"<{points * count}d", body[:size])
    else:
        numbers = body.decode(errors="replace").split()
        if len(numbers) != points * (count + 1):
            raise CheckError(f"waveform file holds {len(numbers)} numbers, expected {points * (count + 1)}")
        try:
            values = [float(v) for p in range(points) for v in numbers[p * (count + 1) + 1:(p + 1) * (count + 1)]]
        except ValueError:
            raise CheckError("waveform file has a value that is not a number")
    return {name: list(values[i::count]) for i, name in enumerate(names)}


def waveform(data, node, points):
    if node in ("0", "gnd"):
        return [0.0] * points
    for key in (f"v({node})", node):
        if key in data:
            return data[key]
    raise CheckError(f"no waveform of node {node}")


def peaks(netlists, deck, data, points, instance):
    """Largest voltage and its pair for each MOSFET of an instance: [(value, device, pair, nets d g s)]."""
    name, connections = read_instance(deck, instance)
    ports, devices = read_subckt(netlists, name)
    if len(connections) != len(ports):
        raise CheckError(f"{instance} connects {len(connections)} nodes to {len(ports)} ports of {name}")
    outside = dict(zip(ports, connections))
    found = []
    for device, (d, g, s) in devices:
        wave = {}
        nets = f"{d} {g} {s}"
        for terminal, net in (("d", d), ("g", g), ("s", s)):
            node = outside.get(net, f"{instance.lower()}.{net}")
            wave[terminal] = waveform(data, node, points)
        worst = (-1.0, device, None, nets)
        for pair in ("gs", "gd", "ds"):
            a, b = wave[pair[0]], wave[pair[1]]
            value = max(abs(x - y) for x, y in zip(a, b))
            if value > worst[0]:
                worst = (value, device, pair, nets)
        found.append(worst)
    return found


def main():
    parser = argparse.ArgumentParser(description="Largest gate-source, gate-drain or drain-source voltage of each MOSFET of an instance over a transient, and its excess over a reference instance.")
    parser.add_argument("--netlist", required=True, action="append", help="netlist that holds the subcircuits; may be given more than once")
    parser.add_argument("--deck", required=True, help="deck with the instance lines")
    parser.add_argument("--raw", required=True, help="ngspice raw file of the transient, ASCII or binary")
    parser.add_argument("--instance", default="X1")
    parser.add_argument("--limit", type=float, help="fail above this voltage")
    parser.add_argument("--reference", help="instance whose largest voltage each device of --instance is compared with")
    parser.add_argument("--excess-limit", type=float, help="fail where a device exceeds the reference by more than this")
    args = parser.parse_args()
    if args.excess_limit is not None and args.reference is None:
        parser.error("--excess-limit needs --reference")
    try:
        data = read_raw(args.raw)
        points = len(next(iter(data.values())))
        found = sorted(peaks(args.netlist, args.deck, data, points, args.instance), key=lambda item: -item[0])
        reference = None
        if args.reference:
            reference = max(peaks(args.netlist, args.deck, data, points, args.reference), key=lambda item: item[0])
    except CheckError as error:
        print(f"device_stress: ERROR, {error}")
        return 2

    value, device, pair, _ = found[0]
    print(f"device_stress: {len(found)} MOSFETs of {args.instance}, largest V{pair} {value:.4f} V on {device}")
    if reference:
        print(f"device_stress: reference {args.reference}, largest V{reference[2]} {reference[0]:.4f} V on {reference[1]}")
        print(f"  {'device':<8} {'drain gate source':<22} {'pair':<5} {'peak V':>8} {'excess V':>9}")
        for v, d, p, nets in found:
            print(f"  {d:<8} {nets:<22} V{p:<4} {v:8.4f} {v - reference[0]:+9.4f}")
    print(f"max_device_v = {value:.6g}")
    status = 0
    if reference:
        excess = value - reference[0]
        print(f"reference_v = {reference[0]:.6g}")
        print(f"max_excess_v = {excess:.6g}")
        if args.excess_limit is not None and excess > args.excess_limit:
            print(f"device_stress: FAIL, excess {excess:.4f} V over the reference exceeds {args.excess_limit} V")
            status = 1
    if args.limit is not None and value > args.limit:
        print(f"device_stress: FAIL, peak {value:.4f} V exceeds {args.limit} V")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
