# ----------------------------------------------------------------------------
# test_guesses.py: operating-point guesses from a wrnodev file
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import guesses  # noqa: E402

RUN = """\
* Intermediate Transient Solution
.ic v(vcms) = 1.65
.ic v(xdut.xs2.x1.inn) = 1.6501
.ic v(xdut.xs2.x1.xe1.p) = 0.9649
.ic v(xdut.xlna.x1.tail) = 2.5532
.ic v(xdut.xbias.nr) = 0.135
.ic v(xdut.o1) = 1.65
"""


def test_forms_follow_the_supply():
    lines = guesses.nodesets(RUN)
    assert lines == [
        ".nodeset v(xdut.xs2.x1.inn)={vdd/2+0.0001}",
        ".nodeset v(xdut.xs2.x1.xe1.p)={vdd/2-0.6851}",
        ".nodeset v(xdut.xlna.x1.tail)={vdd-0.7468}",
        ".nodeset v(xdut.xbias.nr)=0.1350",
        ".nodeset v(xdut.o1)={vdd/2+0.0000}",
    ]


def test_bench_nodes_left_out():
    assert not any("vcms" in line for line in guesses.nodesets(RUN))


def test_renames_and_drops():
    lines = guesses.nodesets(RUN, [("xdut.xs2.x1.", "xs2."), ("xdut.o1", "lout")])
    assert lines == [".nodeset v(xs2.inn)={vdd/2+0.0001}", ".nodeset v(xs2.xe1.p)={vdd/2-0.6851}",
                     ".nodeset v(lout)={vdd/2+0.0000}"]


@pytest.mark.parametrize("text", ["", "* only a comment\n", ".ic v(vcms) = 1.65\n",
                                  ".ic v(xdut.o1) = nan\n", ".ic v(xdut.o1) 1.65\n",
                                  ".ic v(xdut.o1) = 42\n"])
def test_garbled_or_empty_fails(text):
    with pytest.raises(ValueError):
        guesses.nodesets(text)


def test_command_line_refuses_a_bad_pair(tmp_path):
    source = tmp_path / "run.ic"
    source.write_text(RUN)
    with pytest.raises(SystemExit):
        guesses.main(["guesses.py", str(source), str(tmp_path / "out.inc"), "o1=lout"])
    assert not (tmp_path / "out.inc").exists()


def test_command_line_writes_the_banner(tmp_path):
    source = tmp_path / "run.ic"
    source.write_text(RUN)
    guesses.main(["guesses.py", str(source), str(tmp_path / "guesses_x.inc")])
    text = (tmp_path / "guesses_x.inc").read_text()
    assert text.splitlines()[1].startswith("* guesses_x.inc:")
    assert ".nodeset v(xdut.o1)={vdd/2+0.0000}" in text


def test_plate_nodes_left_out():
    """A capacitor's inner plate node is named after an extracted device's number."""
    text = RUN + ".ic v(xdut.xlna.x1.x7.1) = 1.65\n"
    assert guesses.nodesets(text) == guesses.nodesets(RUN)
