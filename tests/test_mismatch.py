"""Mismatch statistics on known sample folders."""

import importlib.util
import statistics
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "mismatch.py"
spec = importlib.util.spec_from_file_location("mismatch", SCRIPT)
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

DOC = """# Mismatch runs of 200 samples

Written by `make mc200`, with the extracted core.

## tt

    mc tt mismatch: feedthrough_pct=-1.6228..1.8174(sigma 0.809)

## ss_cold

    mc ss_cold mismatch: feedthrough_pct=-1.9378..2.1029(sigma 0.96)
"""


def write_sample(folder, number, outputs, corner="tt", bench="mcz", figure=None):
    path = folder / "spec" / bench / f"{corner}_sample_{number}"
    path.mkdir(parents=True)
    (path / "feedthrough.txt").write_text(" ".join(repr(value) for value in outputs) + "\n")
    if figure is None:
        figure = 100.0 * max(outputs, key=abs)
    (path / "post.log").write_text(f"feedthrough_pct = {figure:.6g}\n")
    return path


def make_run(folder, worst_values, point=3):
    """One sample for each value, which point sets as its worst output (in V, FS = 1 V)."""
    for number, value in enumerate(worst_values, 1):
        outputs = [value / 1000.0] * 4
        outputs[point] = value / 100.0
        write_sample(folder, number, outputs)
    return folder


# known answers

def test_known_answer(tmp_path):
    result = mismatch.measure(make_run(tmp_path, [1.0, 2.0, 3.0, 4.0]), "mcz", "tt", 4)
    # sample sigma (n - 1) of 1, 2, 3, 4 is sqrt(5/3)
    assert result.overall.mean == pytest.approx(2.5)
    assert result.overall.sigma == pytest.approx(1.2909944, rel=1e-6)
    assert result.overall.three_sigma == pytest.approx(6.3729833, rel=1e-6)
    assert len(result.samples) == 4


def test_known_answer_negative(tmp_path):
    result = mismatch.measure(make_run(tmp_path, [-1.0, -2.0, -3.0, -4.0]), "mcz", "tt", 4)
    assert result.overall.three_sigma == pytest.approx(-6.3729833, rel=1e-6)


def test_statistic_matches_definition():
    values = [0.3, -1.2, 0.8, 0.05, -0.4, 1.1]
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    found = mismatch.spread(values)
    assert found.three_sigma == pytest.approx(max(mean - 3 * sigma, mean + 3 * sigma, key=abs))


@pytest.mark.parametrize("values, sign", [
    ([-2.0, 0.1, 0.2, 0.3], -1),
    ([0.3, 0.2, 0.1, -2.0], -1),
    ([2.0, -0.1, -0.2, -0.3], 1),
    ([-0.3, -0.2, -0.1, 2.0], 1),
])
def test_worst_side_and_order(tmp_path, values, sign):
    result = mismatch.measure(make_run(tmp_path, values), "mcz", "tt", 4)
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    assert result.overall.three_sigma == pytest.approx(mean + sign * 3 * sigma, rel=1e-5)
    assert result.overall.three_sigma * sign > 0


@pytest.mark.parametrize("point", range(4))
def test_worst_point(tmp_path, point):
    result = mismatch.measure(make_run(tmp_path, [0.5, -1.5, 1.0, 2.5], point), "mcz", "tt", 4)
    assert result.worst_point == point
    assert result.worst_count(point) == 4


def test_worst_point_on_the_side_of_the_figure(tmp_path):
    # X+ sets every sample and a negative figure, while Y- has the widest spread on the positive side
    for number, (x, y) in enumerate([(-2.0, 0.1), (-2.1, 0.2), (-1.9, 0.1), (-2.0, 1.5)], 1):
        write_sample(tmp_path, number, [x / 100.0, 0.0, 0.0, y / 100.0])
    result = mismatch.measure(tmp_path, "mcz", "tt", 4)
    assert result.overall.three_sigma < 0
    assert result.points[3].high > abs(result.overall.three_sigma)
    assert result.worst_point == 0


def test_point_names():
    assert mismatch.point_name(0) == "X = +full scale, Y = 0"
    assert mismatch.point_name(3, "FS/3") == "Y = -FS/3, X = 0"


# runs that must fail

@pytest.mark.parametrize("count", [3, 5])
def test_wrong_count(tmp_path, count):
    make_run(tmp_path, [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(mismatch.MismatchError, match=f"4 samples at tt, expected {count}"):
        mismatch.measure(tmp_path, "mcz", "tt", count)


def test_other_corner_not_counted(tmp_path):
    make_run(tmp_path, [1.0, 2.0, 3.0])
    write_sample(tmp_path, 4, [0.01, 0.0, 0.0, 0.0], corner="ss_cold")
    with pytest.raises(mismatch.MismatchError, match="3 samples at tt, expected 4"):
        mismatch.measure(tmp_path, "mcz", "tt", 4)


def test_gap_in_numbers(tmp_path):
    make_run(tmp_path, [1.0, 2.0, 3.0])
    write_sample(tmp_path, 7, [0.01, 0.0, 0.0, 0.0])
    with pytest.raises(mismatch.MismatchError, match="numbered"):
        mismatch.measure(tmp_path, "mcz", "tt", 4)


def test_missing_folder(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.measure(tmp_path / "absent", "mcz", "tt", 30)


@pytest.mark.parametrize("name", ["post.log", "feedthrough.txt"])
def test_missing_file(tmp_path, name):
    make_run(tmp_path, [1.0, 2.0, 3.0, 4.0])
    (tmp_path / "spec" / "mcz" / "tt_sample_2" / name).unlink()
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.measure(tmp_path, "mcz", "tt", 4)


@pytest.mark.parametrize("text", [
    "",
    "feedthrough_pct = \n",
    "feedthrough_pct = nan\n",
    "feedthrough_pct = 1.5e\n",
    "feedthrough_pct = 1 2\n",
    "feedthrough_pct = 2\nfeedthrough_pct = 2\n",
    "Traceback (most recent call last):\n",
])
def test_garbled_figure(tmp_path, text):
    make_run(tmp_path, [1.0, 2.0, 3.0, 4.0])
    (tmp_path / "spec" / "mcz" / "tt_sample_3" / "post.log").write_text(text)
    with pytest.raises(mismatch.MismatchError, match="sample 3"):
        mismatch.measure(tmp_path, "mcz", "tt", 4)


@pytest.mark.parametrize("text", ["", "0.01 0.02 0.03\n", "0.01 0.02 0.03 x\n", "0.01 0 0 0\n0.01 0 0 0\n"])
def test_garbled_points(tmp_path, text):
    make_run(tmp_path, [1.0, 2.0, 3.0, 4.0])
    (tmp_path / "spec" / "mcz" / "tt_sample_1" / "feedthrough.txt").write_text(text)
    with pytest.raises(mismatch.MismatchError):
        mismatch.measure(tmp_path, "mcz", "tt", 4)


def test_figure_disagrees_with_points(tmp_path):
    make_run(tmp_path, [1.0, 2.0, 3.0])
    write_sample(tmp_path, 4, [0.01, 0.0, 0.04, 0.0], figure=-4.0)
    with pytest.raises(mismatch.MismatchError, match="sample 4"):
        mismatch.measure(tmp_path, "mcz", "tt", 4)


def test_samples_alike(tmp_path):
    make_run(tmp_path, [1.5, 1.5, 1.5])
    with pytest.raises(mismatch.MismatchError, match="did not act"):
        mismatch.measure(tmp_path, "mcz", "tt", 3)


# the summary that signoff sim printed

def test_printed_summary(tmp_path):
    result = mismatch.measure(make_run(tmp_path, [1.0, 2.0, 3.0, 4.0]), "mcz", "tt", 4)
    mismatch.check_printed(result, "mcz tt mismatch: feedthrough_pct=1..4(sigma 1.29)\n", "mcz", "tt")
    with pytest.raises(mismatch.MismatchError, match="sigma"):
        mismatch.check_printed(result, "mcz tt mismatch: feedthrough_pct=1..4(sigma 0.645)\n", "mcz", "tt")
    with pytest.raises(mismatch.MismatchError, match="no line"):
        mismatch.check_printed(result, "mcz tt mismatch: 4 of 4 runs failed\n", "mcz", "tt")


# the document

def test_splice_appends_and_keeps(tmp_path):
    result = mismatch.measure(make_run(tmp_path, [1.0, 2.0, 3.0, 4.0]), "mcz", "tt", 4)
    text = mismatch.section(result, "signoff sim signoff/divider.toml mcz", "2000-01-01")
    document = mismatch.splice(DOC, text)
    assert document.startswith(DOC)
    assert document.count(mismatch.HEADING) == 1
    assert "| 3 sigma | 6.373 % of FS |" in document
    assert "outside" in document


def test_section_explains_wide_figure(tmp_path):
    # X+ sets the positive samples and Y- the negative ones
    for number, (x, y) in enumerate([(2.0, -0.1), (-0.1, -2.0), (2.1, 0.0), (0.0, -1.9)], 1):
        write_sample(tmp_path, number, [x / 100.0, 0.0, 0.0, y / 100.0])
    result = mismatch.measure(tmp_path, "mcz", "tt", 4)
    assert "fall on both sides of zero" in mismatch.section(result, "signoff sim", "2000-01-01")

    # one point sets every sample, so the figure is that point's own
    single = mismatch.measure(make_run(tmp_path / "single", [1.0, 2.0, 3.0, 4.0]), "mcz", "tt", 4)
    assert "fall on both sides of zero" not in mismatch.section(single, "signoff sim", "2000-01-01")


def test_splice_replaces(tmp_path):
    old = mismatch.splice(DOC, mismatch.HEADING + "\n\nold figures\n")
    middle = old + "\n## later\n\nkept\n"
    new = mismatch.splice(middle, mismatch.HEADING + "\n\nnew figures\n")
    assert "old figures" not in new and "new figures" in new
    assert new.startswith(DOC) and new.endswith("\n## later\n\nkept\n")
    assert mismatch.splice(new, mismatch.HEADING + "\n\nnew figures\n") == new


def test_main(tmp_path, capsys):
    make_run(tmp_path / "run", [0.5, -1.0, 0.2, 0.7])
    doc = tmp_path / "mismatch.md"
    doc.write_text(DOC)
    argv = ["mismatch.py", str(tmp_path / "run"), "--samples", "4", "--command", "signoff sim",
            "--section", str(tmp_path / "z04.md"), "--doc", str(doc)]
    assert mismatch.main(argv) == 0
    assert doc.read_text().startswith(DOC)
    assert (tmp_path / "z04.md").read_text() in doc.read_text()
    assert "worst point Y = -full scale, X = 0" in capsys.readouterr().out


def test_main_fails(tmp_path, capsys):
    doc = tmp_path / "mismatch.md"
    doc.write_text(DOC)
    argv = ["mismatch.py", str(tmp_path / "absent"), "--samples", "30", "--command", "signoff sim", "--doc", str(doc)]
    assert mismatch.main(argv) == 1
    assert "missing" in capsys.readouterr().err
    assert doc.read_text() == DOC
