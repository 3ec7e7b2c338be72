"""Corner crossings script on known corners, logs and benches."""

import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the corner headers cannot be checked")
    return crossings.kit_models()


def included(header):
    return [line.split(None, 1)[1] for line in header if line.startswith(".include")]


# corner headers

def test_header_slow_cold():
    models = kit()
    header = crossings.corner_header("ss_cold")
    names = [str(Path(path).relative_to(models)) for path in included(header)]
    assert names[:3] == ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
                         "continuous/parameters_cap_high.spice"]
    assert names[-4:] == ["corners/ss.spice", "corners/ss/specialized_cells.spice",
                          "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"]
    assert "continuous/models_fet.spice" in names
    assert ".param MC_MM_SWITCH=0" in header
    assert header[-2:] == [".temp -40", ".param vdd=4.5"]


def test_header_crossed_resistors():
    kit()
    header = "\n".join(crossings.corner_header("ff_cold_rc_high"))
    assert "parameters_fet_ff.spice" in header
    assert "res_high__cap_high.spice" in header
    assert ".temp -40\n.param vdd=5.5" in header
    header = "\n".join(crossings.corner_header("ss_hot_rc_low"))
    assert "parameters_fet_ss.spice" in header and "parameters_res_low.spice" in header
    assert ".temp 125\n.param vdd=4.5" in header


def test_header_typical_uses_nominal_files():
    kit()
    header = "\n".join(crossings.corner_header("tt"))
    assert "parameters_res_nom.spice" in header and "parameters_cap_nom.spice" in header
    assert "res_typical__cap_typical.spice" in header
    assert ".temp 27\n.param vdd=5" in header


@pytest.mark.parametrize("name", ["nokit", "xx", "SS_COLD", ""])
def test_header_unknown_corner(name):
    with pytest.raises(crossings.CrossingError, match="unknown corner"):
        crossings.corner_header(name)


def test_header_kit_without_files(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.corner_header("ss_cold", models=tmp_path / "nokit")


# decks

def test_compose_block_bench(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "leaf.spice").write_text("* leaf\n")
    deck = tmp_path / "leaf_tb.sp"
    deck.write_text("* leaf bench\n.include corner.spice\n.include ../cells/leaf.spice\nr1 a 0 1k\n.end\n")
    bench = crossings.Bench("leaf", deck, tmp_path / "runs", False)
    lines = crossings.compose(bench, ["* header", ".temp -40"])
    assert lines[:3] == ["* leaf bench", "* header", ".temp -40"]
    assert lines[3] == f".include {tmp_path / 'cells' / 'leaf.spice'}"
    assert lines[-2:] == ["r1 a 0 1k", ".end"]


def test_compose_missing_bench(tmp_path):
    bench = crossings.Bench("absent", tmp_path / "absent_tb.sp", tmp_path, False)
    with pytest.raises(crossings.CrossingError, match="no deck"):
        crossings.compose(bench, [])


def test_compose_missing_include_or_corner(tmp_path):
    deck = tmp_path / "leaf_tb.sp"
    deck.write_text("* leaf bench\n.include corner.spice\n.include ../absent.spice\n.end\n")
    with pytest.raises(crossings.CrossingError, match="not found"):
        crossings.compose(crossings.Bench("leaf", deck, tmp_path, False), [])
    deck.write_text("* leaf bench\nr1 a 0 1k\n.end\n")
    with pytest.raises(crossings.CrossingError, match="corner.spice"):
        crossings.compose(crossings.Bench("leaf", deck, tmp_path, False), [])


def test_every_bench_found():
    names = [bench.name for bench in crossings.benches()]
    assert names[-1] == "dc"
    assert {"bias", "gm", "core"} <= set(names)
    assert all(bench.deck.is_file() for bench in crossings.benches())


# logs

LOG = """Circuit: * core bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
core_tb: operating point at zero input
ru = 1.2558e+04
iY = -8 uA: gain error (%)
gainerror = -1.08e+00
iY = 8 uA: gain error (%)
gainerror = -1.10e+00
idd_on              =  -2.868280e-05 from=  5.000000e-05 to=  5.801000e-05
VDD current = 28.6828 uA
gm_tb: operating point at Vin = 0
"""


def test_read_figures_known():
    figures = crossings.read_figures(LOG)
    assert figures == {"ru": pytest.approx(12558), "gainerror (iY = -8 uA)": pytest.approx(-1.08),
                       "gainerror (iY = 8 uA)": pytest.approx(-1.10), "idd_on": pytest.approx(-2.86828e-5)}


def test_read_figures_not_a_number():
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.read_figures(LOG + "gm_err_p1 = nan\n")
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.read_figures("f3db                =  -inf\n")


def test_read_figures_none():
    assert crossings.read_figures("Circuit: * empty\nNote: done\n") == {}


def test_judge_log_error_fails():
    with pytest.raises(crossings.CrossingError, match="simulator error"):
        crossings.judge_log(LOG + "Error: no such vector v(absent)\n", reference=False)
    with pytest.raises(crossings.CrossingError):
        crossings.judge_log("doAnalyses: TRAN:  Timestep too small\n", reference=False)


def test_judge_log_stops_working():
    failed = LOG + " meas tran t_en when err=tol fall=last from=80u to=100u failed!\n" \
                   "Error: measure  t_en  (WHEN) : out of interval\n"
    assert crossings.judge_log(failed, reference=False) == [("stops", "measure t_en failed")]
    with pytest.raises(crossings.CrossingError, match="reference"):
        crossings.judge_log(failed, reference=True)
    words = crossings.judge_log(LOG + "sign: FAIL (output falls with iX*iY)\n", reference=False)
    assert words == [("stops", "sign: FAIL (output falls with iX*iY)")]
    assert crossings.judge_log(LOG + "sign: PASS (output rises with iX*iY)\n", reference=False) == []


def test_judge_dc_against_rows():
    rows = [{"name": "gain_error", "figure": "dc.gain_error_pct", "min": -4, "max": 4, "unit": "%"},
            {"name": "nonlinearity", "figure": "dc.nonlinearity_pct", "max": 1, "unit": "% of FS"}]
    assert crossings.judge_dc({"gain_error_pct": -3.9, "nonlinearity_pct": 0.5}, rows) == []
    words = crossings.judge_dc({"gain_error_pct": -4.1, "nonlinearity_pct": 1.2}, rows)
    assert [text.split(" (")[0] for _, text in words] == ["misses gain_error", "misses nonlinearity"]
    assert crossings.judge_dc({"gain_error_pct": 4.1, "nonlinearity_pct": -1.0}, rows)[0][0] == "misses"
    with pytest.raises(crossings.CrossingError, match="no gain_error_pct"):
        crossings.judge_dc({"nonlinearity_pct": 0.5}, rows)


def test_spec_rows_hold_dc_limits():
    rows = {row["name"]: row for row in crossings.spec_rows()}
    assert rows["gain_error"]["min"] == -4 and rows["gain_error"]["max"] == 4
    assert "nonlinearity" in rows


# whole runs

def test_main_rejects_unknown_corner(tmp_path, capsys):
    assert crossings.main([str(tmp_path / "crossings.md"), "--corner", "nokit"]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err
    assert not (tmp_path / "crossings.md").exists()


def small_bench(folder, name, circuit, control):
    """A one-deck bench of the given circuit and control lines, in the kit's corner."""
    kit()
    deck = folder / f"{name}_tb.sp"
    deck.write_text(f"* {name} bench\n.include corner.spice\n{circuit}"
                    f".control\nset num_threads=1\nop\n{control}.endc\n.end\n")
    return deck, crossings.Bench(name, deck, folder, False)


def test_run_fails_on_simulator_error(tmp_path):
    _, bench = small_bench(tmp_path, "broken", "v1 a 0 1\nr1 a 0 1k\n", "print v(absent)\n")
    with pytest.raises(crossings.CrossingError):
        crossings.run(bench, "ss_cold", tmp_path / "run", [], [])


def test_run_prints_figures(tmp_path):
    deck, bench = small_bench(tmp_path, "divider", "v1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n",
                              "let half = v(b)\nprint half\n")
    figures, words = crossings.run(bench, "ff_hot", tmp_path / "run", [], [])
    assert figures == {"half": pytest.approx(2.25)}
    assert words == []
    deck.write_text("* silent bench\n.include corner.spice\nv1 a 0 1\nr1 a 0 1k\n"
                    ".control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(crossings.CrossingError, match="no figures"):
        crossings.run(bench, "ff_hot", tmp_path / "run", [], [])


def test_corner_reaches_the_devices(tmp_path):
    kit()
    deck = tmp_path / "diode_tb.sp"
    deck.write_text("* diode bench\n.include corner.spice\ni1 0 d 1u\n"
                    "xm d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1\n"
                    ".control\nset num_threads=1\nop\nlet vgs = v(d)\nprint vgs\n.endc\n.end\n")
    bench = crossings.Bench("diode", deck, tmp_path, False)
    slow = crossings.run(bench, "ss_cold", tmp_path / "slow", [], [])[0]["vgs"]
    fast = crossings.run(bench, "ff_hot", tmp_path / "fast", [], [])[0]["vgs"]
    # slow and cold against fast and hot: a threshold apart, not a rounding
    assert slow - fast > 0.2


def test_document_marks_each_status(tmp_path):
    results = {"core": {"tt": ({"gain": 1.0, "bandwidth": 600.0}, []),
                        "ss_cold": ({"gain": 1.1}, []),
                        "ff_hot": ({"gain": 0.9, "bandwidth": 500.0}, [("stops", "sign: FAIL")])},
               "dc": {"tt": ({"gain_error_pct": -1.6}, []),
                      "ss_cold": ({"gain_error_pct": -4.2}, [("misses", "misses gain_error (-4.2 %, limit)")]),
                      "ff_hot": ({"gain_error_pct": -2.4}, [])}}
    target = tmp_path / "crossings.md"
    crossings.write_document(target, "make crossings", results, ["tt", "ss_cold", "ff_hot"], [])
    lines = target.read_text().splitlines()
    status = [line for line in lines if line.startswith("| status |")]
    assert status[0] == "| status | runs | prints no bandwidth | stops working: sign: FAIL |"
    assert status[1] == "| status | runs | misses gain_error (-4.2 %, limit) | runs |"
    assert "| bandwidth | 600 | not printed | 500 |" in lines
    assert "Written by `make crossings`" in target.read_text()
