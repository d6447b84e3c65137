#!/usr/bin/env python3
# Output stacks of the OTA candidates

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")

# Ideal bias in the bench: the reference current of the bias cell at each
# condition against tt, with the resistor's temperature coefficients kept
# (Bias figures, Currents at the block's corners, and Crossings)
CONDITIONS = {
    "tt": dict(process="tt", res="nom", vdd=1.8, temp=27, scale=1.0),
    "ss": dict(process="ss", res="high", vdd=1.62, temp=125, scale=1.49),
    "ff_hot": dict(process="ff", res="low", vdd=1.62, temp=125, scale=1.98),
}
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
REFERENCE_UA = 0.49
VCMI = 1.2
HALF_SWING = 0.25

# Candidates as changes to the sizes of sizing/integrator.tcl
CANDIDATES = {
    "long": dict(lpc=2.0, lnc=2.0, rpl=11.6),
    "medium": dict(lpc=1.0, lnc=1.0, rpl=11.6),
    "short": dict(),
    "short_vocm": dict(vocm=0.85),
    "wide_sinks": dict(wn=4.0, rnl=9.25, rns=3),
    "small_tail": dict(ntop=3, up=6, ud=4, un=4, wp=4.0),
}
ORDER = ["long", "medium", "short", "short_vocm", "wide_sinks", "small_tail"]


class StudyError(Exception):
    pass


def read_sizes(path):
    """The ota and bias_branches arrays of a sizing file, through tclsh."""
    script = (f"if {{[catch {{source {{{path}}}}} message]}} {{puts stderr $message; exit 1}}; foreach n [lsort [array names ota]] {{puts \"ota $n $ota($n)\"}}; "
              "foreach n [lsort [array names bias_branches]] {puts \"bias $n $bias_branches($n)\"}")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if run.returncode != 0:
        raise StudyError(f"cannot read {path}: {run.stderr.strip()}")
    sizes, copies = {}, {}
    for line in run.stdout.splitlines():
        kind, name, value = line.split()
        (sizes if kind == "ota" else copies)[name] = float(value)
    for name in ("wp", "lp", "lpc", "up", "wn", "ln", "lnc", "un", "win", "lin", "nfin", "rpl", "rps", "rnl", "rns"):
        if name not in sizes:
            raise StudyError(f"{path} has no ota({name})")
    for name in ("ntop", "ncas", "pcas"):
        if name not in copies:
            raise StudyError(f"{path} has no bias_branches({name})")
    return sizes, copies


def stack_drop(low, centre, high):
    """Differential gain drop from one side's R at vocm -+ the half swing."""
    if centre <= 0 or low <= 0 or high <= 0:
        raise StudyError(f"output resistances must be positive: {low}, {centre}, {high}")
    return 100.0 * (1.0 - (low + high) / (2.0 * centre))


def servo_drop(levels, outputs, inputs):
    """Least gain in dB and the drop of the worse edge pair against the centre pair."""
    if not (len(levels) == len(outputs) == len(inputs)) or len(levels) < 3:
        raise StudyError("levels, outputs and inputs must be equal lists of three or more")
    gains = {}
    for k in range(len(levels) - 1):
        step = inputs[k + 1] - inputs[k]
        if step == 0:
            raise StudyError(f"no input change between levels {levels[k]} and {levels[k + 1]}")
        gains[round((levels[k] + levels[k + 1]) / 2, 4)] = (outputs[k + 1] - outputs[k]) / step
    if min(gains.values()) <= 0:
        raise StudyError("a gain is not positive")
    try:
        centre = (gains[-0.005] + gains[0.005]) / 2
        low = (gains[-0.505] + gains[-0.495]) / 2
        high = (gains[0.495] + gains[0.505]) / 2
    except KeyError as missing:
        raise StudyError(f"no level pair about {missing}")
    return 20 * math.log10(min(gains.values())), 100.0 * (1.0 - min(low, high) / centre)


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"figure {match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing)}")
    return found


def circuit(sizes, copies, condition, vocm):
    """The OTA with ideal bias currents and an ideal CMFB, as a deck body."""
    s = sizes
    scale = condition["scale"]
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    process, res = condition["process"], condition["res"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{res}",
                 f"continuous/parameters_cap_{res}", "continuous/models_global", "continuous/models_fet",
                 "continuous/models_bjt", "continuous/models_diodes", "continuous/models_resistors",
                 "continuous/models_capacitors", f"corners/{process}", f"corners/{process}/specialized_cells",
                 f"rescap/{RESCAP[res]}", f"rescap/{RESCAP[res]}__lin"):
        lines.append(f".include {models}/{name}.spice")
    lines += [
        f".include {ROOT}/benches/xhigh_po_tc.spice",
        f".temp {condition['temp']}",
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
        f"Vdd vdd 0 {condition['vdd']}",
        f"Vcm cmi 0 {VCMI}",
        "Bp inp 0 V = v(cmi) + v(vd) / 2",
        "Bn inn 0 V = v(cmi) - v(vd) / 2",
        f"Intop ntop 0 {REFERENCE_UA * copies['ntop'] * scale}u",
        f"Incas ncas 0 {REFERENCE_UA * copies['ncas'] * scale}u",
        f"Ipcas vdd pcas {REFERENCE_UA * copies['pcas'] * scale}u",
    ]

    def device(name, drain, gate, source, body, kind, width, length, fingers):
        for k in range(int(fingers)):
            lines.append(f"X{name}{k} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 "
                         f"W={width} L={length} nf=1 m=1")

    device("M1", "fn", "inp", "tail", "0", "nfet", s["win"], s["lin"], s["nfin"])
    device("M2", "fp", "inn", "tail", "0", "nfet", s["win"], s["lin"], s["nfin"])
    for branch, middle, drain, units in (("A", "fn", "outn", s["up"]), ("B", "fp", "outp", s["up"]),
                                         ("R", "mr", "ntop", 1), ("T", "mt", "dt", s["ut"])):
        device("MP" + branch, middle, "ntop", "vdd", "vdd", "pfet", s["wp"], s["lp"], 2 * units)
        device("MC" + branch, drain, "ncas", middle, "vdd", "pfet", s["wp"], s["lpc"], 2 * units)
    device("MPCD", "ncas", "ncas", "rp", "vdd", "pfet", s["wp"], s["lpc"], 2)
    lines.append(f"XRP vdd rp 0 xhigh_po_tc_0p35 L={s['rpl'] * s['rps']} mult=1")
    for branch, drain, middle, units in (("D", "dt", "td", s["ut"]), ("T", "tail", "tt", s["ud"])):
        device("MTC" + branch, drain, "pcas", middle, "0", "nfet", s["wn"], s["lnc"], 2 * units)
        device("MTS" + branch, middle, "dt", "0", "0", "nfet", s["wn"], s["ln"], 2 * units)
    for branch, drain, middle in (("A", "outn", "sa"), ("B", "outp", "sb")):
        device("MNC" + branch, drain, "pcas", middle, "0", "nfet", s["wn"], s["lnc"], 2 * s["un"])
        device("MNS" + branch, middle, "cmfb", "0", "0", "nfet", s["wn"], s["ln"], 2 * s["un"])
    device("MNCD", "pcas", "pcas", "rn", "0", "nfet", s["wn"], s["lnc"], 2)
    lines.append(f"XRN rn 0 0 xhigh_po_tc_0p35 L={s['rnl'] * s['rns']} mult=1")
    # Ideal CMFB: the sink gate follows the output common mode
    lines.append(f"Bcm cmfb 0 V = v(dt) + 20 * ((v(outp) + v(outn)) / 2 - {vocm})")
    return lines


def servo_deck(sizes, copies, condition, vocm, levels):
    lines = ["* OTA candidate, gain from a DC servo"] + circuit(sizes, copies, condition, vocm)
    lines += ["Vt vt 0 0", "Bs vd 0 V = v(vt) - (v(outp) - v(outn))", ".control", "set num_threads=1"]
    for k, level in enumerate(levels):
        lines += [f"alter Vt dc={level}", "op",
                  "let out = v(outp) - v(outn)", f'echo "out{k} = $&out"',
                  "let in = v(vd)", f'echo "in{k} = $&in"']
        if level == 0:
            lines += ["let tail = v(tail)", 'echo "tail = $&tail"', "let cmfb = v(cmfb)", 'echo "cmfb = $&cmfb"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sweep_deck(sizes, copies, condition, vocm, tail, cmfb):
    """Each side's stacks alone: the top one with the input device on its folding node."""
    lines = ["* OTA candidate, output stacks swept"] + circuit(sizes, copies, condition, vocm)
    # Split outn into the top stack's node and the sink's, drive each; hold
    # outp, the tail and the sink gate at their balanced values
    text = "\n".join(lines)
    text = text.replace("Bcm cmfb 0", f"Vcmfb cmfb 0 {cmfb}\n* Bcm cmfb 0")
    text = text.replace("Bp inp 0 V = v(cmi) + v(vd) / 2", f"Vinp inp 0 {VCMI}")
    text = text.replace("Bn inn 0 V = v(cmi) - v(vd) / 2", f"Vinn inn 0 {VCMI}")
    text = re.sub(r"^(XMNCA\d+) outn", r"\1 down", text, flags=re.MULTILINE)
    text = re.sub(r"^(XMCA\d+) outn", r"\1 up", text, flags=re.MULTILINE)
    text += f"\nVtail tail 0 {tail}\nVoutp outp 0 {vocm}\nVup up 0 {vocm}\nVdown down 0 {vocm}\n"
    text += "\n".join([".control", "set num_threads=1"])
    for name, value in (("low", vocm - HALF_SWING), ("centre", vocm), ("high", vocm + HALF_SWING)):
        text += "\n" + "\n".join([
            f"dc Vup {value - 0.005} {value + 0.005} 0.01",
            "let r = -0.01 / (i(Vup)[1] - i(Vup)[0])", f'echo "up_{name} = $&r"',
            f"dc Vdown {value - 0.005} {value + 0.005} 0.01",
            "let r = -0.01 / (i(Vdown)[1] - i(Vdown)[0])", f'echo "down_{name} = $&r"'])
    return text + "\n.endc\n.end\n"


def run_deck(deck, folder, names):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/ngspice/spinit"),
                os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "deck.log"), "w") as stream:
        stream.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StudyError(f"ngspice exited with {run.returncode} in {folder}")
    return figures(run.stdout, names)


def study(sizes, copies, candidate, condition_name, folder):
    condition = CONDITIONS[condition_name]
    changed, branches = dict(sizes), dict(copies)
    for name, value in CANDIDATES[candidate].items():
        if name in branches:
            branches[name] = value
        elif name != "vocm":
            changed[name] = value
    vocm = CANDIDATES[candidate].get("vocm", 0.8)
    levels = [-0.51, -0.5, -0.49, -0.4, -0.3, -0.2, -0.1, -0.01, 0, 0.01, 0.1, 0.2, 0.3, 0.4, 0.49, 0.5, 0.51]
    names = [f"out{k}" for k in range(len(levels))] + [f"in{k}" for k in range(len(levels))] + ["tail", "cmfb"]
    servo = run_deck(servo_deck(changed, branches, condition, vocm, levels), os.path.join(folder, "servo"), names)
    gain_min, drop = servo_drop(levels, [servo[f"out{k}"] for k in range(len(levels))],
                                [servo[f"in{k}"] for k in range(len(levels))])
    names = [f"{side}_{point}" for side in ("up", "down") for point in ("low", "centre", "high")]
    stacks = run_deck(sweep_deck(changed, branches, condition, vocm, servo["tail"], servo["cmfb"]),
                      os.path.join(folder, "stacks"), names)
    side = {}
    for point in ("low", "centre", "high"):
        up, down = stacks[f"up_{point}"], stacks[f"down_{point}"]
        side[point] = up * down / (up + down)
    return dict(gain_min_db=gain_min, drop_pct=drop,
                stack_drop_pct=stack_drop(side["low"], side["centre"], side["high"]),
                **{f"{k}_mohm": v / 1e6 for k, v in stacks.items()})


def main():
    parser = argparse.ArgumentParser(description="R(V) of the OTA candidates' output stacks")
    parser.add_argument("--sizing", default=os.path.join(ROOT, "sizing", "integrator.tcl"))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "ota_stacks"))
    parser.add_argument("--candidates", default=",".join(ORDER))
    arguments = parser.parse_args()
    try:
        sizes, copies = read_sizes(arguments.sizing)
        for candidate in arguments.candidates.split(","):
            if candidate not in CANDIDATES:
                raise StudyError(f"no candidate {candidate}")
            for condition in CONDITIONS:
                print(f"ota_stacks: {candidate} at {condition}", flush=True)
                result = study(sizes, copies, candidate, condition,
                               os.path.join(arguments.folder, candidate, condition))
                print(" ".join(f"{k}={v:.4g}" for k, v in result.items()), flush=True)
    except StudyError as error:
        print(f"ota_stacks: ERROR, {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
