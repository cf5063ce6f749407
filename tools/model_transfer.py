#!/usr/bin/env python3
"""Model transfer over the whole input range."""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import stimgen  # noqa: E402
from meas.modelrun import MODEL, number, parameter, run  # noqa: E402
from meas.wavefile import MeasError  # noqa: E402

LEVELS = 41
WARM_UP = 4


def sequence():
    # Alternate to warm up, then hold each level for two cycles and keep the second
    seq = stimgen.Sequence()
    seq.alternate(WARM_UP)
    levels = np.linspace(-stimgen.FULL, stimgen.FULL, LEVELS)
    for level in levels:
        for _ in range(2):
            seq.cycle(float(level))
    return seq, levels


def main():
    parser = argparse.ArgumentParser(prog="model_transfer")
    parser.add_argument("params")
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--record", required=True)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "model_transfer"))
    parser.add_argument("--run", default="a parameter file given to make transfer-model",
                        help="the run that filled the parameter file, for the record")
    args = parser.parse_args()

    # Type the table and run the model
    os.makedirs(args.work, exist_ok=True)
    seq, levels = sequence()
    note = f"fast mode, {WARM_UP} alternating cycles, then {LEVELS} levels of 2 cycles each"
    stimgen.write_table("transfer_levels", seq, note, args.work)
    table = os.path.join(args.work, "transfer_levels.tbl")
    print(f"model_transfer: running {args.model} on {args.params}", flush=True)
    found = run(args.params, table, args.model)
    if len(found) != WARM_UP + 2 * LEVELS:
        raise MeasError(f"model reported {len(found)} phases, {WARM_UP + 2 * LEVELS} were typed")
    awake = seq.pd[-1][0] + number(args.params, "t_wake")
    if found[WARM_UP][0] < awake:
        raise MeasError(f"the first level starts at {found[WARM_UP][0] * 1e9:.1f} ns, before the stage wakes "
                        f"at {awake * 1e9:.1f} ns")
    outputs = np.array([value for _, value in found[WARM_UP + 1::2]])
    residual = outputs - 2 * levels
    slope, intercept = np.polyfit(levels, outputs, 1)
    line_error = outputs - (slope * levels + intercept)
    print(f"model_transfer: gain {slope:.6f}, offset {intercept * 1e3:.4f} mV out, "
          f"largest residual {np.abs(residual).max() * 1e3:.4f} mV", flush=True)

    # Write the record
    corner = parameter(args.params, "corner")
    lines = ["# Model transfer", "",
             f"The real-number model's output at the end of the second of two amplification phases at each of "
             f"{LEVELS} input levels, fast mode, from the parameter file {os.path.basename(args.params)} "
             f"(corner {corner}), filled by {args.run}. The residual is vo - 2*vin. This record is written by "
             f"tools/model_transfer.py (make transfer-model).", "",
             f"The best straight line has a gain of {slope:.6f} and an output offset of {intercept * 1e3:.4f} mV, "
             f"and the output departs from it by {np.abs(line_error).max() * 1e3:.4f} mV at most.", "",
             "| vin (mV) | vo (V) | vo - 2*vin (mV) |", "|---:|---:|---:|"]
    lines += [f"| {level * 1e3:.2f} | {out:.6f} | {error * 1e3:.4f} |"
              for level, out, error in zip(levels, outputs, residual)]
    with open(args.record, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # Plot the residual
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(levels * 1e3, residual * 1e3, marker="o", markersize=3)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("vo - 2*vin (mV)")
    axes.set_title(f"Model transfer residual, fast mode, {corner}")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(args.plot, dpi=100)
    print(f"model_transfer: wrote {args.record} and {args.plot}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasError, stimgen.StimulusError, OSError) as error:
        sys.exit(f"model_transfer: error: {error}")
