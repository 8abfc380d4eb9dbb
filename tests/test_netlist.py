import pytest

from wadtia import netlist
from wadtia.netlist import NetlistError

TEXT = """* a run's netlist
.subckt other a b
xm9 a b a b sg13_lv_nmos w=1u
.ends other
.subckt block vdd vss in out w=1u
* a comment line
xm1 out in vss vss sg13_lv_nmos w=1u l=0.13u $ a comment after the device
xm2 out in
+ vdd vdd sg13_lv_pmos w=1u
.param inner=1
r1 in vss 1k
c1 out vss 1p
.ends block
"""


def test_subckt_ports_and_instances():
    ports, instances = netlist.subckt(TEXT, "block")
    assert ports == ["vdd", "vss", "in", "out"]
    assert instances == [("xm1", ["out", "in", "vss", "vss"], "sg13_lv_nmos"),
                         ("xm2", ["out", "in", "vdd", "vdd"], "sg13_lv_pmos"),
                         ("r1", ["in", "vss"], "r"), ("c1", ["out", "vss"], "c")]


@pytest.mark.parametrize("text, match", [
    (TEXT.replace(".ends block", ""), "that ends"),
    (TEXT.replace(".subckt block", ".subckt blocks"), "no subcircuit block"),
    ("+ a b\n" + TEXT, "continuation"),
    (TEXT.replace(".param inner=1", ".subckt inner a\n.ends inner"), "nested"),
])
def test_subckt_that_cannot_be_read_fails(text, match):
    with pytest.raises(NetlistError, match=match):
        netlist.subckt(text, "block")


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        netlist.read(tmp_path / "cells.spice")
