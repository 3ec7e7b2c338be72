"""Known answers of the model bench's fits."""

import datetime
from dataclasses import replace

import numpy as np
import pytest

from measure import modelbench
from measure import data
from measure.data import DataError
from model import parameters as parameter_file
from model.equations import thermal_voltage

UT = thermal_voltage(27.0)


def test_echoed_reads_one_line():
    log = "levels = 1.9e-05 5.7E-06 5.7e-06\nother = 1\n"
    assert data.echoed(log, "levels", 3) == [1.9e-05, 5.7e-06, 5.7e-06]


@pytest.mark.parametrize("log", ["", "levels = 1 2\n", "levels = 1 2 x\n", "levels = 1 2 3\nlevels = 1 2 3\n",
                                 "levels = 1 nan 3\n"])
def test_echoed_fails_on_a_missing_or_garbled_line(log):
    with pytest.raises(DataError):
        data.echoed(log, "levels", 3)


def test_transconductor_fit_recovers_known_outputs():
    # I_O 19 uA split by +1%, 2 a / R_DEG with a = 0.99 split by -0.5%
    vin = np.linspace(-1, 1, 21)
    slope = 2 * 0.99 / 125e3
    current_a = 19e-6 * 1.01 + slope * 0.995 * vin
    current_b = 19e-6 * 0.99 - slope * 1.005 * vin
    gm = modelbench.transconductor_fit(vin, current_a, current_b, 125e3)
    assert gm.current == pytest.approx(19e-6, rel=1e-9)
    assert gm.gain == pytest.approx(0.99, rel=1e-9)
    assert gm.current_error == pytest.approx(0.01, rel=1e-6)
    assert gm.gain_error == pytest.approx(-0.005, rel=1e-6)

    # outputs swapped: the wrong sign fails
    with pytest.raises(DataError):
        modelbench.transconductor_fit(vin, current_b, current_a, 125e3)


def test_diode_slope_recovers_n():
    x = np.linspace(-0.9, 0.9, 37)
    for n in (2.1, 4.2):
        assert modelbench.diode_slope(x, 2 * n * UT * np.arctanh(x) + 1e-3, UT) == pytest.approx(n, rel=1e-9)
    with pytest.raises(DataError):
        modelbench.diode_slope(x, -2 * 2.1 * UT * np.arctanh(x), UT)
    with pytest.raises(DataError):
        modelbench.diode_slope(np.linspace(-1, 1, 5), np.zeros(5), UT)


def test_pair_slope_recovers_n():
    vgate = np.linspace(-0.2, 0.2, 41)
    for n in (2.2, 1.1):
        assert modelbench.pair_slope(vgate, 20e-6 * np.tanh(vgate / (2 * n * UT)), 20e-6, UT) == pytest.approx(n)
    with pytest.raises(DataError):
        modelbench.pair_slope(vgate, 20e-6 * np.tanh(vgate / (2 * 2.2 * UT)), 10e-6, UT)
    with pytest.raises(DataError):
        modelbench.pair_slope(vgate, -20e-6 * np.tanh(vgate / (2 * 2.2 * UT)), 20e-6, UT)


def test_agreement_takes_the_largest_difference_in_either_order():
    transistors = np.zeros(3)
    assert modelbench.agreement_pct([0.003, -0.005, 0.0], transistors) == pytest.approx(0.5)
    assert modelbench.agreement_pct([-0.005, 0.003, 0.0], transistors) == pytest.approx(0.5)
    assert modelbench.agreement_pct([0.0, 0.003, -0.005], transistors) == pytest.approx(0.5)
    with pytest.raises(DataError):
        modelbench.agreement_pct([0.0, 0.1], transistors)


def write_gm(path, current, gain=0.99, vin_max=1.0):
    vin = np.linspace(-vin_max, vin_max, 21)
    slope = 2 * gain / 125e3
    a, b = current + slope * vin, current - slope * vin
    np.savetxt(path, np.column_stack([vin, a, vin, b, vin, 2 * a, vin, 2 * b]))


def write_core(path, n_x_diodes, n_y_diodes, n_quad=2.18, n_lower=2.17):
    x = np.linspace(-0.9, 0.9, 37)
    v_x = 2 * n_x_diodes * UT * np.arctanh(x)
    v_y = 2 * n_y_diodes * UT * np.arctanh(x)
    quad = 20e-6 * np.tanh(v_x / (2 * n_quad * UT))
    lower = 18e-6 * np.tanh(v_y / (2 * n_lower * UT))
    # drain currents leave the holding sources, so the tables hold them negative
    np.savetxt(path, np.column_stack([x, v_x, x, -(25e-6 + quad) / 2, x, -(25e-6 - quad) / 2,
                                      x, v_y, x, -(19e-6 + lower) / 2, x, -(19e-6 - lower) / 2]))


def write_tables(folder, n_diodes=2.19, n_quad=2.18, low_z_diodes=(2.21, 2.24)):
    """Block tables with known parameters, in the columns that the decks write.

    The Z = 0.4 V sweeps run the transconductors at a third of their current and the diodes at
    low_z_diodes (X, Y), with the quad and lower pair as at VREF.
    """
    write_gm(folder / "gm", 19e-6)
    write_gm(folder / "gm_z04", 19e-6 / 3, gain=0.98, vin_max=1 / 3)
    write_core(folder / "core", n_diodes, 2.14, n_quad=n_quad)
    write_core(folder / "core_z04", *low_z_diodes, n_quad=n_quad)
    difference = np.linspace(-16e-6, 16e-6, 33)
    np.savetxt(folder / "out", np.column_stack([difference, 75e3 * 1.01 * difference]))
    np.savetxt(folder / "noise", [[10, 3e-6], [1e3, 5e-7], [1e5, 3e-7]])
    return {"resistors": "resistors = 125000 75000\n", "levels": "levels = 1.9e-05 5.7e-06 5.8e-06\n",
            "gm": "z = 1.2 0.4\n", "core": "drive = 2e-05 1.8e-05\ndiode_scale = 1 0.333333\n"}


def test_parameters_from_known_tables(tmp_path):
    p = modelbench.parameters("tt", 27.0, tmp_path, write_tables(tmp_path))
    assert p.z == pytest.approx(1.2)
    assert p.x.gain == pytest.approx(0.99)
    assert p.x.current == pytest.approx(19e-6)
    assert p.y.current == pytest.approx(38e-6)
    assert p.slope_x_diodes == pytest.approx(2.19)
    assert p.slope_quad == pytest.approx(2.18)
    assert p.slope_y_diodes == pytest.approx(2.14)
    assert p.slope_lower == pytest.approx(2.17)
    assert p.tail == pytest.approx(19e-6)
    assert p.standing == pytest.approx(5.75e-6)
    assert p.fold == pytest.approx(1.01)
    assert p.resistor_ratio == pytest.approx(0.6)
    assert p.noise_density == (3e-6, 5e-7, 3e-7)


def test_parameters_follow_the_drive_that_the_deck_echoed(tmp_path):
    # the quad table was made with 20 uA of difference: twice that reads a much larger n,
    # half of it puts the drain difference beyond the drive, and no drive line fails
    logs = write_tables(tmp_path)
    logs["core"] = "drive = 4e-05 1.8e-05\ndiode_scale = 1 0.333333\n"
    assert modelbench.parameters("tt", 27.0, tmp_path, logs).slope_quad > 1.5 * 2.18
    logs["core"] = "drive = 1e-05 1.8e-05\ndiode_scale = 1 0.333333\n"
    with pytest.raises(DataError):
        modelbench.parameters("tt", 27.0, tmp_path, logs)
    logs["core"] = "levels = 1\ndiode_scale = 1 0.333333\n"
    with pytest.raises(DataError):
        modelbench.parameters("tt", 27.0, tmp_path, logs)


@pytest.mark.parametrize("low_z_diodes", [(2.21, 2.24), (2.24, 2.21)])
def test_low_z_parameters_from_known_tables(tmp_path, low_z_diodes):
    logs = write_tables(tmp_path, low_z_diodes=low_z_diodes)
    p = modelbench.parameters("tt", 27.0, tmp_path, logs)
    low = modelbench.parameters_z04(p, tmp_path, logs)
    print(f"diodes at z = 1/3: X {low.slope_x_diodes:.4f}, Y {low.slope_y_diodes:.4f}")

    # diodes and transconductors from the low-Z sweeps
    assert low.z == pytest.approx(0.4)
    assert (low.slope_x_diodes, low.slope_y_diodes) == pytest.approx(low_z_diodes, rel=1e-9)
    assert low.x.current == pytest.approx(19e-6 / 3, rel=1e-9)
    assert low.y.current == pytest.approx(38e-6 / 3, rel=1e-9)
    assert low.x.gain == pytest.approx(0.98, rel=1e-9)

    # the rest from VREF, untouched
    assert (p.slope_x_diodes, p.slope_y_diodes) == pytest.approx((2.19, 2.14), rel=1e-9)
    assert (low.slope_quad, low.slope_lower) == (p.slope_quad, p.slope_lower)
    assert (low.tail, low.standing, low.fold, low.r_deg, low.noise_density) == \
        (p.tail, p.standing, p.fold, p.r_deg, p.noise_density)

    # slope matches against the pairs driven at VREF
    x_match, y_match = modelbench.slope_matches_pct(low)
    assert x_match == pytest.approx((low_z_diodes[0] / 2.18 - 1) * 100, rel=1e-6)
    assert y_match == pytest.approx((low_z_diodes[1] / 2.17 - 1) * 100, rel=1e-6)


def test_slope_matches_keep_their_sign(tmp_path):
    p = modelbench.parameters("tt", 27.0, tmp_path, write_tables(tmp_path))
    high = replace(p, slope_x_diodes=2.2, slope_quad=2.0, slope_y_diodes=2.0, slope_lower=2.5)
    low = replace(p, slope_x_diodes=2.0, slope_quad=2.2, slope_y_diodes=2.5, slope_lower=2.0)
    assert modelbench.slope_matches_pct(high) == pytest.approx((10.0, -20.0))
    assert modelbench.slope_matches_pct(low) == pytest.approx((100 * (2.0 / 2.2 - 1), 25.0))


@pytest.mark.parametrize("gm_log, core_log", [
    ("", "drive = 2e-05 1.8e-05\ndiode_scale = 1 0.333333\n"),
    ("z = 1.2\n", "drive = 2e-05 1.8e-05\ndiode_scale = 1 0.333333\n"),
    ("z = 1.2 low\n", "drive = 2e-05 1.8e-05\ndiode_scale = 1 0.333333\n"),
    ("z = 0.4 1.2\n", "drive = 2e-05 1.8e-05\ndiode_scale = 0.333333 1\n"),
    ("z = 1.2 -0.4\n", "drive = 2e-05 1.8e-05\ndiode_scale = 1 -0.333333\n"),
    ("z = 1.2 0.4\n", "drive = 2e-05 1.8e-05\n"),
    ("z = 1.2 0.4\n", "drive = 2e-05 1.8e-05\ndiode_scale = 1 0.666667\n"),
    ("z = 1.2 0.8\n", "drive = 2e-05 1.8e-05\ndiode_scale = 1 0.333333\n"),
])
def test_missing_or_inconsistent_z_fails(tmp_path, gm_log, core_log):
    logs = write_tables(tmp_path)
    logs["gm"], logs["core"] = gm_log, core_log
    with pytest.raises(DataError):
        modelbench.parameters("tt", 27.0, tmp_path, logs)


def test_file_header_carries_the_run(tmp_path):
    p = modelbench.parameters("ss_hot", 27.0, tmp_path, write_tables(tmp_path))
    header = modelbench.file_header(p, datetime.date(2026, 12, 25))
    print("\n".join(header))
    assert "ss_hot, Z = 1.2 V" in header[0]
    assert any("python3 -m measure.modelbench" in line for line in header)
    assert header[-1] == "Run of 2026-12-25 (UTC)."
    parameter_file.write(tmp_path / "p.toml", p, header)
    assert parameter_file.read(tmp_path / "p.toml") == p


def both_sets(folder, logs):
    p = modelbench.parameters("tt", 27.0, folder, logs)
    return p, modelbench.parameters_z04(p, folder, logs)


@pytest.mark.parametrize("missing", ["gm", "gm_z04", "core", "core_z04", "out", "noise"])
def test_parameters_fail_on_a_missing_table(tmp_path, missing):
    logs = write_tables(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(DataError):
        both_sets(tmp_path, logs)


@pytest.mark.parametrize("table, text", [("core", "1 2 3\n"), ("core_z04", "1 2 3\n"), ("gm_z04", ""),
                                         ("gm_z04", "0 1e-6 0 1e-6 0 1e-6 0 x\n" * 5)])
def test_parameters_fail_on_a_garbled_table(tmp_path, table, text):
    logs = write_tables(tmp_path)
    (tmp_path / table).write_text(text)
    with pytest.raises(DataError):
        both_sets(tmp_path, logs)


def test_swapped_low_z_outputs_fail(tmp_path):
    logs = write_tables(tmp_path)
    rows = np.loadtxt(tmp_path / "gm_z04")
    np.savetxt(tmp_path / "gm_z04", rows[:, [0, 3, 2, 1, 4, 7, 6, 5]])
    with pytest.raises(DataError):
        both_sets(tmp_path, logs)


def test_harness_decks_bring_the_top(tmp_path):
    assert modelbench.uses_harness("xh vdd vdd xd yd outp outn harness\n")
    assert not modelbench.uses_harness("* harness\nxgm vdd 0 pb pc inp inn ax bx gm\n")


def test_bench_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(DataError):
        modelbench.main([])


def test_a_failing_simulation_fails(tmp_path):
    root = tmp_path / "root"
    (root / "benches" / "model").mkdir(parents=True)
    (root / "benches" / "model" / "broken.sp").write_text(
        "* broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(DataError):
        modelbench.run("broken", folder, str(tmp_path / "empty.spice"), str(tmp_path / "empty.spice"), root)
