#!/usr/bin/env python3
"""Results table of the README from a finished `signoff run signoff/ophab.toml`.

Reads the figures that each bench's measurement printed at each corner
(build/signoff/ophab/spec/BENCH/CORNER/post.log, or command.log for a command bench) and the verdict of each row in
build/signoff/ophab/report.json, and writes the table into README.md between
its results markers. A row whose figure
is missing at a corner shows why, from report.json; nothing is filled in.
"""
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib

RUN = os.path.join("build", "signoff", "ophab")
CONFIG = "signoff/ophab.toml"
CORE_RUN = os.path.join("build", "signoff", "ophab_amp")
CORE_CONFIG = "signoff/ophab_amp.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LABELS = {"noise": "noise, a .noise estimate",
          "model_agreement": "model_agreement, model against extracted transistors",
          "model_step": "model_step, model against extracted transistors",
          "model_pm": "model_pm, from the model's parameters",
          "sfdr": "sfdr, from the model"}


def config_entries(key, path=CONFIG, root="."):
    """Every entry of one kind in a configuration and the files it includes, included files first.

    Paths, those of the includes too, are relative to the project's root."""
    with open(os.path.join(root, path), "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include", [])
    entries = []
    for included in [include] if isinstance(include, str) else include:
        entries += config_entries(key, included, root)
    return entries + data.get(key, [])


def spec_rows():
    benches = {bench["name"] for bench in config_entries("bench")}
    return [row for row in config_entries("spec") if row["figure"].split(".", 1)[0] in benches]


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = "reported"
    if row.get("stretch"):
        text = f"stretch, {text}"
    if "corners" in row:
        text += f" ({', '.join(row['corners'])} only)"
    for name, values in sweep(row):
        text += f", at {name} = {' and '.join(f'{value:g}' for value in values)}"
    return text


def sweep(row):
    """The parameters of a row's 'at' sweep in name order, each with its list of values."""
    return [(name, values if isinstance(values, list) else [values])
            for name, values in sorted(row.get("at", {}).items())]


def sweep_folders(row, corner):
    """The run folders of a row with an 'at' sweep at one corner, named as signoff names them."""
    combos = [[]]
    for name, values in sweep(row):
        combos = [combo + [f"{name}_{value:g}"] for combo in combos for value in values]
    return ["_".join([corner] + combo) for combo in combos]


LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def printout(bench, corner, run=RUN):
    """The log that holds a run's figures: the measurement's, or a command bench's own."""
    folder = os.path.join(run, "spec", bench, corner)
    for name in ("post.log", "command.log"):
        if os.path.exists(os.path.join(folder, name)):
            return os.path.join(folder, name)
    return None


def figures(bench, corner, run=RUN):
    path = printout(bench, corner, run)
    if path is None:
        return None
    values = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                values[match.group(1)] = match.group(2)
    return values


def cell(bench, corner, figure, run=RUN):
    values = figures(bench, corner, run)
    if values is None:
        ran = os.path.isdir(os.path.join(run, "spec", bench, corner))
        return "failed" if ran else "not run"
    if figure not in values:
        return "no value"
    number = float(values[figure])
    if failed_post(bench, corner, run):
        return f"failed (printed {number:.4g})"
    return f"{number:.4g}"


def failed_post(bench, corner, run=RUN):
    """Whether the measurement of a run stopped with an error after printing some of its figures."""
    with open(printout(bench, corner, run)) as handle:
        return any(re.match(r"^\w+: error:", line) for line in handle)


TABLE_HEAD = ["| row | limit | " + " | ".join(CORNERS) + " | verdict |", "|---|---|" + "---|" * len(CORNERS) + "---|"]


def load_report(run, config):
    """The report of a finished signoff run and its spec items by name."""
    report_path = os.path.join(run, "report.json")
    if not os.path.exists(report_path):
        raise SystemExit(f"results: {report_path} is missing; run signoff run {config} first")
    with open(report_path) as handle:
        report = json.load(handle)
    items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    return report, items


def row_line(row, cells, items):
    item = items.get(row["name"])
    verdict = "stretch" if row.get("stretch") else (item["status"] if item else "not in report")
    label = LABELS.get(row["name"], row["name"])
    unit = f" ({row['unit']})" if "unit" in row else ""
    return f"| {label}{unit} | {limit_text(row)} | " + " | ".join(cells) + f" | {verdict} |"


def main(out, run_name="the last `signoff run signoff/ophab.toml` in build/signoff/ophab"):
    report, items = load_report(RUN, CONFIG)
    drawn = [entry["name"] for entry in config_entries("cell") if entry.get("layout")]
    if drawn:
        merged = " with the fingers of each device merged" if all(
            entry.get("extracted") for entry in config_entries("cell") if entry.get("layout")) else ""
        source = (f"with {', '.join(drawn)} extracted from their layouts (capacitance only){merged} and the other "
                  "blocks as schematics with estimated wire loads")
    else:
        source = "every one from the schematic netlists with estimated wire loads; no layout is drawn yet"
    lines = ["<!-- generated by tools/results.py (make results) from the last signoff run; edit that file -->", "",
             f"Figures of {run_name} (signoff {report['version']}, verdict "
             f"{report['verdict']}), {source}. A cell reads 'failed' where the bench ran at that corner and gave no figure, and 'not run' where the row does not run there. "
             "Each row whose verdict is error or fail stands in signoff/pending with its reason. Rows whose bench is not "
             "built yet are left out here and listed there. Noise is an estimate from .noise with the sampled kT/C "
             "added, since ngspice has no periodic noise analysis.", ""] + TABLE_HEAD
    for row in spec_rows():
        bench, figure = row["figure"].split(".", 1)
        if row.get("samples"):
            continue
        cells = []
        for corner in CORNERS:
            if corner not in row.get("corners", CORNERS):
                cells.append("not run")
            elif "at" in row:
                # One figure for each point of the sweep, in the order of the limit column
                cells.append(" / ".join(cell(bench, folder, figure) for folder in sweep_folders(row, corner)))
            else:
                cells.append(cell(bench, corner, figure))
        lines.append(row_line(row, cells, items))
    for row in spec_rows():
        if not row.get("samples"):
            continue
        name = row["name"]
        item = items.get(name)
        if item is None:
            stretch = [note for note in report["checks"]["spec"]["notes"] if f"stretch row {name}," in note]
            # The stage runs on extracted blocks too, so the note's 'on the schematic' is left out
            text = stretch[0].split(", ", 1)[1].replace(" on the schematic", "") if stretch else "not in report"
        else:
            text = f"{item['status']}: {item['text']}"
        lines.append("")
        lines.append(f"{name}: {text}")
    lines += core_lines()
    splice(out, "results", lines)
    print("\n".join(lines))


def core_lines(run=CORE_RUN, config=CORE_CONFIG):
    """The drawn core's own rows, from the same CI run of signoff/ophab_amp.toml."""
    report, items = load_report(run, config)
    checks = report["checks"]
    verdicts = ", ".join(f"{name} {checks[name]['status']}" for name in ("drc", "lvs", "pex") if name in checks)
    lines = ["", f"The drawn core alone, from signoff/ophab_amp.toml in the same run (verdict {report['verdict']}, "
             f"{verdicts or 'no layout check in the report'}):", ""] + TABLE_HEAD
    for row in config_entries("spec", config):
        bench, figure = row["figure"].split(".", 1)
        if figure == "area_um2":
            value = report["figures"].get(row["figure"])
            text = f"{value:.0f}" if value is not None else "no value"
            cells = [text] + [""] * (len(CORNERS) - 1)
        else:
            cells = [cell(bench, corner, figure, run) for corner in CORNERS]
        lines.append(row_line(row, cells, items))
    return lines


def source_commit():
    """The commit that a record's run read its sources from, and the day, for the record's header.

    A tree with uncommitted changes to the design, benches, measurements or tools says so and names them."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", "cells", "top", "benches", "meas", "signoff",
                             "tools", "Makefile"], capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise SystemExit(f"results: git cannot name the commit of this run: {head.stderr}{status.stderr}")
    changed = [line[3:] for line in status.stdout.splitlines()]
    where = f"commit {head.stdout.strip()}"
    if changed:
        where = f"the working tree on {where} with uncommitted changes in {', '.join(changed)}"
    return f"{where}, {datetime.date.today().isoformat()}"


def splice(path, key, lines):
    """Replace the block between the markers of key in path with lines."""
    begin, end = f"<!-- {key} begin -->", f"<!-- {key} end -->"
    with open(path) as handle:
        text = handle.read()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"results: {path} needs one '{begin}' and one '{end}' line")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    with open(path, "w") as handle:
        handle.write(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 1 else ["README.md"]))
