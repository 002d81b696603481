import pytest

from armfast.netlist import NetlistError, find, flatten, parse

KIT = {"sg13_hv_nmos", "sg13_hv_pmos"}

SCHEMATIC = """* two levels, as the core's schematic is written
.subckt amp VIN VSS OUT BIAS
XMS sb BIAS VSS VSS sg13_hv_nmos w=32u l=6u ng=4 ; sink
XMC OUT bc sb VSS sg13_hv_nmos w=40u
+ l=0.5u ng=4
.ends amp
.subckt core VIN VSS VOUT
XEA VIN VSS n1 vb amp
XMF fd n1 gate gate sg13_hv_pmos w=48u l=0.45u ng=8
.ends core
"""

# Fingers split and turned round, with flat net names, as Magic writes them.
EXTRACTED = """* core, extracted
.subckt core VIN VSS VOUT
X0 xea_sb vb VSS VSS sg13_hv_nmos w=8u l=6u
X1 VSS vb xea_sb VSS sg13_hv_nmos w=8u l=6u
X2 fd n1 gate gate sg13_hv_pmos w=6u l=0.45u
X3 gate n1 fd gate sg13_hv_pmos w=6u l=0.45u
X4 xea_sb vb n1 VSS sg13_hv_nmos w=8u l=6u
.ends core
"""


def test_schematic_nets_take_the_extractor_names():
    devices = flatten(parse(SCHEMATIC), "core", KIT)
    assert [d.path for d in devices] == ["xea.xms", "xea.xmc", "xmf"]
    assert devices[0].nets == ["xea_sb", "vb", "vss", "vss"]
    assert devices[1].nets == ["n1", "xea_bc", "xea_sb", "vss"]
    assert devices[1].params["l"] == "0.5u"
    assert devices[0].probe("xdut.xreg.xcore", "vsat") == "@n.xdut.xreg.xcore.xea.xms.nsg13_hv_nmos[vsat]"


def test_find_matches_either_way_round():
    devices = flatten(parse(EXTRACTED), "core", KIT)
    sink = find(devices, "sg13_hv_nmos", "vb", ("xea_sb", "vss"))
    assert [d.path for d in sink] == ["x0", "x1"]
    follower = find(devices, "sg13_hv_pmos", "n1", ("gate", "fd"))
    assert [d.path for d in follower] == ["x2", "x3"]


def test_find_keeps_apart_devices_that_share_one_end():
    devices = flatten(parse(EXTRACTED), "core", KIT)
    assert [d.path for d in find(devices, "sg13_hv_nmos", "vb", ("n1", "xea_sb"))] == ["x4"]
    assert find(devices, "sg13_hv_pmos", "vb", ("xea_sb", "vss")) == []
    assert find(devices, "sg13_hv_nmos", "n1", ("gate", "fd")) == []


def test_unknown_model_fails():
    with pytest.raises(NetlistError, match="unknown"):
        flatten(parse(SCHEMATIC.replace("sg13_hv_pmos", "nokit_pmos")), "core", KIT)


def test_port_count_mismatch_fails():
    with pytest.raises(NetlistError, match="ports"):
        flatten(parse(SCHEMATIC.replace("XEA VIN VSS n1 vb amp", "XEA VIN VSS n1 amp")), "core", KIT)


@pytest.mark.parametrize("text, message", [
    (".subckt core A B\nX1 A B B B sg13_hv_nmos\n", "no .ends"),
    ("X1 A B B B sg13_hv_nmos\n.ends\n", ".ends without"),
    ("+ w=1u\n.subckt core A\n.ends\n", "continuation"),
    ("* nothing here\n", "no subcircuit"),
    (".subckt a X\n.subckt b Y\n.ends\n.ends\n", "nested"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        parse(text)


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        flatten(parse(SCHEMATIC), "ldo_core", KIT)


# SUBCIRCUIT PARAMETERS

PARAMETERISED = """
.subckt cap_pair A B side=10u
XC1 A B cap_cmim w={side} l={side}
XC2 A B cap_cmim w=5u l={side}
.ends
.subckt top A B
XP1 A B cap_pair
XP2 A B cap_pair side=22u
.ends
"""


def test_flatten_takes_defaults_and_instance_parameters():
    devices = {d.path: d for d in flatten(parse(PARAMETERISED), "top", {"cap_cmim"})}
    assert devices["xp1.xc1"].params == {"w": "10u", "l": "10u"}
    assert devices["xp2.xc1"].params == {"w": "22u", "l": "22u"}
    assert devices["xp2.xc2"].params == {"w": "5u", "l": "22u"}


def test_flatten_refuses_an_unknown_parameter():
    text = PARAMETERISED.replace("XP2 A B cap_pair side=22u", "XP2 A B cap_pair width=22u")
    with pytest.raises(NetlistError, match="no parameter width"):
        flatten(parse(text), "top", {"cap_cmim"})


def test_flatten_refuses_a_value_naming_no_parameter():
    text = PARAMETERISED.replace("w={side} l={side}", "w={size} l={side}")
    with pytest.raises(NetlistError, match="no parameter size"):
        flatten(parse(text), "top", {"cap_cmim"})
