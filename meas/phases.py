# Phase-by-phase error after a release

import argparse
import os

import numpy as np

from meas.clocks import NS, edges, held_phases, phases, sample
from meas.runner import figure, main, progress, run_dir
from meas.wavefile import MeasError, WaveFile

TOOL = "phases"
DRIFT_DELAY = 100e-9
TRACKED = ("ctl1", "ctl2", "vb1", "vb2")
WITHIN = 1e-3
HOLD = 3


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


def sleeps(time, pd):
    rises, falls = edges(time, pd, "pd")

    # Drop the release of a deck that starts in power-down, so the sleeps are what remain
    if pd[0] > np.max(pd) / 2:
        if not falls.size:
            raise MeasError("pd is high from the start and never falls")
        progress(TOOL, f"pd high from the start, released at {falls[0] * 1e9:.1f} ns")
        falls = falls[1:]
    if not rises.size or rises.size != falls.size:
        raise MeasError(f"pd must rise and then fall for each sleep, found {rises.size} rises and {falls.size} falls")
    pairs = list(zip(rises.tolist(), falls.tolist()))
    for index, (rise, fall) in enumerate(pairs):
        later = pairs[index + 1][0] if index + 1 < len(pairs) else np.inf
        if not rise < fall < later:
            raise MeasError(f"pd rises at {rise * 1e9:.1f} ns and falls at {fall * 1e9:.1f} ns, out of order")
    return pairs


def signed_phases(time, vid, phase_list, at):
    # Give each phase the sign of its input at the sampling instant
    signs = []
    for rise, fall in phase_list:
        if rise + at >= fall:
            raise MeasError(f"--at {at:g} s reaches the end of the phase from {rise * 1e9:.1f} ns")
        level = sample(time, vid, rise + at, "vid")
        if level == 0:
            raise MeasError(f"vid is 0 in the phase from {rise * 1e9:.1f} ns, its sign is undefined")
        signs.append(1 if level > 0 else -1)
    return signs


def worst_error(time, vod, vid, counted, settled, first, at, label):
    if len(counted) < first:
        raise MeasError(f"{label}: only {len(counted)} phases after the release, phase {first} is needed")
    signs = signed_phases(time, vid, counted, at)
    worst, worst_phase = -1.0, 0
    for number in range(first, len(counted) + 1):
        rise = counted[number - 1][0]
        reference = settled[signs[number - 1]]
        error = 100 * abs(sample(time, vod, rise + at, "vod") - reference) / abs(reference)
        progress(TOOL, f"{label}: phase {number} from {rise * 1e9:.1f} ns, error {error:.4f} %")
        if error > worst:
            worst, worst_phase = error, number
    return worst, worst_phase


def before_sleep(time, levels, mode, vid, prior, at, threshold, fast, label):
    # Take each tracked level at the sampling instant of the last phase of each sign in the release mode
    found = {}
    for phase in reversed(prior):
        rise = phase[0]
        if (sample(time, mode, rise + at, "mode") > threshold) != fast:
            continue
        sign = signed_phases(time, vid, [phase], at)[0]
        if sign in found:
            continue
        found[sign] = {name: sample(time, level, rise + at, name) for name, level in levels.items()}
        progress(TOOL, f"{label}: {'positive' if sign > 0 else 'negative'} pre-sleep levels from the phase at "
                       f"{rise * 1e9:.1f} ns, " + ", ".join(f"{name} {value:.4f} V" for name, value in found[sign].items()))
        if len(found) == 2:
            return found
    raise MeasError(f"{label}: no phase of each sign in {'fast' if fast else 'low-power'} mode before the sleep")


def recovery(time, levels, counted, signs, found, at, label):
    # Find the first phase from which every tracked level stays within WITHIN of its pre-sleep value
    offsets = []
    for (rise, _), sign in zip(counted, signs):
        off = {name: abs(sample(time, level, rise + at, name) - found[sign][name]) for name, level in levels.items()}
        name = max(off, key=off.get)
        offsets.append((off[name], name))
    last_out = len(counted)
    while last_out > 0 and offsets[last_out - 1][0] <= WITHIN:
        last_out -= 1
    for number, (off, name) in enumerate(offsets, start=1):
        progress(TOOL, f"{label}: phase {number}, furthest from its pre-sleep level {name} by {off * 1e3:.3f} mV")

    # Refuse a recovery that holds for fewer than HOLD phases, since the window may close on a passing crossing
    if len(counted) - last_out < HOLD:
        off, name = offsets[-1]
        raise MeasError(f"{label}: not back within {WITHIN * 1e3:g} mV for {HOLD} phases by the end of its "
                        f"{len(counted)} phases ({name} off by {off * 1e3:.3f} mV in the last)")
    return last_out + 1


def measure(argv):
    parser = argparse.ArgumentParser(prog="meas.phases")
    parser.add_argument("--at", type=float, required=True)
    parser.add_argument("--anchor", choices=["pd_fall", "start"], required=True)
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--cases", help="names of the sleeps in turn, the first printing bare figure names")
    args = parser.parse_args(argv)
    if args.at <= 0 or args.first < 1:
        raise MeasError("need --at > 0 and --first >= 1")
    if (args.anchor == "pd_fall") != bool(args.cases):
        raise MeasError("--cases goes with --anchor pd_fall, and only with it")

    wave = WaveFile(os.path.join(run_dir(), "phases.txt"))
    time = wave.axis("time")
    vod, vid, p2 = wave.real("vod"), wave.real("vid"), wave.real("p2")
    progress(TOOL, f"read {time.size} points up to {time[-1] * 1e6:.3f} us")

    all_phases = phases(time, p2, "p2")
    held = held_phases(all_phases)
    settled = references(time, vod, held)
    short = [phase for phase in all_phases if phase not in held]

    # Judge every phase from --first to the end after the start
    if args.anchor == "start":
        worst, worst_phase = worst_error(time, vod, vid, short, settled, args.first, args.at, "start")
        figure("err_pct", worst)
        print(f"err_phase = {worst_phase}", flush=True)
        return

    names = args.cases.split(",")
    if len(set(names)) != len(names) or not all(name.isidentifier() for name in names):
        raise MeasError(f"--cases {args.cases}: the names must be distinct words")
    pd, mode = wave.real("pd"), wave.real("mode")
    held_levels = {"h1": wave.real("h1"), "h2": wave.real("h2")}
    levels = {name: wave.real(name) for name in TRACKED}
    threshold = float(np.max(p2)) / 2
    sleep_list = sleeps(time, pd)
    if len(sleep_list) != len(names):
        raise MeasError(f"{len(sleep_list)} sleeps in the file for the {len(names)} cases {args.cases}")

    # Judge each case from its release to the next sleep, against the shared held references
    awake = [phase for phase in short
             if not any(pd_rise < phase[1] and phase[0] < pd_fall for pd_rise, pd_fall in sleep_list)]
    results, misses = [], []
    for index, (name, (pd_rise, pd_fall)) in enumerate(zip(names, sleep_list)):
        end = sleep_list[index + 1][0] if index + 1 < len(sleep_list) else np.inf
        after = [phase for phase in awake if pd_fall < phase[0] and phase[1] < end]
        if not after:
            raise MeasError(f"{name}: no phase after the release at {pd_fall * 1e9:.1f} ns")

        # End the case at the first phase in another mode, where the next case begins
        fast = sample(time, mode, after[0][0] + args.at, "mode") > threshold
        counted = []
        for phase in after:
            if (sample(time, mode, phase[0] + args.at, "mode") > threshold) != fast:
                break
            counted.append(phase)
        prior = [phase for phase in awake if phase[1] < pd_rise]
        progress(TOOL, f"{name}: asleep from {pd_rise * 1e9:.1f} to {pd_fall * 1e9:.1f} ns, "
                       f"{len(counted)} phases counted after the release in {'fast' if fast else 'low-power'} mode")
        worst, worst_phase = worst_error(time, vod, vid, counted, settled, args.first, args.at, name)
        found = before_sleep(time, levels, mode, vid, prior, args.at, threshold, fast, name)
        signs = signed_phases(time, vid, counted, args.at)
        try:
            back = recovery(time, levels, counted, signs, found, args.at, name)
        except MeasError as error:
            misses.append(str(error))
            continue
        back_us = (counted[back - 1][0] + args.at - pd_fall) * 1e6
        progress(TOOL, f"{name}: back within {WITHIN * 1e3:g} mV from phase {back}, {back_us:.3f} us after release")

        # Measure the drift of the held CMFB voltages over the sleep
        start, stop = pd_rise + DRIFT_DELAY, pd_fall - NS
        if start >= stop:
            raise MeasError(f"{name}: power-down is shorter than 101 ns, no drift window")
        drifts = {key: abs(sample(time, level, stop, key) - sample(time, level, start, key))
                  for key, level in held_levels.items()}
        prefix = "" if index == 0 else f"{name}_"
        results.append((prefix, worst, worst_phase, back, back_us, drifts))

    if misses:
        raise MeasError("; ".join(misses))
    for prefix, worst, worst_phase, back, back_us, drifts in results:
        figure(f"{prefix}err_pct", worst)
        print(f"{prefix}err_phase = {worst_phase}", flush=True)
        print(f"{prefix}recovery_phase = {back}", flush=True)
        figure(f"{prefix}recovery_us", back_us)
        figure(f"{prefix}held1_drift_mv", drifts["h1"] * 1e3)
        figure(f"{prefix}held2_drift_mv", drifts["h2"] * 1e3)


if __name__ == "__main__":
    main(TOOL, measure)
