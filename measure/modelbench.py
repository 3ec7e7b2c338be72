"""Model parameters from block runs at one corner, and the model against the whole multiplier."""

from dataclasses import replace

import numpy as np

from model.equations import FULL_SCALE, MIRROR, thermal_voltage
from model.parameters import Parameters, Transconductor

from .data import DataError, echoed, ngspice_errors, print_figure, read_table

DECKS = ("resistors", "gm", "core", "levels", "out", "noise", "transfer")


def line_fit(x, y):
    """Least-squares slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3 or np.ptp(x) == 0:
        raise DataError("a line fit needs three distinct points or more")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def transconductor_fit(vin, current_a, current_b, r_deg, mirror=MIRROR):
    """Transconductor parameters from its two output currents against its input."""
    slope_a, zero_a = line_fit(vin, current_a)
    slope_b, zero_b = line_fit(vin, current_b)
    if zero_a <= 0 or zero_b <= 0 or slope_a <= 0 or slope_b >= 0:
        raise DataError("transconductor outputs have the wrong sign")
    slope = (slope_a - slope_b) / 2
    return Transconductor(current=(zero_a + zero_b) / 2, gain=slope * r_deg / mirror,
                          current_error=(zero_a - zero_b) / (zero_a + zero_b),
                          gain_error=(slope_a + slope_b) / (slope_a - slope_b))


def diode_slope(x, vgate, ut):
    """n of a diode pair from its gate difference against x = (I_A - I_B) / (I_A + I_B)."""
    x = np.asarray(x, dtype=float)
    if np.any(np.abs(x) >= 1):
        raise DataError("diode drive at or beyond 100%")
    slope, _ = line_fit(2 * ut * np.arctanh(x), vgate)
    if slope <= 0:
        raise DataError("diode pair slope not positive")
    return slope


def pair_slope(vgate, difference, tail, ut):
    """n of a pair from its drain difference against its gate difference, I_tail known."""
    ratio = np.asarray(difference, dtype=float) / tail
    if np.any(np.abs(ratio) >= 1):
        raise DataError("pair difference at or beyond its tail current")
    slope, _ = line_fit(np.asarray(vgate, dtype=float) / (2 * ut), np.arctanh(ratio))
    if slope <= 0:
        raise DataError("pair slope not positive")
    return 1 / slope


def agreement_pct(model, transistors):
    """Largest |model - transistors| in % of FS."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise DataError("model and transistor sweeps differ in length")
    return float(np.max(np.abs(model - transistors))) / FULL_SCALE * 100


def transconductors(path, r_deg):
    """X and Y transconductors from one gm sweep: wrdata pairs of scale and value."""
    rows = np.array(read_table(path, 8))
    vin = rows[:, 0]
    return (transconductor_fit(vin, rows[:, 1], rows[:, 3], r_deg),
            transconductor_fit(vin, rows[:, 5], rows[:, 7], r_deg))


def core_sweep(path):
    """Drive x, quad gate and drains, lower gate and drains from one core sweep.

    The drain currents leave the holding sources, so the table holds them negative.
    """
    rows = np.array(read_table(path, 12))
    return rows[:, 0], (rows[:, 1], -rows[:, 3], -rows[:, 5]), (rows[:, 7], -rows[:, 9], -rows[:, 11])


def z_levels(logs):
    """Z of the two gm sweeps (V), checked against the diode current scales of the core sweeps."""
    z_ref, z_low = echoed(logs["gm"], "z", 2)
    scale_ref, scale_low = echoed(logs["core"], "diode_scale", 2)
    if min(z_ref, z_low, scale_ref, scale_low) <= 0 or z_low >= z_ref:
        raise DataError(f"z of the sweeps out of order: gm {z_ref} {z_low}, core {scale_ref} {scale_low}")
    ratio = z_low / z_ref
    if abs(scale_low / scale_ref - ratio) > 1e-3 * ratio:
        raise DataError(f"core diodes at {scale_low / scale_ref:.6g} of their current, gm at z = {ratio:.6g}")
    return z_ref, z_low


def parameters(corner, temperature, folder, logs):
    """Parameters at Z = VREF from the tables and logs that the block decks wrote in folder."""
    ut = thermal_voltage(temperature)
    r_deg, r_load = echoed(logs["resistors"], "resistors", 2)
    z_ref, _ = z_levels(logs)
    gm_x, gm_y = transconductors(folder / "gm", r_deg)

    # diode pairs and the pairs they drive
    x, (v_quad, quad_p, quad_n), (v_lower, lower_1, lower_2) = core_sweep(folder / "core")
    slope_x_diodes = diode_slope(x, v_quad, ut)
    slope_y_diodes = diode_slope(x, v_lower, ut)
    quad_difference, lower_tail = echoed(logs["core"], "drive", 2)
    slope_quad = pair_slope(v_quad, quad_p - quad_n, quad_difference, ut)
    slope_lower = pair_slope(v_lower, lower_1 - lower_2, lower_tail, ut)

    tail, standing_1, standing_2 = echoed(logs["levels"], "levels", 3)

    # fold: output against drain difference
    rows = np.array(read_table(folder / "out", 2))
    transresistance, fold_offset = line_fit(rows[:, 0], rows[:, 1])

    rows = np.array(read_table(folder / "noise", 2))
    return Parameters(corner=corner, temperature=temperature, z=z_ref, x=gm_x, y=gm_y,
                      slope_x_diodes=slope_x_diodes, slope_quad=slope_quad,
                      slope_y_diodes=slope_y_diodes, slope_lower=slope_lower,
                      tail=tail, standing=(standing_1 + standing_2) / 2,
                      fold=transresistance / r_load, fold_offset=fold_offset,
                      r_deg=r_deg, resistor_ratio=r_load / r_deg,
                      noise_frequency=tuple(rows[:, 0]), noise_density=tuple(rows[:, 1]))


def parameters_z04(p, folder, logs):
    """Parameters at Z = 0.4 V: transconductors and diode pairs from their low-Z sweeps, the rest of p.

    I_EE, I_B, the fold and the pairs that the diodes drive stay on VREF.
    """
    ut = thermal_voltage(p.temperature)
    _, z_low = z_levels(logs)
    gm_x, gm_y = transconductors(folder / "gm_z04", p.r_deg)
    x, (v_quad, _, _), (v_lower, _, _) = core_sweep(folder / "core_z04")
    return replace(p, z=z_low, x=gm_x, y=gm_y,
                   slope_x_diodes=diode_slope(x, v_quad, ut), slope_y_diodes=diode_slope(x, v_lower, ut))


def slope_matches_pct(p):
    """n of each diode pair over n of the pair it drives, less 1 (%): X on the quad, Y on the lower pair."""
    return (p.slope_x_diodes / p.slope_quad - 1) * 100, (p.slope_y_diodes / p.slope_lower - 1) * 100


def file_header(p, date):
    """Comment lines that head a parameter file."""
    return (f"Model parameters of nowlan_quad at {p.corner}, Z = {p.z:.4g} V.",
            "Generated by the model bench (`python3 -m measure.modelbench`), bench model of",
            "`signoff run signoff/nowlan_quad.toml`.",
            f"Run of {date.isoformat()} (UTC).")


def uses_harness(deck):
    """True when the deck instantiates the harness, which brings the top netlist."""
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "harness":
            return True
    return False


def compose(name, header, netlist, root):
    """A deck for one block run: models, cells, top and harness where used, the bench."""
    from .drive import includes_drive
    from .loopgain import without_includes
    parts = [f"* model characterisation: {name}", f".include {header}", f".include {netlist}"]
    deck = (root / "benches" / "model" / f"{name}.sp").read_text()
    if uses_harness(deck):
        parts.append(without_includes((root / "netlist" / "nowlan_quad.spice").read_text()))
        parts.append(without_includes((root / "benches" / "harness.spice").read_text()))
    if includes_drive(deck.splitlines()):
        parts.append(".include drive.spice")
    parts.append(without_includes(deck))
    return "\n".join(parts) + "\n"


def run(name, folder, header, netlist, root):
    """Run one block deck in folder and return its log."""
    import subprocess
    deck = folder / f"{name}.sp"
    deck.write_text(compose(name, header, netlist, root))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = ngspice_errors(log)
    if result.returncode != 0 or errors:
        raise DataError(f"{name}: ngspice failed ({errors[0] if errors else result.returncode}), see {folder / name}.log")
    return log


def main(argv=None):
    import argparse
    import datetime
    import os
    from pathlib import Path

    from model.equations import output
    from model.linecycle import LEVELS, reference, thd_pct
    from model.parameters import write

    parser = argparse.ArgumentParser(prog="python3 -m measure.modelbench")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's noise sequence")
    args = parser.parse_args(argv)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not header or not netlist or not corner or temperature is None:
        raise DataError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_TEMP must be set")
    try:
        temperature = float(temperature)
    except ValueError:
        raise DataError(f"SIGNOFF_TEMP={temperature} is not a number") from None
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/modelbench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = str(Path(header).resolve())
    netlist = str(Path(netlist).resolve())

    # block runs on the drive of the whole multiplier's operating point, then the parameters
    from .drive import write_drive
    print(f"modelbench: operating point at {corner}", flush=True)
    write_drive(folder, header, netlist, root)
    logs = {}
    for name in DECKS:
        print(f"modelbench: {name} at {corner}", flush=True)
        logs[name] = run(name, folder, header, netlist, root)
    p = parameters(corner, temperature, folder, logs)
    p_z04 = parameters_z04(p, folder, logs)
    date = datetime.datetime.now(datetime.timezone.utc).date()
    write(folder / "parameters.toml", p, file_header(p, date))
    write(folder / "parameters_z04.toml", p_z04, file_header(p_z04, date))

    # model against the whole multiplier at Y = +FS
    rows = np.array(read_table(folder / "transfer", 6))
    vx, vy, transistors = rows[:, 1], rows[:, 3], rows[:, 5]
    predicted = output(vx, vy, p)
    np.savetxt(folder / "agreement.txt", np.column_stack([vx, transistors, predicted]),
               header="vx transistors model (V)")

    x_match, y_match = slope_matches_pct(p)
    x_match_z04, y_match_z04 = slope_matches_pct(p_z04)
    print_figure("slope_x_diodes", p.slope_x_diodes)
    print_figure("slope_quad", p.slope_quad)
    print_figure("slope_y_diodes", p.slope_y_diodes)
    print_figure("slope_lower", p.slope_lower)
    print_figure("x_slope_match_pct", x_match)
    print_figure("y_slope_match_pct", y_match)
    print_figure("slope_x_diodes_z04", p_z04.slope_x_diodes)
    print_figure("slope_y_diodes_z04", p_z04.slope_y_diodes)
    print_figure("x_slope_match_z04_pct", x_match_z04)
    print_figure("y_slope_match_z04_pct", y_match_z04)
    print_figure("gm_gain_x", p.x.gain)
    print_figure("gm_gain_y", p.y.gain)
    print_figure("tail_ua", p.tail * 1e6)
    print_figure("fold_gain", p.fold)
    print_figure("resistor_ratio", p.resistor_ratio)
    print_figure("agreement_pct", agreement_pct(predicted, transistors))
    for name, level in LEVELS:
        time, _, ref = reference(p, level, seed=args.seed)
        print_figure(f"thd_pct_{name}", thd_pct(time, ref))
    for name, level in LEVELS:
        time, _, ref = reference(p_z04, level, seed=args.seed)
        print_figure(f"thd_pct_z04_{name}", thd_pct(time, ref))
    return 0


if __name__ == "__main__":
    import sys
    try:
        sys.exit(main())
    except (DataError, ValueError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        sys.exit(1)
