#!/usr/bin/env python3
"""Datasheet curves from a sign-off run."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SWEEPS = ("-1", "-0.5", "0", "0.5", "1")


def figure():
    fig, axis = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def finish(fig, axis, xlabel, ylabel, title, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def transfer(run, target):
    fig, axis = figure()
    for name in SWEEPS:
        rows = np.loadtxt(run / "dc" / "tt" / f"dc_{name}")
        axis.plot(rows[:, 1], rows[:, 7], label=f"Vy = {float(name):+.1f} V")
    finish(fig, axis, "Vx (V)", "V(OUTP) - V(OUTN) (V)", "DC transfer, tt, extracted core",
           target / "transfer_tt.png")


def response(run, target):
    fig, axis = figure()
    for name in ("0", "0.5", "1"):
        rows = np.loadtxt(run / "ac" / "ss_hot" / f"ac_{name}")
        axis.semilogx(rows[:, 0], 20 * np.log10(rows[:, 1] / rows[0, 1]), label=f"Vy = {float(name):+.1f} V")
    axis.axhline(-3, color="gray", linewidth=0.8)
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(-40, 5)
    finish(fig, axis, "frequency (Hz)", "Y to output, normalised (dB)",
           "Y to output at Vx = +1 V, ss_hot, extracted core", target / "response_ss_hot.png")


def startup(run, target):
    fig, axis = figure()
    cases = (("ramp0", "supply ramp, inputs 0"), ("ramp1", "supply ramp, X = Y = +FS"),
             ("en0", "EN, inputs 0"), ("en1", "EN, X = Y = +FS"))
    for case, label in cases:
        # wrdata columns: time, OUTP, time, OUTN, time, difference
        rows = np.loadtxt(run / "startup" / "tt" / f"startup_{case}.txt")
        if case.endswith("0"):
            axis.plot(rows[:, 0] * 1e6, rows[:, 1], linestyle="--", label=f"OUTP, {label}")
        else:
            axis.plot(rows[:, 0] * 1e6, rows[:, 5], label=f"OUTP - OUTN, {label}")
    finish(fig, axis, "time (us)", "V (V)", "Start-up, tt, extracted core", target / "startup_tt.png")


def main(argv):
    run = Path(argv[1] if len(argv) > 1 else "build/signoff/nowlan_quad/spec")
    target = Path(argv[2] if len(argv) > 2 else "doc/plots")
    target.mkdir(parents=True, exist_ok=True)
    for step in (transfer, response, startup):
        print(f"plots: {step.__name__}")
        step(run, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
