"""Known answers of the line-cycle model."""

import math
import re
from pathlib import Path
from dataclasses import replace

import numpy as np
import pytest
from scipy.integrate import quad

from model import equations, linecycle, parameters
from model.__main__ import main as model_main
from model.parameters import ParameterError, Parameters, Transconductor

M = 2 / (125e3 * 19.2e-6)       # x at 1 V: MIRROR / (R_DEG I_O)


def ideal_parameters(**changes):
    """Parameters whose product is exactly Vx * Vy."""
    gm = Transconductor(current=19.2e-6, gain=1.0, current_error=0.0, gain_error=0.0)
    p = Parameters(corner="tt", temperature=27.0, z=1.2, x=gm, y=gm, slope_x_diodes=2.15, slope_quad=2.15,
                   slope_y_diodes=2.15, slope_lower=2.15, tail=19.2e-6, standing=5.76e-6, fold=1.0,
                   fold_offset=0.0, r_deg=125e3, resistor_ratio=1 / (125e3 * 19.2e-6 * M * M),
                   noise_frequency=(10.0, 1e6), noise_density=(0.0, 0.0))
    return replace(p, **changes)


def test_ideal_parameters_give_the_exact_product():
    vx, vy = np.meshgrid(np.linspace(-1, 1, 21), np.linspace(-1, 1, 21))
    assert np.max(np.abs(equations.output(vx, vy, ideal_parameters()) - vx * vy)) < 1e-12


def test_ideal_parameters_give_no_distortion_without_noise():
    time, _, ref = linecycle.reference(ideal_parameters(), 1.0, with_noise=False)
    assert linecycle.thd_pct(time, ref) < 1e-9


def test_ideal_parameters_give_the_noise_floor():
    # white density S: each harmonic bin holds S / T of power against A^2 / 2 for the fundamental
    density = 1e-4
    p = ideal_parameters(noise_density=(density, density))
    time, _, ref = linecycle.reference(p, 1.0)
    record = linecycle.CYCLES / linecycle.LINE_HZ
    floor = 100 * math.sqrt((linecycle.HARMONICS - 1) * density ** 2 / record / 0.5)
    print(f"noise floor {floor:.4f}%, model {linecycle.thd_pct(time, ref):.4f}%")
    assert linecycle.thd_pct(time, ref) == pytest.approx(floor, rel=0.3)

    # twice the density, the same seed: twice the THD
    time, _, louder = linecycle.reference(replace(p, noise_density=(2 * density, 2 * density)), 1.0)
    assert linecycle.thd_pct(time, louder) == pytest.approx(2 * linecycle.thd_pct(time, ref), rel=1e-3)


def test_noise_is_seeded():
    p = ideal_parameters(noise_density=(1e-5, 1e-5))
    first = linecycle.noise(p, 1000, 1e5, seed=3)
    assert np.array_equal(first, linecycle.noise(p, 1000, 1e5, seed=3))
    assert not np.array_equal(first, linecycle.noise(p, 1000, 1e5, seed=4))


def diode_mismatch_output(ratio, vx):
    # X diodes ratio times the quad's n, Y ideal: Vy * tanh(ratio atanh(M Vx)) / M
    return np.tanh(ratio * np.arctanh(M * vx)) / M


@pytest.mark.parametrize("ratio", [1.02, 0.98, 1.04])
def test_diode_slope_above_the_quad_gives_the_predicted_gain(ratio):
    p = ideal_parameters(slope_x_diodes=2.15 * ratio)
    vx = np.linspace(-1, 1, 41)
    assert np.max(np.abs(equations.output(vx, 1.0, p) - diode_mismatch_output(ratio, vx))) < 1e-12

    # small-signal gain is the ratio; at full scale the error has the ratio's sign
    assert equations.output(1e-4, 1.0, p) / 1e-4 == pytest.approx(ratio, rel=1e-6)
    assert np.sign(equations.output(1.0, 1.0, p) - 1.0) == np.sign(ratio - 1)


def fourier_thd(ratio):
    """THD of the line current sign(sin) * tanh(ratio atanh(M |sin|)) from its Fourier series."""
    def line(theta):
        return np.tanh(ratio * np.arctanh(M * np.sin(theta)))

    def coefficient(h):
        return 2 / np.pi * quad(lambda theta: line(theta) * np.sin(h * theta), 0, np.pi, limit=200)[0]

    harmonics = [coefficient(h) for h in range(3, linecycle.HARMONICS + 1, 2)]
    return 100 * math.sqrt(sum(b * b for b in harmonics)) / coefficient(1)


@pytest.mark.parametrize("ratio", [1.02, 0.98, 1.04])
def test_diode_slope_above_the_quad_gives_the_predicted_distortion(ratio):
    p = ideal_parameters(slope_x_diodes=2.15 * ratio)
    time, _, ref = linecycle.reference(p, 1.0, with_noise=False)
    expected = fourier_thd(ratio)
    print(f"n_D / n_Q = {ratio}: THD {linecycle.thd_pct(time, ref):.4f}%, Fourier series {expected:.4f}%")
    assert linecycle.thd_pct(time, ref) == pytest.approx(expected, rel=0.01)


def test_distortion_separates_twice_the_slope_error():
    thd = {}
    for ratio in (1.02, 1.04):
        time, _, ref = linecycle.reference(ideal_parameters(slope_x_diodes=2.15 * ratio), 1.0, with_noise=False)
        thd[ratio] = linecycle.thd_pct(time, ref)
    assert thd[1.04] > 1.6 * thd[1.02]


def test_mirror_error_gives_the_predicted_offset():
    # X currents split by e at zero input: x = e, y = M, output e / M
    for error in (0.01, -0.02):
        gm = Transconductor(current=19.2e-6, gain=1.0, current_error=error, gain_error=0.0)
        assert equations.output(0.0, 1.0, ideal_parameters(x=gm)) == pytest.approx(error / M, rel=1e-9)


def test_standing_current_cancels():
    vx = np.linspace(-1, 1, 11)
    assert np.allclose(equations.output(vx, 0.7, ideal_parameters(standing=20e-6)), 0.7 * vx, atol=1e-12)


def low_z_parameters(**changes):
    """Ideal parameters at Z = 0.4 V: transconductor currents a third, the rest on VREF."""
    third = Transconductor(current=19.2e-6 / 3, gain=1.0, current_error=0.0, gain_error=0.0)
    return ideal_parameters(**{"z": 0.4, "x": third, "y": third, **changes})


def test_low_z_gives_the_exact_quotient():
    # 1.2 Vx Vy VREF / Z^2 = 9 Vx Vy at Z = 0.4 V, inputs within FS / 3
    vx, vy = np.meshgrid(np.linspace(-1 / 3, 1 / 3, 21), np.linspace(-1 / 3, 1 / 3, 21))
    quotient = 1.2 * vx * vy * 1.2 / 0.4 ** 2
    assert np.max(np.abs(equations.output(vx, vy, low_z_parameters()) - quotient)) < 1e-12


def quotient_error(p, vy):
    """Largest error of the reference's X and output against the divider at Z = 0.4 V, or None when it fails."""
    time = np.arange(20000) / 1e5
    vx = np.abs(np.sin(2 * np.pi * 50 * time)) / 3
    quotient = 1.2 * vx * (vy / 3) * 1.2 / 0.4 ** 2
    try:
        _, model_vx, ref = linecycle.reference(p, vy, with_noise=False)
    except ValueError:
        return None
    return max(np.max(np.abs(model_vx - vx)), np.max(np.abs(ref - quotient)))


@pytest.mark.parametrize("vy", [1.0, 0.5, -0.1])
def test_reference_scales_x_and_y_by_z(vy):
    print(f"Y = {vy}: reference at Z = 0.4 V against the quotient")
    assert quotient_error(low_z_parameters(), vy) < 1e-12

    # Z read twice too high, too low or with its sign swapped misses the quotient
    for z in (0.8, 0.2, -0.4):
        error = quotient_error(low_z_parameters(z=z), vy)
        assert error is None or error > 1e-3 * abs(vy)


def test_low_z_gives_no_distortion_without_noise():
    time, vx, ref = linecycle.reference(low_z_parameters(), 1.0, with_noise=False)
    assert np.max(vx) == pytest.approx(1 / 3, rel=1e-6)
    assert linecycle.thd_pct(time, ref) < 1e-9


@pytest.mark.parametrize("ratio", [1.02, 0.98])
def test_low_z_distortion_follows_the_diodes_as_at_vref(ratio):
    # x = 2 a Vin / (R_DEG I_O) is the same at both Z, so one slope error gives one THD
    thd = {}
    for name, p in (("vref", ideal_parameters()), ("z04", low_z_parameters())):
        time, _, ref = linecycle.reference(replace(p, slope_x_diodes=2.15 * ratio), 1.0, with_noise=False)
        thd[name] = linecycle.thd_pct(time, ref)
    print(f"n_D / n_Q = {ratio}: THD {thd['vref']:.4f}% at VREF, {thd['z04']:.4f}% at Z = 0.4 V")
    assert thd["z04"] == pytest.approx(thd["vref"], rel=1e-9)
    assert thd["z04"] == pytest.approx(fourier_thd(ratio), rel=0.01)


def test_known_distortion_reads_right():
    # sin + 0.1 sin^3 = 1.075 sin - 0.025 sin 3wt
    time = np.arange(20000) / 1e5
    magnitude = np.abs(np.sin(2 * np.pi * 50 * time))
    assert linecycle.thd_pct(time, magnitude + 0.1 * magnitude ** 3) == pytest.approx(100 * 0.025 / 1.075, rel=1e-6)
    assert linecycle.thd_pct(time, magnitude) < 1e-9


def test_short_record_fails():
    with pytest.raises(ValueError):
        linecycle.thd_pct(np.arange(100) / 1e5, np.ones(100))


def test_input_beyond_range_fails():
    with pytest.raises(ValueError):
        equations.output(3.0, 0.0, ideal_parameters())


def test_parameter_file_round_trip(tmp_path):
    p = ideal_parameters(noise_frequency=(10.0, 100.0, 1e3), noise_density=(3e-6, 1e-6, 5e-7))
    parameters.write(tmp_path / "p.toml", p)
    assert parameters.read(tmp_path / "p.toml") == p
    low = low_z_parameters()
    parameters.write(tmp_path / "low.toml", low, ("Generated by the model bench.", "Run of 2026-12-25 (UTC)."))
    text = (tmp_path / "low.toml").read_text()
    assert text.startswith("# Generated by the model bench.\n# Run of 2026-12-25 (UTC).\n")
    assert parameters.read(tmp_path / "low.toml") == low


def test_comment_with_a_line_break_fails(tmp_path):
    with pytest.raises(ValueError):
        parameters.write(tmp_path / "p.toml", ideal_parameters(), ("one\nz = 2",))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        parameters.read(tmp_path / "none.toml")
    assert model_main([str(tmp_path / "none.toml")]) == 1


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("slope_quad = ", "slope_quadrant = "),
    lambda text: text.replace("tail = ", "tail = 'high' #"),
    lambda text: text.replace("[y]", "[why]"),
    lambda text: text.replace("fold = 1.0", "fold = -1.0"),
    lambda text: text.replace("noise_density = [", "noise_density = [1.0, "),
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("=", ":", 1),
    lambda text: re.sub(r"(?m)^z = .*\n", "", text),
    lambda text: re.sub(r"(?m)^z = ", "z = 'low' #", text),
    lambda text: re.sub(r"(?m)^z = ", "z = -", text),
    lambda text: re.sub(r"(?m)^z = .*$", "z = 0.0", text),
    lambda text: re.sub(r"(?m)^z = .*$", "z = nan", text),
])
def test_garbled_parameter_file_fails(tmp_path, edit):
    parameters.write(tmp_path / "p.toml", ideal_parameters())
    path = tmp_path / "p.toml"
    path.write_text(edit(path.read_text()))
    with pytest.raises(ParameterError):
        parameters.read(path)


def test_command_prints_each_level(tmp_path, capsys):
    parameters.write(tmp_path / "p.toml", ideal_parameters(slope_x_diodes=2.15 * 1.02))
    assert model_main([str(tmp_path / "p.toml")]) == 0
    printed = capsys.readouterr().out
    for name in ("fs", "half", "tenth"):
        assert f"thd_pct_{name}_z1.2 = " in printed


def printed_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
            if line.startswith("thd_pct_")}


def test_command_prints_every_file(tmp_path, capsys):
    # X diodes 2% and 4% above the quad, one file at each Z: THD 2% : 4% in either order of the files
    parameters.write(tmp_path / "vref.toml", ideal_parameters(slope_x_diodes=2.15 * 1.02))
    parameters.write(tmp_path / "low.toml", low_z_parameters(corner="ss_hot", slope_x_diodes=2.15 * 1.04))
    for order in ((tmp_path / "vref.toml", tmp_path / "low.toml"), (tmp_path / "low.toml", tmp_path / "vref.toml")):
        assert model_main([str(path) for path in order]) == 0
        printed = capsys.readouterr().out
        print(printed)
        assert "tt at Z = 1.2 V" in printed and "ss_hot at Z = 0.4 V" in printed
        figures = printed_figures(printed)
        assert len(figures) == 6
        assert figures["thd_pct_fs_z1.2"] == pytest.approx(fourier_thd(1.02), rel=0.01)
        assert figures["thd_pct_fs_z0.4"] == pytest.approx(fourier_thd(1.04), rel=0.01)


def test_command_fails_on_any_bad_file(tmp_path, capsys):
    parameters.write(tmp_path / "p.toml", ideal_parameters())
    (tmp_path / "old.toml").write_text(re.sub(r"(?m)^z = .*\n", "", (tmp_path / "p.toml").read_text()))
    assert model_main([str(tmp_path / "p.toml"), str(tmp_path / "old.toml")]) == 1
    assert model_main([str(tmp_path / "none.toml"), str(tmp_path / "p.toml")]) == 1
    captured = capsys.readouterr()
    assert "thd_pct" not in captured.out
    assert "z is missing" in captured.err


def test_committed_corner_files_load():
    # the parameter files of the last sign-off run, which a fresh clone runs the model on
    folder = Path(__file__).resolve().parent.parent / "model" / "corners"
    corners = ("tt", "ss_hot", "ss_cold", "ff_cold")
    for corner in corners:
        full = parameters.read(folder / f"{corner}.toml")
        low = parameters.read(folder / f"{corner}_z04.toml")
        print(f"model/corners: {corner} at Z = {full.z:g} and {low.z:g} V")
        assert full.corner == low.corner == corner
        assert full.z == pytest.approx(1.2, rel=1e-3)
        assert low.z == pytest.approx(0.4, rel=1e-3)
        assert low.x.current == pytest.approx(full.x.current / 3, rel=0.02)
    assert sorted(path.stem for path in folder.glob("*.toml")) == sorted(
        [corner for corner in corners] + [f"{corner}_z04" for corner in corners])
