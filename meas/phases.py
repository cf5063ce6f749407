# Phase-by-phase error after a release

import argparse
import os

import numpy as np

from meas.clocks import NS, edges, held_phases, phases, sample
from meas.runner import figure, main, progress, run_dir
from meas.wavefile import MeasError, WaveFile

TOOL = "phases"
DRIFT_DELAY = 100e-9


def references(time, vod, held):
    settled = {}
    for rise, fall in held:
        v_end = sample(time, vod, fall - NS, "vod")
        if v_end == 0:
            raise MeasError(f"held phase at {rise:.4g} s ends at exactly 0 V, its sign is undefined")
        sign = 1 if v_end > 0 else -1
        if sign in settled:
            raise MeasError("two held phases with the same output sign, the reference is ambiguous")
        settled[sign] = v_end
        progress(TOOL, f"held phase from {rise * 1e9:.1f} ns settles at {v_end:.5f} V")
    for sign in (1, -1):
        if sign not in settled:
            raise MeasError(f"no held phase with a {'positive' if sign > 0 else 'negative'} output")
    return settled


def power_down(time, pd):
    rises, falls = edges(time, pd, "pd")

    # Drop the release of a deck that starts in power-down, so the sleep is what remains
    if pd[0] > np.max(pd) / 2:
        if not falls.size:
            raise MeasError("pd is high from the start and never falls")
        progress(TOOL, f"pd high from the start, released at {falls[0] * 1e9:.1f} ns")
        falls = falls[1:]
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise MeasError(f"pd must rise once and then fall once, found {rises.size} rises and {falls.size} falls")
    return float(rises[0]), float(falls[0])


def measure(argv):
    parser = argparse.ArgumentParser(prog="meas.phases")
    parser.add_argument("--at", type=float, required=True)
    parser.add_argument("--anchor", choices=["pd_fall", "start"], required=True)
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--last", type=int)
    args = parser.parse_args(argv)
    if args.at <= 0 or args.first < 1 or (args.last is not None and args.last < args.first):
        raise MeasError("need --at > 0 and 1 <= --first <= --last")

    wave = WaveFile(os.path.join(run_dir(), "phases.txt"))
    time = wave.axis("time")
    vod, vid, p2 = wave.real("vod"), wave.real("vid"), wave.real("p2")
    progress(TOOL, f"read {time.size} points up to {time[-1] * 1e6:.3f} us")

    all_phases = phases(time, p2, "p2")
    held = held_phases(all_phases)
    settled = references(time, vod, held)

    # Number the short phases that rise after the anchor
    anchor = 0.0
    if args.anchor == "pd_fall":
        pd_rise, pd_fall = power_down(time, wave.real("pd"))
        anchor = pd_fall
        held_levels = {"h1": wave.real("h1"), "h2": wave.real("h2")}
    counted = [phase for phase in all_phases if phase[0] > anchor and phase not in held]
    progress(TOOL, f"anchor at {anchor * 1e9:.1f} ns, {len(counted)} phases counted after it")
    last = len(counted) if args.last is None else args.last
    if len(counted) < max(last, args.first):
        raise MeasError(f"only {len(counted)} phases after the anchor, phase {max(last, args.first)} is needed")

    # Compare each phase to the end, or to --last, with the held reference of its own sign
    worst, worst_phase = -1.0, 0
    for number in range(args.first, last + 1):
        rise, fall = counted[number - 1]
        if rise + args.at >= fall:
            raise MeasError(f"--at {args.at:g} s reaches the end of phase {number}")
        level = sample(time, vid, rise + args.at, "vid")
        if level == 0:
            raise MeasError(f"vid is 0 in phase {number}, its sign is undefined")
        reference = settled[1 if level > 0 else -1]
        error = 100 * abs(sample(time, vod, rise + args.at, "vod") - reference) / abs(reference)
        progress(TOOL, f"phase {number} from {rise * 1e9:.1f} ns, error {error:.4f} %")
        if error > worst:
            worst, worst_phase = error, number

    # Measure the drift of the held CMFB voltages over the sleep
    drifts = {}
    if args.anchor == "pd_fall":
        start, end = pd_rise + DRIFT_DELAY, pd_fall - NS
        if start >= end:
            raise MeasError("power-down is shorter than 101 ns, no drift window")
        for name, level in held_levels.items():
            drifts[name] = abs(sample(time, level, end, name) - sample(time, level, start, name))

    figure("err_pct", worst)
    print(f"err_phase = {worst_phase}", flush=True)
    if drifts:
        figure("held1_drift_mv", drifts["h1"] * 1e3)
        figure("held2_drift_mv", drifts["h2"] * 1e3)


if __name__ == "__main__":
    main(TOOL, measure)
