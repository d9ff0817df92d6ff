# ----------------------------------------------------------------------------
# test_settle_op.py: the settle-mode operating point's node list and state
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import settle_op  # noqa: E402

# a channel of two levels: a wrapper around a core, a kit device, a stack
# element with inner nodes, the loop ends, a trim switch and a plate node
CHANNEL = """\
.subckt channel vdd vss in vcm out rst t0
xlna vdd vss in vcm ib_lna o1 rst lna
xs2 vdd vss o1 vcm ib_lna o2 rst lna
xbuf vdd vss o2 out buffer
xbias vdd vss t0 ib_lna bias
.ends channel
"""
CELLS = """\
** a comment
.subckt lna vdd vss in vcm ib out rst
x1 vdd vss in vcm ib out out rst core
.ends
.subckt core vdd vss in vcm ib out fb rst
XM1 a inn tail vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
XMT tail ib vdd vdd sg13_hv_pmos w=1u
+ l=4u
XE1 fb inn vdd vss ib elem
XC1[3] in inn cap_cmim w=5u l=5u m=1
XMRS fb rst inn vss sg13_hv_nmos w=0.6u l=0.45u
.ends
.subckt elem a b vdd vss nref
XMA a g m vss sg13_hv_pmos w=0.3u l=80u
XMB b g m vss sg13_hv_pmos w=0.3u l=80u
XMN g nref vss vss sg13_hv_nmos w=0.5u l=4u
.ends
.subckt buffer vdd vss in out
XM1 out in vss vss sg13_hv_nmos w=1u l=1u
.ends
.subckt bias vdd vss t0 ib
XMD d0 t0 vss vss sg13_hv_nmos w=1u l=1u
XMB ib d0 vdd vdd sg13_hv_pmos w=1u l=1u
C1 ib vss 1f
.ends
"""


def test_node_list_in_netlist_order():
    assert settle_op.settle_nodes([CHANNEL, CELLS]) == [
        "xdut.ib_lna",
        "xdut.xlna.x1.a", "xdut.xlna.x1.inn", "xdut.xlna.x1.tail",
        "xdut.xlna.x1.xe1.g", "xdut.xlna.x1.xe1.m",
        "xdut.xs2.x1.a", "xdut.xs2.x1.inn", "xdut.xs2.x1.tail",
        "xdut.xs2.x1.xe1.g", "xdut.xs2.x1.xe1.m",
    ]


def test_loop_ends_trim_switches_and_ports_left_out():
    nodes = settle_op.settle_nodes([CELLS, CHANNEL])
    assert not {"xdut.o1", "xdut.o2", "xdut.xbias.d0", "xdut.out", "xdut.xlna.x1.out"} & set(nodes)
    assert not any("[" in node or node.endswith(".vss") for node in nodes)


def test_include_solves_then_carries_each_node():
    nodes = ["xdut.ib_lna", "xdut.xs2.x1.inn"]
    text = settle_op.include(nodes, "settle_op.inc", ["a.spice"])
    lines = text.splitlines()
    assert ".param ns0=0 ns1=0" in lines
    assert ".nodeset v(xdut.xs2.x1.inn)={ns1}" in lines
    control = lines[lines.index(".control"):]
    assert control[:5] == [".control", "optran 1 1 1 0 0 0", "if settle_given = 0", "save all", "op"]
    assert control[5:9] == ["let settle_v = v(xdut.ib_lna)", "alterparam ns0 = $&settle_v",
                            "let settle_v = v(xdut.xs2.x1.inn)", "alterparam ns1 = $&settle_v"]
    assert control[9:] == ["alterparam settled = 1", "destroy all", "reset", "optran 1 1 1 0 0 0", "end", ".endc"]
    assert lines.index(".if (settled == 1)") < lines.index(".nodeset v(xdut.ib_lna)={ns0}") < lines.index(".endif")


def test_committed_include_is_the_generators():
    """benches/settle_op.inc holds what the generator makes of the netlists it names."""
    committed = (ROOT / "benches/settle_op.inc").read_text()
    sources = [line[4:].strip() for line in committed.splitlines() if line.startswith("*   ")]
    if not all((ROOT / source).is_file() for source in sources):
        pytest.skip("the netlists are not built (make netlist)")
    nodes = settle_op.settle_nodes([(ROOT / source).read_text() for source in sources])
    assert settle_op.include(nodes, "settle_op.inc", sources) == committed


@pytest.mark.parametrize("texts, message", [
    ([], "no .subckt channel"),
    ([CELLS], "no .subckt channel"),
    ([CHANNEL], "instance of lna, neither"),
    ([CHANNEL, CELLS.replace(".ends\n.subckt elem", ".subckt elem", 1)], "inside"),
    ([CHANNEL, CELLS + ".subckt open a\n"], "no .ends"),
    ([CHANNEL.replace("xbias vdd vss t0 ib_lna bias", "xbias vdd vss t0 bias"), CELLS], "has 3 nodes"),
    ([CHANNEL, CELLS.replace("C1 ib vss 1f", "Q1 ib vss")], "does not know"),
])
def test_garbled_netlist_fails(texts, message):
    with pytest.raises(settle_op.NetlistError, match=message):
        settle_op.settle_nodes(texts)


def test_channel_of_kit_devices_only_fails():
    with pytest.raises(settle_op.NetlistError, match="no inner node"):
        settle_op.settle_nodes([".subckt channel a b\nXM1 a b a b sg13_hv_nmos w=1u\n.ends\n"])


# settled state carried as parameters

INCLUDE = settle_op.include(["xdut.ib_lna", "xdut.xs2.x1.inn"], "settle_op.inc", ["a.spice"])
STATE = """\
* Intermediate Transient Solution
.ic v(vcms) = 1.65
.ic v(xdut.xs2.x1.inn) = 1.6502
.ic v(xdut.ib_lna) = 2.38738
"""


def test_state_becomes_parameters_by_number():
    assert settle_op.settled_params(INCLUDE, STATE) == ".param settled=1\n.param ns0=2.38738 ns1=1.6502\n"


def test_swapped_state_follows_the_names():
    swapped = STATE.replace("xs2.x1.inn) = 1.6502", "xs2.x1.inn) = 2.38738").replace(
        "ib_lna) = 2.38738", "ib_lna) = 1.6502")
    assert settle_op.settled_params(INCLUDE, swapped) == ".param settled=1\n.param ns0=1.6502 ns1=2.38738\n"


@pytest.mark.parametrize("state, message", [
    ("", "no voltage for 2"),
    (STATE.replace(".ic v(xdut.ib_lna) = 2.38738\n", ""), "no voltage for 1 .* xdut.ib_lna"),
    (STATE.replace("1.6502", "nan"), "not a supply-range"),
    (STATE.replace("1.6502", "33"), "not a supply-range"),
    (STATE.replace("= 1.6502", "1.6502"), "not a node voltage"),
    (STATE.replace("1.6502", "1.6x"), "not a node voltage"),
])
def test_missing_or_garbled_state_fails(state, message):
    with pytest.raises(ValueError, match=message):
        settle_op.settled_params(INCLUDE, state)


def test_include_without_node_list_fails():
    with pytest.raises(ValueError, match="no numbered node list"):
        settle_op.settled_params("* nothing\n", STATE)


def test_command_line_refuses_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/settle_op.py"), str(tmp_path / "out.inc"),
                           str(tmp_path / "absent.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "absent.spice" in done.stderr
    assert not (tmp_path / "out.inc").exists()
