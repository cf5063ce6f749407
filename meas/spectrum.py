# Model SFDR near Nyquist

import argparse
import math
import os
import tempfile

import numpy as np

from meas.modelrun import MODEL, number, run
from meas.runner import figure, main, progress
from meas.wavefile import MeasError

TOOL = "spectrum"
EDGE = 0.2e-9
GAP = 2e-9
FULL = 0.25
SLEEP = 200e-9
POINTS = 10


def cycles_near_nyquist(samples):
    # Take the largest odd count of input cycles prime to N below N/2
    for count in range(samples // 2 - 1, 0, -1):
        if count % 2 and math.gcd(count, samples) == 1:
            return count
    raise MeasError(f"no input cycle count fits {samples} samples")


def sfdr(samples, signal_bin):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasError(f"{samples.size} samples are too few for a spectrum")
    if not 0 < signal_bin < samples.size // 2:
        raise MeasError(f"input bin {signal_bin} is outside 1 to {samples.size // 2 - 1}")

    # Compare the input bin with the largest other bin, DC left out
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[0] = 0.0
    signal = power[signal_bin]
    power[signal_bin] = 0.0
    spur_bin = int(np.argmax(power))
    if power[spur_bin] >= signal:
        raise MeasError(f"bin {spur_bin} is as large as the input bin {signal_bin}")
    if power[spur_bin] <= 0.0:
        raise MeasError("the spectrum has no spur at all, so SFDR is undefined")
    return 10 * math.log10(signal / power[spur_bin]), spur_bin


def table(path, rate, samples, count, warm_up):
    # Fast-mode clocks as the benches type them, with the sine as a polyline of POINTS a period
    period = 1 / rate
    half = period / 2
    frequency = rate * count / samples
    pd_release = SLEEP - GAP + EDGE / 2
    rows = [(0.0, 0, 0, 0.0), (pd_release, 0, 0, 0.0)]
    for index in range(warm_up + samples):
        start = SLEEP + index * period
        marks = [(start + EDGE / 2, 1, 0), (start + half - GAP + EDGE / 2, 0, 0),
                 (start + half + EDGE / 2, 0, 1), (start + period - GAP + EDGE / 2, 0, 0)]
        marks += [(start + period * point / POINTS, None, None) for point in range(POINTS)]
        p1 = p2 = 0
        for time, new_p1, new_p2 in sorted(marks):
            if new_p1 is not None:
                p1, p2 = new_p1, new_p2
            vid = FULL * math.sin(2 * math.pi * frequency * (time - SLEEP))
            rows.append((time, p1, p2, vid))
    rows.append((SLEEP + (warm_up + samples) * period, 0, 0, 0.0))
    with open(path, "w") as handle:
        handle.write("# spectrum stimulus, typed by meas/spectrum.py\n")
        for time, p1, p2, vid in rows:
            handle.write(f"{time:.12e} {p1} {p2} 1 {int(time < pd_release)} {vid:.12e}\n")
    return frequency


def measure(argv):
    parser = argparse.ArgumentParser(prog="meas.spectrum")
    parser.add_argument("params")
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--samples", type=int, default=4096)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--rate", type=float, default=10e6)
    args = parser.parse_args(argv)
    if args.samples < 16:
        raise MeasError(f"--samples {args.samples} is below 16")
    count = cycles_near_nyquist(args.samples) if args.cycles is None else args.cycles
    if not (0 < count < args.samples / 2 and count % 2 and math.gcd(count, args.samples) == 1):
        raise MeasError(f"--cycles {count} must be odd, prime to {args.samples} and below half of it")

    # Skip the wake-up and two more periods before the first sample
    period = 1 / args.rate
    warm_up = math.ceil(number(args.params, "t_wake") / period) + 2
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "spectrum.tbl")
        frequency = table(path, args.rate, args.samples, count, warm_up)
        progress(TOOL, f"input {frequency / 1e6:.6f} MHz, {FULL * 2:g} Vpp differential, "
                       f"{count} cycles in N = {args.samples} samples at {args.rate / 1e6:g} MS/s")
        progress(TOOL, "window: rectangular (coherent sampling)")
        progress(TOOL, f"running the model over {warm_up} + {args.samples} periods")
        found = run(args.params, path, args.model)
    if len(found) != warm_up + args.samples:
        raise MeasError(f"model reported {len(found)} phases, {warm_up + args.samples} were typed")

    # Take vo at the end of each amplification phase
    samples = np.array([value for _, value in found[warm_up:]])
    ratio, spur_bin = sfdr(samples, count)
    progress(TOOL, f"largest spur in bin {spur_bin}, output amplitude {np.ptp(samples) / 2:.4f} V")
    figure("sfdr_db", ratio)


if __name__ == "__main__":
    main(TOOL, measure)
