# Boosted gate line stress

import argparse
import os
import re

import numpy as np

from meas.runner import figure, main, progress, run_dir
from meas.wavefile import MeasError, WaveFile

TOOL = "boost"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("cap_cmim", "rhigh", "rppd", "rsil")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
GROUND = ("0", "gnd")
READ_BEFORE_FALL = 1e-9


def spice_lines(path):
    if not os.path.isfile(path):
        raise MeasError(f"{path}: file not found")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise MeasError(f"{path}: continuation line before any line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    cells = {}
    for path in paths:
        current = None
        for line in spice_lines(path):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                ports = [name.lower() for name in fields[2:] if "=" not in name]
                cells[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                cells[current][1].append([name.lower() for name in fields])
    return cells


def split_instance(fields, cells):
    # The last plain field is the subcircuit or model, the rest before it are nodes
    plain = [name for name in fields[1:] if "=" not in name]
    if not plain:
        raise MeasError(f"instance {fields[0]} names no subcircuit")
    return plain[:-1], plain[-1]


def flatten(instances, cells, prefix, mapping, devices):
    for fields in instances:
        nodes, target = split_instance(fields, cells)
        nodes = [mapping.get(node, f"{prefix}{node}") for node in nodes]
        name = f"{prefix}{fields[0]}"
        if target in MOS_MODELS:
            if len(nodes) != 4:
                raise MeasError(f"{name}: {len(nodes)} terminals where a MOS has four")
            devices.append((name, target, *nodes))
        elif target in cells:
            ports, body = cells[target]
            if len(ports) != len(nodes):
                raise MeasError(f"{name}: {len(nodes)} nodes where {target} has {len(ports)} ports")
            inner = dict(zip(ports, nodes))
            flatten(body, cells, f"{name}.", inner, devices)
        elif target not in PASSIVE_MODELS:
            raise MeasError(f"{name}: subcircuit {target} is in no netlist given")


def top_instances(deck):
    instances = []
    lines = spice_lines(deck)
    for line in lines[1:]:
        if line.lower().startswith(".control"):
            break
        if line[0] in "xX":
            instances.append([name.lower() for name in line.split()])
    return instances


def net_wave(wave, net, cache):
    if net in GROUND:
        net = GROUND[0]
        if net not in cache:
            cache[net] = np.zeros(len(wave.data))
    if net not in cache:
        cache[net] = wave.real(net)
    return cache[net]


def device_stress(wave, devices, stressed, shielded):
    cache = {}
    worst = {key: (0.0, None) for key in ("vgs", "vgd", "vgb", "vds", "vdb", "vsb", "vgb_shielded")}
    checked = 0
    for name, model, drain, gate, source, bulk in devices:
        if not stressed.intersection((drain, gate, source, bulk)):
            continue
        checked += 1
        waves = {terminal: net_wave(wave, net, cache)
                 for terminal, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk))}
        for key in ("gs", "gd", "gb", "ds", "db", "sb"):
            label = "v" + key
            if label == "vgb" and name in shielded:
                label = "vgb_shielded"
            value = float(np.max(np.abs(waves[key[0]] - waves[key[1]])))
            if value > worst[label][0] or worst[label][1] is None:
                worst[label] = (value, name)
    if checked == 0:
        raise MeasError("no device has a terminal on a boosted or bootstrapped net")
    missing = shielded.difference(name for name, *_ in devices)
    if missing:
        raise MeasError(f"shielded device {', '.join(sorted(missing))} is not in the deck")
    return worst, checked


def settled_on_level(time, line, vdd):
    high = line > vdd / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    levels = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            continue
        fall_time = time[later[0]]
        if fall_time - time[rise] <= 2 * READ_BEFORE_FALL:
            continue
        levels.append(float(np.interp(fall_time - READ_BEFORE_FALL, time, line)))
    if not levels:
        raise MeasError("no complete on phase of the line in the file")
    return min(levels), len(levels)


def figure_name(net):
    return re.sub(r"[^a-z0-9]+", "_", net.split(".")[-1])


def net_list(text):
    return {net.strip().lower() for net in text.split(",") if net.strip()}


def measure(argv):
    parser = argparse.ArgumentParser(prog="meas.boost")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--netlist", action="append", required=True)
    parser.add_argument("--boosted", required=True, help="comma-separated flat nets held to the line rating")
    parser.add_argument("--bootstrapped", default="", help="comma-separated flat nets that ride on a signal")
    parser.add_argument("--shielded", default="", help="comma-separated flat devices whose gate-to-bulk "
                        "voltage only exceeds the rating while their inverted channel shields the oxide")
    parser.add_argument("--line", action="append", required=True)
    args = parser.parse_args(argv)

    # Gather the subcircuits, the kit's standard cells last
    paths = list(args.netlist)
    kit = os.environ.get("PDK_ROOT")
    if kit and os.path.isfile(os.path.join(kit, KIT_CELLS)):
        paths.append(os.path.join(kit, KIT_CELLS))
    cells = read_subcircuits(paths)
    devices = []
    flatten(top_instances(args.deck), cells, "", {}, devices)
    boosted = net_list(args.boosted)
    if not boosted:
        raise MeasError("no boosted net given")
    bootstrapped = net_list(args.bootstrapped)
    progress(TOOL, f"{len(devices)} MOS devices flattened from {args.deck}")

    wave = WaveFile(os.path.join(run_dir(), "boost.txt"))
    time = wave.axis("time")
    vdd = wave.real("vdd")

    # Peak of every boosted net, and of every bootstrapped one for the record
    peaks = []
    for net in sorted(boosted | bootstrapped):
        level = wave.real(net)
        peak = float(np.max(level))
        if net in boosted:
            peaks.append(peak)
        progress(TOOL, f"{net} peaks at {peak:.4f} V at {time[np.argmax(level)] * 1e9:.2f} ns")
        figure(f"{figure_name(net)}_max_v", peak)

    # Worst terminal voltages of the devices on those nets
    worst, checked = device_stress(wave, devices, boosted | bootstrapped, net_list(args.shielded))
    progress(TOOL, f"{checked} devices have a terminal on a boosted or bootstrapped net")
    for key, (value, name) in worst.items():
        if name is None:
            continue
        progress(TOOL, f"worst {key} {value:.4f} V on {name}")
        figure(f"{key}_max_v", value)

    # Level late in each on phase, the lowest one
    for line in args.line:
        level, count = settled_on_level(time, wave.real(line), float(np.min(vdd)))
        progress(TOOL, f"{line} lowest of {count} on levels read {READ_BEFORE_FALL * 1e9:g} ns before it falls")
        figure(f"{figure_name(line.lower())}_on_v", level)

    # Gate pairs against the 1.6 V rating, lines and drain-source against 1.5 V. The junction
    # pairs are printed only: the kit's cards give the same 1.6 V VDB_MAX and VSB_MAX to its
    # 3.3 V devices, whose drains reach 3.0 V over a grounded bulk in normal use.
    rated = [worst[key][0] for key in ("vgs", "vgd", "vgb")]
    figure("peak_v", max(peaks + rated))
    figure("line_v", max(peaks + [worst["vds"][0]]))


if __name__ == "__main__":
    main(TOOL, measure)
