#!/usr/bin/env python3
# Finger merge of an extracted block

import argparse
import os
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE_MODELS = ("cap_cmim", "cap_rfcmim", "rsil", "rppd", "rhigh")
MOS_PARAMETERS = ("w", "l", "ng", "m", "ad", "as", "pd", "ps")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments and blanks dropped."""
    if not os.path.isfile(path):
        raise MergeError(f"{path}: file not found")
    lines = []
    with open(path) as handle:
        for count, raw in enumerate(handle, 1):
            text = raw.split(" $ ")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise MergeError(f"{path}:{count}: continuation before any line")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            else:
                lines.append((count, text.strip()))
    return lines


def schematic_ports(path):
    for count, text in logical_lines(path):
        fields = text.split()
        if fields[0].lower() == ".subckt":
            if len(fields) < 3:
                raise MergeError(f"{path}:{count}: .subckt line without ports")
            return fields[1], fields[2:]
    raise MergeError(f"{path}: no .subckt line")


def parse_mos(fields, where):
    nodes = [field for field in fields[1:] if "=" not in field]
    if len(nodes) != 5:
        raise MergeError(f"{where}: a MOS needs four nodes and a model, found {len(nodes)} plain fields")
    if any("=" not in field for field in fields[6:]):
        raise MergeError(f"{where}: a plain field after the parameters")
    parameters = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        key = key.lower()
        if key not in MOS_PARAMETERS:
            raise MergeError(f"{where}: unknown MOS parameter '{key}'")
        if key in parameters:
            raise MergeError(f"{where}: parameter '{key}' given twice")
        parameters[key] = number(value, where)
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"{where}: MOS without {key}")
    if parameters.get("m", 1.0) != 1.0:
        raise MergeError(f"{where}: m={parameters['m']:g}, where only single devices are merged")
    drain, gate, source, bulk, model = nodes
    return {"model": model, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "w": parameters["w"], "l": parameters["l"], "ng": parameters.get("ng", 1.0),
            "ad": parameters.get("ad", 0.0), "as": parameters.get("as", 0.0),
            "pd": parameters.get("pd", 0.0), "ps": parameters.get("ps", 0.0)}


def read_extraction(path):
    """Ports, MOS fingers, kept device lines and capacitors of the one subcircuit in the file."""
    name = None
    ports = None
    fingers = []
    passives = []
    capacitors = []
    ended = False
    for count, text in logical_lines(path):
        where = f"{path}:{count}"
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MergeError(f"{where}: a second .subckt")
            if len(fields) < 3:
                raise MergeError(f"{where}: .subckt line without ports")
            name, ports = fields[1], fields[2:]
            continue
        if keyword == ".ends":
            if name is None or ended:
                raise MergeError(f"{where}: .ends without its .subckt")
            ended = True
            continue
        if keyword == ".end":
            continue
        if name is None or ended:
            raise MergeError(f"{where}: line outside the subcircuit: {text}")
        if keyword.startswith("x"):
            plain = [field for field in fields[1:] if "=" not in field]
            model = plain[-1].lower() if plain else ""
            if model in MOS_MODELS:
                fingers.append(parse_mos(fields, where))
            elif model in PASSIVE_MODELS:
                for field in fields[1:]:
                    if "=" in field:
                        number(field.partition("=")[2], where)
                passives.append(text)
            else:
                raise MergeError(f"{where}: unknown device '{model}'")
        elif keyword.startswith("c"):
            if len(fields) != 4:
                raise MergeError(f"{where}: a capacitor needs two nodes and a value")
            capacitors.append((fields[0], fields[1], fields[2], number(fields[3], where)))
        else:
            raise MergeError(f"{where}: line not understood: {text}")
    if name is None:
        raise MergeError(f"{path}: no .subckt line")
    if not ended:
        raise MergeError(f"{path}: no .ends line")
    return name, ports, fingers, passives, capacitors


def merge(fingers):
    """One device for each model, gate, bulk, drain-source pair in either order and l."""
    devices = {}
    for finger in fingers:
        key = (finger["model"], finger["gate"], finger["bulk"],
               frozenset((finger["drain"], finger["source"])), round(finger["l"] * 1e12))
        device = devices.get(key)
        if device is None:
            devices[key] = dict(finger)
            continue
        swapped = finger["drain"] != device["drain"]
        for parameter in SUMMED:
            if swapped and parameter in ("ad", "as", "pd", "ps"):
                # A swapped finger's drain area and perimeter sit on the merged source
                source_side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[parameter]
                device[source_side] += finger[parameter]
            else:
                device[parameter] += finger[parameter]
        device["ng"] += finger["ng"]
    return list(devices.values())


def device_line(index, device):
    return (f"XM{index} {device['drain']} {device['gate']} {device['source']} {device['bulk']} {device['model']}"
            f" w={device['w'] * 1e6:.6g}u l={device['l'] * 1e6:.6g}u ng={device['ng']:.0f}"
            f" ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p"
            f" pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u")


def write_merged(path, cell, ports, devices, passives, capacitors, source):
    with open(path, "w") as handle:
        handle.write(f"* {cell}, Magic's extraction of its layout with the fingers of each device merged\n")
        handle.write(f"* generated by tools/merge_fingers.py from {source}\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        for index, device in enumerate(devices, 1):
            handle.write(device_line(index, device) + "\n")
        for index, text in enumerate(passives, 1):
            handle.write(f"XC{index} {text.split(None, 1)[1]}\n")
        for name, first, second, value in capacitors:
            handle.write(f"{name} {first} {second} {value:.6g}\n")
        handle.write(f".ends {cell}\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="merge the fingers of each device in a flat Magic extraction")
    parser.add_argument("extraction", help="ext2spice netlist of the block")
    parser.add_argument("output", help="merged netlist to write")
    parser.add_argument("--schematic", required=True, help="schematic netlist that gives the cell name and port order")
    options = parser.parse_args(arguments)

    try:
        # Read the port order of the schematic and the extraction
        cell, ports = schematic_ports(options.schematic)
        name, extracted_ports, fingers, passives, capacitors = read_extraction(options.extraction)
        if sorted(extracted_ports) != sorted(ports):
            raise MergeError(f"{options.extraction}: ports {' '.join(extracted_ports)} differ from the schematic's "
                             f"{' '.join(ports)}")
        if not fingers:
            raise MergeError(f"{options.extraction}: no MOS device")

        # Merge and write
        devices = merge(fingers)
        folder = os.path.dirname(options.output)
        if folder:
            os.makedirs(folder, exist_ok=True)
        write_merged(options.output, cell, ports, devices, passives, capacitors, options.extraction)
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    total = sum(value for _, _, _, value in capacitors)
    print(f"merge_fingers: {cell}: {len(fingers)} fingers into {len(devices)} devices, "
          f"{len(passives)} capacitors and resistors kept, {len(capacitors)} wiring capacitors "
          f"of {total * 1e15:.2f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
