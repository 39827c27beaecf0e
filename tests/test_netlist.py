import pytest

from measure import netlist, spice

CELLS = """
.subckt pair a b tail vss
xq1 a b tail vss npn13G2 Nx=1
+ selft=0
xq2 b a tail vss npn13G2 Nx=1 ; the other half
.ends pair
.subckt top out1 out2 vss
xp out1 out2 inner vss pair
xq3 inner inner 0 vss npn13G2
.ends top
"""


def test_devices_follow_the_hierarchy():
    found = dict(netlist.devices(CELLS, "xdut o1 o2 0 top\n"))
    assert found == {"xdut.xp.xq1": ["o1", "o2", "xdut.inner", "0"],
                     "xdut.xp.xq2": ["o2", "o1", "xdut.inner", "0"],
                     "xdut.xq3": ["xdut.inner", "xdut.inner", "0", "0"]}


def test_devices_refuse_a_wrong_port_count_and_an_empty_top():
    with pytest.raises(spice.SimulationError):
        netlist.devices(CELLS, "xdut o1 0 top\n")
    with pytest.raises(spice.SimulationError):
        netlist.devices(CELLS, "r1 a 0 1k\n")


def test_worst_finds_extremes_in_either_order():
    waves = {"c1": [1.0, 1.4, 1.2], "c2": [0.9, 0.3, 0.8], "e": [0.1, 0.1, 0.2]}
    assert netlist.worst(waves, [("c1", "e"), ("c2", "e")]) == pytest.approx((1.3, 0.2))
    assert netlist.worst(waves, [("c2", "e"), ("c1", "e")]) == pytest.approx((1.3, 0.2))
    assert netlist.worst(waves, [("c1", "0")]) == pytest.approx((1.4, 1.0))


def test_worst_refuses_a_missing_node():
    with pytest.raises(spice.SimulationError):
        netlist.worst({"c1": [1.0]}, [("c1", "nowhere")])


def test_extremes_keep_the_order_of_the_pairs():
    waves = {"c1": [1.0, 1.4, 1.2], "c2": [0.9, 0.3, 0.8], "e": [0.1, 0.1, 0.2]}
    flat = [value for pair in netlist.extremes(waves, [("c1", "e"), ("c2", "e")]) for value in pair]
    assert flat == pytest.approx([1.3, 0.9, 0.8, 0.2])
    flat = [value for pair in netlist.extremes(waves, [("c2", "e"), ("c1", "e")]) for value in pair]
    assert flat == pytest.approx([0.8, 0.2, 1.3, 0.9])
    with pytest.raises(spice.SimulationError):
        netlist.extremes(waves, [])
