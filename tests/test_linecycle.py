"""Line-cycle record: figures read, model run and datasheet section."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "linecycle.py"
spec = importlib.util.spec_from_file_location("linecycle_record", SCRIPT)
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

DOC = """# Datasheet

Text before.

## Line-cycle behaviour

The model's table.

## Curves

A curve.
"""


def write_figures(folder, corner, thd=0.19, shape=0.2, gain=-1.7):
    path = folder / f"{corner}.figures"
    path.write_text(f"thd_pct = {thd}\nshape_error_rms_pct = {shape}\ngain_error_pct = {gain}\n")
    return path


def rows():
    return [("tt", record.Figures(0.1866, 0.1887, -1.71), record.Figures(0.145, 0.146, -1.6)),
            ("ss_cold", record.Figures(0.221, 0.223, -1.9), record.Figures(0.17, 0.171, -1.8))]


def test_reads_figures(tmp_path):
    figures = record.transistor_figures(write_figures(tmp_path, "tt", 0.25, 0.3, -2.0))
    assert figures == record.Figures(0.25, 0.3, -2.0)


def test_missing_figures(tmp_path):
    with pytest.raises(record.LinecycleError, match="missing"):
        record.transistor_figures(tmp_path / "tt.figures")
    assert record.main(["linecycle.py", str(tmp_path), "--corners", "tt"]) == 1


def test_garbled_figures(tmp_path):
    path = write_figures(tmp_path, "tt")
    path.write_text(path.read_text().replace("0.19", "0.l9"))
    with pytest.raises(record.LinecycleError, match="thd_pct"):
        record.transistor_figures(path)
    path.write_text("thd_pct = 0.19\n")
    with pytest.raises(record.LinecycleError, match="shape_error_rms_pct"):
        record.transistor_figures(path)


def test_model_runs_without_noise():
    first = record.model_figures(ROOT / "model" / "corners" / "tt.toml", "tt")
    assert first == record.model_figures(ROOT / "model" / "corners" / "tt.toml", "tt")
    assert 0 < first.thd_pct < 1
    assert first.shape_error_rms_pct == pytest.approx(first.thd_pct, rel=0.2)


def test_model_corner_and_z_checked():
    with pytest.raises(record.LinecycleError, match="not ss_cold"):
        record.model_figures(ROOT / "model" / "corners" / "tt.toml", "ss_cold")
    with pytest.raises(record.LinecycleError, match="not VREF"):
        record.model_figures(ROOT / "model" / "corners" / "tt_z04.toml", "tt")


def test_section_lists_each_corner():
    text = record.section(rows(), "2026-12-25")
    assert text.startswith(record.HEADING + "\n")
    assert "| tt | 0.187% | 0.145% | 0.189% | 0.146% |" in text
    assert "| ss_cold | 0.221% | 0.170% | 0.223% | 0.171% |" in text
    assert "on 2026-12-25" in text


def test_splice_before_curves_then_in_place():
    text = record.section(rows(), "2026-12-25")
    once = record.splice(DOC, text)
    assert once.index("## Line-cycle behaviour") < once.index(record.HEADING) < once.index("## Curves")
    assert "The model's table." in once and "A curve." in once and "Text before." in once
    assert record.splice(once, text) == once
    again = record.splice(once, text.replace("0.187%", "0.200%"))
    assert "0.200%" in again and "0.187%" not in again
    assert again.count(record.HEADING) == 1


def test_splice_needs_the_curves():
    with pytest.raises(record.LinecycleError, match="Curves"):
        record.splice(DOC.replace("## Curves", "## Plots"), record.section(rows(), "2026-12-25"))


def test_main_writes_the_document(tmp_path):
    write_figures(tmp_path, "tt")
    doc = tmp_path / "datasheet.md"
    doc.write_text(DOC)
    assert record.main(["linecycle.py", str(tmp_path), "--corners", "tt", "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "| tt | 0.190% |" in text
    assert text.endswith("A curve.\n")
