"""gm/ID and slope-factor measurement on synthetic sweeps"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "gmid.py"
spec = importlib.util.spec_from_file_location("gmid", SCRIPT)
gmid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid)


def exponential(n, temp=27.0, start=0.2, stop=1.0, step=1e-3, saturation=1e-15):
    vgs = np.arange(start, stop, step)
    return vgs, saturation * np.exp(vgs / (n * gmid.thermal_voltage(temp)))


# slope factor

@pytest.mark.parametrize("n", [1.1, 1.4, 2.2])
@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_known_slope_factor(n, temp):
    print(f"gmid test: exponential sweep, n = {n} at {temp} C")
    vgs, current = exponential(n, temp)
    at = np.geomspace(current[20], current[-20], 5)
    measured = gmid.slope_factor(gmid.gm_over_id(vgs, current, at), temp)
    assert np.all(np.abs(measured / n - 1.0) < 0.005)


def test_factor_of_two_is_caught():
    steep = exponential(1.1)
    shallow = exponential(2.2)
    n_steep = float(gmid.slope_factor(gmid.gm_over_id(*steep, 1e-9)[0], 27.0))
    n_shallow = float(gmid.slope_factor(gmid.gm_over_id(*shallow, 1e-9)[0], 27.0))
    assert n_shallow / n_steep == pytest.approx(2.0, rel=0.005)
    assert n_shallow == pytest.approx(2.2, rel=0.005)


def test_gm_over_id_value():
    vgs, current = exponential(2.0)
    expected = 1.0 / (2.0 * gmid.thermal_voltage(27.0))
    assert gmid.gm_over_id(vgs, current, 1e-9)[0] == pytest.approx(expected, rel=0.005)


# slope match and gain

def test_slope_match_sign_and_order():
    assert gmid.slope_match(2.2, 2.0) == pytest.approx(10.0)
    assert gmid.slope_match(2.0, 2.2) == pytest.approx(-100.0 / 11.0)
    assert gmid.slope_match(2.1, 2.1) == pytest.approx(0.0)


def test_slope_match_from_sweeps():
    diode = exponential(2.2)
    driven = exponential(2.0)
    n_diode = gmid.slope_factor(gmid.gm_over_id(*diode, 1e-9), 27.0)
    n_driven = gmid.slope_factor(gmid.gm_over_id(*driven, 1e-9), 27.0)
    assert float(gmid.slope_match(n_diode, n_driven)[0]) == pytest.approx(10.0, abs=0.1)
    assert float(gmid.slope_match(n_driven, n_diode)[0]) == pytest.approx(-9.09, abs=0.1)


def test_gain_change_is_product_of_ratios():
    assert gmid.gain_change([0.0, 0.0], [1.0, 2.0]) == pytest.approx(100.0 * (1.01 * 1.02 - 1.0))
    assert gmid.gain_change([1.0, -1.0], [1.0, -1.0]) == pytest.approx(0.0)
    assert gmid.gain_change([2.0, 0.0], [0.0, 0.0]) == pytest.approx(100.0 * (1.0 / 1.02 - 1.0))


def test_exponential_core_is_exact():
    print("gmid test: large-signal core on one exponential law")
    unit = gmid.Unit(*exponential(2.2, stop=1.6))
    for z in (gmid.Z_FULL, gmid.Z_LOW):
        gain, nonlinearity = gmid.transfer_errors(unit, unit, 1.0, z)
        assert abs(gain) < 1e-6 and nonlinearity < 1e-6


# sweeps that must fail

def test_missing_sweep(tmp_path):
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(tmp_path / "sweep_tt")


def test_empty_sweep(tmp_path):
    path = tmp_path / "sweep_tt"
    path.write_text("")
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(path)


def test_unparsed_sweep(tmp_path):
    path = tmp_path / "sweep_tt"
    path.write_text("0.2 1e-9 1e-9\n0.201 nonsense 1e-9\n")
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(path)


def test_short_sweep():
    vgs, current = exponential(2.2)
    with pytest.raises(gmid.SweepError):
        gmid.gm_over_id(vgs[:10], current[:10], current[5])


def test_sweep_short_of_the_current():
    vgs, current = exponential(2.2)
    with pytest.raises(gmid.SweepError):
        gmid.gm_over_id(vgs, current, current[-1] * 3.0)
    with pytest.raises(gmid.SweepError):
        gmid.gm_over_id(vgs, current, current[0] / 3.0)


def test_non_monotonic_sweep():
    vgs, current = exponential(2.2)
    current = current.copy()
    current[300] = current[298]
    with pytest.raises(gmid.SweepError):
        gmid.gm_over_id(vgs, current, current[100])
    with pytest.raises(gmid.SweepError):
        gmid.gm_over_id(vgs[::-1], current[::-1], current[100])


def test_negative_current_fails():
    vgs, current = exponential(2.2)
    with pytest.raises(gmid.SweepError):
        gmid.gm_over_id(vgs, current - current[10], current[100])
