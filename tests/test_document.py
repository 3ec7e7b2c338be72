"""Known answers of the document sections."""

import pytest

from measure import document

TEXT = ["# Title", "", "## One", "a", "", "## Two", "b", "", "## Three", "c"]


def test_section_span_finds_one_section():
    assert document.section_span(TEXT, "## Two") == (5, 8)
    assert document.section_span(TEXT, "## Three") == (8, 10)
    assert document.section_span(TEXT, "## Four") is None
    with pytest.raises(ValueError):
        document.section_span(TEXT + ["## Two"], "## Two")


def test_spliced_keeps_the_rest():
    text = document.spliced(TEXT, 5, 8, ["## Two", "new"])
    assert text.splitlines() == ["# Title", "", "## One", "a", "", "## Two", "new", "", "## Three", "c"]


def test_write_replaces_whole(tmp_path):
    target = tmp_path / "doc.md"
    target.write_text("old\n")
    document.write(target, "new\n")
    assert target.read_text() == "new\n"
    assert not (tmp_path / "doc.md.partial").exists()
