# Settling against a held phase

import argparse
import os

from meas.clocks import NS, held_phases, phases, sample
from meas.runner import figure, main, progress, run_dir
from meas.wavefile import MeasError, WaveFile

TOOL = "settle"


def held_errors(time, vod, p2, at):
    held = held_phases(phases(time, p2, "p2"))
    if not held:
        raise MeasError("no p2 phase longer than 500 ns")

    # Compare the output at the sampling instant with the end of the same phase
    errors = {}
    for rise, fall in held:
        if rise + at >= fall - NS:
            raise MeasError(f"--at {at:g} s reaches the end of the phase starting at {rise:.4g} s")
        v_at = sample(time, vod, rise + at, "vod")
        v_end = sample(time, vod, fall - NS, "vod")
        if v_end == 0:
            raise MeasError(f"held phase at {rise:.4g} s ends at exactly 0 V, its sign is undefined")
        sign = "pos" if v_end > 0 else "neg"
        error = 100 * abs(v_at - v_end) / abs(v_end)
        progress(TOOL, f"held phase from {rise * 1e9:.1f} ns ends at {v_end:.5f} V, error {error:.4f} %")
        errors[sign] = max(errors.get(sign, 0.0), error)
    return errors


def o1_offset(time, o1d, p1):
    # Skip the first two p1 phases, which start from the initial state
    ends = [fall - NS for rise, fall in phases(time, p1, "p1")[2:]]
    if not ends:
        raise MeasError("fewer than three complete p1 phases")
    return max(abs(sample(time, o1d, end, "o1d")) for end in ends)


def measure(argv):
    parser = argparse.ArgumentParser(prog="meas.settle")
    parser.add_argument("--at", type=float, required=True)
    args = parser.parse_args(argv)
    if args.at <= 0:
        raise MeasError("--at must be positive")

    wave = WaveFile(os.path.join(run_dir(), "settle.txt"))
    time = wave.axis("time")
    vod, p2, p1, o1d = wave.real("vod"), wave.real("p2"), wave.real("p1"), wave.real("o1d")
    progress(TOOL, f"read {time.size} points up to {time[-1] * 1e6:.3f} us")

    errors = held_errors(time, vod, p2, args.at)
    for sign in ("pos", "neg"):
        if sign not in errors:
            raise MeasError(f"no held phase with a {'positive' if sign == 'pos' else 'negative'} output")
    o1_diff = o1_offset(time, o1d, p1)

    figure("err_pct", max(errors.values()))
    figure("err_pos_pct", errors["pos"])
    figure("err_neg_pct", errors["neg"])
    figure("o1_diff_mv", o1_diff * 1e3)


if __name__ == "__main__":
    main(TOOL, measure)
