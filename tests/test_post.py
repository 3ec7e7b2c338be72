"""Bench post-processing on files with known answers."""

import numpy as np
import pytest

from measure import linecycle, post


def write(path, *columns):
    """Write columns the way wrdata does: the scale before every vector."""
    scale = columns[0]
    lines = []
    for index in range(len(scale)):
        fields = []
        for column in columns[1:]:
            fields += [scale[index], column[index]]
        lines.append(" ".join(f"{value:.10e}" for value in fields))
    path.write_text("\n".join(lines) + "\n")


def dc_family(folder, gain=1.0, vds=0.4, cascode=(1.1, 0.9)):
    x = np.linspace(-1, 1, 41)
    for vy in (-1, -0.5, 0, 0.5, 1):
        vout = gain * x * vy
        write(folder / f"dc_{vy}", x, x, np.full_like(x, vy), np.full_like(x, 1.2), vout,
              np.full_like(x, vds), np.full_like(x, vds + 0.1), np.full_like(x, vds + 0.2),
              np.full_like(x, vds + 0.3), np.full_like(x, cascode[0]), np.full_like(x, cascode[1]))


def assert_garbled_fails(path, row, fields, judge):
    """A letter in one number of a row, then the row cut to fields, must each fail judge."""
    lines = path.read_text().splitlines()
    for garbled in (lines[row].replace("e", "x", 1), " ".join(lines[row].split()[:fields])):
        path.write_text("\n".join(lines[:row] + [garbled] + lines[row + 1:]) + "\n")
        with pytest.raises(post.DataError):
            judge(path.parent)


def figures(capsys):
    result = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def test_dc_known(tmp_path, capsys):
    dc_family(tmp_path, gain=0.98, vds=0.35)
    post.dc(tmp_path)
    got = figures(capsys)
    assert got["gain_error_pct"] == pytest.approx(-2.0)
    assert got["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-6)
    assert got["quad_vds_min_v"] == pytest.approx(0.35)
    assert got["cascode_vds_min_v"] == pytest.approx(0.9)


def test_dc_cascode_lowest_either_side(tmp_path, capsys):
    dc_family(tmp_path, cascode=(0.2, 0.7))
    post.dc(tmp_path)
    assert figures(capsys)["cascode_vds_min_v"] == pytest.approx(0.2)


def test_dc_missing_sweep(tmp_path):
    dc_family(tmp_path)
    (tmp_path / "dc_0.5").unlink()
    with pytest.raises(post.DataError):
        post.dc(tmp_path)


def test_mc_signed_worst(tmp_path, capsys):
    (tmp_path / "feedthrough.txt").write_text("0.001 -0.004 0.002 0.003\n")
    post.mc(tmp_path)
    assert figures(capsys)["feedthrough_pct"] == pytest.approx(-0.4)
    (tmp_path / "feedthrough.txt").write_text("-0.004 0.001 0.005 0.003\n")
    post.mc(tmp_path)
    assert figures(capsys)["feedthrough_pct"] == pytest.approx(0.5)


def test_mc_garbled(tmp_path):
    (tmp_path / "feedthrough.txt").write_text("0.001 -0.004 oops 0.003\n")
    with pytest.raises(post.DataError):
        post.mc(tmp_path)


def test_ac_worst_both_orders(tmp_path, capsys):
    f = np.logspace(3, 8, 201)
    poles = {"0": 500e3, "0.5": 400e3, "-0.5": 300e3, "1": 200e3, "-1": 250e3}
    for point, pole in poles.items():
        write(tmp_path / f"ac_{point}", f, 1 / np.sqrt(1 + (f / pole) ** 2))
    post.ac(tmp_path)
    got = figures(capsys)
    assert got["bandwidth_khz"] == pytest.approx(500, rel=0.01)
    assert got["bandwidth_worst_khz"] == pytest.approx(200, rel=0.01)
    poles["1"], poles["0.5"] = 400e3, 150e3
    for point, pole in poles.items():
        write(tmp_path / f"ac_{point}", f, 1 / np.sqrt(1 + (f / pole) ** 2))
    post.ac(tmp_path)
    assert figures(capsys)["bandwidth_worst_khz"] == pytest.approx(150, rel=0.01)


def test_psr_largest_shift(tmp_path, capsys):
    vdd = np.linspace(4.5, 5.5, 21)
    for point in range(post.PSR_POINTS):
        write(tmp_path / f"psr_{point}.txt", vdd, 0.5 + 0.001 * point * (vdd - 4.5))
    post.psr(tmp_path)
    assert figures(capsys)["shift_pct"] == pytest.approx(0.6)


def test_psr_short_sweep(tmp_path):
    vdd = np.linspace(4.5, 5.0, 11)
    for point in range(post.PSR_POINTS):
        write(tmp_path / f"psr_{point}.txt", vdd, vdd)
    with pytest.raises(post.DataError):
        post.psr(tmp_path)


def test_tran_known(tmp_path, capsys):
    t = np.linspace(0, 3.2e-3, 3201)
    vx = np.sin(2 * np.pi * 1e3 * t)
    vy = np.where(t < 1.2e-3, 1.0, np.where(t < 2.2e-3, 0.0, -1.0))
    vout = vx * vy + 0.01 * (t > 2.5e-3)
    write(tmp_path / "tran.txt", t, vx, vy, np.full_like(t, 1.2), vout)
    post.tran(tmp_path)
    assert figures(capsys)["product_error_pct"] == pytest.approx(1.0)


def startup_files(folder, late=None, final=(1.9, 0.9), cases=None, stop=100e-6):
    """Write the cases, each signal 0.5 V below its final value until its own delay."""
    late = late or {}
    t = np.linspace(0, stop, int(round(stop / 20e-9)) + 1)
    for case, start in (cases or post.STARTUP_CASES).items():
        delays = late.get(case, (1e-6, 1e-6, 1e-6))
        signals = []
        for delay, value in zip(delays, (final[0], final[1], final[0] - final[1])):
            signals.append(np.where(t < start + delay, value - 0.5, value))
        write(folder / f"startup_{case}.txt", t, *signals)


def test_startup_known(tmp_path, capsys):
    startup_files(tmp_path, {"ramp0": (3e-6, 2e-6, 1e-6), "ramp1": (2e-6, 5e-6, 4e-6),
                             "en0": (1e-6, 1e-6, 2e-6), "en1": (6e-6, 1e-6, 1e-6)})
    post.startup(tmp_path)
    got = figures(capsys)
    assert got["settle_ramp0_us"] == pytest.approx(3.0, abs=0.05)
    assert got["settle_ramp1_us"] == pytest.approx(5.0, abs=0.05)
    assert got["settle_en0_us"] == pytest.approx(2.0, abs=0.05)
    assert got["settle_en1_us"] == pytest.approx(6.0, abs=0.05)
    assert got["settle_us"] == pytest.approx(6.0, abs=0.05)


def test_startup_worst_both_orders(tmp_path, capsys):
    startup_files(tmp_path, {"ramp1": (7e-6, 1e-6, 1e-6), "en0": (1e-6, 4e-6, 1e-6)})
    post.startup(tmp_path)
    assert figures(capsys)["settle_us"] == pytest.approx(7.0, abs=0.05)
    startup_files(tmp_path, {"ramp1": (4e-6, 1e-6, 1e-6), "en0": (1e-6, 7e-6, 1e-6)})
    post.startup(tmp_path)
    got = figures(capsys)
    assert got["settle_ramp1_us"] == pytest.approx(4.0, abs=0.05)
    assert got["settle_us"] == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("signal", range(3))
def test_startup_one_signal_late(tmp_path, capsys, signal):
    # inputs at zero: the difference stays at zero while OUTP or OUTN is still moving
    delays = [1e-6, 1e-6, 1e-6]
    delays[signal] = 8e-6
    startup_files(tmp_path, {"en0": tuple(delays)}, final=(1.44, 1.44))
    post.startup(tmp_path)
    got = figures(capsys)
    assert got["settle_en0_us"] == pytest.approx(8.0, abs=0.05)
    assert got["settle_ramp0_us"] == pytest.approx(1.0, abs=0.05)
    assert got["settle_us"] == pytest.approx(8.0, abs=0.05)


def test_startup_never_settles(tmp_path):
    startup_files(tmp_path, {"ramp1": (1e-6, 88e-6, 1e-6)})
    with pytest.raises(post.DataError, match="OUTN"):
        post.startup(tmp_path)


def test_startup_missing_case(tmp_path):
    startup_files(tmp_path)
    (tmp_path / "startup_en1.txt").unlink()
    with pytest.raises(post.DataError, match="missing"):
        post.startup(tmp_path)


def test_startup_garbled(tmp_path):
    startup_files(tmp_path)
    assert_garbled_fails(tmp_path / "startup_ramp0.txt", 100, 4, post.startup)


def test_startup_time_axes_differ(tmp_path):
    startup_files(tmp_path)
    path = tmp_path / "startup_en1.txt"
    rows = np.loadtxt(path)
    rows[:, 2] += 1e-9
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    with pytest.raises(post.DataError, match="time axis"):
        post.startup(tmp_path)


def test_startup_needs_a_file_per_case(tmp_path):
    t = np.linspace(0, 100e-6, 501)
    write(tmp_path / "startup.txt", t, t, t, t, t)
    with pytest.raises(post.DataError, match="missing"):
        post.startup(tmp_path)


def test_main_rejects_unknown(tmp_path):
    assert post.main(["post", "nonsense", str(tmp_path)]) == 2
    assert post.main(["post", "dc", str(tmp_path / "absent")]) == 2
    assert post.main(["post", "dc", str(tmp_path)]) == 1


def ysweep_family(folder, gains=None, bows=None, offset=0.01, reach=1.05):
    """Write the three X sweeps, each with its own (small-Y gain, full-scale gain) and bow."""
    gains, bows = gains or {}, bows or {}
    y = np.linspace(-reach, reach, int(round(40 * reach)) + 1)
    for name in post.YSWEEP_X:
        vx = float(name)
        small, full = gains.get(name, (0.97, 0.99))

        # add an odd cubic so that the gain at Y = +-a is small + (full - small) * a^2
        vout = vx * (small * y + (full - small) * y**3) + bows.get(name, 0.0) * y**2 + offset
        write(folder / f"ysweep_{name}", y, np.full_like(y, vx), y, np.full_like(y, 1.2), vout)


def unity():
    return {name: (1.0, 1.0) for name in post.YSWEEP_X}


def rewrite(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_ysweep_known_gain(tmp_path, capsys):
    ysweep_family(tmp_path)
    post.ysweep(tmp_path)
    got = figures(capsys)
    assert got["gain_tenth_pct"] == pytest.approx(-2.98, abs=1e-6)
    assert got["gain_half_pct"] == pytest.approx(-2.5, abs=1e-6)
    assert got["gain_full_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert got["gain_worst_pct"] == pytest.approx(-2.98, abs=1e-6)


def test_ysweep_catches_factor_of_two_and_sign(tmp_path, capsys):
    ysweep_family(tmp_path, {name: (2.0, 2.0) for name in post.YSWEEP_X})
    post.ysweep(tmp_path)
    assert figures(capsys)["gain_worst_pct"] == pytest.approx(100.0, abs=1e-6)
    ysweep_family(tmp_path, {"-1": (-0.97, -0.99)})
    post.ysweep(tmp_path)
    got = figures(capsys)
    assert got["gain_full_pct"] == pytest.approx(-199.0, abs=1e-6)
    assert got["gain_worst_pct"] == pytest.approx(-199.0, abs=1e-6)


def test_ysweep_uses_reference(tmp_path, capsys):
    ysweep_family(tmp_path, unity())
    for name in post.YSWEEP_X:
        path = tmp_path / f"ysweep_{name}"
        rows = np.loadtxt(path)
        rows[:, 5] = 2.4
        rewrite(path, rows)
    post.ysweep(tmp_path)
    assert figures(capsys)["gain_worst_pct"] == pytest.approx(100.0, abs=1e-6)


def test_ysweep_offset_cancels(tmp_path, capsys):
    ysweep_family(tmp_path, offset=0.2)
    post.ysweep(tmp_path)
    assert figures(capsys)["gain_worst_pct"] == pytest.approx(-2.98, abs=1e-6)


def test_ysweep_worst_both_orders(tmp_path, capsys):
    ysweep_family(tmp_path, {"1": (0.97, 0.99), "-1": (1.02, 0.985), "0.5": (0.99, 1.005)})
    post.ysweep(tmp_path)
    got = figures(capsys)
    assert got["gain_tenth_pct"] == pytest.approx(-2.98, abs=1e-6)
    assert got["gain_full_pct"] == pytest.approx(-1.5, abs=1e-6)
    assert got["gain_worst_pct"] == pytest.approx(-2.98, abs=1e-6)

    ysweep_family(tmp_path, {"1": (0.99, 1.02), "-1": (1.04, 0.985), "0.5": (0.975, 0.99)})
    post.ysweep(tmp_path)
    got = figures(capsys)
    assert got["gain_tenth_pct"] == pytest.approx(3.945, abs=1e-6)
    assert got["gain_full_pct"] == pytest.approx(2.0, abs=1e-6)
    assert got["gain_worst_pct"] == pytest.approx(3.945, abs=1e-6)


def test_ysweep_known_nonlinearity(tmp_path, capsys):
    ysweep_family(tmp_path, unity())
    post.ysweep(tmp_path)
    assert figures(capsys)["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-6)

    # b*y^2 sampled every 0.05 V over +-FS has a mean of 0.35b, so it peaks 0.65b off its line
    ysweep_family(tmp_path, unity(), {name: 0.004 for name in post.YSWEEP_X})
    post.ysweep(tmp_path)
    got = figures(capsys)
    assert got["nonlinearity_pct"] == pytest.approx(0.26, abs=1e-6)
    assert got["gain_worst_pct"] == pytest.approx(0.0, abs=1e-6)


def test_ysweep_nonlinearity_worst_both_orders(tmp_path, capsys):
    ysweep_family(tmp_path, unity(), {"1": 0.004, "-1": -0.002})
    post.ysweep(tmp_path)
    assert figures(capsys)["nonlinearity_pct"] == pytest.approx(0.26, abs=1e-6)
    ysweep_family(tmp_path, unity(), {"-1": 0.002, "0.5": -0.004})
    post.ysweep(tmp_path)
    assert figures(capsys)["nonlinearity_pct"] == pytest.approx(0.26, abs=1e-6)


def test_ysweep_missing_table(tmp_path):
    ysweep_family(tmp_path)
    (tmp_path / "ysweep_0.5").unlink()
    with pytest.raises(post.DataError, match="missing"):
        post.ysweep(tmp_path)


def test_ysweep_garbled(tmp_path):
    ysweep_family(tmp_path)
    assert_garbled_fails(tmp_path / "ysweep_-1", 20, 6, post.ysweep)


@pytest.mark.parametrize("low, high", [(-1.05, 0.95), (-0.95, 1.05)])
def test_ysweep_short_of_full_scale(tmp_path, low, high):
    ysweep_family(tmp_path)
    path = tmp_path / "ysweep_0.5"
    rows = np.loadtxt(path)
    rewrite(path, rows[(rows[:, 3] > low - 1e-9) & (rows[:, 3] < high + 1e-9)])
    with pytest.raises(post.DataError, match="does not reach"):
        post.ysweep(tmp_path)


def divider_family(folder, gains=None, bows=None, offset=0.002, zs=None):
    """Write the divider sweeps: each Z with its own gain and an X^2 Y bow of known peak."""
    gains, bows, zs = gains or {}, bows or {}, zs or {}
    for z in {**post.DIVIDER_LOW_Z, **post.DIVIDER_Z}:
        span = float(z) / 1.2
        vx = np.linspace(-span, span, 21)
        for fraction in post.DIVIDER_Y:
            vy = float(fraction) * span
            ideal = 1.2 * vx * vy * 1.2 / float(z) ** 2
            vout = gains.get(z, 1.0) * ideal + bows.get(z, 0.0) * (vx / span) ** 2 * vy / span
            write(folder / f"divider_{z}_{fraction}", vx, vx, np.full_like(vx, vy), np.full_like(vx, 1.2),
                  np.full_like(vx, zs.get(z, float(z))), vout + offset)


def test_divider_known_gain_and_nonlinearity(tmp_path, capsys):
    divider_family(tmp_path, gains={"0.4": 0.97, "0.6": 1.01, "0.8": 0.995, "1.2": 0.98},
                   bows={"0.4": 0.006, "0.8": 0.002})
    post.divider(tmp_path)
    got = figures(capsys)
    assert "gain_z04_pct" not in got
    assert got["gain_z06_pct"] == pytest.approx(1.0, abs=1e-6)
    assert got["gain_z08_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert got["gain_z12_pct"] == pytest.approx(-2.0, abs=1e-6)
    assert got["gain_worst_pct"] == pytest.approx(-2.0, abs=1e-6)

    # a bow of b X^2 Y, even in X, leaves the slope and peaks at b at full scale
    assert got["nonlinearity_z08_pct"] == pytest.approx(0.2, abs=1e-6)
    assert got["nonlinearity_z06_pct"] == pytest.approx(0.0, abs=1e-6)
    assert got["nonlinearity_pct"] == pytest.approx(0.2, abs=1e-6)

    post.divider_low(tmp_path)
    got = figures(capsys)
    assert got["gain_z04_pct"] == pytest.approx(-3.0, abs=1e-6)
    assert got["nonlinearity_z04_pct"] == pytest.approx(0.6, abs=1e-6)
    assert got["gain_worst_pct"] == pytest.approx(-3.0, abs=1e-6)
    assert "gain_z12_pct" not in got


def test_divider_catches_factor_of_two_and_sign(tmp_path, capsys):
    divider_family(tmp_path, gains={"0.6": 2.0})
    post.divider(tmp_path)
    assert figures(capsys)["gain_worst_pct"] == pytest.approx(100.0, abs=1e-6)
    divider_family(tmp_path, gains={"0.8": -1.0})
    post.divider(tmp_path)
    assert figures(capsys)["gain_z08_pct"] == pytest.approx(-200.0, abs=1e-6)
    divider_family(tmp_path, gains={"0.4": -2.0})
    post.divider_low(tmp_path)
    assert figures(capsys)["gain_z04_pct"] == pytest.approx(-300.0, abs=1e-6)


def test_divider_uses_z_squared(tmp_path, capsys):
    # the output of a multiplier that ignores Z reads 1 - (Z / Vref)^2 low at each Z
    levels = {**post.DIVIDER_LOW_Z, **post.DIVIDER_Z}
    divider_family(tmp_path, gains={z: (float(z) / 1.2) ** 2 for z in levels})
    post.divider(tmp_path)
    got = figures(capsys)
    assert got["gain_z06_pct"] == pytest.approx(-75.0, abs=1e-3)
    assert got["gain_z12_pct"] == pytest.approx(0.0, abs=1e-6)
    post.divider_low(tmp_path)
    assert figures(capsys)["gain_z04_pct"] == pytest.approx(100 * (1 / 9 - 1), abs=1e-3)


def test_divider_worst_both_orders(tmp_path, capsys):
    divider_family(tmp_path, gains={"0.6": 1.03, "1.2": 0.98}, bows={"0.6": 0.004, "0.8": 0.008})
    post.divider(tmp_path)
    got = figures(capsys)
    assert got["gain_worst_pct"] == pytest.approx(3.0, abs=1e-6)
    assert got["nonlinearity_pct"] == pytest.approx(got["nonlinearity_z08_pct"])
    divider_family(tmp_path, gains={"0.6": 0.98, "1.2": 1.03}, bows={"0.6": 0.008, "0.8": 0.004})
    post.divider(tmp_path)
    got = figures(capsys)
    assert got["gain_worst_pct"] == pytest.approx(3.0, abs=1e-6)
    assert got["nonlinearity_pct"] == pytest.approx(got["nonlinearity_z06_pct"])
    assert got["nonlinearity_z06_pct"] > got["nonlinearity_z08_pct"]


def test_divider_missing_sweep(tmp_path):
    divider_family(tmp_path)
    (tmp_path / "divider_0.6_-0.5").unlink()
    with pytest.raises(post.DataError, match="missing"):
        post.divider(tmp_path)
    (tmp_path / "divider_0.4_0.5").unlink()
    with pytest.raises(post.DataError, match="missing"):
        post.divider_low(tmp_path)


def test_divider_garbled(tmp_path):
    divider_family(tmp_path)
    assert_garbled_fails(tmp_path / "divider_0.4_1", 5, 8, post.divider_low)


def test_divider_wrong_z(tmp_path):
    divider_family(tmp_path, zs={"0.8": 1.2})
    with pytest.raises(post.DataError, match="Z is"):
        post.divider(tmp_path)


def test_divider_short_x_span(tmp_path):
    divider_family(tmp_path)
    path = tmp_path / "divider_1.2_0.5"
    rows = np.loadtxt(path)
    rewrite(path, rows[2:-2])
    with pytest.raises(post.DataError, match="span"):
        post.divider(tmp_path)


def zac_files(folder, poles):
    """One-pole responses, the pole of each (Z, Y) from poles or 1 MHz."""
    f = np.logspace(3, 8, 201)
    for z in post.ZAC_Z:
        for fraction in post.ZAC_Y:
            pole = poles.get((z, fraction), 1e6)
            write(folder / f"zac_{z}_{fraction}", f, 3 / np.sqrt(1 + (f / pole) ** 2))


def test_zac_worst_y_and_lowest_z(tmp_path, capsys):
    # worst Y per Z: 150, 250, 350, 400, 500 kHz, so 300 kHz is kept from Z = 0.7 V
    poles = {("0.4", "1"): 150e3, ("0.6", "-1"): 250e3, ("0.8", "-0.5"): 350e3, ("1", "0"): 400e3,
             ("1.2", "0.5"): 500e3}
    zac_files(tmp_path, poles)
    post.zac(tmp_path)
    got = figures(capsys)
    assert got["bandwidth_z04_khz"] == pytest.approx(150, rel=0.01)
    assert got["bandwidth_z06_khz"] == pytest.approx(250, rel=0.01)
    assert got["bandwidth_z12_khz"] == pytest.approx(500, rel=0.01)
    assert got["z_min_300khz_v"] == pytest.approx(0.7, abs=0.005)


def test_zac_worst_both_orders(tmp_path, capsys):
    zac_files(tmp_path, {("0.4", "1"): 150e3, ("0.4", "-1"): 200e3})
    post.zac(tmp_path)
    assert figures(capsys)["bandwidth_z04_khz"] == pytest.approx(150, rel=0.01)
    zac_files(tmp_path, {("0.4", "1"): 200e3, ("0.4", "-1"): 150e3})
    post.zac(tmp_path)
    got = figures(capsys)
    assert got["bandwidth_z04_khz"] == pytest.approx(150, rel=0.01)
    assert got["z_min_300khz_v"] == pytest.approx(0.4 + 0.2 * 150 / 850, rel=0.01)


def test_zac_every_z_keeps_the_limit(tmp_path, capsys):
    zac_files(tmp_path, {})
    post.zac(tmp_path)
    assert figures(capsys)["z_min_300khz_v"] == pytest.approx(0.4)


def test_zac_missing_and_garbled(tmp_path):
    zac_files(tmp_path, {})
    (tmp_path / "zac_0.8_-0.5").unlink()
    with pytest.raises(post.DataError, match="missing"):
        post.zac(tmp_path)
    zac_files(tmp_path, {})
    (tmp_path / "zac_1_1").write_text("1e3 3.0\n1e4 x\n")
    with pytest.raises(post.DataError):
        post.zac(tmp_path)


def test_lowest_passing():
    levels = [0.4, 0.6, 0.8, 1.0, 1.2]
    assert post.lowest_passing(levels, [100, 200, 400, 300, 500], 300) == pytest.approx(0.7)

    # a dip below the limit above a passing level counts from the dip
    assert post.lowest_passing(levels, [400, 200, 400, 250, 500], 300) == pytest.approx(1.0 + 0.2 * 50 / 250)
    with pytest.raises(post.DataError, match="misses"):
        post.lowest_passing(levels, [400, 400, 400, 400, 200], 300)
    with pytest.raises(post.DataError):
        post.lowest_passing([0.4, 0.3], [400, 400], 300)


def test_zstartup_known_and_separate_from_startup(tmp_path, capsys):
    startup_files(tmp_path)
    startup_files(tmp_path, {"rampz": (30e-6, 2e-6, 2e-6), "enz": (1e-6, 45e-6, 1e-6)},
                  cases=post.ZSTARTUP_CASES, stop=150e-6)
    post.zstartup(tmp_path)
    got = figures(capsys)
    assert got["settle_rampz_us"] == pytest.approx(30.0, abs=0.2)
    assert got["settle_enz_us"] == pytest.approx(45.0, abs=0.2)
    assert got["settle_us"] == pytest.approx(45.0, abs=0.2)

    # the multiplier's cases alone set the start-up row
    post.startup(tmp_path)
    assert figures(capsys)["settle_us"] < 10
    (tmp_path / "startup_enz.txt").unlink()
    with pytest.raises(post.DataError, match="missing"):
        post.zstartup(tmp_path)


def linecycle_file(path, harmonics=(), gain=1.0, offset=0.0, vy=0.5, first=90e-6, step=1e-6, shift=0.0):
    """Write one rectified cycle after a settling span, at uneven steps no wider than step.

    harmonics holds (order, fraction of the fundamental) of the line current, which the output
    follows over the positive half of the line.
    """
    stop = 10.1e-3
    start = stop - 0.5 / linecycle.LINE_HZ
    steps = np.random.default_rng(1).uniform(0.3 * step, step, int(2 * stop / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = np.append(t[t < stop - 0.1 * step], stop)
    t = t[t >= first]

    # the line current over its positive half, with X at zero before the cycle
    phase = 2 * np.pi * linecycle.LINE_HZ * (np.clip(t - start, 0, None) + shift)
    current = np.sin(phase) + sum(fraction * np.sin(order * phase) for order, fraction in harmonics)
    vx = np.abs(np.sin(phase))
    vout = gain * vy * current + offset
    write(path / "linecycle.txt", t, vx, np.full_like(t, vy), np.full_like(t, 1.2), vout)


def test_linecycle_known_third(tmp_path, capsys):
    linecycle_file(tmp_path, [(3, 0.01)], gain=0.98)
    post.linecycle(tmp_path)
    got = figures(capsys)
    assert got["thd_pct"] == pytest.approx(1.0, rel=1e-3)
    assert got["shape_error_rms_pct"] == pytest.approx(1.0 / np.sqrt(1 + 1e-4), rel=1e-3)
    assert got["gain_error_pct"] == pytest.approx(-2.0, abs=1e-3)


def test_linecycle_known_third_and_fifth(tmp_path, capsys):
    linecycle_file(tmp_path, [(3, -0.01), (5, 0.005)])
    post.linecycle(tmp_path)
    got = figures(capsys)
    assert got["thd_pct"] == pytest.approx(100 * np.hypot(0.01, 0.005), rel=1e-3)
    assert got["gain_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_linecycle_pure_sine_has_no_distortion(tmp_path, capsys):
    linecycle_file(tmp_path, gain=1.03)
    post.linecycle(tmp_path)
    got = figures(capsys)
    assert got["thd_pct"] < 1e-3
    assert got["shape_error_rms_pct"] < 1e-3
    assert got["gain_error_pct"] == pytest.approx(3.0, abs=1e-3)


def test_linecycle_offset_is_a_square_wave(tmp_path, capsys):
    # an offset d on the reference adds a square wave of 4d / (pi k) at each odd k to the line current
    offset = 0.005
    linecycle_file(tmp_path, offset=offset)
    post.linecycle(tmp_path)
    orders = np.arange(3, 41, 2)
    square = 4 * offset / np.pi
    expected = 100 * square * np.sqrt(np.sum(1.0 / orders**2)) / (0.5 + square)
    got = figures(capsys)
    assert got["thd_pct"] == pytest.approx(expected, rel=1e-2)
    assert got["shape_error_rms_pct"] > 0.5


def test_linecycle_catches_swapped_sign(tmp_path, capsys):
    linecycle_file(tmp_path, [(3, 0.01)], gain=-1.0)
    post.linecycle(tmp_path)
    got = figures(capsys)
    assert got["thd_pct"] == pytest.approx(1.0, rel=1e-3)
    assert got["gain_error_pct"] == pytest.approx(-200.0, abs=1e-3)


def test_linecycle_missing(tmp_path):
    with pytest.raises(post.DataError, match="missing"):
        post.linecycle(tmp_path)
    assert post.main(["post", "linecycle", str(tmp_path)]) == 1


def test_linecycle_garbled(tmp_path):
    linecycle_file(tmp_path)
    assert_garbled_fails(tmp_path / "linecycle.txt", 300, 6, post.linecycle)


def test_linecycle_short_of_a_cycle(tmp_path):
    linecycle_file(tmp_path, first=0.2e-3)
    with pytest.raises(post.DataError, match="starts at"):
        post.linecycle(tmp_path)


def test_linecycle_coarse_steps(tmp_path):
    linecycle_file(tmp_path, step=25e-6, first=0.0)
    with pytest.raises(post.DataError, match="coarser"):
        post.linecycle(tmp_path)


@pytest.mark.parametrize("changes", [{"shift": 0.5e-3}, {"vy": 1.0}])
def test_linecycle_wrong_drive(tmp_path, changes):
    linecycle_file(tmp_path, **changes)
    with pytest.raises(post.DataError, match="X is not|Y strays"):
        post.linecycle(tmp_path)


def test_linecycle_needs_whole_cycle_samples():
    with pytest.raises(post.DataError, match="not a rectified cycle"):
        linecycle.line_thd_pct(np.ones(999))
    with pytest.raises(post.DataError, match="whole number"):
        linecycle.last_cycle(np.linspace(0, 0.02, 100), [np.zeros(100)], sample_hz=12345.0)
