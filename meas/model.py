# Model bench

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

from meas.characterise import STDCELLS, check_log
from meas.clocks import NS, held_phases, phases, sample
from meas.modelrun import MODEL
from meas.runner import figure, main, progress, run_dir
from meas.wavefile import MeasError, WaveFile

TOOL = "model"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FULL_SCALE = 1.0
SETTLE_AT = 40 * NS
STEP_FROM = 5 * NS
SETTLE_STIM = os.path.join(ROOT, "benches", "stim", "settle_fast.tbl")
SETTLE_DECK = os.path.join(ROOT, "benches", "settle_fast.sp")


def run(command, log_name, folder, cwd=None):
    progress(TOOL, f"running {' '.join(command)}")
    with open(os.path.join(folder, log_name), "w") as log:
        status = subprocess.run(command, cwd=cwd or folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        with open(os.path.join(folder, log_name)) as log:
            tail = log.read()[-2000:]
        raise MeasError(f"{' '.join(command[:3])} failed with status {status}:\n{tail}")


def read_params(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].split()
            if not text:
                continue
            if len(text) != 2:
                raise MeasError(f"{path}:{number}: expected 'name value', read {line.strip()!r}")
            name, value = text
            if name in params:
                raise MeasError(f"{path}:{number}: {name} repeats")
            params[name] = value
    return params


def number(params, name):
    if name not in params:
        raise MeasError(f"the parameter file has no {name}")
    try:
        value = float(params[name])
    except ValueError:
        raise MeasError(f"parameter {name} = {params[name]} is not a number") from None
    if not math.isfinite(value):
        raise MeasError(f"parameter {name} = {params[name]} is not finite")
    return value


def phase_margin(beta, gbw, pole2, ginv0):
    # T(s) = beta*A0 / ((1 + s/wp1)(1 + s/wp2)) with wp1 = wu/A0; find |T(j wc)| = 1 by bisection on log w
    if min(beta, gbw, pole2, ginv0) <= 0:
        raise MeasError("beta, gbw, p2 and ginv0 must be positive for the margin")
    gain = beta / ginv0
    if gain <= 1:
        raise MeasError(f"loop gain beta*A0 = {gain:.3g} is not above 1")
    wu, wp2 = 2 * math.pi * gbw, 2 * math.pi * pole2
    wp1 = wu * ginv0

    def magnitude(w):
        return gain / math.sqrt((1 + (w / wp1) ** 2) * (1 + (w / wp2) ** 2))

    low, high = math.log(wp1 * 1e-3), math.log(wu * 1e3)
    if magnitude(math.exp(low)) <= 1 or magnitude(math.exp(high)) >= 1:
        raise MeasError("the model's loop gain does not cross unity in the searched band")
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if magnitude(math.exp(middle)) > 1 else (low, middle)
    wc = math.exp((low + high) / 2)
    margin = 180 - math.degrees(math.atan(wc / wp1) + math.atan(wc / wp2))
    return margin, wc / (2 * math.pi)


def clock_trace(path, column):
    # Logic inputs switch at the table's time, so give each change a vertical edge
    times, levels = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#") or not re.match(r"^[-+0-9.]", fields[0]):
                continue
            if len(fields) != 6:
                raise MeasError(f"{path}:{number}: expected time p1 p2 mode pd vid")
            time, level = float(fields[0]), float(fields[column])
            if levels and level != levels[-1]:
                times.append(time)
                levels.append(levels[-1])
            times.append(time)
            levels.append(level)
    if len(times) < 2:
        raise MeasError(f"{path} holds no stimulus")
    return np.array(times), np.array(levels)


def model_wave(out_path, stim_path):
    wave = WaveFile(out_path)
    time, vo = wave.axis("time"), wave.real("vo")
    p2_time, p2_level = clock_trace(stim_path, 2)
    p2 = np.interp(time, p2_time, p2_level)
    return time, vo, p2


def transistor_deck(folder, header, netlist):
    # The settle_fast testbench with signoff's corner header and cells in place of the project's netlists
    lines = []
    with open(SETTLE_DECK) as handle:
        for number, line in enumerate(handle):
            if number == 0:
                lines.append("OPHAB model bench, transistors of settle_fast\n")
                lines.append(f".include {header}\n.include {netlist}\n")
                lines.append(f".include {os.path.join(os.environ['PDK_ROOT'], STDCELLS)}\n")
                continue
            match = re.match(r"^\.include\s+(\S+)", line)
            if match and match.group(1).startswith("build/netlist/"):
                continue
            if match:
                line = f".include {os.path.join(ROOT, match.group(1))}\n"
            if line.startswith(".control"):
                line += "set num_threads=1\n"
            lines.append(line)
    path = os.path.join(folder, "settle_transistors.sp")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


def held_errors(time, vod, p2, name):
    # Signed error at 40 ns against the end of each held phase, in volts
    held = held_phases(phases(time, p2, f"{name} p2"))
    if len(held) != 2:
        raise MeasError(f"{name}: {len(held)} held phases, the settle_fast stimulus has two")
    errors = []
    for rise, fall in held:
        v_end = sample(time, vod, fall - NS, f"{name} vo")
        error = sample(time, vod, rise + SETTLE_AT, f"{name} vo") - v_end
        progress(TOOL, f"{name}: held phase from {rise * 1e9:.1f} ns ends at {v_end:.5f} V, "
                       f"error at 40 ns {error * 1e6:.2f} uV")
        errors.append((rise, error))
    return errors


def whole_step(model, transistors):
    # Largest difference from 5 ns to 40 ns after each held p2 rises, in percent of full scale
    m_time, m_vo, m_p2 = model
    t_time, t_vod, t_p2 = transistors
    m_held = held_phases(phases(m_time, m_p2, "model p2"))
    t_held = held_phases(phases(t_time, t_p2, "transistor p2"))
    if len(m_held) != len(t_held) or not m_held:
        raise MeasError(f"the model has {len(m_held)} held phases and the transistors {len(t_held)}")
    worst = 0.0
    for (m_rise, _), (t_rise, _) in zip(m_held, t_held):
        if abs(m_rise - t_rise) > NS:
            raise MeasError(f"held phases start at {m_rise * 1e9:.2f} ns (model) and {t_rise * 1e9:.2f} ns")
        grid = t_rise + np.linspace(STEP_FROM, SETTLE_AT, 701)
        difference = np.interp(grid, m_time, m_vo) - np.interp(grid, t_time, t_vod)
        index = int(np.argmax(np.abs(difference)))
        step = 100 * abs(difference[index]) / FULL_SCALE
        progress(TOOL, f"held phase from {t_rise * 1e9:.1f} ns: largest difference {difference[index] * 1e3:.2f} mV "
                       f"at {(grid[index] - t_rise) * 1e9:.2f} ns")
        worst = max(worst, step)
    return worst


def measure(argv):
    parser = argparse.ArgumentParser(prog="meas.model")
    parser.add_argument("--compare-corner", default="tt")
    args = parser.parse_args(argv)

    folder = run_dir()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # Fill the model at this corner
    run(["make", "-s", "-C", ROOT, "model"], "make_model.log", folder)
    params_path = os.path.join(folder, "model_params.txt")
    run([sys.executable, "-m", "meas.characterise", "--out", params_path], "characterise.log", folder, ROOT)
    with open(os.path.join(folder, "characterise.log")) as log:
        sys.stdout.write(log.read())
    params = read_params(params_path)
    for mode in ("fast", "lp"):
        margin, crossing = phase_margin(number(params, f"beta_{mode}"), number(params, f"gbw_{mode}"),
                                        number(params, f"p2_{mode}"), number(params, f"ginv0_{mode}"))
        progress(TOOL, f"{mode} mode: the model's loop crosses unity at {crossing / 1e6:.2f} MHz")
        figure(f"pm_{mode}_deg", margin)
        figure(f"gbw_{mode}_mhz", number(params, f"gbw_{mode}") / 1e6)
        figure(f"p2_{mode}_mhz", number(params, f"p2_{mode}") / 1e6)
        figure(f"slew_{mode}_v_per_ns", number(params, f"slew_{mode}") * 1e-9)
        figure(f"dc_gain_{mode}_db", -20 * math.log10(number(params, f"ginv0_{mode}")))
    figure("vos_mv", number(params, "vos") * 1e3)
    figure("t_wake_ns", number(params, "t_wake") * 1e9)
    figure("t_clock_ns", number(params, "t_clock") * 1e9)

    # Settling of the model on the settle_fast stimulus
    model_out = os.path.join(folder, "model_settle.txt")
    run([MODEL, f"+params={params_path}", f"+stim={SETTLE_STIM}", f"+out={model_out}"], "model_settle.log", folder)
    model = model_wave(model_out, SETTLE_STIM)
    model_errors = held_errors(*model, "model run")
    figure("err_pct", max(100 * abs(error) / FULL_SCALE for _, error in model_errors))

    # Long spectrum near Nyquist
    spectrum = subprocess.run([sys.executable, "-m", "meas.spectrum", params_path, "--model", MODEL],
                              cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(spectrum.stdout)
    if spectrum.returncode:
        raise MeasError(f"meas.spectrum failed:\n{spectrum.stderr[-2000:]}")

    # Against the transistors at the comparison corner
    if corner != args.compare_corner:
        progress(TOOL, f"corner {corner}: no transistor comparison, which runs at {args.compare_corner}")
        return
    deck = transistor_deck(folder, header, netlist)
    run(["ngspice", "-b", deck], "settle_transistors.log", folder)
    with open(os.path.join(folder, "settle_transistors.log")) as log:
        check_log(log.read(), "settle_transistors")
    wave = WaveFile(os.path.join(folder, "settle.txt"))
    transistors = (wave.axis("time"), wave.real("vod"), wave.real("p2"))
    transistor_errors = held_errors(*transistors, "transistor run")
    figure("err_transistors_pct", max(100 * abs(error) / FULL_SCALE for _, error in transistor_errors))
    figure("agree_pct", max(100 * abs(m_error - t_error) / FULL_SCALE
                            for (_, m_error), (_, t_error) in zip(model_errors, transistor_errors)))
    figure("step_diff_pct", whole_step(model, transistors))


if __name__ == "__main__":
    main(TOOL, measure)
