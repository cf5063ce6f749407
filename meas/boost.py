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


def device_stress(wave, devices, boosted):
    cache = {}
    worst = {"vgs": (0.0, None), "vgd": (0.0, None), "vgb": (0.0, None)}
    checked = 0
    for name, model, drain, gate, source, bulk in devices:
        if not boosted.intersection((drain, gate, source, bulk)):
            continue
        checked += 1
        gate_wave = net_wave(wave, gate, cache)
        for key, other in (("vgs", source), ("vgd", drain), ("vgb", bulk)):
            value = float(np.max(np.abs(gate_wave - net_wave(wave, other, cache))))
            if value > worst[key][0] or worst[key][1] is None:
                worst[key] = (value, name)
    if checked == 0:
        raise MeasError("no device has a terminal on a boosted net")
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


def measure(argv):
    parser = argparse.ArgumentParser(prog="meas.boost")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--netlist", action="append", required=True)
    parser.add_argument("--boosted", required=True, help="comma-separated flat net names")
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
    boosted = {net.strip().lower() for net in args.boosted.split(",") if net.strip()}
    if not boosted:
        raise MeasError("no boosted net given")
    progress(TOOL, f"{len(devices)} MOS devices flattened from {args.deck}")

    wave = WaveFile(os.path.join(run_dir(), "boost.txt"))
    time = wave.axis("time")
    vdd = wave.real("vdd")

    # Peak of every boosted net
    peaks = []
    for net in sorted(boosted):
        level = wave.real(net)
        peak = float(np.max(level))
        peaks.append(peak)
        progress(TOOL, f"{net} peaks at {peak:.4f} V at {time[np.argmax(level)] * 1e9:.2f} ns")
        figure(f"{figure_name(net)}_max_v", peak)

    # Worst gate voltages of the devices on boosted nets
    worst, checked = device_stress(wave, devices, boosted)
    progress(TOOL, f"{checked} devices have a terminal on a boosted net")
    for key, (value, name) in worst.items():
        progress(TOOL, f"worst {key} {value:.4f} V on {name}")
        figure(f"{key}_max_v", value)

    # Level late in each on phase, the lowest one
    for line in args.line:
        level, count = settled_on_level(time, wave.real(line), float(np.min(vdd)))
        progress(TOOL, f"{line} lowest of {count} on levels read {READ_BEFORE_FALL * 1e9:g} ns before it falls")
        figure(f"{figure_name(line.lower())}_on_v", level)

    figure("peak_v", max(peaks + [value for value, _ in worst.values()]))


if __name__ == "__main__":
    main(TOOL, measure)
