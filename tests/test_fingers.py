"""Known answers of the finger merge."""

import pytest

from measure import fingers

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell VDD A B S
X0 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=14.5 pd=100.29 as=29 ps=200.58 w=100 l=2
X1 S G A S sky130_fd_pr__nfet_g5v0d10v5 ad=14.5 pd=100.29 as=14.5 ps=100.29 w=100 l=2
X2 B G S S sky130_fd_pr__nfet_g5v0d10v5 ad=14.5 pd=100.29 as=14.5 ps=100.29 w=100 l=2
X3 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=14.5 pd=100.29 as=14.5 ps=100.29 w=100 l=4
X4 A B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.34274k ps=1.2k w=4 l=4
X5 deg1 deg2 VSS sky130_fd_pr__res_high_po_2p85 l=109
C0 A B 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def test_parallel_fingers_merge_in_either_orientation():
    text, before, after = fingers.merge(EXTRACTED)
    assert (before, after) == (5, 4)
    merged = [words for words in devices(text) if words[1:4] == ["A", "G", "S"] and "l=2" in words]
    assert len(merged) == 1
    words = merged[0]
    assert "m=2" in words and "mult=2" in words

    # X1 is turned round, so its source area joins the drain side: drain (14.5 + 14.5) / 2, source (29 + 14.5) / 2
    assert "ad=14.5" in words and "as=21.75" in words and "ps=150.435" in words


def test_other_lengths_nets_and_lines_stay_apart():
    text, _, _ = fingers.merge(EXTRACTED)
    found = devices(text)
    assert sum("l=4" in words and words[5].endswith("nfet_g5v0d10v5") for words in found) == 1
    assert sum(words[1] == "B" for words in found) == 1
    pmos = [words for words in found if words[5].endswith("pfet_g5v0d10v5")][0]
    assert "as=1342.74" in pmos and "m=1" in pmos
    assert "X5 deg1 deg2 VSS sky130_fd_pr__res_high_po_2p85 l=109" in text
    assert "C0 A B 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt cell VDD A B S" and text.rstrip().endswith(".ends")


@pytest.mark.parametrize("text", ["", "X0 A G S S sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2\n",
                                  ".subckt c A\nX0 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=x w=1 l=1\n.ends\n",
                                  ".subckt c A\nX0 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=1\n.ends\n",
                                  ".subckt c A\nX0 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2\n.ends\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(fingers.FingerError):
        fingers.merge(text)


def test_main_reports_a_missing_file(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED)
    assert fingers.main([str(source), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").read_text().startswith("* cell.spice with parallel fingers merged by measure.fingers")
