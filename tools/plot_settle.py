#!/usr/bin/env python3
"""Settling plot of the held phases of a settle_fast run."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from meas.clocks import held_phases, phases  # noqa: E402
from meas.wavefile import WaveFile  # noqa: E402


def main(source, out):
    wave = WaveFile(source)
    time = wave.axis("time")
    vod, p2 = wave.real("vod"), wave.real("p2")
    held = held_phases(phases(time, p2, "p2"))
    if len(held) != 2:
        raise SystemExit(f"plot_settle: {source} has {len(held)} held phases, expected 2")

    # Plot each held phase and its error against the settled value
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for rise, fall in held:
        window = (time >= rise) & (time <= rise + 100e-9)
        settled = np.interp(fall - 1e-9, time, vod)
        since = (time[window] - rise) * 1e9
        upper.plot(since, vod[window], label=f"settled {settled:+.4f} V")
        error = 100 * np.abs(vod[window] - settled) / abs(settled)
        lower.semilogy(since, np.maximum(error, 1e-5))
        print(f"plot_settle: held phase at {rise * 1e9:.0f} ns, error at 40 ns "
              f"{100 * abs(np.interp(rise + 40e-9, time, vod) - settled) / abs(settled):.5f} %")
    lower.axhline(0.1, color="k", linestyle="--", linewidth=0.8)
    lower.axvline(40, color="k", linestyle=":", linewidth=0.8)
    upper.set_ylabel("voutp - voutn (V)")
    upper.legend(loc="center right", fontsize=8)
    lower.set_ylabel("error (% of settled)")
    lower.set_xlabel("time into amplification (ns)")
    upper.set_title("OPHAB fast-mode settling, tt, OTA and CMFBs extracted")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"plot_settle: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_settle.py settle.txt OUT.png")
    main(sys.argv[1], sys.argv[2])
