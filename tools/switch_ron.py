#!/usr/bin/env python3
# Switch on-resistance record
import math
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results import config_entries, source_commit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/ophab.toml"
FAST_P1 = 47e-9
TARGET = FAST_P1 / 7
MODES = ("fast", "lp")


class RecordError(Exception):
    pass


class Path:
    """One charge path of a CMFB: two switches in series with a refresh capacitor."""

    def __init__(self, label, first, second, capacitance):
        self.label = label
        self.first = first
        self.second = second
        self.capacitance = capacitance


# A refresh path runs from a reference through the capacitor to the other reference. A share path runs
# from the sensed node through the capacitor to the control node. Using the refresh capacitor alone is
# the longer time constant, because the share path also has the sense capacitor in series.
CELLS = {
    "ron_cmfb1": ("CMFB1", "cells/ophab_cmfb1.sch", "CR1P", [
        Path("refresh from vref1 and vb1", ("MR1", "vref1"), ("MR2", "vb1"), None),
        Path("share with o1 and ctl1", ("MR5", "o1"), ("MR6", "ctl1"), None)]),
    "ron_cmfb2": ("CMFB2", "cells/ophab_cmfb2.sch", "CR2P", [
        Path("refresh from vcmo and vb2", ("MR1", "vcmo"), ("MR2", "vb2"), None),
        Path("share with the outputs and ctl2", ("MR5", "outputs"), ("MR6", "ctl2"), None)]),
}


# Switches outside the CMFB networks, each with its testbench, device and target in ohms
SINGLE = {
    "ron_bsw": ("ophab_bsw bootstrapped switch", "cells/ophab_bsw.sch", "MS", 300.0),
    "ron_vcmi": ("vcmi switch of ophab_scnet", "cells/ophab_scnet.sch", "MCMP", None),
}


def corners():
    # Take the corners from the configuration and the files that it includes
    try:
        names = [corner["name"] for corner in config_entries("corner", CONFIG, ROOT)]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {CONFIG} or what it includes: {error}")
    if not names:
        raise RecordError(f"{CONFIG} and its includes name no corner")
    return names


def capacitance(schematic, name):
    # Read the refresh capacitor from its instance in the schematic (cap_cmim, 1.5 fF/um2 area term only)
    with open(os.path.join(ROOT, schematic)) as handle:
        text = handle.read()
    for symbol, attributes in re.findall(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{([^}]*)\}", text, re.M):
        params = dict(word.split("=", 1) for word in attributes.split() if "=" in word)
        if params.get("name") != name:
            continue
        if params.get("model") != "cap_cmim":
            raise RecordError(f"{name} in {schematic} is {symbol}, not a cap_cmim")
        width, length = (float(params[key].rstrip("u")) for key in ("w", "l"))
        return width * length * 1.5e-15
    raise RecordError(f"{name} is not in {schematic}")


def simulate(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    print("switch_ron: " + " ".join(command), file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = os.path.join(ROOT, "build", "signoff", f"ophab.sim.{bench}", "spec", bench, corner, "run.log")
    if result.returncode != 0 or not os.path.isfile(log):
        raise RecordError(f"{bench} at {corner} failed (exit {result.returncode}):\n{result.stdout}")
    with open(log) as handle:
        text = handle.read()
    values = {}
    for name, value in re.findall(r"^(ron_\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"{bench} at {corner} printed '{name} = {value}', see {log}")
        if not math.isfinite(number) or number <= 0.0:
            raise RecordError(f"{bench} at {corner} printed no valid {name}, see {log}")
        values[name] = number
    if not values:
        raise RecordError(f"{bench} at {corner} printed no on-resistance, see {log}")
    return values


def sweep(values, device, mode):
    """Level in volts to on-resistance in ohms, for one device and mode."""
    pattern = re.compile(rf"ron_{device.lower()}_{mode}_(\d+)$")
    table = {}
    for name, value in values.items():
        match = pattern.match(name)
        if match:
            table[int(match.group(1)) / 1000] = value
    if not table:
        raise RecordError(f"no reading of {device} in {mode} mode")
    return table


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: switch_ron.py OUTPUT.md")
    try:
        where = source_commit()
        names = corners()
        results = {}
        for bench in SINGLE:
            for corner in names:
                results[bench, corner] = simulate(bench, corner)
        for bench, (cell, schematic, capacitor, paths) in CELLS.items():
            farad = capacitance(schematic, capacitor)
            for corner in names:
                results[bench, corner] = simulate(bench, corner)
            results[bench] = farad
        text = report(results, names, where)
    except RecordError as error:
        print(f"switch_ron: {error}", file=sys.stderr)
        return 1
    with open(arguments[0], "w") as handle:
        handle.write(text)
    print(f"switch_ron: wrote {arguments[0]}", file=sys.stderr)
    return 0


def report(results, names, where):
    lines = ["Generated by tools/switch_ron.py from the ron testbenches of "
             f"{CONFIG}. Do not edit, run `make ron` again.", "",
             f"Run by `make ron` on {where}.", "",
             "# Switch on-resistance", "",
             "Each CMFB switch is a transmission gate whose NMOS gate takes a line that ophab_clkgen "
             "boosts above vdd (cmrh or cmxh). The refresh switches to vb1 and vb2 are NMOS only. The "
             "testbench instantiates the cell with its bias cell in both modes and clocks it through "
             "ophab_clkgen, each generator driving two cells as in the stage. With 5 mV forced across each "
             "switch inside the cell, the on-resistance is read 40 ns into its on phase. The swept terminal "
             "steps from 0.1 to 1.0 V, one level in each clock period, and the terminal on the lower reference "
             "is read at that reference.", "",
             f"The time constant of a path is the sum of its two switches, each at its worst level, times the "
             f"refresh capacitor. The target is a seventh of the fast p1 ({FAST_P1 * 1e9:g} ns), so "
             f"{TARGET * 1e9:.2f} ns.", ""]
    for bench, (label, schematic, device, target) in SINGLE.items():
        tables = [sweep(results[bench, corner], device, "fast") for corner in names]
        lines += [f"## {label}", "", f"The switch is {device} of {schematic}.", "",
                  "| level (V) | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for level in sorted(tables[0]):
            lines.append(f"| {level:.2f} | " + " | ".join(f"{table.get(level, math.nan):.1f}" for table in tables) + " |")
        worst = max(max(table.values()) for table in tables)
        sentence = f"The worst value is {worst:.1f} ohm."
        if target is not None:
            sentence += f" This is {'within' if worst <= target else 'over'} the design target of {target:g} ohm."
        lines += ["", sentence, ""]
    for bench, (cell, schematic, capacitor, paths) in CELLS.items():
        farad = results[bench]
        lines += [f"## {cell}", "", f"The refresh capacitor {capacitor} is {farad * 1e15:.0f} fF ({schematic}).", "",
                  "| path | corner | mode | worst first switch (ohm) | worst second switch (ohm) | tau (ns) | verdict |",
                  "|---|---|---|---|---|---|---|"]
        for path in paths:
            for corner in names:
                values = results[bench, corner]
                for mode in MODES:
                    first = max(sweep(values, path.first[0], mode).values())
                    second = max(sweep(values, path.second[0], mode).values())
                    tau = (first + second) * farad
                    verdict = "meets" if tau <= TARGET else "misses"
                    lines.append(f"| {path.label} | {corner} | {mode} | {first:.0f} | {second:.0f} | "
                                 f"{tau * 1e9:.2f} | {verdict} |")
        lines.append("")
        for path in paths:
            for device, side in (path.first, path.second):
                tables = [sweep(results[bench, corner], device, "fast") for corner in names]
                lines += [f"{device} ({side} side), fast mode, in ohms:", "",
                          "| level (V) | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
                for level in sorted(tables[0]):
                    lines.append(f"| {level:.2f} | " + " | ".join(f"{table.get(level, math.nan):.0f}" for table in tables) + " |")
                lines.append("")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
