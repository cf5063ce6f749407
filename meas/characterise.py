# OPHAB model characterisation

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

from meas.clocks import NS, edges, phases, sample
from meas.loop import margin, return_ratio
from meas.modelrun import MODEL, run as run_model
from meas.wavefile import MeasError, WaveFile, read_values

TOOL = "characterise"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

MODES = {
    "fast": {"mode": 1, "period": 100e-9, "sweep_start": "10k", "full": 4, "zero": 3},
    "lp": {"mode": 0, "period": 400e-9, "sweep_start": "2k", "full": 3, "zero": 1},
}
START = 200e-9
FULL = 0.25
INPUT_RAMP = 1e-9
GRID = 0.05e-9
# Fit the inverse gain only where the output has moved, since the ratio is
# undefined at zero output
FIT_MIN_OUTPUT = 0.05
WAKE_BAND = 0.1
SLEW_SKIP = 1e-9
TWO_POLE_ITERATIONS = 50
# Delays of the start of integration tried against the stage transient
CLOCK_GRID = 0.05e-9
CLOCK_STEPS = 60
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Lines of an ngspice log that void a run
FAILURES = re.compile(r"^\s*error|simulation\(s\) aborted|dc solution failed|timestep too small|"
                      r"no such vector|no convergence|singular matrix", re.IGNORECASE | re.MULTILINE)

PARAMETERS = ["corner", "vdd", "cs", "cf", "cload",
              "beta_fast", "beta_lp", "gbw_fast", "gbw_lp", "p2_fast", "p2_lp", "slew_fast", "slew_lp",
              "ginv0_fast", "ginv1_fast", "ginv2_fast", "ginv0_lp", "ginv1_lp", "ginv2_lp", "vos", "t_wake",
              "t_clock"]


def progress(text):
    print(f"{TOOL}: {text}", flush=True)


# Netlist parsing

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_instances(text, name):
    # Return the instance lines of one subcircuit as (name, nodes, model, parameters)
    lines = logical_lines(text)
    inside, found, instances = False, False, []
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            if found:
                raise MeasError(f"subcircuit {name} is defined twice")
            inside = found = True
            continue
        if inside and keyword.startswith(".ends"):
            inside = False
            continue
        if inside and keyword.startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            parameters = {}
            for field in fields[1:]:
                if "=" in field:
                    key, value = field.split("=", 1)
                    parameters[key.lower()] = value
            if len(positional) < 2:
                raise MeasError(f"{name}: cannot parse '{line}'")
            instances.append((fields[0].lower(), [node.lower() for node in positional[:-1]],
                              positional[-1].lower(), parameters))
    if not found:
        raise MeasError(f"no subcircuit {name} in the netlist")
    if inside:
        raise MeasError(f"subcircuit {name} has no .ends")
    return instances


def mim_size(instance, what):
    name, _, _, parameters = instance
    try:
        return spice_number(parameters["w"]), spice_number(parameters["l"])
    except KeyError:
        raise MeasError(f"{what} {name} has no w or l") from None


def one_size(instances, what):
    sizes = {mim_size(instance, what) for instance in instances}
    if len(instances) != 2 or len(sizes) != 1:
        raise MeasError(f"expected one size of {what} on both sides, found {len(instances)} instances "
                        f"of {len(sizes)} sizes")
    return sizes.pop()


def capacitor_sizes(netlist_text, fixture_text):
    # Cs joins a bottom plate, Cf an output, and the load sits in the bench fixture
    network = [item for item in subckt_instances(netlist_text, "ophab_scnet") if item[2] == "cap_cmim"]
    sampling = [item for item in network if {"bp", "bn"} & set(item[1])]
    feedback = [item for item in network if {"outp", "outn"} & set(item[1])]
    loads = []
    for line in logical_lines(fixture_text):
        fields = line.split()
        if fields[0].lower() in ("xloadp", "xloadn") and fields[3].lower() == "cap_cmim":
            loads.append((fields[0].lower(), fields[1:3], "cap_cmim",
                          dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)))
    return {"cs": one_size(sampling, "Cs"), "cf": one_size(feedback, "Cf"), "cload": one_size(loads, "load")}


def tail_devices(netlist_text):
    # The tail sources run from vdd to the tail node with their gates on a bias or control line
    devices = []
    for name, nodes, model, _ in subckt_instances(netlist_text, "ophab_ota"):
        if model != "sg13_lv_pmos" or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        if {drain, source} == {"tail", "vdd"} and gate != "vdd":
            devices.append(name)
    if not devices:
        raise MeasError("ophab_ota has no PMOS from vdd to its tail node")
    return devices


# Deck handling

def fill(template, fields):
    text = template
    for key, value in fields.items():
        token = f"@{key}@"
        if token not in text:
            raise MeasError(f"template has no field {token}")
        text = text.replace(token, str(value))
    left = re.findall(r"@[a-z_]+@", text)
    if left:
        raise MeasError(f"template fields left unfilled: {', '.join(sorted(set(left)))}")
    return text


def check_log(text, name):
    match = FAILURES.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise MeasError(f"{name}: ngspice reports '{line.strip()}'")


def run_deck(name, template, fields, folder):
    with open(os.path.join(DECKS, template)) as handle:
        text = fill(handle.read(), fields)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    progress(f"running {name}")
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    with open(os.path.join(folder, name + ".log")) as log:
        text = log.read()
    if result.returncode != 0:
        raise MeasError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    check_log(text, name)


def input_points(period, full, zero):
    # Alternate full scale from the first cycle on, then hold zero
    points = [(0.0, 0.0)]
    for index in range(full + zero):
        level = (FULL if index % 2 == 0 else -FULL) if index < full else 0.0
        start = START + index * period
        points += [(start, points[-1][1]), (start + INPUT_RAMP, level)]
    return points


def input_source(period, full, zero):
    points = input_points(period, full, zero)
    pairs = [f"{time * 1e9:.4f}n {level:g}" for time, level in points]
    return "\n".join("+ " + " ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4))


# Loop and gain

def two_pole(frequency, ratio):
    """Fit T(f) = T0 / ((1 + j f/p1) (1 + j f/p2)) to the crossover and the lowest frequency.

    At the crossover fc, |T| = 1 and the phase margin pm give
        atan(fc/p1) + atan(fc/p2) = 180 deg - pm
        T0 = sqrt(1 + (fc/p1)^2) * sqrt(1 + (fc/p2)^2)
    and at the lowest frequency fl, T0 = |T(fl)| * sqrt(1 + (fl/p1)^2) * sqrt(1 + (fl/p2)^2).
    With x = fc/p2, the first gives fc/p1 = tan(180 deg - pm - atan x), and the second is solved
    for the root next to x = cot(pm), where the dominant pole lies below fc. The loop's
    unity-gain frequency without p2 is then T0 * p1.
    """
    pm, fc = margin(frequency, ratio, "differential loop")
    if not 0 < pm < 90:
        raise MeasError(f"phase margin {pm:.1f} deg is outside the two-pole range of 0 to 90 deg")
    low_frequency, low_gain = frequency[0], abs(ratio[0])
    pm_rad = math.radians(pm)
    x_low = 1 / math.tan(pm_rad)

    def fc_over_p1(x):
        return math.tan(math.pi - pm_rad - math.atan(x))

    def excess(x, t0):
        return math.sqrt(1 + fc_over_p1(x) ** 2) * math.sqrt(1 + x * x) - t0

    # The product falls from infinity at x_low to a minimum, past which lies the second root
    grid = x_low * np.logspace(1e-9, 3, 3001)
    values = [excess(x, 0) for x in grid]
    x_high = float(grid[int(np.argmin(values))])

    t0 = low_gain
    for _ in range(TWO_POLE_ITERATIONS):
        if excess(x_high, t0) >= 0:
            raise MeasError(f"loop gain {t0:.4g} is too low for a two-pole fit at {pm:.1f} deg")
        below, above = x_low * (1 + 1e-12), x_high
        for _ in range(200):
            middle = math.sqrt(below * above)
            if excess(middle, t0) > 0:
                below = middle
            else:
                above = middle
        x = math.sqrt(below * above)
        p1, p2 = fc / fc_over_p1(x), fc / x
        updated = low_gain * math.sqrt(1 + (low_frequency / p1) ** 2) * math.sqrt(1 + (low_frequency / p2) ** 2)
        if abs(updated - t0) <= 1e-9 * t0:
            return {"t0": updated, "p1": p1, "p2": p2, "fc": fc, "pm": pm}
        t0 = updated
    raise MeasError("two-pole fit did not converge")


def loop_ratio(folder):
    runs, frequency = [], None
    for run in ("v", "i"):
        wave = WaveFile(os.path.join(folder, f"held_dm_{run}.txt"))
        axis = wave.axis("frequency")
        if np.any(axis <= 0) or np.any(np.diff(axis) <= 0):
            raise MeasError(f"held_dm_{run}.txt: frequencies are not positive and rising")
        if frequency is not None and (axis.size != frequency.size or np.any(axis != frequency)):
            raise MeasError("held_dm_v.txt and held_dm_i.txt have different frequencies")
        frequency = axis
        runs += [wave.phasor(name) for name in ("va", "vb", "iv")]
    return frequency, return_ratio(*runs)


def fit_inverse_gain(vod, vin):
    """Fit (vin - vin(0)) / vod = ginv0 + ginv1*vod + ginv2*vod^2 by least squares."""
    vod, vin = np.asarray(vod, dtype=float), np.asarray(vin, dtype=float)
    if vod.size != vin.size:
        raise MeasError("output and input levels differ in count")
    zero = int(np.argmin(np.abs(vod)))
    if abs(vod[zero]) > 0.01:
        raise MeasError(f"no level at zero output, the nearest is {vod[zero]:.4g} V")
    used = np.abs(vod) >= FIT_MIN_OUTPUT
    if np.count_nonzero(used & (vod > 0)) < 2 or np.count_nonzero(used & (vod < 0)) < 2:
        raise MeasError("the fit needs two output levels of each sign")
    ratio = (vin[used] - vin[zero]) / vod[used]
    ginv2, ginv1, ginv0 = np.polyfit(vod[used], ratio, 2)
    if ginv0 <= 0:
        raise MeasError(f"inverse gain at zero output is {ginv0:.4g}, the loop is not negative")
    return float(ginv0), float(ginv1), float(ginv2)


def read_sweeps(folder):
    vod, vin = [], []
    for name in ("held_sweep_up.txt", "held_sweep_down.txt"):
        wave = WaveFile(os.path.join(folder, name))
        wave.axis("i-sweep")
        vod.append(wave.real("vod"))
        vin.append(wave.real("vin"))
    # Both sweeps start at zero output, so drop the second copy of that point
    return np.concatenate([vod[0], vod[1][1:]]), np.concatenate([vin[0], vin[1][1:]])


# Stage transient

def aligned(time, wave, start, grid):
    return np.interp(start + grid, time, wave)


def slew_rate(time, vod, pairs, steps, reference, window):
    """Largest |d vod/dt| of the full-scale phases, clear of the clock feedthrough.

    The feedthrough at the start of p2 moves the output faster than any slew, so the
    reference phase, with zero input, is subtracted from each step, and the first
    nanosecond, where the bottom plates and the summing nodes switch, is skipped.
    """
    grid = np.arange(SLEW_SKIP, window + GRID / 2, GRID)
    base = aligned(time, vod, pairs[reference][0], grid)
    worst = 0.0
    for index in steps:
        step = aligned(time, vod, pairs[index][0], grid) - base
        worst = max(worst, float(np.max(np.abs(np.gradient(step, grid)))))
    if worst <= 0:
        raise MeasError("the output never moves in the full-scale phases")
    return worst


def wake_delay(time, pd, p1, p2, tail):
    """Time from the 50 % fall of pd until the tail current stays within 10 % of its settled value.

    The tail current jumps at every clock edge, so it is read 1 ns before the end of each
    phase and compared with its value at the end of the last phase of the same clock.
    """
    _, falls = edges(time, pd, "pd")
    if falls.size != 1:
        raise MeasError(f"pd falls {falls.size} times where once is expected")
    release = float(falls[0])
    points = [(release, 1.0)]
    settled = {}
    for name, clock in (("p1", p1), ("p2", p2)):
        ends = [fall - NS for rise, fall in phases(time, clock, name) if rise > release]
        if len(ends) < 2:
            raise MeasError(f"fewer than two {name} phases after the release")
        levels = [sample(time, tail, end, "tail") for end in ends]
        settled[name] = levels[-1]
        if settled[name] <= 0:
            raise MeasError(f"tail current at the end of the last {name} is {settled[name]:.4g} A")
        points += [(end, abs(level / settled[name] - 1)) for end, level in zip(ends, levels)]
    points.sort()
    outside = [index for index, (_, deviation) in enumerate(points) if deviation > WAKE_BAND]
    # Ask for one whole cycle inside the band ahead of the last, which is the reference
    if not outside or outside[-1] >= len(points) - 4:
        raise MeasError("the tail current does not stay within 10 % for a cycle ahead of the last")
    (before, high), (after, low) = points[outside[-1]], points[outside[-1] + 1]
    entry = before + (high - WAKE_BAND) / (high - low) * (after - before)
    return entry - release, (settled["p1"] + settled["p2"]) / 2


# Start of slewing

def stage_table(path, time, p1, p2, pd, points, mode):
    """Type the stage transient's own clock edges and input as a stimulus table for the model."""
    rows = [(time_point, None, None, level) for time_point, level in points]
    for name, wave, column in (("p1", p1, 1), ("p2", p2, 2), ("pd", pd, 3)):
        rises, falls = edges(time, wave, name)
        rows += [(float(edge), column, 1, None) for edge in rises]
        rows += [(float(edge), column, 0, None) for edge in falls]
    rows.sort(key=lambda row: row[0])
    state = {1: 0, 2: 0, 3: 1}
    level = 0.0
    lines = ["# model bench: the stage transient of the characterisation, typed by meas/characterise.py"]
    for time_point, column, value, vid in rows:
        if column is not None:
            state[column] = value
        if vid is not None:
            level = vid
        lines.append(f"{time_point:.12e} {state[1]} {state[2]} {mode} {state[3]} {level:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def clock_delay(params_path, values, table, time, vod, pairs, steps, model):
    """Delay of the start of integration that best matches the stage's full-scale steps.

    The model is run over a grid of delays on the stage transient's own clocks and input,
    and the delay with the smallest largest difference from 5 to 40 ns after p2 rises wins.
    """
    best = None
    out = os.path.join(os.path.dirname(params_path), "clock_fit.txt")
    for index in range(CLOCK_STEPS + 1):
        delay = index * CLOCK_GRID
        write_params(params_path, dict(values, t_clock=delay))
        run_model(params_path, table, model, out)
        wave = WaveFile(out)
        model_time, model_vo = wave.axis("time"), wave.real("vo")
        worst = 0.0
        for step in steps:
            rise = pairs[step][0]
            grid = rise + np.linspace(5 * NS, 40 * NS, 351)
            worst = max(worst, float(np.max(np.abs(np.interp(grid, model_time, model_vo)
                                                   - np.interp(grid, time, vod)))))
        if best is None or worst < best[1]:
            best = (delay, worst)
    # A delay of zero is a stage that slews as early as the two-pole model, but the far end is no fit
    if best[0] >= CLOCK_STEPS * CLOCK_GRID:
        raise MeasError(f"the best clock delay {best[0] * 1e9:.2f} ns lies at the end of the searched range")
    return best


def read_stage(folder, mode):
    wave = WaveFile(os.path.join(folder, f"stage_{mode}.txt"))
    time = wave.axis("time")
    return time, wave.real("vod"), wave.real("p1"), wave.real("p2"), wave.real("pd"), wave.real("tail")


# Run

def parse_header(path):
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasError(f"{path}: no .param vdd line")
    return spice_number(match.group(1))


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.characterise")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--out")
    parser.add_argument("--model", default=MODEL)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.model):
        raise MeasError(f"model binary {args.model} not found (make model)")
    for name in ("header", "netlist", "dir", "corner"):
        if not getattr(args, name):
            raise MeasError(f"no {name}: give --{name} or set SIGNOFF_{name.upper()}")
    for name in ("header", "netlist"):
        if not os.path.isfile(getattr(args, name)):
            raise MeasError(f"{name} {getattr(args, name)} is not a file")
    if not os.path.isdir(args.dir):
        raise MeasError(f"run folder {args.dir} is not a folder")
    args.header, args.netlist, args.dir = (os.path.abspath(path) for path in (args.header, args.netlist, args.dir))
    args.out = os.path.abspath(args.out or os.path.join(args.dir, "model_params.txt"))
    return args


def write_params(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasError(f"parameters not measured: {', '.join(missing)}")
    lines = [f"# OPHAB model parameters at {values['corner']}, written by meas/characterise.py"]
    for name in PARAMETERS:
        value = values[name]
        if name != "corner" and not math.isfinite(value):
            raise MeasError(f"{name} came out as {value}")
        lines.append(f"{name} {value}" if name == "corner" else f"{name} {value:.6g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def characterise(argv):
    args = arguments(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasError("PDK_ROOT is not set")
    vdd = parse_header(args.header)
    if os.environ.get("SIGNOFF_VDD") and abs(float(os.environ["SIGNOFF_VDD"]) - vdd) > 1e-9:
        raise MeasError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']} differs from the header's vdd {vdd:g}")
    folder = args.dir
    progress(f"corner {args.corner} at {vdd:g} V, running in {folder}")

    # Give a run outside signoff the kit's simulator set-up
    if not os.path.isfile(os.path.join(folder, ".spiceinit")):
        shutil.copy(os.path.join(pdk_root, KIT_SPICEINIT), os.path.join(folder, ".spiceinit"))
        progress("copied the kit's .spiceinit into the run folder")

    with open(args.netlist) as handle:
        netlist_text = handle.read()
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as handle:
        fixture_text = handle.read()
    includes = {"header": args.header, "netlist": args.netlist,
                "stdcells": os.path.join(pdk_root, STDCELLS), "root": ROOT}
    values = {"corner": args.corner, "vdd": vdd}
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Read the capacitors as the corner simulates them
    sizes = capacitor_sizes(netlist_text, fixture_text)
    fields = {"header": args.header}
    for name, (width, length) in sizes.items():
        fields[f"{name}_w"], fields[f"{name}_l"] = f"{width:.6g}", f"{length:.6g}"
    run_deck("caps", "caps.sp", fields, folder)
    capacitance = read_values(os.path.join(folder, "caps.txt"))
    for name in ("cs", "cf", "cload"):
        if name not in capacitance or not 0 < capacitance[name] < 1e-9:
            raise MeasError(f"caps.txt: no sensible value of {name}")
        values[name] = capacitance[name]

    tail_saves = [f"@n.xdut.xcore.xota.{device}.nsg13_lv_pmos[ids]" for device in tail_devices(netlist_text)]
    for mode, setting in MODES.items():
        # Loop and gain in the held p2 operating point
        name = f"held_{mode}"
        mode_folder = os.path.join(folder, name)
        os.makedirs(mode_folder, exist_ok=True)
        if not os.path.isfile(os.path.join(mode_folder, ".spiceinit")):
            shutil.copy(os.path.join(folder, ".spiceinit"), os.path.join(mode_folder, ".spiceinit"))
        run_deck(name, "held_p2.sp", dict(includes, mode=setting["mode"], sweep_start=setting["sweep_start"]),
                 mode_folder)
        ginv = fit_inverse_gain(*read_sweeps(mode_folder))
        frequency, ratio = loop_ratio(mode_folder)
        loop = two_pole(frequency, ratio)
        beta = loop["t0"] * ginv[0]
        values[f"beta_{mode}"] = beta
        values[f"gbw_{mode}"] = loop["t0"] * loop["p1"] / beta
        values[f"p2_{mode}"] = loop["p2"]
        for order, coefficient in enumerate(ginv):
            values[f"ginv{order}_{mode}"] = coefficient
        progress(f"{mode}: loop crosses at {loop['fc'] / 1e6:.2f} MHz with {loop['pm']:.1f} deg, "
                 f"T0 {loop['t0']:.4g}, A0 {1 / ginv[0]:.4g} ({20 * math.log10(1 / ginv[0]):.2f} dB)")

        # Slew, offset and wake from the stage started as a user starts it
        period, full, zero = setting["period"], setting["full"], setting["zero"]
        stop = START + (full + zero) * period
        run_deck(f"stage_{mode}", "stage.sp",
                 dict(includes, mode=setting["mode"], period=f"{period * 1e9:g}n", stop=f"{stop * 1e9:g}n",
                      input=input_source(period, full, zero), tail_saves=" ".join(tail_saves),
                      tail_sum=" + ".join(tail_saves)), folder)
        os.replace(os.path.join(folder, "stage.txt"), os.path.join(folder, f"stage_{mode}.txt"))
        time, vod, p1, p2, pd, tail = read_stage(folder, mode)
        pairs = phases(time, p2, "p2")
        if len(pairs) != full + zero:
            raise MeasError(f"stage_{mode}: {len(pairs)} complete p2 phases where {full + zero} are expected")
        # Skip the first phase after the release, whose bias is still recovering
        values[f"slew_{mode}"] = slew_rate(time, vod, pairs, range(1, full), full + zero - 1, period / 10)
        if mode == "fast":
            values["vos"] = sample(time, vod, pairs[-1][1] - NS, "vod") / 2
            values["t_wake"], settled = wake_delay(time, pd, p1, p2, tail)
            progress(f"fast: settled tail current {settled * 1e6:.2f} uA")

    # Start of slewing, from the model run on the fast stage transient
    setting = MODES["fast"]
    time, vod, p1, p2, pd, _ = read_stage(folder, "fast")
    pairs = phases(time, p2, "p2")
    table = os.path.join(folder, "stage_fast.tbl")
    stage_table(table, time, p1, p2, pd, input_points(setting["period"], setting["full"], setting["zero"]),
                setting["mode"])
    # Compare only full-scale phases that start after the model's own wake-up
    _, release = edges(time, pd, "pd")
    awake = [index for index in range(1, setting["full"]) if pairs[index][0] > release[0] + values["t_wake"]]
    if not awake:
        raise MeasError("no full-scale phase of the fast stage transient starts after the model's wake-up")
    values["t_clock"], residual = clock_delay(args.out, values, table, time, vod, pairs, awake, args.model)
    progress(f"fast: slewing starts {values['t_clock'] * 1e9:.2f} ns after p2 rises, "
             f"largest difference {residual * 1e3:.2f} mV from 5 to 40 ns")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
    write_params(args.out, values)
    progress(f"wrote {args.out}, {cpu:.1f} s of simulator CPU")
    for name in PARAMETERS[1:]:
        print(f"{name} = {values[name]:.6g}", flush=True)
    print(f"cpu_s = {cpu:.4g}", flush=True)


def main(argv=None):
    try:
        characterise(sys.argv[1:] if argv is None else argv)
    except MeasError as error:
        print(f"{TOOL}: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
