"""Known-answer tests of the bench measurements."""

import subprocess
import textwrap
from pathlib import Path

import numpy as np
import pytest

from measure import data, loopgain, response, timing, transfer


def sweep_family(gain=1.0, offset=0.0, bow=0.0):
    x = np.linspace(-1, 1, 41)
    family = []
    for vy in (-1.0, -0.5, 0.0, 0.5, 1.0):
        vout = gain * x * vy + offset + bow * vy * (x ** 3 - x)
        family.append((vy, x, vout))
    return family


# transfer

def test_gain_error_exact():
    assert transfer.gain_error_pct(sweep_family(1.0)) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_catches_factor_of_two_and_sign():
    assert transfer.gain_error_pct(sweep_family(2.0)) == pytest.approx(100.0)
    assert transfer.gain_error_pct(sweep_family(-1.0)) == pytest.approx(-200.0)
    assert transfer.gain_error_pct(sweep_family(0.97)) == pytest.approx(-3.0)


def test_gain_error_uses_reference():
    family = sweep_family(1.0)
    assert transfer.gain_error_pct(family, vref=2.4) == pytest.approx(100.0)


def test_nonlinearity_known_bow():
    # bow*(x^3-x) at |y|=1 peaks at 2/(3*sqrt(3)) of bow, less what the fit absorbs
    flat = transfer.nonlinearity_pct([f for f in sweep_family(1.0) if abs(f[0]) == 1.0])
    assert flat == pytest.approx(0.0, abs=1e-9)
    bent = transfer.nonlinearity_pct([f for f in sweep_family(1.0, bow=0.02) if abs(f[0]) == 1.0])
    assert 0.5 < bent < 2.0
    doubled = transfer.nonlinearity_pct([f for f in sweep_family(1.0, bow=0.04) if abs(f[0]) == 1.0])
    assert doubled == pytest.approx(2 * bent, rel=1e-6)


def test_offset_does_not_count_as_nonlinearity():
    family = [f for f in sweep_family(1.0, offset=0.05) if abs(f[0]) == 1.0]
    assert transfer.nonlinearity_pct(family) == pytest.approx(0.0, abs=1e-9)


def test_transfer_rejects_bad_input():
    with pytest.raises(data.DataError):
        transfer.gain_error_pct([])
    with pytest.raises(data.DataError):
        transfer.gain_error_pct([(1.0, [0, 1, 2], [0, 1])])
    with pytest.raises(data.DataError):
        transfer.gain_error_pct([(0.0, [0, 1, 2], [0, 1, 2])])


# response

def one_pole(f, pole):
    return 1 / np.sqrt(1 + (f / pole) ** 2)


def test_bandwidth_one_pole():
    f = np.logspace(2, 8, 601)
    assert response.bandwidth_hz(f, 3.0 * one_pole(f, 400e3)) == pytest.approx(400e3, rel=0.01)
    assert response.bandwidth_hz(f, one_pole(f, 200e3)) == pytest.approx(200e3, rel=0.01)


def test_bandwidth_rejects_bad_input():
    f = np.logspace(2, 4, 11)
    with pytest.raises(data.DataError):
        response.bandwidth_hz(f, one_pole(f, 1e9))
    with pytest.raises(data.DataError):
        response.bandwidth_hz(f[::-1], one_pole(f, 1e3))
    with pytest.raises(data.DataError):
        response.bandwidth_hz(f, np.ones(5))


def two_pole_loop(f, dc_gain, pole1, pole2):
    s = 1j * f
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_pole():
    f = np.logspace(0, 9, 2001)
    # unity crossing near sqrt(1000*1e3*1e6)... compute the answer directly
    loop = two_pole_loop(f, 1000.0, 1e3, 1e6)
    crossing = f[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1e6))
    assert response.phase_margin_deg(f, loop) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 60


def test_phase_margin_catches_wrong_sign():
    f = np.logspace(0, 9, 2001)
    with pytest.raises(data.DataError):
        response.phase_margin_deg(f, -two_pole_loop(f, 1000.0, 1e3, 1e6))


def test_phase_margin_needs_crossing():
    f = np.logspace(0, 3, 31)
    with pytest.raises(data.DataError):
        response.phase_margin_deg(f, two_pole_loop(f, 1000.0, 1e6, 1e7))


# timing

def test_product_error_known():
    t = np.linspace(0, 1e-3, 1001)
    vx = np.sin(2 * np.pi * 1e3 * t)
    vy = np.ones_like(t)
    vref = np.full_like(t, 1.2)
    vout = 1.2 * vx * vy / vref + 0.02 * (t > 0.5e-3)
    assert timing.product_error_pct(t, vx, vy, vref, vout, [(0, 1e-3)]) == pytest.approx(2.0)
    assert timing.product_error_pct(t, vx, vy, vref, vout, [(0, 0.4e-3)]) == pytest.approx(0.0, abs=1e-12)
    # swapped sign of the product is a large error
    assert timing.product_error_pct(t, vx, vy, vref, -vout, [(0, 1e-3)]) > 150


def test_product_error_rejects_bad_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(data.DataError):
        timing.product_error_pct(t, t, t, t, t[:5], [(0, 1)])
    with pytest.raises(data.DataError):
        timing.product_error_pct(t, t, t, t, t, [(2, 3)])


def test_settle_time_known():
    t = np.linspace(0, 100e-6, 10001)
    v = 1 - np.exp(-t / 2e-6)
    # within 1% of 1 V after 2 us * ln(100) = 9.21 us
    assert timing.settle_time(t, v, 0.0, 0.01) == pytest.approx(9.21e-6, rel=0.01)
    assert timing.settle_time(t, v, 4e-6, 0.01) == pytest.approx(5.21e-6, rel=0.02)


def test_settle_time_never():
    t = np.linspace(0, 1, 101)
    v = np.where(t < 0.99, 0.0, 1.0)
    with pytest.raises(data.DataError):
        timing.settle_time(t, v, 0.0, 0.01)
    with pytest.raises(data.DataError):
        timing.settle_time(t, np.sin(40 * t), 0.0, 0.01)


def test_settle_time_late_in_run():
    t = np.linspace(0, 100e-6, 10001)
    late = np.where(t < 70e-6, 0.0, 1.0)
    assert timing.settle_time(t, late, 10e-6, 0.01) == pytest.approx(60e-6, rel=0.001)
    # settled over less than a fifth of the span after the start
    too_late = np.where(t < 85e-6, 0.0, 1.0)
    with pytest.raises(data.DataError):
        timing.settle_time(t, too_late, 10e-6, 0.01)


def test_signed_worst_both_orders():
    assert timing.signed_worst([0.5, -2.0, 1.0]) == -2.0
    assert timing.signed_worst([-2.0, 0.5, 3.0]) == 3.0
    assert timing.signed_worst([3.0, -2.0]) == 3.0
    with pytest.raises(data.DataError):
        timing.signed_worst([])


# data

def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0 2.0\n 3.0 4.0\n")
    assert data.read_table(good, 2) == [[1.0, 2.0], [3.0, 4.0]]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0 2.0\n 3.0 nonsense\n")
    with pytest.raises(data.DataError):
        data.read_table(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text(" 1.0\n")
    with pytest.raises(data.DataError):
        data.read_table(short, 2)
    with pytest.raises(data.DataError):
        data.read_table(tmp_path / "missing.txt", 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(data.DataError):
        data.read_table(empty, 2)


# loop gain

def test_tian_formula_unilateral():
    # admittance model: driver at A pushes -Ya*vA + g*vB, loop input B loads with Yb
    f = np.logspace(0, 8, 81)
    s = 2j * np.pi * f
    ya = 1e-5 * (1 + s / 1e5)
    yb = 1e-6 * (1 + s / 3e6)
    g = -1e-3 / (1 + s / 1e3)
    expected = -g / (ya + yb)
    # voltage run: vB - vA = 1
    vb_v = ya / (ya - g + yb)
    va_v = vb_v - 1
    # current run: 1 A into A with vA = vB = v
    v = 1 / (ya - g + yb)
    isrc_i = -(yb * v)
    got = loopgain.tian_loop_gain(va_v, vb_v, isrc_i)
    assert np.allclose(got, expected, rtol=1e-9)


def test_tian_with_ngspice(tmp_path):
    # a two-stage loop of ideal transconductors, broken at the second stage's input
    deck = tmp_path / "loop.sp"
    deck.write_text(textwrap.dedent("""\
        * two pole loop
        .subckt loop
        g1 n1 0 b 0 1m
        r1 n1 0 100k
        c1 n1 0 1.59n
        g2 0 a n1 0 1m
        r2 a 0 10k
        c2 a 0 1.59p
        rb b 0 1meg
        rw a b 1
        .ends
        x1 loop
        .end
        """))
    text = deck.read_text()
    cut, probes = loopgain.break_loops(text, "loop", [("g1", 3)], "loop_lb")
    assert probes == [("b", 0)]
    run = tmp_path / "run.sp"
    run.write_text(textwrap.dedent(f"""\
        * tian run
        {cut}
        x1 loop_lb
        .control
        set num_threads=1
        alter @v.x1.vlb0[acmag] = 1
        ac dec 20 1 1e9
        let va = v(x1.b)
        let vb = v(x1.lb0_b)
        wrdata {tmp_path}/v.txt real(va) imag(va) real(vb) imag(vb)
        alter @v.x1.vlb0[acmag] = 0
        alter @i.x1.ilb0[acmag] = 1
        ac dec 20 1 1e9
        let is = i(v.x1.vlb0)
        wrdata {tmp_path}/i.txt real(is) imag(is)
        .endc
        .end
        """))
    result = subprocess.run(["ngspice", "-b", str(run)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    vrows = np.array(data.read_table(tmp_path / "v.txt", 8))
    irows = np.array(data.read_table(tmp_path / "i.txt", 4))
    f = vrows[:, 0]
    va = vrows[:, 1] + 1j * vrows[:, 3]
    vb = vrows[:, 5] + 1j * vrows[:, 7]
    isrc = irows[:, 1] + 1j * irows[:, 3]
    got = loopgain.tian_loop_gain(va, vb, isrc)
    s = 2j * np.pi * f
    z1 = 1 / (1 / 100e3 + s * 1.59e-9)
    z2 = 1 / (1 / 10e3 + 1 / 1e6 + s * 1.59e-12)
    expected = 1e-3 * z1 * 1e-3 * z2
    assert np.allclose(got[f < 1e8], expected[f < 1e8], rtol=2e-3)
    margin = response.phase_margin_deg(f, got)
    assert 40 < margin < 100


def test_break_loops_rejects_unknown():
    text = ".subckt a x y\nm1 x y 0 0 nmos\n.ends\n"
    with pytest.raises(data.DataError):
        loopgain.break_loops(text, "b", [("m1", 1)], "a_lb")
    with pytest.raises(data.DataError):
        loopgain.break_loops(text, "a", [("m2", 1)], "a_lb")
    with pytest.raises(data.DataError):
        loopgain.break_loops(text, "a", [("m1", 9)], "a_lb")


def test_ngspice_errors_reads_errors_only():
    assert data.ngspice_errors("Error: unknown subckt: x1 a b c\n") == ["Error: unknown subckt: x1 a b c"]
    assert data.ngspice_errors("note\n    Simulation interrupted due to error!\n")
    assert data.ngspice_errors("doAnalyses: TRAN:  Timestep too small\n")
    assert data.ngspice_errors("Error: no such vector v(absent)\n")
    assert data.ngspice_errors("Warning from checkvalid: vector nowhere is not available or has zero length.\n")
    assert not data.ngspice_errors("Warning: xh.xdut.xbias.mirror: IKR too small\nDoing analysis\n")
    assert not data.ngspice_errors("")


def test_data_main_judges_a_log(tmp_path):
    clean = tmp_path / "clean.log"
    clean.write_text("Circuit: * bench\nDoing analysis at TEMP = 27\nru = 1.2e4\n")
    broken = tmp_path / "broken.log"
    broken.write_text("Circuit: * bench\nError: no such vector v(absent)\n")
    assert data.main([str(clean)]) == 0
    assert data.main([str(broken)]) == 1
    assert data.main([str(tmp_path / "absent.log")]) == 2
    assert data.main([]) == 2


def test_instance_cells_default_and_named():
    assert loopgain.instance_cells(["xgmx=gmx", "xgmy"], "gm") == [("xgmx", "gmx"), ("xgmy", "gm")]
    assert loopgain.instance_cells(["xgmy", "xgmx=gmx"], "gm") == [("xgmy", "gm"), ("xgmx", "gmx")]


def test_instance_cells_garbled():
    with pytest.raises(loopgain.DataError):
        loopgain.instance_cells(["xgmx="], "gm")
    with pytest.raises(loopgain.DataError):
        loopgain.instance_cells(["=gmx"], "gm")


# loop cut by nets

SCHEMATIC_FVF = """\
.subckt gm VDD VSS PB PC INP INN IOP ION
XMNHP SP DP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=30 nf=1 m=1
XMNCP CP DP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=30 nf=1 m=1
XMPFP DP INP SP SP sky130_fd_pr__pfet_g5v0d10v5 L=8 W=40 nf=1 m=1
XMNHN SN DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=30 nf=1 m=1
XMNCN CN DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=30 nf=1 m=1
XRD1 SP SN VSS sky130_fd_pr__res_high_po_2p85 L=109 mult=1 m=1
.ends
"""

# renumbered devices, drain and source swapped, the shunt in two fingers, wiring capacitors
EXTRACTED_FVF = """\
* gm, extracted by Magic
.subckt gm VDD VSS PB PC INP INN IOP ION
X0 VSS DP SP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=20
X1 SP DP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=4.35 ps=30.58 w=15 l=20
X2 CP DP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=20
X3 SP INP DP SP sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=40 l=8
X4 VSS DN SN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=20
X5 CN DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=8.7 pd=60.58 as=8.7 ps=60.58 w=30 l=20
Cw0 SP DP 1.2e-15
Cw1 SP VSS 2.5e-13
.ends
"""


@pytest.mark.parametrize("text, fingers", [(SCHEMATIC_FVF, 1), (EXTRACTED_FVF, 2)])
def test_cut_gates_finds_the_shunts_by_net(text, fingers):
    cut, probes = loopgain.cut_gates(text, "gm", [("SP", "DP"), ("SN", "DN")], "gm_lb")
    assert probes == [("DP", 0), ("DN", 1)]
    lines = cut.splitlines()
    assert lines[0].split()[1] == "gm_lb"
    shunts_p = [line for line in lines if line.split()[2:3] == ["lb0_b"]]
    shunts_n = [line for line in lines if line.split()[2:3] == ["lb1_b"]]
    assert len(shunts_p) == fingers and len(shunts_n) == 1
    assert all("SP" in line.split()[1:4:2] for line in shunts_p)

    # the copies, the follower and the wiring keep their nets
    copies = [line for line in lines if line.split()[1:3] in (["CP", "DP"], ["CN", "DN"])]
    assert len(copies) == 2
    assert sum(line.split()[2:3] == ["INP"] for line in lines) == 1
    if text is EXTRACTED_FVF:
        assert "Cw0 SP DP 1.2e-15" in lines
    assert "vlb0 lb0_b DP dc 0 ac 0" in lines and "ilb1 0 DN dc 0 ac 0" in lines


def test_cut_gates_rejects_a_missing_device():
    with pytest.raises(loopgain.DataError):
        loopgain.cut_gates(SCHEMATIC_FVF, "gm", [("SP", "DN")], "gm_lb")
    with pytest.raises(loopgain.DataError):
        loopgain.cut_gates(SCHEMATIC_FVF, "gmx", [("SP", "DP")], "gm_lb")
    # a PMOS on the nets is no shunt
    with pytest.raises(loopgain.DataError):
        loopgain.cut_gates(SCHEMATIC_FVF, "gm", [("DP", "INP")], "gm_lb")


def test_cut_gates_on_the_schematic():
    # the drawn cells' schematics, as `make netlist` writes them
    for cell in ("gm", "gmx"):
        path = Path("build/xschem") / f"{cell}.spice"
        assert path.is_file(), f"{path} missing: run make netlist"
        _, probes = loopgain.cut_gates(path.read_text(), cell, [("SP", "DP"), ("SN", "DN")], f"{cell}_lb")
        assert probes == [("DP", 0), ("DN", 1)]


def test_spice_number_scales_and_units():
    assert data.spice_number("1.34274k") == pytest.approx(1342.74)
    assert data.spice_number("2.5e-13") == pytest.approx(2.5e-13)
    assert data.spice_number("3meg") == pytest.approx(3e6)
    assert data.spice_number("2pF", units=True) == pytest.approx(2e-12)
    for garbled in ("2pF", "x", "", "1.2.3", "k"):
        with pytest.raises(data.DataError):
            data.spice_number(garbled)
