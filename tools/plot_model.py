#!/usr/bin/env python3
"""Model against transistors, held phases of the model bench at tt."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.clocks import held_phases, phases  # noqa: E402
from meas.model import SETTLE_STIM, model_wave  # noqa: E402
from meas.wavefile import WaveFile  # noqa: E402


def main(folder, out):
    wave = WaveFile(os.path.join(folder, "settle.txt"))
    t_time, t_vod, t_p2 = wave.axis("time"), wave.real("vod"), wave.real("p2")
    m_time, m_vo, m_p2 = model_wave(os.path.join(folder, "model_settle.txt"), SETTLE_STIM)
    t_held = held_phases(phases(t_time, t_p2, "p2"))
    m_held = held_phases(phases(m_time, m_p2, "p2"))
    if len(t_held) != 2 or len(m_held) != 2:
        raise SystemExit(f"plot_model: {folder} has {len(t_held)} and {len(m_held)} held phases, expected 2 each")

    # Plot both held phases and the difference in percent of the 1.0 V full scale
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for (t_rise, _), (m_rise, _) in zip(t_held, m_held):
        since = np.linspace(0, 60e-9, 1201)
        transistors = np.interp(t_rise + since, t_time, t_vod)
        model = np.interp(m_rise + since, m_time, m_vo)
        line, = upper.plot(since * 1e9, transistors, label="transistors")
        upper.plot(since * 1e9, model, linestyle="--", color=line.get_color(), label="model")
        lower.plot(since * 1e9, 100 * (model - transistors), color=line.get_color())
        print(f"plot_model: held phase at {t_rise * 1e9:.0f} ns plotted")
    lower.axvspan(5, 40, color="0.9")
    upper.set_ylabel("voutp - voutn (V)")
    upper.legend(loc="center right", fontsize=8)
    lower.set_ylabel("model - transistors (% FS)")
    lower.set_xlabel("time into amplification (ns)")
    upper.set_title("OPHAB model against extracted transistors, fast mode, tt")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"plot_model: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_model.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
