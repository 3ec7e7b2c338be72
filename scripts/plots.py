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
    finish(fig, axis, "Vx (V)", "V(OUTP) - V(OUTN) (V)", "DC transfer, tt, extracted cells",
           target / "transfer_tt.png")


def response(run, target):
    fig, axis = figure()
    for name in ("0", "0.5", "-0.5", "1", "-1"):
        rows = np.loadtxt(run / "ac" / "ss_hot" / f"ac_{name}")
        style = "--" if name.startswith("-") else "-"
        axis.semilogx(rows[:, 0], 20 * np.log10(rows[:, 1] / rows[0, 1]), linestyle=style,
                      label=f"Vy = {float(name):+.1f} V")
    axis.axhline(-3, color="gray", linewidth=0.8)
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(-40, 5)
    finish(fig, axis, "frequency (Hz)", "Y to output, normalised (dB)",
           "Y to output at Vx = +1 V, ss_hot, extracted cells", target / "response_ss_hot.png")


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
    finish(fig, axis, "time (us)", "V (V)", "Start-up, tt, extracted cells", target / "startup_tt.png")


def mismatch(folder, target):
    from measure.data import echoed
    fig, axis = figure()
    for corner in ("tt", "ss_cold"):
        values = []
        for log in sorted((folder / corner / "spec" / "mc").glob(f"{corner}_sample_*/post.log")):
            values += echoed(log.read_text(), "feedthrough_pct", 1)
        if len(values) != 200:
            raise SystemExit(f"plots: {len(values)} samples at {corner}, expected 200")
        values = np.array(values)
        sigma = values.std(ddof=1)
        axis.hist(values, bins=np.arange(-3, 3.01, 0.2), alpha=0.5,
                  label=f"{corner}: mean {values.mean():+.2f}%, sigma {sigma:.2f}%")
    for limit in (-3, 3):
        axis.axvline(limit, color="gray", linewidth=0.8)
    finish(fig, axis, "feedthrough (% of FS)", "samples",
           "Feedthrough, 200 samples, extracted cells", target / "mismatch_feedthrough.png")


def divider(run, target):
    fig, axis = figure()

    # tt and the corner farthest from the ideal quotient
    curves = {}
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        # wrdata columns: X, Y, VREF, Z and the output, each after its scale
        rows = np.loadtxt(run / "divider" / corner / "divider_zsweep")
        vx, vy, vref, vz, vout = rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 7], rows[:, 9]
        curves[corner] = (vz, vout, 1.2 * vx * vy * vref / vz**2)
    worst = max(("ss_hot", "ss_cold", "ff_cold"),
                key=lambda corner: np.max(np.abs(curves[corner][1] - curves[corner][2])))
    for corner in ("tt", worst):
        vz, vout, ideal = curves[corner]
        error = 100 * np.max(np.abs(vout - ideal))
        axis.plot(vz, vout, marker="o", markersize=3, label=f"{corner}, worst error {error:.2f}% of FS")
    vz, _, ideal = curves["tt"]
    axis.plot(vz, ideal, color="black", linestyle="--", linewidth=0.8, zorder=3, label="1.2 Vx Vy Vref / Z^2")
    finish(fig, axis, "Z (V)", "V(OUTP) - V(OUTN) (V)", "Divider at Vx = Vy = +1/3 V, extracted cells",
           target / "divider_z.png")


def line_cycle(run, target):
    from model.linecycle import LEVELS, reference, thd_pct
    from model.parameters import read

    p = read(run / "model" / "tt" / "parameters.toml")
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.6), dpi=100, sharex=True)
    for _, level in LEVELS:
        time, vx, ref = reference(p, level)
        shown = time < 0.04
        label = f"Vy = {level:.1f} V, THD {thd_pct(time, ref):.3f}%"
        upper.plot(time[shown] * 1e3, ref[shown], label=label)
        lower.plot(time[shown] * 1e3, (ref - vx * level)[shown] * 1e3, label=f"Vy = {level:.1f} V")
    upper.set_ylabel("reference (V)")
    upper.set_title("Reference over two line cycles, tt, model")
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("time (ms)")
    lower.legend(fontsize=7)
    lower.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(target / "line_cycle_tt.png")


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="scripts/plots.py")
    parser.add_argument("--run", default="build/signoff/nowlan_quad/spec", help="spec folder of a sign-off run")
    parser.add_argument("--divider-run", default="build/signoff/divider/spec", help="spec folder of the divider's run")
    parser.add_argument("--mismatch", default="build/mismatch", help="folder of make mc200")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--skip-mismatch", action="store_true", help="keep the 200-sample histogram as it is")
    args = parser.parse_args(argv[1:])
    run, target = Path(args.run), Path(args.out)
    target.mkdir(parents=True, exist_ok=True)
    for step in (transfer, response, startup, line_cycle):
        print(f"plots: {step.__name__}")
        step(run, target)
    print("plots: divider")
    divider(Path(args.divider_run), target)
    if not args.skip_mismatch:
        print("plots: mismatch")
        mismatch(Path(args.mismatch), target)
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    sys.exit(main(sys.argv))
