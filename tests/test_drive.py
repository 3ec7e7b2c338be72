"""Known answers of the operating-point drive."""

import textwrap
from pathlib import Path

import pytest

from measure import drive
from measure.data import DataError

TOP = """\
* tiny top
.subckt tiny VDD OUT
x1 VDD MID rdiv
x2 MID 0 rdiv
x3 MID OUT rdiv
.ends tiny
"""

HARNESS = """\
* tiny harness
.include netlist/nowlan_quad.spice
.subckt harness vdd ens xd yd outp outn
rload outp 0 2k
xdut vdd outp tiny
.ends harness
"""

CELLS = """\
.subckt rdiv T B
r1 T M 500
r2 M B 500
.ends rdiv
"""


def tiny_root(tmp_path):
    """A project root whose top is three 1 kohm cells: VDD - x1 - MID - x2 - 0, MID - x3 - OUT - 2k - 0."""
    (tmp_path / "netlist").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "netlist" / "nowlan_quad.spice").write_text(TOP)
    (tmp_path / "benches" / "harness.spice").write_text(HARNESS)
    (tmp_path / "build" / "xschem" / "rdiv.spice").write_text(CELLS)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=4\n")
    return header


def test_probed_top_cuts_signal_pins_only():
    top = TOP.replace("x1 VDD MID rdiv", "x1 VDD MID rdiv\nx4 VDD PB bias")
    text, nets, probes = drive.probed_top(top, {"rdiv": ["T", "B"], "bias": ["VDD", "PB"]})
    assert "vp_x1_t VDD VDD__x1_t 0" in text
    assert "x4 VDD PB bias" in text
    assert ("i_x1_t", "vp_x1_t") in probes
    assert not any(name.startswith("i_x4") for name, _ in probes)
    assert nets == ["mid", "out", "pb", "vdd"]


def test_probed_top_rejects_a_wrong_pin_count():
    with pytest.raises(DataError):
        drive.probed_top(TOP, {"rdiv": ["T"]})
    with pytest.raises(DataError):
        drive.probed_top(TOP, {})


def test_write_drive_known_answer(tmp_path):
    # MID: 1k up, 1k parallel to 3k down, so 4 * 0.75 / 1.75 V; OUT = MID * 2/3
    header = tiny_root(tmp_path)
    values = drive.write_drive(tmp_path / "run", str(header), "", tmp_path)
    mid = 4 * 0.75 / 1.75
    assert values["v_vdd"] == pytest.approx(4.0, rel=1e-6)
    assert values["v_mid"] == pytest.approx(mid, rel=1e-6)
    assert values["v_out"] == pytest.approx(mid * 2 / 3, rel=1e-6)

    # current into x1 at VDD, out of x2 and x3 at their lower pins
    assert values["i_x1_t"] == pytest.approx((4 - mid) / 1e3, rel=1e-6)
    assert values["i_x2_b"] == pytest.approx(-mid / 1e3, rel=1e-6)
    assert values["i_x3_b"] == pytest.approx(-mid / 3e3, rel=1e-6)
    text = (tmp_path / "run" / "drive.spice").read_text()
    assert ".param v_mid=1.714285" in text


def test_write_drive_prints_inner_nets_on_request(tmp_path):
    # M halves each 1 kohm cell, so inside x3 it lies midway between MID and OUT
    header = tiny_root(tmp_path)
    values = drive.write_drive(tmp_path / "run", str(header), "", tmp_path, inner={"X3": ("M",)})
    mid = 4 * 0.75 / 1.75
    assert values["v_x3_m"] == pytest.approx(mid * 5 / 6, rel=1e-6)
    assert ".param v_x3_m=" in (tmp_path / "run" / "drive.spice").read_text()


def test_write_drive_fails_on_a_missing_inner_net(tmp_path):
    header = tiny_root(tmp_path)
    with pytest.raises(DataError):
        drive.write_drive(tmp_path / "run", str(header), "", tmp_path, inner={"x3": ("nowhere",)})


def test_main_runs_a_bench_on_the_drive(tmp_path, monkeypatch, capsys):
    header = tiny_root(tmp_path)
    deck = tmp_path / "bench.sp"
    deck.write_text(textwrap.dedent("""\
        * bench on the drive
        .include drive.spice
        .include elsewhere.spice
        r1 a 0 1k
        i1 0 a {i_x1_t}
        .control
        op
        let drop = v(a)
        print drop
        .endc
        .end
        """))
    monkeypatch.chdir(tmp_path)
    assert drive.main(["--deck", str(deck), "--header", str(header), "--netlist", "", "--out", "run"]) == 0
    out = capsys.readouterr().out
    assert "drop = 2.285714e+00" in out


def test_main_fails_without_figures(tmp_path, monkeypatch):
    header = tiny_root(tmp_path)
    deck = tmp_path / "bench.sp"
    deck.write_text("* silent bench\n.include drive.spice\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(DataError):
        drive.main(["--deck", str(deck), "--header", str(header), "--netlist", "", "--out", "run"])


def test_missing_cell_or_header_fails(tmp_path, monkeypatch):
    header = tiny_root(tmp_path)
    (tmp_path / "build" / "xschem" / "rdiv.spice").unlink()
    with pytest.raises(DataError):
        drive.write_drive(tmp_path / "run", str(header), "", tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(DataError):
        drive.main(["--out", "run"])


@pytest.mark.parametrize("log", ["v_a = 1\n", "v_a = 1\nv_b = x\n", "v_a = 1\nv_a = 1\nv_b = 2\n"])
def test_printed_values_missing_or_garbled(log):
    with pytest.raises(DataError):
        drive.printed_values(log, ["v_a", "v_b"])


def test_printed_values_reads_each_once():
    assert drive.printed_values("v_a = 1.5e-06\nnoise\nv_b = -2\n", ["v_a", "v_b"]) == {"v_a": 1.5e-06, "v_b": -2.0}


@pytest.mark.parametrize("point", ["xd=1,zd=2", "xd", "yd=abc"])
def test_parse_point_rejects_garbled(point):
    with pytest.raises(DataError):
        drive.parse_point(point)


# benches that stand in for a cell's neighbours

PROJECT_CELLS = {"bias", "zconv", "gmx", "gm", "core", "levels", "out"}

# these feed their cells from the real bias and converter, and load them with unit copies alone
REAL_NEIGHBOURS = {"benches/blocks/bias_tb.sp", "benches/blocks/zconv_tb.sp"}


def instances(text):
    """Subcircuit names that a deck instantiates."""
    return {line.split()[-1].lower() for line in drive.join_lines(text)
            if line.split() and line.split()[0].lower().startswith("x")}


def test_stand_in_benches_take_the_drive():
    root = Path(__file__).resolve().parent.parent
    decks = sorted((root / "benches").rglob("*.sp"))
    assert decks
    checked = 0
    for deck in decks:
        name = str(deck.relative_to(root))
        text = deck.read_text()
        used = instances(text)
        if "harness" in used or not used & PROJECT_CELLS or name in REAL_NEIGHBOURS:
            continue
        assert drive.includes_drive(text.splitlines()), f"{name} stands in for neighbours with typed values"
        checked += 1
    assert checked >= 6
