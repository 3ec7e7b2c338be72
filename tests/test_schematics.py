"""Leaf schematics against their generator."""

import subprocess
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"
GENERATOR = XSCHEM / "generate.py"


def generate(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *arguments], capture_output=True, text=True,
                          timeout=60)


def test_committed_sheets_match(tmp_path):
    # write every cell into a fresh folder
    result = generate("--out", str(tmp_path))
    assert result.returncode == 0, result.stderr

    # compare file sets, then contents
    committed = sorted(path.name for path in XSCHEM.glob("*.sch"))
    generated = sorted(path.name for path in tmp_path.glob("*.sch"))
    assert generated == committed
    for name in committed:
        print(f"comparing {name}")
        assert (tmp_path / name).read_bytes() == (XSCHEM / name).read_bytes(), f"{name} differs from the generator"


def test_sheets_say_generated(tmp_path):
    generate("--out", str(tmp_path))
    for path in sorted(tmp_path.glob("*.sch")):
        assert path.read_text().count("Typed out by xschem/generate.py") == 1, path.name


def test_one_cell(tmp_path):
    result = generate("--out", str(tmp_path), "core")
    assert result.returncode == 0, result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["core.sch"]


@pytest.mark.parametrize("case", ["missing folder value", "missing folder", "unknown cell"])
def test_bad_arguments_fail(tmp_path, case):
    arguments = {
        "missing folder value": ["--out"],
        "missing folder": ["--out", str(tmp_path / "absent")],
        "unknown cell": ["--out", str(tmp_path), "nand"],
    }[case]
    result = generate(*arguments)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())
