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


def test_trim_switches_left_out():
    run = RUN + ".ic v(xdut.xbias.d3) = 3.0308\n.ic v(xdut.xbias.t3b) = 0\n.ic v(xdut.xs2.x1.d1) = 2.2703\n"
    nodes = [line.split("(")[1].split(")")[0] for line in guesses.nodesets(run)]
    assert "xdut.xs2.x1.d1" in nodes
    assert not {"xdut.xbias.d3", "xdut.xbias.t3b"} & set(nodes)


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
        guesses.main(["guesses.py", str(tmp_path / "out.inc"), f"3.0:{source}", f"3.3:{source}", "o1=lout"])
    assert not (tmp_path / "out.inc").exists()


def test_command_line_needs_two_supplies(tmp_path):
    source = tmp_path / "run.ic"
    source.write_text(RUN)
    for words in ([f"3.3:{source}"], [f"3.3:{source}", f"3.3:{source}"], [str(source), f"3.3:{source}"]):
        with pytest.raises(SystemExit):
            guesses.main(["guesses.py", str(tmp_path / "out.inc")] + words)
    assert not (tmp_path / "out.inc").exists()


def test_command_line_writes_the_banner(tmp_path):
    low, high = tmp_path / "low.ic", tmp_path / "high.ic"
    low.write_text(".ic v(xdut.o1) = 1.5\n.ic v(xdut.xbias.nr) = 0.1\n")
    high.write_text(".ic v(xdut.o1) = 1.8\n.ic v(xdut.xbias.nr) = 0.2\n")
    guesses.main(["guesses.py", str(tmp_path / "guesses_x.inc"), f"3.6:{high}", f"3.0:{low}"])
    text = (tmp_path / "guesses_x.inc").read_text()
    assert text.splitlines()[1].startswith("* guesses_x.inc:")
    assert "(3, 3.6 V)" in text
    assert ".nodeset v(xdut.o1)={1.5000+0.5000*(vdd-3)}" in text


def test_by_supply_is_piecewise_linear_through_each_corner():
    runs = [(3.3, ".ic v(xdut.xlna.x1.tail) = 2.55\n"), (3.0, ".ic v(xdut.xlna.x1.tail) = 2.40\n"),
            (3.6, ".ic v(xdut.xlna.x1.tail) = 2.80\n")]
    (line,) = guesses.nodesets_by_supply(runs)
    expression = line.split("=", 1)[1].strip("{}")
    for vdd, volts in ((3.0, 2.40), (3.3, 2.55), (3.6, 2.80), (3.15, 2.475)):
        test, low, high = expression.replace("vdd", str(vdd)).replace("?", ":").split(":")
        assert eval(low if eval(test) else high) == pytest.approx(volts, abs=1e-4)


def test_by_supply_needs_the_same_nodes():
    with pytest.raises(ValueError):
        guesses.nodesets_by_supply([(3.0, ".ic v(xdut.o1) = 1.5\n"), (3.6, ".ic v(xdut.o2) = 1.8\n")])


def test_latched_channel_refused():
    with pytest.raises(ValueError, match="latched"):
        guesses.nodesets(".ic v(xdut.o1) = 2.1887\n.ic v(xdut.xbias.nr) = 0.1\n")
    with pytest.raises(ValueError, match="latched"):
        guesses.nodesets_by_supply([(3.0, ".ic v(xdut.o2) = 0.0009\n"), (3.3, ".ic v(xdut.o2) = 1.65\n")])


def test_plate_nodes_kept_for_the_channel_only():
    """A capacitor's inner plate node stays in the channel's guesses, not in a renamed bench's."""
    text = RUN + ".ic v(xdut.xlna.x1.x7.1) = 1.65\n"
    assert ".nodeset v(xdut.xlna.x1.x7.1)={vdd/2+0.0000}" in guesses.nodesets(text)
    assert not any("x7" in line for line in guesses.nodesets(text, [("xdut.xlna.x1.", "xlna.")]))


def test_drop_plates_keeps_the_rest(tmp_path):
    path = tmp_path / "guesses.inc"
    path.write_text("* header\n.nodeset v(xdut.xlna.x1.x7.1)={vdd/2+0.0000}\n.nodeset v(xdut.o1)={vdd/2+0.0000}\n")
    guesses.main(["guesses.py", "--drop-plates", str(path)])
    assert path.read_text() == "* header\n.nodeset v(xdut.o1)={vdd/2+0.0000}\n"
