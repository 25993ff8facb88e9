# Tests of the extracted net capacitance sums
import pytest

from layout import net_caps
from layout.net_caps import CapError

NETLIST = """* cell, extracted
X0 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Cw0 a b 1.5e-15
Cw1 b VSS 2f
Cw2 a VSS 0.25p
"""


def test_each_capacitor_counts_for_both_its_nets():
    total = net_caps.net_caps(NETLIST)
    assert total["a"] == pytest.approx(251.5e-15)
    assert total["b"] == pytest.approx(3.5e-15)
    assert total["VSS"] == pytest.approx(252e-15)


def test_prints_the_nets_asked_for(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    net_caps.main(["net_caps.py", str(path), "b", "a"])
    assert capsys.readouterr().out == "b = 3.5 fF\na = 251.5 fF\n"


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(CapError, match="does not exist"):
        net_caps.main(["net_caps.py", str(tmp_path / "none.spice"), "a"])
    with pytest.raises(CapError, match=":2: a capacitor needs"):
        net_caps.net_caps("* x\nC1 a b\n")
    with pytest.raises(CapError, match="not a capacitance"):
        net_caps.net_caps("C1 a b lots\n")
    with pytest.raises(CapError, match="no capacitor"):
        net_caps.net_caps("* nothing\n")
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    with pytest.raises(CapError, match="no capacitance on net gp"):
        net_caps.main(["net_caps.py", str(path), "gp"])
