"""Known answers of the model bench's fits."""

import numpy as np
import pytest

from measure import modelbench
from measure import data
from measure.data import DataError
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


def write_tables(folder, n_diodes=2.19, n_quad=2.18):
    """Block tables with known parameters, in the columns that the decks write."""
    vin = np.linspace(-1, 1, 21)
    slope = 2 * 0.99 / 125e3
    a, b = 19e-6 + slope * vin, 19e-6 - slope * vin
    np.savetxt(folder / "gm", np.column_stack([vin, a, vin, b, vin, a, vin, b]))
    x = np.linspace(-0.9, 0.9, 37)
    v_x = 2 * n_diodes * UT * np.arctanh(x)
    v_y = 2 * 2.14 * UT * np.arctanh(x)
    quad = 20e-6 * np.tanh(v_x / (2 * n_quad * UT))
    lower = 18e-6 * np.tanh(v_y / (2 * 2.17 * UT))
    # drain currents leave the holding sources, so the tables hold them negative
    np.savetxt(folder / "core", np.column_stack([x, v_x, x, -(25e-6 + quad) / 2, x, -(25e-6 - quad) / 2,
                                                 x, v_y, x, -(19e-6 + lower) / 2, x, -(19e-6 - lower) / 2]))
    difference = np.linspace(-16e-6, 16e-6, 33)
    np.savetxt(folder / "out", np.column_stack([difference, 75e3 * 1.01 * difference]))
    np.savetxt(folder / "noise", [[10, 3e-6], [1e3, 5e-7], [1e5, 3e-7]])
    return {"resistors": "resistors = 125000 75000\n", "levels": "levels = 1.9e-05 5.7e-06 5.8e-06\n",
            "core": "drive = 2e-05 1.8e-05\n"}


def test_parameters_from_known_tables(tmp_path):
    p = modelbench.parameters("tt", 27.0, tmp_path, write_tables(tmp_path))
    assert p.x.gain == pytest.approx(0.99)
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
    logs["core"] = "drive = 4e-05 1.8e-05\n"
    assert modelbench.parameters("tt", 27.0, tmp_path, logs).slope_quad > 1.5 * 2.18
    logs["core"] = "drive = 1e-05 1.8e-05\n"
    with pytest.raises(DataError):
        modelbench.parameters("tt", 27.0, tmp_path, logs)
    logs["core"] = "levels = 1\n"
    with pytest.raises(DataError):
        modelbench.parameters("tt", 27.0, tmp_path, logs)


@pytest.mark.parametrize("missing", ["gm", "core", "out", "noise"])
def test_parameters_fail_on_a_missing_table(tmp_path, missing):
    logs = write_tables(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(DataError):
        modelbench.parameters("tt", 27.0, tmp_path, logs)


def test_parameters_fail_on_a_garbled_table(tmp_path):
    logs = write_tables(tmp_path)
    (tmp_path / "core").write_text("1 2 3\n")
    with pytest.raises(DataError):
        modelbench.parameters("tt", 27.0, tmp_path, logs)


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
