#!/usr/bin/env python3
# ==========================================================================
# main_plot.py   figures and waveform plot of the typical run
# ==========================================================================
"""Prints the top bench's figures and plots its waveforms.

    python3 tools/main_plot.py RUN_FOLDER OUT_FOLDER
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ortank import benchpost  # noqa: E402


def main(run_folder, out_folder):
    benchpost.top(run_folder)
    params = benchpost.read_params(run_folder)
    t, (vd, vout, ready, isupply, _, vddc) = benchpost.waves(run_folder, "top.txt", 6)
    ns = t * 1e9

    fig, axes = plt.subplots(4, 1, figsize=(8, 8), sharex=True)
    axes[0].plot(ns, vddc, color="tab:green")
    axes[0].set_ylabel("VDDC (V)")
    axes[1].plot(ns, vd, linewidth=0.3)
    axes[1].set_ylabel("TP - TN (V)")
    axes[2].plot(ns, vout, linewidth=0.3, color="tab:orange")
    axes[2].set_ylabel("OUTP - OUTN (V)")
    axes[3].plot(ns, ready, color="tab:red", label="READY")
    axes[3].plot(ns, -isupply * 1e3 / 10, color="tab:gray", label="IDD / 10 (mA)")
    axes[3].set_ylabel("V, mA/10")
    axes[3].set_xlabel("time (ns)")
    axes[3].legend(loc="center right")
    start = f"EN at {params['ten'] * 1e9:g} ns" if "ten" in params else "warm start"
    axes[0].set_title(f"ortank at tt, code 8, VTUNE 0.6 V, {start} (schematic)")
    for axis in axes:
        axis.grid(alpha=0.3)

    os.makedirs(out_folder, exist_ok=True)
    path = os.path.join(out_folder, "top_waveform.png")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    print(f"waveform plot: {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: main_plot.py RUN_FOLDER OUT_FOLDER")
    main(sys.argv[1], sys.argv[2])
